# Tool runs

import shutil
import subprocess
from pathlib import Path


def run_tool(command: list[str], folder: Path, log: str, polls: int, error) -> None:
    """Run a tool in folder with its output in log, and raise error when the tool is missing, still
    runs after polls one-second polls, or exits non-zero (naming the log's first error line)."""
    if shutil.which(command[0]) is None:
        raise error(f"{command[0]} is not on the PATH")
    path = Path(folder) / log
    with open(path, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT)
        for _ in range(polls):
            try:
                process.wait(timeout=1)
                break
            except subprocess.TimeoutExpired:
                continue
        else:
            process.kill()
            process.wait()
            raise error(f"{command[0]} still ran after {polls} polls (see {path})")
    if process.returncode != 0:
        lines = path.read_text(errors="replace").splitlines()
        errors = [line for line in lines if "error" in line.lower()] or lines[-1:] or ["no output"]
        raise error(f"{command[0]} exited with {process.returncode}: {errors[0].strip()} (see {path})")
