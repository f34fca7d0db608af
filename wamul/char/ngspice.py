# ngspice runs and logs

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

# The same start-up settings as signoff gives ngspice, so that both print the same figures.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SpiceError(RuntimeError):
    pass


def model_library() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set, so the sky130A models can't be found")
    path = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    return path


def model_section(section: str) -> list[str]:
    """The lines of one section of the combined model library, with absolute include paths.
    Decks include these instead of '.lib FILE SECTION', because ngspice reads every section
    of the file for a .lib card and takes about 8 s to load it, against 0.3 s for the section."""
    library = model_library()
    lines, inside, found = [], False, False
    for raw in library.read_text().splitlines():
        fields = raw.split()
        if len(fields) == 2 and fields[0].lower() == ".lib" and fields[1] == section:
            inside = found = True
            continue
        if inside and len(fields) >= 1 and fields[0].lower() == ".endl":
            inside = False
            continue
        if not inside or not fields or raw.startswith("*"):
            continue
        if fields[0].lower() == ".include":
            target = fields[1].strip("\"'")
            path = Path(target) if Path(target).is_absolute() else library.parent / target
            lines.append(f".include {path}")
        elif fields[0].lower() in (".param", ".option", ".options"):
            lines.append(raw.strip())
        else:
            raise SpiceError(f"{library}: unexpected line in section {section}: {raw.strip()!r}")
    if not found:
        raise SpiceError(f"{library} has no section {section}")
    if inside:
        raise SpiceError(f"{library}: section {section} has no .endl")
    return lines


_VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)(.*)$")
_FAILED = re.compile(r"^(?:Error: measure\s+(\S+)|\.meas\w*\s+\w+\s+(\S+).*failed!)", re.I)
_FOLLOW_ON = re.compile(r"^(Netlist line no\.|Undefined parameter|Expression err|Cannot compute substitute)")
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"could not find a valid modelname|Unable to open|^Too (few|many) parameters")


def measures(text: str) -> tuple[dict[str, float], set[str]]:
    """The values printed under 'Measurements for Transient Analysis', and the names that failed.
    A line there that is neither raises SpiceError."""
    values: dict[str, float] = {}
    failed: set[str] = set()
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip() == "Measurements for Transient Analysis"]
    if not starts:
        raise SpiceError("ngspice printed no transient measures")
    for line in lines[starts[-1] + 1:]:
        stripped = line.strip()
        if not stripped or _FOLLOW_ON.match(stripped):
            continue
        if stripped.startswith("Total analysis time") or stripped.startswith("Total elapsed time"):
            break
        if failure := _FAILED.match(stripped):
            failed.add((failure[1] or failure[2]).lower())
            continue
        match = _VALUE.match(stripped)
        if not match:
            raise SpiceError(f"unreadable measure line {stripped!r}")
        name, value = match[1].lower(), match[2]
        if value.lower() == "failed":
            failed.add(name)
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise SpiceError(f"unreadable value in measure line {stripped!r}") from None
    return values, failed


_CONTROL_FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|meas\w*\s+\w+\s+(\S+).*failed!)", re.I)


def control_measures(text: str, names: re.Pattern) -> tuple[dict[str, float], set[str]]:
    """Values of the measures that a .control block printed, for names that match the pattern,
    and the names that failed. A matching line whose value can't be read raises SpiceError."""
    values: dict[str, float] = {}
    failed: set[str] = set()
    for line in text.split("\n"):
        stripped = line.strip()
        if failure := _CONTROL_FAILED.match(stripped):
            failed.add((failure[1] or failure[2]).lower())
            continue
        fields = stripped.split(None, 1)
        if not fields or not names.fullmatch(fields[0]):
            continue
        match = _VALUE.match(stripped)
        if not match:
            raise SpiceError(f"unreadable measure line {stripped!r}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise SpiceError(f"unreadable value in measure line {stripped!r}") from None
    return values, failed


def run(folder: Path, deck: str) -> str:
    """Run one deck single-threaded in its own folder and return the log. A non-zero exit or an
    error line in the log raises SpiceError."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)

    # Point ngspice at this folder's start-up file, since it otherwise reads the one in HOME.
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)

    # refuse a failed run before its figures are read
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    errors = [line.strip() for line in done.stdout.split("\n") if _ERROR.search(line) and not _FAILED.match(line.strip())]
    if errors:
        raise SpiceError(f"ngspice reported '{errors[0]}'; see {folder / 'run.log'}")
    return done.stdout
