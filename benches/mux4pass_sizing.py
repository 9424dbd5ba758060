import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mux4pass_margin as margin                    # noqa: E402

ROOT = margin.ROOT
REPORT = ROOT / "runs" / "mux4pass_sizing.md"
FOLDER = ROOT / "build" / "mux4pass_sizing"
SELECTS = {"S0", "S0_N", "S1", "S1_N"}
EDGE = 1e-9             # s, start of the A0 edge in the level run
RAMP = 0.1e-9           # s
LEVEL_TIMES = (2e-9, 20e-9)         # s after the start of the edge
SWEEP_STEP = 0.001      # V
SLOW = 2e-6             # s for each way of the slow ramp on A0
SLOW_STEP = 1e-9        # largest step of the slow ramp, s
STEP = 20e-12           # largest transient step, s
WIRING = "2f"           # wiring estimate on INNER for the sensitivity run

# VARIANTS
# One parameter at a time away from the committed sizing.
KEEPERS = ["keeper L 0.3 um", "committed", "keeper L 1.0 um"]    # level runs as well
VARIANTS = [
    ("committed", {}),
    ("pass 0.42 um", {"pass": {"w": 0.42}}),
    ("pass 0.55 um", {"pass": {"w": 0.55}}),
    ("restorer PMOS L 0.15 um", {"restorer_p": {"l": 0.15}}),
    ("restorer PMOS L 0.25 um", {"restorer_p": {"l": 0.25}}),
    ("restorer PMOS L 0.5 um", {"restorer_p": {"l": 0.5}}),
    ("keeper L 0.3 um", {"keeper": {"l": 0.3}}),
    ("keeper L 1.0 um", {"keeper": {"l": 1.0}}),
    ("committed, 2 fF on INNER", {"inner_cap": WIRING}),
]


class SizingError(Exception):
    pass


# SCHEMATIC
def read_cell(path):
    """Subcircuit line, device lines with their role, and the end line of the CDL."""
    text = Path(path).read_text()
    subckt, devices, ends = None, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            subckt = words
        elif keyword == ".ENDS":
            ends = line
        elif keyword.startswith("X"):
            devices.append(_device(words))
    if subckt is None or ends is None or subckt[1] != margin.CELL:
        raise SizingError(f"{path} has no subcircuit {margin.CELL}")
    roles = [device["role"] for device in devices]
    for role in ("pass", "restorer_n", "restorer_p", "keeper", "output_n", "output_p"):
        if role not in roles:
            raise SizingError(f"{path}: no device found as {role}")
    if roles.count("pass") != 6 or roles.count("keeper") != 1 or roles.count("restorer_p") != 1:
        raise SizingError(f"{path}: expected six pass devices, one restorer PMOS and one keeper")
    return {"subckt": subckt, "devices": devices, "ends": ends}


def _device(words):
    name, drain, gate, source, bulk, model = words[:6]
    sizes = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        try:
            sizes[key.lower()] = float(value)
        except ValueError:
            raise SizingError(f"device {name}: '{word}' is not a size") from None
    nets = {drain.upper(), source.upper()}
    kind = "n" if "nfet" in model else "p" if "pfet" in model else None
    gate_net = gate.upper()
    if kind == "n" and gate_net in SELECTS:
        role = "pass"
    elif gate_net == "INNER":
        role = f"restorer_{kind}"
    elif gate_net == "INNER_N" and "INNER" in nets:
        role = "keeper"
    elif gate_net == "INNER_N" and "X" in nets:
        role = f"output_{kind}"
    else:
        raise SizingError(f"device {name} has no known role")
    return {"name": name, "nets": [drain, gate, source, bulk], "model": model,
            "sizes": sizes, "role": role}


def sizes(cell, role):
    return [device["sizes"] for device in cell["devices"] if device["role"] == role]


def netlist(cell, changes, keeper=True, inner_ports=False):
    """The cell with sizes changed per role; the keeper left out, INNER and INNER_N as ports."""
    ports = cell["subckt"][1:]
    if inner_ports:
        ports = ports + ["INNER", "INNER_N"]
    lines = [".SUBCKT " + " ".join(ports)]
    for device in cell["devices"]:
        if device["role"] == "keeper" and not keeper:
            continue
        values = dict(device["sizes"], **changes.get(device["role"], {}))
        lines.append(" ".join([device["name"], *device["nets"], device["model"]]
                              + [f"{key}={value:g}" for key, value in values.items()]))
    if "inner_cap" in changes:
        lines.append(f"CINNER INNER 0 {changes['inner_cap']}")
    lines.append(cell["ends"])
    return "\n".join(lines) + "\n"


# LEVELS
def level_deck(cell, corner, pdk_root, changes=None):
    """INNER through two pass devices without the keeper, and the restorer's trip points."""
    vdd = corner["vdd"]
    with_keeper = netlist(cell, changes or {}, keeper=True, inner_ports=True).replace(
        margin.CELL, "mux_keeper")
    without = netlist(cell, changes or {}, keeper=False, inner_ports=True).replace(
        margin.CELL, "mux_open")
    times = [EDGE + at for at in LEVEL_TIMES]
    models = Path(pdk_root) / "sky130A" / margin.MODELS
    lines = [
        "mux4pass_sizing: inner-node levels and restorer trip points",
        f".lib {models} {corner['process']}",
        f".temp {corner['temp']}",
        with_keeper, without,
        f"vpwr vpwr 0 {vdd}",
        f"vsel sel 0 {vdd}",
        "",
        "* A0 SELECTED, EDGE WITH THE OTHER INPUTS LOW",
        f"vedge edge 0 pwl(0 0 {EDGE:g} 0 {EDGE + RAMP:g} {vdd})",
        "xrise edge 0 0 0 0 sel 0 sel xrise 0 0 vpwr vpwr irise nrise mux_open",
        "crise xrise 0 5f",
        "",
        "* INNER FORCED",
        "vforce force 0 0",
        "xforcek 0 0 0 0 0 sel 0 sel xforcek 0 0 vpwr vpwr force nforcek mux_keeper",
        "xforceo 0 0 0 0 0 sel 0 sel xforceo 0 0 vpwr vpwr force nforceo mux_open",
        "",
        "* A0 RAMPED SLOWLY THROUGH THE TREE, UP AND DOWN",
        f"vsweep sweep 0 pwl(0 0 {SLOW:g} {vdd} {2 * SLOW:g} 0)",
        "xtreek sweep 0 0 0 0 sel 0 sel xtreek 0 0 vpwr vpwr itreek ntreek mux_keeper",
        "xtreeo sweep 0 0 0 0 sel 0 sel xtreeo 0 0 vpwr vpwr itreeo ntreeo mux_open",
        "",
        ".control",
        "set num_threads=1",
        f"tran 10p {times[-1] + 1e-9:g} 0 {STEP:g}",
        *[f"meas tran inner_{k} find v(irise) at={at:g}" for k, at in enumerate(times)],
        f"dc vforce 0 {vdd} {SWEEP_STEP}",
        *_crossing("dc", "trip_keeper", "v(nforcek)", "v(force)", vdd, "fall"),
        *_crossing("dc", "trip_open", "v(nforceo)", "v(force)", vdd, "fall"),
        f"tran 1n {2 * SLOW:g} 0 {SLOW_STEP:g}",
        *_crossing("tran", "input_up_keeper", "v(ntreek)", "v(sweep)", vdd, "fall"),
        *_crossing("tran", "input_up_open", "v(ntreeo)", "v(sweep)", vdd, "fall"),
        *_crossing("tran", "input_down_keeper", "v(ntreek)", "v(sweep)", vdd, "rise"),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _crossing(analysis, name, node, swept, vdd, edge):
    """Value of `swept` where a node first crosses half supply, measured only when it does."""
    half = vdd / 2
    return [f"if vecmax({node}) > {half}",
            f"  if vecmin({node}) < {half}",
            f"    meas {analysis} {name} find {swept} when {node}={half} {edge}=1",
            "  end",
            "end"]


LEVELS = ("inner_0", "inner_1", "trip_keeper", "trip_open", "input_up_keeper",
          "input_up_open", "input_down_keeper")


def optional(output, name):
    """A figure that may be absent because its node never crossed; garbled is still an error."""
    try:
        return margin.parse(output, (name,))[name]
    except margin.MarginError as error:
        if str(error).startswith("not printed"):
            return None
        raise


def run_levels(cell, label, changes, corner, pdk_root, folder):
    where = Path(folder) / "levels" / _folder(label) / corner["name"]
    output = margin.simulate(level_deck(cell, corner, pdk_root, changes), where, name="levels")
    return {name: optional(output, name) for name in LEVELS}


def _folder(label):
    return re.sub(r"\W+", "_", label).strip("_")


# DELAYS
def run_delays(cell, label, changes, corner, pdk_root, folder, deck_text):
    where = Path(folder) / _folder(label) / corner["name"]
    where.mkdir(parents=True, exist_ok=True)
    path = where / f"{margin.CELL}.spice"
    path.write_text(netlist(cell, changes))
    text = margin.with_header(deck_text, margin.header(corner, path, pdk_root))
    output = margin.simulate(text, where, name="mux4pass_margin")
    return {name: optional(output, name) for name in margin.FIGURES}


# REPORT
def _value(value, form=".3f"):
    return "none" if value is None else format(value, form)


def _worst(rows, name):
    found = [(corner, figures[name]) for corner, figures in rows if figures[name] is not None]
    missing = [corner for corner, figures in rows if figures[name] is None]
    if missing:
        return f"none at {', '.join(missing)}"
    corner, value = max(found, key=lambda pair: pair[1])
    return f"{value:.3f} ({corner})"


def report(cell, delays, levels, command):
    committed = {role: sizes(cell, role) for role in
                 ("pass", "restorer_n", "restorer_p", "keeper", "output_n", "output_p")}
    names = [corner["name"] for corner in margin.corners()]
    lines = [f"<!-- generated by `{command}`; do not edit -->", "",
             "# Switch mux sizing study", "",
             "Every run is on the schematic of `umtess__mux4pass_1` (`cdl/umtess__mux4pass_1.cdl`) "
             "with one size changed at a time, at the 20 corners of the operating range. "
             "The schematic has no wiring and no junction areas. The last variant adds "
             f"{WIRING.removesuffix('f')} fF on INNER as an estimate of the wiring.", "",
             "| device | W (um) | L (um) |", "|---|---|---|"]
    labels = {"pass": "pass devices (6)", "restorer_n": "restorer NMOS",
              "restorer_p": "restorer PMOS", "keeper": "keeper PMOS",
              "output_n": "output NMOS", "output_p": "output PMOS"}
    for role, found in committed.items():
        widths = sorted({size["w"] for size in found})
        lengths = sorted({size["l"] for size in found})
        width = f"{widths[0]:g}" if role == "pass" or len(found) == 1 else \
            " + ".join(f"{size['w']:g}" for size in found)
        lines.append(f"| {labels[role]} | {width} | {', '.join(f'{x:g}' for x in lengths)} |")

    # DELAY SUMMARY
    lines += ["", "## Delays", "",
              "The delays are those of the margin bench (`benches/mux4pass_margin.sp`): A 50% "
              "to X 50%, 5 fF on X, the worst of A0 to A3. 'none' means that X did not reach "
              "its level within the bench's 25 ns.", "",
              "| variant | worst rise (ns) | worst fall (ns) | corners failing | "
              "rise fs_n40C_1v60 (ns) | rise ss_n40C_1v60 (ns) |",
              "|---|---|---|---|---|---|"]
    for label, _ in VARIANTS:
        rows = [(name, delays[label][name]) for name in names]
        failing = [name for name, figures in rows if _fails(figures)]
        lines.append(f"| {label} | {_worst(rows, 'rise_ns')} | {_worst(rows, 'fall_ns')} "
                     f"| {len(failing)} | {_value(delays[label]['fs_n40C_1v60']['rise_ns'])} "
                     f"| {_value(delays[label]['ss_n40C_1v60']['rise_ns'])} |")

    for title, name in (("Rise at every corner (ns)", "rise_ns"),
                        ("Fall at every corner (ns)", "fall_ns")):
        lines += ["", f"### {title}", "",
                  "| corner | " + " | ".join(label for label, _ in VARIANTS) + " |",
                  "|---" * (len(VARIANTS) + 1) + "|"]
        for corner in names:
            lines.append(f"| {corner} | " + " | ".join(
                _value(delays[label][corner][name]) for label, _ in VARIANTS) + " |")

    # LEVELS
    lines += ["", "## Inner-node levels of the committed sizing", "",
              "INNER is read 2 ns and 20 ns after the start of a 0.1 ns edge on A0, through the "
              "two pass devices, with the keeper left out and 5 fF on X. The trip point is "
              "the INNER level at which INNER_N crosses half supply in a DC sweep of INNER, "
              "with the keeper in place and left out. A source on INNER overrides the "
              "keeper, so the two agree. The input trip points ramp A0 through the tree "
              f"instead, {SLOW * 1e6:g} us up and {SLOW * 1e6:g} us down, where the keeper "
              "holds a 1 until A0 falls to the last column. Margin is the level at 2 ns or "
              "20 ns less the trip point without the keeper. 'none' means that INNER_N did "
              "not cross half supply.", "",
              "| corner | INNER at 2 ns (V) | INNER at 20 ns (V) | trip, keeper (V) "
              "| trip, no keeper (V) | margin at 2 ns (mV) | margin at 20 ns (mV) "
              "| A0 rising, keeper (V) | A0 rising, no keeper (V) | A0 falling, keeper (V) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in names:
        found = levels["committed"][corner]
        margins = [None if found[name] is None or found["trip_open"] is None
                   else 1000 * (found[name] - found["trip_open"])
                   for name in ("inner_0", "inner_1")]
        lines.append(f"| {corner} | " + " | ".join(
            [_value(found["inner_0"]), _value(found["inner_1"]), _value(found["trip_keeper"]),
             _value(found["trip_open"]), *[_value(value, ".0f") for value in margins],
             _value(found["input_up_keeper"]), _value(found["input_up_open"]),
             _value(found["input_down_keeper"])]) + " |")

    # KEEPER AGAINST THE TREE
    lines += ["", "## Keeper against the tree", "",
              "The A0 level of the slow ramp at which the tree takes INNER back from the "
              "keeper (INNER_N rising through half supply), for each keeper length. A lower "
              "level means a stronger keeper.", "",
              "| corner | " + " | ".join(KEEPERS) + " |", "|---" * (len(KEEPERS) + 1) + "|"]
    for corner in names:
        lines.append(f"| {corner} | " + " | ".join(
            _value(levels[label][corner]["input_down_keeper"]) for label in KEEPERS) + " |")
    return "\n".join(lines) + "\n"


def _fails(figures):
    if any(figures[name] is None for name in margin.FIGURES):
        return True
    return bool(margin.judge_levels(figures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/mux4pass_sizing.py")
    parser.add_argument("--schematic", type=Path, default=margin.SCHEMATIC)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--write", nargs=2, metavar=("VARIANT", "FILE"),
                        help="only write the schematic of one variant, by its label, to FILE")
    arguments = parser.parse_args(argv)

    if arguments.write:
        label, path = arguments.write
        if label not in dict(VARIANTS):
            print(f"mux4pass_sizing: no variant '{label}'; the variants are "
                  + ", ".join(f"'{name}'" for name, _ in VARIANTS), file=sys.stderr)
            return 1
        try:
            text = netlist(read_cell(arguments.schematic), dict(VARIANTS)[label])
        except (SizingError, OSError) as error:
            print(f"mux4pass_sizing: {error}", file=sys.stderr)
            return 1
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(f"* The schematic of {margin.CELL}, variant '{label}' of the "
                              "sizing study; written by benches/mux4pass_sizing.py --write\n"
                              + text)
        print(f"mux4pass_sizing: wrote {path}")
        return 0

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("mux4pass_sizing: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        cell = read_cell(arguments.schematic)
        deck_text = margin.DECK.read_text()
        corners = margin.corners()
        with ThreadPoolExecutor(arguments.jobs) as pool:
            level_jobs = {(label, corner["name"]): pool.submit(
                run_levels, cell, label, dict(VARIANTS)[label], corner, pdk_root,
                arguments.folder) for label in KEEPERS for corner in corners}
            delay_jobs = {(label, corner["name"]): pool.submit(
                run_delays, cell, label, changes, corner, pdk_root, arguments.folder,
                deck_text) for label, changes in VARIANTS for corner in corners}
            levels = {label: {} for label in KEEPERS}
            for (label, name), job in level_jobs.items():
                levels[label][name] = job.result()
            delays = {label: {} for label, _ in VARIANTS}
            for (label, name), job in delay_jobs.items():
                delays[label][name] = job.result()
    except (SizingError, margin.MarginError, OSError) as error:
        print(f"mux4pass_sizing: {error}", file=sys.stderr)
        return 1

    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(report(cell, delays, levels, "python3 benches/mux4pass_sizing.py"))
    print(f"mux4pass_sizing: wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
