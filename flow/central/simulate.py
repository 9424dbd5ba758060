import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BENCH = HERE / "slice_tb.v"
MODELS = ROOT / "verilog"
TOP = "slice_tb"
MARKER = "slice_tb:"
SUMMARY = re.compile(r"slice_tb: checked (\d+) mismatches (\d+)")
TIMEOUT = 300  # seconds per tool run, a backstop only, since the bench ends by its own count within a second

# CHECKS OF THE BENCH
# The bench's fixed sequence, phase by phase. Each phase is a complete coverage set, so a run
# with fewer checks stopped early or lost part of one.
TABLES = 16        # every LUT2 table in every bit, so each table bit is read as 0 and as 1
INPUT_WORDS = 256  # every i0 and i1 word, so each bit reads every table bit
SELECTS = 4        # every track select in every bit
TRACK_WORDS = 16   # every track word, so each selected track carries 0 and 1
CARRY_INS = 2
PROPAGATES = 2     # LUT 1 with track 0, and LUT 0 with track 1, in every bit
CIN_STEPS = 4      # cin 0, 1, 0, 1, so the ripple rises and falls twice
MINIMUM_CHECKED = TABLES * INPUT_WORDS + SELECTS * TRACK_WORDS * CARRY_INS + PROPAGATES * CIN_STEPS


class Failure(Exception):
    pass


# SUMMARY LINE
def read_summary(text):
    lines = [line.strip() for line in text.splitlines() if MARKER in line]
    if not lines:
        raise Failure("the bench printed no summary line, so it did not finish")
    if len(lines) > 1:
        raise Failure(f"the bench printed {len(lines)} summary lines")
    found = SUMMARY.fullmatch(lines[0])
    if not found:
        raise Failure(f"unreadable summary line {lines[0]!r}")
    return int(found[1]), int(found[2])


def verdict(text):
    try:
        checked, mismatches = read_summary(text)
    except Failure as error:
        return [str(error)]
    reasons = []
    if mismatches:
        reasons.append(f"{mismatches} mismatches")
    if checked < MINIMUM_CHECKED:
        reasons.append(f"only {checked} checks, fewer than the {MINIMUM_CHECKED} of the full sequence")
    return reasons


# ICARUS
def run_tool(command, log):
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIMEOUT)
    except FileNotFoundError:
        raise Failure(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise Failure(f"{command[0]} timed out after {TIMEOUT} s")
    log.write_text(done.stdout)
    if done.returncode:
        raise Failure(f"{command[0]} ended with {done.returncode}, see {log}")
    return done.stdout


def simulate(netlist, folder, bench=BENCH, models=MODELS):
    """The output of the bench run on `netlist` with the cell models and their specify delays."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise Failure(f"{tool} is not on PATH")
    cells = sorted(Path(models).glob("umtess__*.v"))
    if not cells:
        raise Failure(f"no cell model umtess__*.v in {models}")
    for path in (netlist, bench):
        if not Path(path).is_file():
            raise Failure(f"{path} is missing")

    # The netlist comes last and takes the timescale of the files before it.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "slice_tb.vvp"
    for name in (compiled.name, "compile.log", "simulate.log"):
        (folder / name).unlink(missing_ok=True)
    run_tool(["iverilog", "-g2005", "-gspecify", "-s", TOP, "-o", str(compiled),
              *map(str, cells), str(bench), str(netlist)], folder / "compile.log")
    return run_tool(["vvp", "-n", str(compiled)], folder / "simulate.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the slice testbench on a netlist of umtess_central_slice.")
    parser.add_argument("netlist", help="netlist of umtess_central_slice, such as flow/central/slice.v")
    parser.add_argument("folder", help="folder for the compiled bench and the logs")
    parser.add_argument("--bench", default=BENCH, help="testbench, flow/central/slice_tb.v unless given")
    args = parser.parse_args(argv)

    print(f"netlist {args.netlist}, bench {args.bench}, cell models of {MODELS} with specify delays")
    try:
        text = simulate(args.netlist, args.folder, args.bench)
    except Failure as error:
        reasons = [str(error)]
    else:
        for line in text.splitlines():
            if line.startswith("mismatch") or MARKER in line:
                print(line)
        reasons = verdict(text)
        if not reasons:
            print(f"at least {MINIMUM_CHECKED} checks needed")
    if reasons:
        print("Failures:")
        print("\n".join(f"  {reason}" for reason in reasons))
    print("SLICE SIMULATION FAIL" if reasons else "SLICE SIMULATION PASS")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
