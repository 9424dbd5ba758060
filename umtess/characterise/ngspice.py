"""Running ngspice in batch mode in a folder of its own."""

import os
import queue
import re
import subprocess
import threading
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
TROUBLE = re.compile(r"error|timestep too small|aborted|singular matrix|could not find|"
                     r"cannot open|can't open|not found|no such|unknown|fatal|failed",
                     re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")   # a printed "name = value"


class SimulationError(Exception):
    pass


def trouble(output):
    """The first line of ngspice's output that reports a problem, or None. A printed
    figure is no problem, so a figure named 'errors' passes."""
    for line in output.splitlines():
        if TROUBLE.search(line) and not FIGURE.match(line):
            return line.strip()
    return None


def run(deck_text, folder, name="deck", timeout=1800, spiceinit=SPICEINIT, quits=True):
    """Run a deck in `folder`; return ngspice's output, or raise on any sign of trouble.
    A deck that quits must leave ngspice's closing line; one that does not, as signoff's
    bench decks, is judged by the figures it prints."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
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
    said = trouble(output)
    if said:
        raise SimulationError(f"{deck}: ngspice says '{said}'; see {log}")
    if quits and ("ngspice-" not in output or " done" not in output):
        raise SimulationError(f"{deck}: ngspice did not finish; see {log}")
    return output


class Session:
    """ngspice in pipe mode, for runs that depend on the results of earlier ones.

    The circuit loads once; each call of command() sends lines and waits for an echo
    of its own after them, so every answer is complete before the next command goes.
    """

    def __init__(self, netlist_text, folder, name="session", timeout=600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / f"{name}.cir").write_text(netlist_text)
        self.name = name
        self.timeout = timeout
        self.count = 0
        self.log = open(self.folder / f"{name}.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise SimulationError("ngspice is not on PATH") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command(f"source {name}.cir")
        except SimulationError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *lines):
        """Send lines; return what ngspice printed for them, or raise on any sign of trouble."""
        self.count += 1
        mark = f"umtess_done_{self.count}"
        where = f"{self.folder / self.name}.log"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SimulationError(f"ngspice has stopped; see {where}") from None
        output = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                raise SimulationError(f"ngspice gave no answer in {self.timeout} s; "
                                      f"see {where}") from None
            if line is None:
                self.log.flush()
                said = [text.strip() for text in output if TROUBLE.search(text)]
                raise SimulationError(f"ngspice stopped before the end of its commands"
                                      + (f", saying '{said[0]}'" if said else "")
                                      + f"; see {where}")
            self.log.write(line)
            # The echo follows its prompt on the same line when ngspice does not repeat
            # the command, as after an error.
            text = line.rstrip()
            if text.endswith(mark) and not text.endswith(f"echo {mark}"):
                output.append(text[:-len(mark)])
                break
            output.append(line)
        self.log.flush()
        for line in output:
            if TROUBLE.search(line):
                raise SimulationError(f"ngspice says '{line.strip()}'; see {where}")
        return "".join(output)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def printed(output, name):
    """The value of `name = value` in ngspice output, which must appear exactly once."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M | re.I)
    if len(found) != 1:
        raise SimulationError(f"'{name}' printed {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"'{name}' printed as '{found[0]}', not a number") from None
