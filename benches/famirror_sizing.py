"""Schematic sizing study of the mirror full adder in the survey's fixture."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from umtess.characterise import ngspice  # noqa: E402
from umtess.characterise.config import models_file  # noqa: E402

CELL = "umtess__famirror_1"
CDL = ROOT / "cdl" / f"{CELL}.cdl"
KIT_SPICE = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CORNERS = (("tt_025C_1v80", "tt", 1.80, 25), ("ss_100C_1v60", "ss", 1.60, 100))
STEP = 2e-9             # time per input state
EDGE = 50e-12           # ramp at the first shaping inverter
PINS = ("A", "B", "CIN")

# DEVICE GROUPS
# Index of each CDL device (XN<i>, XP<i>) by its place in the circuit.
GROUPS = {
    "carry": (0, 1, 2, 3, 4),
    "sum_parallel": (5, 6, 7, 8),
    "sum_series": (9, 10, 11),
    "inverter": (12, 13),
}

# CANDIDATES
# Widths in um as (NMOS, PMOS) for each group. One finger a device, so every width
# stays inside the 0.42 to 0.65 um that the rows of the 2.38 um template hold.
CANDIDATES = {
    "all_042": {"carry": (0.42, 0.42), "sum_parallel": (0.42, 0.42),
                "sum_series": (0.42, 0.42), "inverter": (0.42, 0.42)},
    "series_055": {"carry": (0.42, 0.42), "sum_parallel": (0.42, 0.42),
                   "sum_series": (0.55, 0.55), "inverter": (0.42, 0.42)},
    "pmos_055": {"carry": (0.42, 0.55), "sum_parallel": (0.42, 0.55),
                 "sum_series": (0.42, 0.55), "inverter": (0.42, 0.55)},
    "inverter_065": {"carry": (0.42, 0.42), "sum_parallel": (0.42, 0.42),
                     "sum_series": (0.42, 0.42), "inverter": (0.42, 0.65)},
    "pmos_055_inverter_065": {"carry": (0.42, 0.55), "sum_parallel": (0.42, 0.55),
                              "sum_series": (0.42, 0.55), "inverter": (0.42, 0.65)},
    "all_055": {"carry": (0.55, 0.55), "sum_parallel": (0.55, 0.55),
                "sum_series": (0.55, 0.55), "inverter": (0.55, 0.55)},
}


class StudyError(Exception):
    pass


def sized(cdl_text, widths, name):
    """The CDL subcircuit renamed to `name`, with the candidate's width on every device."""
    width_of = {}
    for group, indices in GROUPS.items():
        for index in indices:
            width_of[f"XN{index}"] = widths[group][0]
            width_of[f"XP{index}"] = widths[group][1]
    lines = []
    seen = set()
    for line in cdl_text.splitlines():
        device = line.split()[0] if line.split() else ""
        if device in width_of:
            line, count = re.subn(r"\bw=\S+", f"w={width_of[device]:g}", line)
            if count != 1:
                raise StudyError(f"{CDL}: {device} has no single w=")
            seen.add(device)
        lines.append(line)
    if seen != set(width_of):
        raise StudyError(f"{CDL}: devices {sorted(set(width_of) - seen)} are missing")
    text = "\n".join(lines)
    return re.sub(rf"\b{CELL}\b", name, text)


def carried(cdl_text):
    """The candidate whose widths the CDL holds, or 'no candidate'."""
    widths = {}
    for line in cdl_text.splitlines():
        match = re.match(r"X([NP])(\d+)\s.*\bw=(\S+)", line)
        if match:
            widths[(match.group(1), int(match.group(2)))] = float(match.group(3))
    for candidate, groups in CANDIDATES.items():
        if all(widths.get(("N", index)) == groups[group][0] and
               widths.get(("P", index)) == groups[group][1]
               for group, indices in GROUPS.items() for index in indices):
            return f"candidate {candidate}"
    return "no candidate"


def states():
    """An input sequence that takes every single-input change of (A, B, CIN) in both directions."""
    unused = {(s, p) for s in range(8) for p in range(3)}

    # Hierholzer's walk on the cube with every edge in both directions
    path = []
    stack = [0]
    while stack:
        state = stack[-1]
        for pin in range(3):
            if (state, pin) in unused:
                unused.discard((state, pin))
                stack.append(state ^ (1 << pin))
                break
        else:
            path.append(stack.pop())
    path.reverse()
    if unused or len(path) != 25:
        raise StudyError("the input walk misses a transition")
    return path


def bit(state, pin):
    return (state >> PINS.index(pin)) & 1


def pwl(levels, vdd):
    """A PWL source text for a list of logic levels, one per STEP, inverted twice later."""
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = k * STEP
            points += [(start, levels[k - 1] * vdd), (start + EDGE, levels[k] * vdd)]
    points.append((len(levels) * STEP, levels[-1] * vdd))
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def deck(candidate, corner, kit_spice, models, walk, cdl_text):
    name, process, vdd, temp = corner
    dut = sized(cdl_text, CANDIDATES[candidate], "fa")
    a = [bit(s, "A") for s in walk]
    b = [bit(s, "B") for s in walk]
    c = [bit(s, "CIN") for s in walk]
    stop = len(walk) * STEP
    lines = [
        f"* {CELL} sizing candidate {candidate} at {name}",
        f'.lib "{models}" {process}',
        f'.include "{kit_spice}"',
        dut,
        f".temp {temp}",
        f"vvdd vdd 0 {vdd}",
        "* SHAPING: two kit inverters on each input; CIN from an equal adder",
        f"vsa sa 0 {pwl(a, vdd)}",
        f"vsb sb 0 {pwl(b, vdd)}",
        f"vsc sc 0 {pwl(c, vdd)}",
        "xa1 sa 0 0 vdd vdd a1 sky130_fd_sc_hd__inv_1",
        "xa2 a1 0 0 vdd vdd a sky130_fd_sc_hd__inv_1",
        "xb1 sb 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1",
        "xb2 b1 0 0 vdd vdd b sky130_fd_sc_hd__inv_1",
        "xc1 sc 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1",
        "xc2 c1 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1",
        "xdrive c2 c2 0 cin dsum 0 0 vdd vdd fa",
        "xdsum dsum 0 0 vdd vdd dsum_y sky130_fd_sc_hd__inv_1",
        "* DEVICE UNDER TEST",
        "xdut a b cin cout sum 0 0 vdd vdd fa",
        "* LOADS: a minimum inverter on SUM, the carry input of an equal adder on COUT",
        "xsload sum 0 0 vdd vdd sum_y sky130_fd_sc_hd__inv_1",
        "xcload 0 vdd cout lcout lsum 0 0 vdd vdd fa",
        ".options method=gear reltol=1e-4",
        ".control",
        f"tran 1p {stop:.6g} 0 5p",
        "wrdata waves.txt v(a) v(b) v(cin) v(sum) v(cout)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def waves(path):
    """{signal: (times, values)} from wrdata's columns of (time, value) pairs."""
    signals = ("A", "B", "CIN", "SUM", "COUT")
    times, values = [], {s: [] for s in signals}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(signals):
            raise StudyError(f"{path}: a line of {len(fields)} fields, not {2 * len(signals)}")
        numbers = [float(f) for f in fields]
        times.append(numbers[0])
        for k, signal in enumerate(signals):
            values[signal].append(numbers[2 * k + 1])
    if len(times) < 100:
        raise StudyError(f"{path}: only {len(times)} points")
    return times, values


def crossing(times, values, level, start, stop):
    """First time in [start, stop] where values cross level, interpolated."""
    for k in range(1, len(times)):
        if times[k] < start or times[k - 1] > stop:
            continue
        v0, v1 = values[k - 1] - level, values[k] - level
        if v0 == 0 or v0 * v1 < 0:
            return times[k - 1] + (times[k] - times[k - 1]) * v0 / (v0 - v1)
    return None


def level_at(times, values, when):
    for k in range(1, len(times)):
        if times[k] >= when:
            return values[k]
    return values[-1]


def delays(times, values, walk, vdd):
    """{(pin, output, edge of output): worst delay in s} over the walk, outputs checked."""
    half = vdd / 2
    worst = {}
    for k in range(1, len(walk)):
        before, after = walk[k - 1], walk[k]
        pin = PINS[(before ^ after).bit_length() - 1]
        start, stop = k * STEP, (k + 1) * STEP
        t_in = crossing(times, values[pin], half, start, stop)
        if t_in is None:
            raise StudyError(f"{pin} does not switch in step {k}")
        ones = bin(after).count("1")
        expect = {"SUM": ones & 1, "COUT": int(ones >= 2)}
        ones_before = bin(before).count("1")
        previous = {"SUM": ones_before & 1, "COUT": int(ones_before >= 2)}
        for output in ("SUM", "COUT"):
            settled = level_at(times, values[output], stop - 0.05e-9)
            if abs(settled - expect[output] * vdd) > 0.1 * vdd:
                raise StudyError(f"{output} is {settled:.3f} V at the end of step {k}, "
                                 f"not {expect[output]}")
            if expect[output] == previous[output]:
                continue
            t_out = crossing(times, values[output], half, t_in, stop)
            if t_out is None:
                raise StudyError(f"{output} does not follow {pin} in step {k}")
            key = (pin, output, "rise" if expect[output] else "fall")
            worst[key] = max(worst.get(key, 0.0), t_out - t_in)
    return worst


def simulate(candidate, corner, kit_spice, models, walk, cdl_text, folder):
    text = deck(candidate, corner, kit_spice, models, walk, cdl_text)
    ngspice.run(text, folder, name="sizing")
    times, values = waves(Path(folder) / "waves.txt")
    return delays(times, values, walk, corner[2])


def gate_width(candidate):
    widths = CANDIDATES[candidate]
    return sum(len(indices) * sum(widths[group]) for group, indices in GROUPS.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/famirror_sizing.py")
    parser.add_argument("--out", default="runs/famirror_sizing.md")
    parser.add_argument("--folder", default="build/study/famirror_sizing")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("famirror_sizing: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit_spice = Path(pdk_root) / KIT_SPICE
    if not kit_spice.is_file():
        print(f"famirror_sizing: no {kit_spice}", file=sys.stderr)
        return 1
    models = models_file()
    cdl_text = CDL.read_text()
    walk = states()

    work = [(candidate, corner) for candidate in CANDIDATES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {(candidate, corner[0]): pool.submit(
                       simulate, candidate, corner, kit_spice, models, walk, cdl_text,
                       Path(args.folder) / f"{candidate}.{corner[0]}")
                   for candidate, corner in work}
        results = {key: future.result() for key, future in futures.items()}

    # REPORT
    lines = [f"Generated by python3 benches/famirror_sizing.py from {CDL.relative_to(ROOT)}.", "",
             "Schematic delays of the mirror full adder for each sizing candidate, in the "
             "survey's fixture: every input shaped by two sky130_fd_sc_hd__inv_1, CIN driven "
             "by the COUT of an equal adder, SUM loaded by one sky130_fd_sc_hd__inv_1 and "
             "COUT by the CIN of an equal adder. The inputs walk through all 24 single-input "
             f"changes, {STEP * 1e9:g} ns apart; every output is checked at the end of each step. "
             "Delays run from the 50% point of the adder's input to the 50% point of its "
             "output. `tran 1p` with a largest step of 5 ps, ngspice on one thread, no "
             "parasitics.", "",
             "Widths (um) are NMOS/PMOS. The carry group is the five devices of each network "
             "that drive COUT_N, the sum groups the four parallel and the three series devices "
             "that drive SUM_N.", "",
             "| candidate | carry | sum parallel | sum series | inverters | total W (um) |",
             "|---|---|---|---|---|---|"]
    for candidate, widths in CANDIDATES.items():
        cells = " | ".join(f"{widths[g][0]:g}/{widths[g][1]:g}" for g in GROUPS)
        lines.append(f"| {candidate} | {cells} | {gate_width(candidate):.2f} |")
    lines += ["", "| candidate | corner | worst (ps) | worst arc | worst to COUT (ps) | "
              "worst to SUM (ps) |", "|---|---|---|---|---|---|"]
    worst_of = {}
    for candidate in CANDIDATES:
        for corner in CORNERS:
            found = results[(candidate, corner[0])]
            arc, delay = max(found.items(), key=lambda item: item[1])
            to_cout = max(v for k, v in found.items() if k[1] == "COUT")
            to_sum = max(v for k, v in found.items() if k[1] == "SUM")
            worst_of[candidate] = max(worst_of.get(candidate, 0.0), delay)
            lines.append(f"| {candidate} | {corner[0]} | {delay * 1e12:.1f} | "
                         f"{arc[0]} to {arc[1]} {arc[2]} | {to_cout * 1e12:.1f} | "
                         f"{to_sum * 1e12:.1f} |")
    lines += ["", "| candidate | worst over corners (ps) | total W (um) | "
              "worst delay x total W (ps um) |", "|---|---|---|---|"]
    for candidate in CANDIDATES:
        product = worst_of[candidate] * 1e12 * gate_width(candidate)
        lines.append(f"| {candidate} | {worst_of[candidate] * 1e12:.1f} | "
                     f"{gate_width(candidate):.2f} | {product:.0f} |")
    fastest = min(CANDIDATES, key=lambda candidate: worst_of[candidate])
    lines += ["", f"Lowest worst delay over the corners: {fastest}. "
              f"The widths in {CDL.relative_to(ROOT)} are those of {carried(cdl_text)}."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
