import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from umtess.characterise import ngspice     # noqa: E402

CELL = "umtess__mux4pass_1"
DECK = ROOT / "benches" / "mux4pass_margin.sp"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = ROOT / "cdl" / f"{CELL}.cdl"
REPORT = ROOT / "runs" / "mux4pass_margin.md"
FOLDER = ROOT / "build" / "mux4pass_margin"
MODELS = "libs.tech/combined/sky130.lib.spice"

PROCESSES = ("tt", "ss", "ff", "fs", "sf")
TEMPERATURES = (-40, 100)
SUPPLIES = (1.60, 1.95)
FIGURES = ("level_error_pct", "errors", "phases", "rise_ns", "fall_ns")
PHASES = 12             # selected, one and zero for each of A0 to A3
LEVEL_LIMIT_PCT = 10

# Same start-up as signoff's own runs of a deck.
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
TIMEOUT = 900           # s for one run


class MarginError(Exception):
    pass


def corner_name(process, temp, vdd):
    where = f"n{-temp}" if temp < 0 else f"{temp:03d}"
    return f"{process}_{where}C_{vdd:.2f}".replace(".", "v")


def corners():
    return [{"name": corner_name(process, temp, vdd), "process": process, "temp": temp,
             "vdd": vdd}
            for process in PROCESSES for temp in TEMPERATURES for vdd in SUPPLIES]


def header(corner, netlist, pdk_root):
    """The lines signoff puts after a deck's title: models, temperature, supply, cells."""
    return [f".lib {Path(pdk_root) / 'sky130A' / MODELS} {corner['process']}",
            ".option seed=1",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
            f".include {Path(netlist).resolve()}"]


def with_header(deck_text, lines):
    title, _, body = deck_text.partition("\n")
    return "\n".join([title, *lines, body])


def simulate(deck_text, folder, name="deck"):
    """Run a deck in its own folder; return ngspice's output, or raise on any sign of trouble."""
    try:
        return ngspice.run(deck_text, folder, name, TIMEOUT, SPICEINIT, quits=False)
    except ngspice.SimulationError as error:
        raise MarginError(str(error)) from None


def parse(output, names=FIGURES):
    """Each named figure, the worst (greatest) of its printed values.

    A name that is missing, or printed with anything but one finite number, is an error.
    """
    values = {name: [] for name in names}
    for line in output.splitlines():
        stripped = line.strip()
        if not stripped or "=" not in stripped:
            continue
        match = ngspice.FIGURE.match(stripped)
        name = stripped.split("=")[0].strip()
        if name not in values:
            continue
        if not match:
            raise MarginError(f"figure line '{stripped}' is not 'name = number'")
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MarginError(f"{name} is '{match.group(2)}', not a number")
        values[name].append(value)
    missing = [name for name, found in values.items() if not found]
    if missing:
        raise MarginError(f"not printed: {', '.join(missing)}")
    return {name: max(found) for name, found in values.items()}


def judge(figures):
    """Reasons why a corner fails; an empty list passes."""
    reasons = []
    if figures["level_error_pct"] > LEVEL_LIMIT_PCT:
        reasons.append(f"level error {figures['level_error_pct']:.3g}% above {LEVEL_LIMIT_PCT}%")
    if figures["errors"] != 0:
        reasons.append(f"{figures['errors']:g} phases off their rail")
    if figures["phases"] != PHASES:
        reasons.append(f"{figures['phases']:g} phases judged, not {PHASES}")
    for name in ("rise_ns", "fall_ns"):
        if not figures[name] > 0:
            reasons.append(f"{name} is {figures[name]:g}, not above 0")
    return reasons


def worst(results, name):
    """(corner, value) with the greatest value of a figure among the corners that have it."""
    found = [(result["corner"]["name"], result["figures"][name]) for result in results
             if result.get("figures")]
    if not found:
        return None
    return max(found, key=lambda pair: pair[1])


def run_corner(corner, deck_text, netlist, pdk_root, folder):
    result = {"corner": corner, "figures": None, "reasons": []}
    try:
        text = with_header(deck_text, header(corner, netlist, pdk_root))
        output = simulate(text, Path(folder) / corner["name"], name="mux4pass_margin")
        result["figures"] = parse(output)
        result["reasons"] = judge(result["figures"])
    except MarginError as error:
        result["reasons"] = [str(error)]
    return result


def run_all(deck_path, netlist, pdk_root, folder, jobs):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MarginError(f"there is no netlist {netlist}")
    if not Path(deck_path).is_file():
        raise MarginError(f"there is no deck {deck_path}")
    deck_text = Path(deck_path).read_text()
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda corner: run_corner(corner, deck_text, netlist, pdk_root,
                                                       folder), corners()))


def report(results, netlist, command):
    def number(result, name, form):
        figures = result["figures"]
        return "missing" if figures is None else format(figures[name], form)

    lines = [f"<!-- generated by `{command}`; do not edit -->", "",
             "# Switch mux margin", ""]
    failed = [result for result in results if result["reasons"]]
    kind = {".cdl": "schematic"}.get(Path(netlist).suffix, "netlist")
    if Path(netlist).resolve() == EXTRACTED:
        kind = "extracted netlist"
    shown = Path(netlist).resolve()
    if shown.is_relative_to(ROOT):
        shown = shown.relative_to(ROOT)
    lines += [f"The margin bench (`benches/mux4pass_margin.sp`) ran on the {kind} `{shown}` "
              f"at {len(results)} corners, with 5 fF on X. A corner passes when every one of "
              f"the {PHASES} judged phases has X within {LEVEL_LIMIT_PCT}% of its rail and "
              "every rising and falling delay was timed. "
              + ("Every corner passed." if not failed
                 else f"{len(failed)} corners failed."), ""]
    if kind == "schematic":
        lines += ["The schematic has no wiring and no junction areas, so its inner node "
                  "carries less capacitance than the layout will.", ""]

    summary = [("level error", "level_error_pct", "%", ".3g"), ("rise", "rise_ns", "ns", ".3f"),
               ("fall", "fall_ns", "ns", ".3f")]
    lines += ["| worst | corner | value |", "|---|---|---|"]
    for label, name, unit, form in summary:
        found = worst(results, name)
        if found:
            lines.append(f"| {label} | {found[0]} | {format(found[1], form)} {unit} |")
    lines += ["", "| corner | process | temperature (C) | supply (V) | level error (% of VDD) "
              "| errors | rise (ns) | fall (ns) | result |", "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        corner = result["corner"]
        verdict = "pass" if not result["reasons"] else "fail: " + "; ".join(result["reasons"])
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['temp']} "
                     f"| {corner['vdd']:.2f} | {number(result, 'level_error_pct', '.2g')} "
                     f"| {number(result, 'errors', 'g')} | {number(result, 'rise_ns', '.3f')} "
                     f"| {number(result, 'fall_ns', '.3f')} | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/mux4pass_margin.py")
    parser.add_argument("--schematic", action="store_true",
                        help=f"run on {SCHEMATIC.relative_to(ROOT)} instead of the extracted netlist")
    parser.add_argument("--netlist", type=Path, help="run on this netlist instead")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)

    netlist = arguments.netlist or (SCHEMATIC if arguments.schematic else EXTRACTED)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("mux4pass_margin: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        results = run_all(arguments.deck, netlist, pdk_root, arguments.folder, arguments.jobs)
    except MarginError as error:
        print(f"mux4pass_margin: {error}", file=sys.stderr)
        return 1

    command = "python3 benches/mux4pass_margin.py" + (" --schematic" if arguments.schematic
                                                      else "")
    if arguments.netlist:
        command += f" --netlist {arguments.netlist}"
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(report(results, netlist, command))

    failed = [result for result in results if result["reasons"]]
    for result in failed:
        print(f"mux4pass_margin: {result['corner']['name']}: {'; '.join(result['reasons'])}",
              file=sys.stderr)
    print(f"mux4pass_margin: {len(results) - len(failed)} of {len(results)} corners pass; "
          f"see {arguments.report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
