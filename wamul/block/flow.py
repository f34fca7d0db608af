# Study blocks through the flow

from __future__ import annotations

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..cells.catalog import CATALOG
from ..progress import say
from .kit_map import KitMapError
from .netlist import write_netlist

ROOT = Path(__file__).resolve().parents[2]
ROUTE = ROOT / "flow" / "route.sh"
STUDY_CONFIG = ROOT / "flow" / "study.mk"
VIEWS = ("v", "spef", "sdc", "def", "odb", "gds")
ROUTE_POLLS = 3600
ROUTE_LOG = "route.log"
FINISHED = re.compile(r"route: routed \S+ on \d+ cores in (\d+) s")

# kit cells that the flow may add around the array
PHYSICAL = re.compile(r"sky130_(fd|ef)_sc_hd__(tapvpwrvgnd_1|fill_\d+|decap_\d+)")
BUFFER = re.compile(r"sky130_fd_sc_hd__buf_\d+")

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}
STATEMENT = re.compile(r"(\\\S+|[A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
LIBERTY_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", re.M)


class FlowError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    name: str
    cell: str
    pins: dict


@dataclass(frozen=True)
class Netlist:
    path: Path
    ports: frozenset
    instances: dict

    def cells(self) -> dict[str, str]:
        return {name: instance.cell for name, instance in self.instances.items()}


def read_netlist(path: Path) -> Netlist:
    """Ports and instances of a flat structural Verilog netlist, refusing any statement it can't read."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: cannot read the netlist: {error}") from None

    # drop comments and attributes, then read statement by statement
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    ports, instances, modules = set(), {}, 0
    for statement in text.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split()
        keyword = words[0]
        if keyword == "endmodule" and len(words) > 1:
            keyword, statement = words[1], " ".join(words[1:])
        if keyword == "module":
            modules += 1
            continue
        if keyword in ("input", "output", "inout"):
            ports.update(name.strip() for name in re.sub(r"\[[^]]*\]", " ", statement)[len(keyword):].split(","))
            continue
        if keyword in KEYWORDS:
            continue
        found = STATEMENT.fullmatch(statement)
        if not found:
            raise FlowError(f"{path}: cannot read the statement '{' '.join(words)[:80]}'")
        connections = PIN.findall(found[3])
        pins = dict(connections)
        if len(pins) != len(connections):
            raise FlowError(f"{path}: instance {found[2]} connects a pin twice")
        if found[2] in instances:
            raise FlowError(f"{path}: instance {found[2]} appears twice")
        instances[found[2]] = Placed(found[2], found[1], pins)
    if modules != 1:
        raise FlowError(f"{path}: holds {modules} modules, not one")
    if not instances:
        raise FlowError(f"{path}: holds no instance")
    return Netlist(path, frozenset(ports), instances)


def is_port_buffer(instance: Placed, ports) -> bool:
    """A kit buffer with a pin on a port of the block."""
    bases = {re.sub(r"\[\d+\]$", "", net) for net in instance.pins.values()}
    return bool(BUFFER.fullmatch(instance.cell)) and bool(bases & ports)


def added(instance: Placed, ports) -> bool:
    return bool(PHYSICAL.fullmatch(instance.cell)) or is_port_buffer(instance, ports)


@dataclass(frozen=True)
class Differences:
    missing: list
    extra: list
    changed: list

    def __bool__(self) -> bool:
        return bool(self.missing or self.extra or self.changed)


def differences(generated: dict[str, str], routed: Netlist) -> Differences:
    """Array instances that the routed netlist lost, added or holds as another cell. Kit taps,
    fills, decaps and port buffers are not counted as added."""
    cells = routed.cells()
    missing = sorted(set(generated) - set(cells))
    extra = sorted(name for name in set(cells) - set(generated) if not added(routed.instances[name], routed.ports))
    changed = sorted(name for name in set(generated) & set(cells) if generated[name] != cells[name])
    return Differences(missing, extra, changed)


def check_map(generated: dict[str, str], path: Path) -> Netlist:
    """Stop unless the routed netlist holds exactly the generated instances, each as its own cell."""
    routed = read_netlist(path)
    found = differences(generated, routed)
    if found:
        cells = routed.cells()
        raise FlowError(f"{path}: the instance-to-cell map differs from the generated netlist: "
                        f"{len(found.missing)} missing {found.missing[:5]}, {len(found.extra)} extra "
                        f"{[(name, cells[name]) for name in found.extra[:5]]}, {len(found.changed)} changed "
                        f"{[(name, generated[name], cells[name]) for name in found.changed[:5]]}")
    others = len(routed.instances) - len(generated)
    say(f"wamul block: {path}: {len(generated)} array instances as generated, {others} port buffers")
    return routed


def liberty_cells(paths) -> set[str]:
    """Names of the cells in a set of Liberty files."""
    names = set()
    for path in map(Path, paths):
        try:
            found = LIBERTY_CELL.findall(path.read_text())
        except FileNotFoundError:
            raise FlowError(f"{path}: no such Liberty file") from None
        except (OSError, UnicodeDecodeError) as error:
            raise FlowError(f"{path}: cannot read the Liberty file: {error}") from None
        if not found:
            raise FlowError(f"{path}: holds no cell")
        names.update(found)
    return names


def check_characterised(path: Path, cells) -> Netlist:
    """Stop unless every instance of the routed netlist is a characterised cell or a kit tap,
    fill, decap or port buffer."""
    cells = set(cells)
    if not cells:
        raise FlowError("no characterised cells to check against")
    routed = read_netlist(path)
    outside = [instance for instance in routed.instances.values()
               if instance.cell not in cells and not added(instance, routed.ports)]
    if outside:
        names = ", ".join(f"{instance.name} ({instance.cell})" for instance in outside[:5])
        raise FlowError(f"{path}: {len(outside)} instances are of cells that wamul did not characterise: {names}")
    say(f"wamul block: {path}: all {len(routed.instances)} instances are characterised cells or port buffers")
    return routed


def route(netlist: Path, module: str, cells, folder: Path, cores: int, polls: int = ROUTE_POLLS) -> int:
    """Place and route one study block with flow/study.mk and leave 6_final.* in folder.
    Return the flow's time in seconds."""
    netlist, folder = Path(netlist).resolve(), Path(folder).resolve()
    cells = sorted(set(cells))
    if not netlist.is_file():
        raise FlowError(f"{netlist}: no such netlist")
    if not cells:
        raise FlowError(f"{module}: no cells to keep")
    if shutil.which("openroad") is None or not Path(os.environ.get("FLOW_HOME", ""), "Makefile").is_file():
        raise FlowError("the flow needs openroad on the PATH and OpenROAD-flow-scripts in FLOW_HOME")
    library = any(cell in CATALOG for cell in cells)
    environment = dict(os.environ, WAMUL_BLOCK=str(folder), WAMUL_CONFIG=str(STUDY_CONFIG), WAMUL_DESIGN=module,
                       WAMUL_NETLIST=str(netlist), WAMUL_CELLS=" ".join(cells), WAMUL_KEEP_ALL="1",
                       WAMUL_LIBRARY="1" if library else "0")

    # run flow/route.sh, echoing its stage lines as they come
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / ROUTE_LOG
    say(f"wamul block: routing {module} on {cores} cores in {folder}")
    with open(log, "w") as output:
        # Start the flow in a session of its own, so that a time-out can end make and openroad
        # with it and not only the script.
        process = subprocess.Popen([str(ROUTE), str(cores)], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        shown = 0
        for _ in range(polls):
            try:
                process.wait(timeout=1)
                break
            except subprocess.TimeoutExpired:
                pass
            finally:
                lines = log.read_text(errors="replace").splitlines()
                for line in lines[shown:]:
                    if line.startswith("route: "):
                        say(f"wamul block: {module}: {line.removeprefix('route: ')}")
                shown = len(lines)
        else:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{module}: the flow still ran after {polls} polls (see {log})")

    # accept a run only with its closing line and every view
    text = log.read_text(errors="replace")
    finished = FINISHED.search(text)
    if process.returncode != 0 or not finished:
        errors = [line for line in text.splitlines() if "error" in line.lower()] or text.splitlines()[-1:]
        raise FlowError(f"{module}: the flow exited with {process.returncode}: "
                        f"{(errors or ['no output'])[0].strip()} (see {log})")
    missing = [f"6_final.{kind}" for kind in VIEWS if not (folder / f"6_final.{kind}").is_file()]
    if missing:
        raise FlowError(f"{module}: the flow left no {', '.join(missing)} in {folder}")
    return int(finished[1])


def route_study(variant: str, side: str, out: Path, cores: int) -> tuple[Netlist, int]:
    """Write, route and map-check one study block under out/VARIANT/SIDE. Return the routed
    netlist and the flow's time in seconds."""
    folder = Path(out) / variant / side
    netlist = write_netlist(variant, folder, side)
    generated = read_netlist(netlist).cells()
    module = netlist.stem
    seconds = route(netlist, module, set(generated.values()), folder, cores)
    say(f"wamul block: routed {module} in {seconds} s")
    return check_map(generated, folder / "6_final.v"), seconds


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m wamul.block.flow",
                                     description="Write, route and map-check one block of the study.")
    parser.add_argument("variant", choices=("em1", "em4", "ee"))
    parser.add_argument("side", choices=("wamul", "kit"))
    parser.add_argument("--out", default=str(ROOT / "build" / "study"))
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        route_study(arguments.variant, arguments.side, Path(arguments.out), arguments.cores)
    except (FlowError, KitMapError) as error:
        say(f"wamul block: error: {error}", sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
