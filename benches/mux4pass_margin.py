import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from umtess import liberty                  # noqa: E402
from umtess.characterise import ngspice     # noqa: E402

CELL = "umtess__mux4pass_1"
DECK = ROOT / "benches" / "mux4pass_margin.sp"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = ROOT / "cdl" / f"{CELL}.cdl"
REPORT = ROOT / "runs" / "mux4pass_margin.md"
FOLDER = ROOT / "build" / "mux4pass_margin"
LIMITS = ROOT / "benches" / "mux4pass_margin_limits.toml"
MODELS = "libs.tech/combined/sky130.lib.spice"

PROCESSES = ("tt", "ss", "ff", "fs", "sf")
TEMPERATURES = (-40, 100)
SUPPLIES = (1.60, 1.95)
FIGURES = ("level_error_pct", "errors", "phases", "rise_ns", "fall_ns")
PHASES = 12             # selected, one and zero for each of A0 to A3
LEVEL_LIMIT_PCT = 10
DELAYS = ("rise_ns", "fall_ns")

# The deck's stimulus, as the Liberty limits read it (a test holds the deck to these).
EDGE_NS = 0.1           # every edge on A0 to A3, rail to rail
LOAD_PF = 0.005         # on X
DATA_INPUTS = ("A0", "A1", "A2", "A3")
# The arcs check of signoff holds each Liberty delay within 5% of ngspice.
LIBERTY_TOLERANCE = 0.05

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


def parse(output, names=FIGURES, least=()):
    """Each named figure, the worst of its printed values: the greatest, or the least for
    the names in `least`.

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
    return {name: min(found) if name in least else max(found) for name, found in values.items()}


# LIMITS
def interpolate(table, transition, load):
    """The table at one point, linear in both indices between the nearest entries.

    A point outside the table is refused, not extrapolated.
    """
    def bracket(index, value, what):
        if len(index) < 2 or not index[0] <= value <= index[-1]:
            raise MarginError(f"{what} {value:g} lies outside the table's {index[0]:g} to "
                              f"{index[-1]:g}")
        upper = next(i for i in range(1, len(index)) if value <= index[i])
        lower = upper - 1
        return lower, upper, (value - index[lower]) / (index[upper] - index[lower])

    i0, i1, u = bracket(table.index_1, transition, "input transition")
    j0, j1, v = bracket(table.index_2, load, "load")
    rows = table.values
    return ((1 - u) * ((1 - v) * rows[i0][j0] + v * rows[i0][j1])
            + u * ((1 - v) * rows[i1][j0] + v * rows[i1][j1]))


def liberty_delays(path, cell=CELL, corner=None):
    """{rise_ns, fall_ns}: the Liberty's worst A0 to A3 to X delay at the deck's edge and load.

    With `corner`, the library's operating conditions must bear that name.
    """
    try:
        library = liberty.read(path)
    except (OSError, liberty.LibertyError) as error:
        raise MarginError(f"Liberty {path}: {error}") from None
    if corner is not None and library.operating_conditions != corner:
        raise MarginError(f"Liberty {path} is for {library.operating_conditions}, not {corner}")
    found = [c for c in library.cells if c.name == cell]
    if len(found) != 1:
        raise MarginError(f"Liberty {path} holds {len(found)} cells named {cell}, not one")
    thresholds = library.thresholds
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        if thresholds.get(name) != 50:
            raise MarginError(f"Liberty {path}: {name} is {thresholds.get(name)}, and the deck "
                              "times at 50%")
    x = [pin for pin in found[0].pins if pin.name == "X"]
    if len(x) != 1:
        raise MarginError(f"Liberty {path}: {cell} has no output X")
    delays = {}
    for name, kind, edge in (("rise_ns", "cell_rise", "rise"), ("fall_ns", "cell_fall", "fall")):
        share = (thresholds[f"slew_upper_threshold_pct_{edge}"]
                 - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
        transition = EDGE_NS * share / thresholds["slew_derate_from_library"]
        values = {}
        for timing in x[0].timing:
            if timing.related_pin not in DATA_INPUTS:
                continue
            if timing.sense != "positive_unate":
                raise MarginError(f"Liberty {path}: {timing.related_pin} to X is "
                                  f"{timing.sense}, not positive_unate")
            if kind not in timing.tables:
                raise MarginError(f"Liberty {path}: {timing.related_pin} to X has no {kind}")
            try:
                value = interpolate(timing.tables[kind], transition, LOAD_PF)
            except MarginError as error:
                raise MarginError(f"Liberty {path}: {timing.related_pin} to X {kind}: "
                                  f"{error}") from None
            values[timing.related_pin] = max(values.get(timing.related_pin, value), value)
        missing = [pin for pin in DATA_INPUTS if pin not in values]
        if missing:
            raise MarginError(f"Liberty {path}: no arc from {', '.join(missing)} to X")
        delays[name] = max(values.values())
    return delays


def read_limits(path=LIMITS, root=ROOT):
    """{corner name: {rise_ns, fall_ns, reason, source}} for every corner of the gate.

    A row names either the configuration's Liberty of its corner or both stated bounds.
    A missing, unknown or doubled corner, a missing reason or a bound that is not a
    positive number is an error.
    """
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"limits {path}: {error}") from None
    if not isinstance(rows, list):
        raise MarginError(f"limits {path}: no [[corner]] rows")
    names = {corner["name"] for corner in corners()}
    limits = {}
    for row in rows:
        name = row.get("name")
        if name not in names:
            raise MarginError(f"limits {path}: '{name}' is not a corner of the gate")
        if name in limits:
            raise MarginError(f"limits {path}: {name} is given twice")
        unknown = set(row) - {"name", "liberty", "rise_ns", "fall_ns", "reason"}
        if unknown:
            raise MarginError(f"limits {path}: {name}: unknown keys {', '.join(sorted(unknown))}")
        if not isinstance(row.get("reason"), str) or not row["reason"].strip():
            raise MarginError(f"limits {path}: {name} has no reason")
        stated = [key for key in DELAYS if key in row]
        if "liberty" in row:
            if stated:
                raise MarginError(f"limits {path}: {name} gives both a Liberty and "
                                  f"{', '.join(stated)}")
            if not isinstance(row["liberty"], str) or not row["liberty"].strip():
                raise MarginError(f"limits {path}: {name} liberty is {row['liberty']!r}, "
                                  "not a path")
            source = Path(root) / row["liberty"]
            delays = liberty_delays(source, corner=name)
            limit = {key: value * (1 + LIBERTY_TOLERANCE) for key, value in delays.items()}
            limit["source"] = f"{row['liberty']} + {LIBERTY_TOLERANCE:.0%}"
        else:
            if len(stated) != 2:
                raise MarginError(f"limits {path}: {name} needs a Liberty or both rise_ns "
                                  "and fall_ns")
            for key in DELAYS:
                value = row[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value) or value <= 0:
                    raise MarginError(f"limits {path}: {name} {key} is {value!r}, not a "
                                      "positive number")
            limit = {key: float(row[key]) for key in DELAYS}
            limit["source"] = "stated"
        limit["reason"] = row["reason"]
        limits[name] = limit
    missing = sorted(names - set(limits))
    if missing:
        raise MarginError(f"limits {path}: no row for {', '.join(missing)}")
    return limits


def judge_levels(figures):
    """Reasons why a corner fails, its delays aside; an empty list passes."""
    reasons = []
    if figures["level_error_pct"] > LEVEL_LIMIT_PCT:
        reasons.append(f"level error {figures['level_error_pct']:.3g}% above {LEVEL_LIMIT_PCT}%")
    if figures["errors"] != 0:
        reasons.append(f"{figures['errors']:g} phases off their rail")
    if figures["phases"] != PHASES:
        reasons.append(f"{figures['phases']:g} phases judged, not {PHASES}")
    for name in DELAYS:
        if not figures[name] > 0:
            reasons.append(f"{name} is {figures[name]:g}, not above 0")
    return reasons


def judge(figures, limit):
    """Reasons why a corner fails, its delay limits included; an empty list passes."""
    reasons = judge_levels(figures)
    for name in DELAYS:
        if figures[name] > limit[name]:
            reasons.append(f"{name} {figures[name]:.4g} above its limit {limit[name]:.4g} "
                           f"({limit['source']})")
    return reasons


def worst(results, name):
    """(corner, value) with the greatest value of a figure among the corners that have it."""
    found = [(result["corner"]["name"], result["figures"][name]) for result in results
             if result.get("figures")]
    if not found:
        return None
    return max(found, key=lambda pair: pair[1])


def run_corner(corner, deck_text, netlist, pdk_root, folder, limit):
    result = {"corner": corner, "figures": None, "reasons": [], "limit": limit}
    try:
        text = with_header(deck_text, header(corner, netlist, pdk_root))
        output = simulate(text, Path(folder) / corner["name"], name="mux4pass_margin")
        result["figures"] = parse(output)
        result["reasons"] = judge(result["figures"], limit)
    except MarginError as error:
        result["reasons"] = [str(error)]
    return result


def run_all(deck_path, netlist, pdk_root, folder, jobs, limits_path=LIMITS):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MarginError(f"there is no netlist {netlist}")
    if not Path(deck_path).is_file():
        raise MarginError(f"there is no deck {deck_path}")
    limits = read_limits(limits_path)
    deck_text = Path(deck_path).read_text()
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda corner: run_corner(corner, deck_text, netlist, pdk_root,
                                                       folder, limits[corner["name"]]),
                             corners()))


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
              f"the {PHASES} judged phases has X within {LEVEL_LIMIT_PCT}% of its rail, "
              "every rising and falling delay was timed, and the worst rise and fall are "
              "within the corner's limits in `benches/mux4pass_margin_limits.toml`. A limit "
              f"is the configuration's Liberty plus {LIBERTY_TOLERANCE:.0%} at its "
              f"{sum(r['limit']['source'] != 'stated' for r in results)} corners here, and a "
              "stated bound at the others; the margin is the limit over the delay, less one. "
              + ("Every corner passed." if not failed
                 else f"{len(failed)} of {len(results)} corners failed."), ""]
    first = Path(netlist).read_text().splitlines()[:1]
    if first and first[0].startswith("*"):
        lines += [f"The netlist's first line: {first[0].lstrip('* ').strip()}", ""]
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
              "| errors | rise (ns) | rise limit (ns) | rise margin | fall (ns) "
              "| fall limit (ns) | fall margin | limit from | result |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]

    def margin(result, name):
        figures = result["figures"]
        if figures is None or not figures[name] > 0:
            return "missing"
        return f"{result['limit'][name] / figures[name] - 1:+.0%}"

    for result in results:
        corner, limit = result["corner"], result["limit"]
        verdict = "pass" if not result["reasons"] else "fail: " + "; ".join(result["reasons"])
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['temp']} "
                     f"| {corner['vdd']:.2f} | {number(result, 'level_error_pct', '.2g')} "
                     f"| {number(result, 'errors', 'g')} | {number(result, 'rise_ns', '.3f')} "
                     f"| {limit['rise_ns']:.3f} | {margin(result, 'rise_ns')} "
                     f"| {number(result, 'fall_ns', '.3f')} | {limit['fall_ns']:.3f} "
                     f"| {margin(result, 'fall_ns')} | {limit['source']} | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/mux4pass_margin.py")
    parser.add_argument("--schematic", action="store_true",
                        help=f"run on {SCHEMATIC.relative_to(ROOT)} instead of the extracted netlist")
    parser.add_argument("--netlist", type=Path, help="run on this netlist instead")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)

    netlist = arguments.netlist or (SCHEMATIC if arguments.schematic else EXTRACTED)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("mux4pass_margin: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        results = run_all(arguments.deck, netlist, pdk_root, arguments.folder, arguments.jobs,
                          arguments.limits)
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
