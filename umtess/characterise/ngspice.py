"""Running ngspice in batch mode in a folder of its own."""

import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
TROUBLE = re.compile(r"error|timestep too small|aborted|singular matrix|could not find|"
                     r"cannot open|can't open|not found|no such|unknown|fatal|failed",
                     re.I)


class SimulationError(Exception):
    pass


def run(deck_text, folder, name="deck", timeout=1800):
    """Run a deck in `folder`; return ngspice's output, or raise on any sign of trouble."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran longer than {timeout} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    for line in output.splitlines():
        if TROUBLE.search(line):
            raise SimulationError(f"{deck}: ngspice says '{line.strip()}'; see {log}")
    if "ngspice-" not in output or " done" not in output:
        raise SimulationError(f"{deck}: ngspice did not finish; see {log}")
    return output


def printed(output, name):
    """The value of `name = value` in ngspice output, which must appear exactly once."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M | re.I)
    if len(found) != 1:
        raise SimulationError(f"'{name}' printed {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"'{name}' printed as '{found[0]}', not a number") from None
