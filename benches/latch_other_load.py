import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from umtess import liberty                                  # noqa: E402
from umtess.cells import CELLS                              # noqa: E402
from umtess.characterise import config, measure, ngspice    # noqa: E402
from umtess.characterise import deck as decks               # noqa: E402
from umtess.characterise.core import (DELAY_SHARE, LOADS, START, TRANSITIONS,  # noqa: E402
                                      largest_step, ramp_time, settle_time)
from umtess.characterise.latch import GAP, PREPARE_TRANSITION, Edge, points  # noqa: E402

import mux4pass_margin as margin                            # noqa: E402

CELL = "umtess__cfglatch_1"
CONFIG = "signoff/central.toml"
FOLDER = ROOT / "build" / "study" / "latch_other_load"
REPORT = ROOT / "runs" / "latch_other_load.md"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60")
WORKERS = 2             # ngspice sessions at once

# The Liberty thresholds that the stimulus below assumes (a 20-80% index, 50% delays).
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
              "slew_derate_from_library": 1}

# SIGNOFF'S ARCS BAR
TOLERANCE_SHARE = 0.05
TOLERANCE_NS = 0.002

# POINTS
# Every grid entry and the middle between neighbours, where bilinear interpolation
# strays most from the cell.
def between(grid):
    return tuple(sorted(set(grid) | {(a + b) / 2 for a, b in zip(grid, grid[1:])}))


SLEWS = between(TRANSITIONS)        # ns
MEASURED_LOADS = between(LOADS)     # pF
LIGHTEST = LOADS[0]                 # pF, the tables' first load
OTHER_CASES = ("open", "lightest", "heaviest", "equal")

# LOADING RULE
# The other output within a width of the measured one's load, checked in the legal
# region only. The heavier side stops at max_capacitance; the lighter side may go below
# the tables' first load, down to nothing.
RULE_WIDTHS = (0.00015, 0.0002, 0.00025)    # pF
RULE_CASES = ("lighter", "heavier")

# The issue's probe: D to Q fall at tt_025C_1v80 with only Q loaded.
PROBE = {"corner": "tt_025C_1v80", "related": "D", "output": "Q", "edge": "fall",
         "transition_ns": 0.0235, "load_pf": 0.0176}


class StudyError(Exception):
    pass


# CELL

@dataclass(frozen=True)
class Pins:
    cell: str
    data: str
    data_n: str | None      # driven as the complement of data, when the cell has one
    enable: str
    state: str              # the output that follows data (IQ)
    inverse: str            # IQN
    inputs: tuple
    outputs: tuple


def pins_of(name, description=None):
    """The pins of a latch, from its entry in umtess.cells unless a description is given."""
    if description is None:
        description = CELLS.get(name)
    if description is None or not description.latch:
        raise StudyError(f"{name} is not a latch of umtess.cells")
    latch = description.latch
    data, enable, data_n = latch.get("data_in"), latch.get("enable"), latch.get("data_in_n")
    expected = {data, enable} | ({data_n} if data_n else set())
    if set(description.inputs) != expected or len(description.inputs) != len(expected):
        raise StudyError(f"{name}: inputs {description.inputs} are not {sorted(expected)}")
    by_function = {function: pin for pin, function in description.outputs.items()}
    if sorted(by_function) != ["IQ", "IQN"] or len(description.outputs) != 2:
        raise StudyError(f"{name}: outputs {description.outputs} are not one IQ and one IQN")
    return Pins(name, data, data_n, enable, by_function["IQ"], by_function["IQN"],
                tuple(description.inputs), (by_function["IQ"], by_function["IQN"]))


def level(pins, output, stored):
    return stored if output == pins.state else 1 - stored


def other(pins, output):
    return pins.inverse if output == pins.state else pins.state


# STIMULUS
# Each transient stores `written` by one edge of `related`: a data edge while the latch
# is transparent, or a rising enable with the data already at the new value. The state
# is set first as the characteriser sets it, so a grid point repeats its run exactly.

@dataclass(frozen=True)
class Transient:
    related: str
    written: int


def transients(pins):
    return [Transient(pin, written) for pin in (pins.data, pins.enable) for written in (1, 0)]


def stimulus(pins, transient, transition_ns, loads, vdd):
    """A decks.Run and the time its measured edge starts, in s; loads in pF."""
    written = transient.written
    stored = 1 - written
    initial = {pins.data: stored, pins.enable: 1}
    if pins.data_n:
        initial[pins.data_n] = 1 - stored
    edges = []
    begin = START
    prepare = ramp_time(PREPARE_TRANSITION)

    def data_edge(start, duration, value):
        edges.append(Edge(pins.data, start, duration, value))
        if pins.data_n:
            edges.append(Edge(pins.data_n, start, duration, 1 - value))

    if transient.related == pins.enable:
        edges.append(Edge(pins.enable, begin, prepare, 0))
        begin += prepare + GAP
        data_edge(begin, prepare, written)
        begin += prepare + GAP

    duration = ramp_time(transition_ns)
    if transient.related == pins.enable:
        edges.append(Edge(pins.enable, begin, duration, 1))
    else:
        data_edge(begin, duration, written)
    heaviest = max(loads.values())
    run = decks.Run("run", points(initial, edges, vdd),
                    {output: load * 1e-12 for output, load in loads.items()},
                    begin + duration + settle_time(heaviest), largest_step(transition_ns, heaviest))
    return run, begin


def delays(wave, pins, transient, begin, stop, vdd):
    """{output: 50% to 50% delay in ns} of one transient, whose outputs must start at the
    stored and end at the written levels."""
    time = wave["time"]
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise StudyError(f"the record ends at {time[-1]:.4g} s, not {stop:.4g} s")
    driver = wave[f"v({decks.node(transient.related)})"]
    edge = "fall" if transient.related == pins.data and transient.written == 0 else "rise"
    try:
        middle = measure.crossing(time, driver, DELAY_SHARE * vdd, edge, after=begin)
        found = {}
        for output in pins.outputs:
            values = wave[f"v({decks.node(output)})"]
            before = float(values[max(0, int((time < begin).sum()) - 1)])
            for when, value, stored in (("before the edge", before, 1 - transient.written),
                                        ("at the end", float(values[-1]), transient.written)):
                expected = level(pins, output, stored) * vdd
                if not abs(value - expected) <= 0.01 * vdd:
                    raise StudyError(f"{output} is {value:.4g} V {when}, not {expected:.4g} V")
            rising = level(pins, output, transient.written) == 1
            crossed = measure.crossing(time, values, DELAY_SHARE * vdd,
                                       "rise" if rising else "fall", after=begin)
            found[output] = (crossed - middle) * 1e9
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None
    return found


class Simulator:
    """One ngspice session of the cell at one corner."""

    def __init__(self, pins, netlist, models, corner, folder):
        self.pins = pins
        self.corner = corner
        self.folder = Path(folder)
        self.saved = [f"v({decks.node(pin)})" for pin in (*pins.inputs, *pins.outputs)]
        try:
            ports = decks.subcircuit_ports(netlist, pins.cell)
            lines = decks.circuit(f"{pins.cell} other-output load at {corner.name}", models,
                                  corner.process, Path(netlist).resolve(), pins.cell, ports,
                                  pins.inputs, list(pins.outputs), corner.vdd, corner.temp)
        except (OSError, decks.DeckError) as error:
            raise StudyError(f"{netlist}: {error}") from None
        self.session = ngspice.Session("\n".join(lines + [".end", ""]), self.folder, "study")
        self.session.command(*decks.setup_lines(self.saved))

    def delays(self, transient, transition_ns, loads):
        run, begin = stimulus(self.pins, transient, transition_ns, loads, self.corner.vdd)
        path = self.folder / f"{run.name}.txt"
        path.unlink(missing_ok=True)
        where = (f"{self.pins.cell} at {self.corner.name}: {transient.related} writing "
                 f"{transient.written}, {transition_ns:g} ns, "
                 + ", ".join(f"{pin} {load * 1e3:g} fF" for pin, load in loads.items()))
        try:
            self.session.command(*decks.run_lines(run, self.pins.inputs, list(self.pins.outputs),
                                                  self.saved))
            wave = measure.read_wrdata(path, self.saved)
            return delays(wave, self.pins, transient, begin, run.stop, self.corner.vdd)
        except (ngspice.SimulationError, measure.MeasureError, StudyError) as error:
            raise StudyError(f"{where}: {error}") from None

    def close(self):
        self.session.close()


# LIBERTY

def interpolate(table, transition, load):
    """The table at one point as the switch mux margin bench reads it, bilinear between
    the nearest entries; a point outside the table is refused."""
    try:
        return margin.interpolate(table, transition, load)
    except margin.MarginError as error:
        raise StudyError(str(error)) from None


@dataclass
class CellTables:
    tables: dict            # (related, output, edge) -> liberty.Table
    max_capacitance: dict   # output -> pF


def read_tables(path, pins, corner_name):
    """The delay tables of the cell's arcs from data and enable, and each output's
    max_capacitance, from the Liberty of one corner."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"there is no Liberty file {path}")
    try:
        library = liberty.read(path)
    except (liberty.LibertyError, ValueError, IndexError, KeyError) as error:
        raise StudyError(f"Liberty {path}: {error}") from None
    if library.operating_conditions != corner_name:
        raise StudyError(f"Liberty {path} is for {library.operating_conditions}, "
                         f"not {corner_name}")
    for name, value in THRESHOLDS.items():
        if library.thresholds.get(name) != value:
            raise StudyError(f"Liberty {path}: {name} is {library.thresholds.get(name)}, "
                             f"not {value}")
    cells = [cell for cell in library.cells if cell.name == pins.cell]
    if len(cells) != 1:
        raise StudyError(f"Liberty {path} holds {len(cells)} cells named {pins.cell}, not one")
    tables, limits = {}, {}
    for output in pins.outputs:
        found = [pin for pin in cells[0].pins if pin.name == output]
        if len(found) != 1:
            raise StudyError(f"Liberty {path}: {pins.cell} has {len(found)} pins {output}")
        limit = found[0].max_capacitance
        if limit is None or not limit > 0 or not math.isfinite(limit):
            raise StudyError(f"Liberty {path}: {output} has max_capacitance {limit}, "
                             "not a positive number")
        limits[output] = limit
        for related in (pins.data, pins.enable):
            timings = [timing for timing in found[0].timing
                       if timing.related_pin == related and timing.sense is not None]
            if len(timings) != 1:
                raise StudyError(f"Liberty {path}: {related} to {output} has {len(timings)} "
                                 "delay arcs, not one")
            for edge in ("rise", "fall"):
                table = timings[0].tables.get(f"cell_{edge}")
                if table is None:
                    raise StudyError(f"Liberty {path}: {related} to {output} has no cell_{edge}")
                tables[(related, output, edge)] = table
    return CellTables(tables, limits)


# ERRORS
# error = table - simulated: above zero the table is slower than the cell, which hides
# hold violations; below zero it is faster, which hides setup violations.

def error_of(table_ns, simulated_ns):
    if not (math.isfinite(table_ns) and math.isfinite(simulated_ns)) or not simulated_ns > 0:
        raise StudyError(f"table {table_ns} ns against simulated {simulated_ns} ns")
    return table_ns - simulated_ns


def within(table_ns, simulated_ns):
    """Whether the table is within signoff's 5% or 2 ps of the simulation."""
    error = abs(error_of(table_ns, simulated_ns))
    return error <= TOLERANCE_NS or error <= TOLERANCE_SHARE * simulated_ns


def share(point):
    return error_of(point["table_ns"], point["simulated_ns"]) / point["simulated_ns"]


def worst(found, direction):
    """The point whose table lies furthest, as a share of the simulation, on the slow
    side (direction "slow") or the fast side ("fast"); None when no point lies there."""
    if direction not in ("slow", "fast"):
        raise ValueError(f"direction is slow or fast, not {direction}")
    sign = 1 if direction == "slow" else -1
    chosen, furthest = None, 0.0
    for point in found:
        distance = sign * share(point)
        if distance > furthest:
            chosen, furthest = point, distance
    return chosen


def loads_of(pins, output, load, other_pf):
    return {output: load, other(pins, output): other_pf}


def other_load(case, load, heaviest, width=None):
    if case == "open":
        return 0.0
    if case == "lightest":
        return LIGHTEST
    if case == "heaviest":
        return heaviest
    if case == "equal":
        return load
    if case == "lighter":
        return max(0.0, load - width)
    if case == "heavier":
        return min(heaviest, load + width)
    raise ValueError(f"unknown case {case}")


def output_edge(pins, output, transient):
    return "rise" if level(pins, output, transient.written) else "fall"


# STUDY

def study_corner(pins, corner, netlist, models, cell_tables, folder):
    """Every compared point of one corner: [{corner, related, output, edge, transition_ns,
    load_pf, other_pf, case, width_pf, simulated_ns, table_ns}], loads in pF, times in ns;
    width_pf is None outside the loading rule's cases."""
    simulator = Simulator(pins, netlist, models, corner, folder)
    results = {}
    found = []
    try:
        for transient in transients(pins):
            for transition_ns in SLEWS:
                for output in pins.outputs:
                    heaviest = cell_tables.max_capacitance[other(pins, output)]
                    edge = output_edge(pins, output, transient)
                    table = cell_tables.tables[(transient.related, output, edge)]
                    for load in MEASURED_LOADS:
                        cases = [(case, None) for case in OTHER_CASES]
                        if legal_load(load, cell_tables, output):
                            cases += [(case, width) for width in RULE_WIDTHS
                                      for case in RULE_CASES]
                        for case, width in cases:
                            loads = loads_of(pins, output, load,
                                             other_load(case, load, heaviest, width))
                            key = (transient, transition_ns, tuple(sorted(loads.items())))
                            if key not in results:
                                results[key] = simulator.delays(transient, transition_ns, loads)
                            found.append({"corner": corner.name, "related": transient.related,
                                          "output": output, "edge": edge,
                                          "transition_ns": transition_ns, "load_pf": load,
                                          "other_pf": loads[other(pins, output)], "case": case,
                                          "width_pf": width,
                                          "simulated_ns": float(results[key][output]),
                                          "table_ns": interpolate(table, transition_ns, load)})
    finally:
        simulator.close()
    return found


def probe(pins, corner, netlist, models, cell_tables, folder, other_pf):
    """The issue's probe point with other_pf on the other output: (simulated, table) ns."""
    transient = Transient(PROBE["related"], 0 if PROBE["edge"] == "fall" else 1)
    if level(pins, PROBE["output"], transient.written) != (PROBE["edge"] == "rise"):
        raise StudyError("the probe's edge does not follow from its output")
    simulator = Simulator(pins, netlist, models, corner, folder)
    try:
        simulated = simulator.delays(transient, PROBE["transition_ns"],
                                     loads_of(pins, PROBE["output"], PROBE["load_pf"], other_pf))
    finally:
        simulator.close()
    table = cell_tables.tables[(PROBE["related"], PROBE["output"], PROBE["edge"])]
    return (float(simulated[PROBE["output"]]),
            interpolate(table, PROBE["transition_ns"], PROBE["load_pf"]))


def legal_load(load, cell_tables, output):
    return load <= cell_tables.max_capacitance[output] * (1 + 1e-9)


def legal(point, cell_tables):
    return legal_load(point["load_pf"], cell_tables, point["output"])


# REPORT

def describe(point):
    return (f"{point['related']} to {point['output']} {point['edge']}, "
            f"{point['transition_ns']:g} ns, {point['load_pf'] * 1e3:g} fF "
            f"({point['other_pf'] * 1e3:g} fF on the other)")


def outside(found):
    return sum(not within(point["table_ns"], point["simulated_ns"]) for point in found)


def worst_cells(found):
    cells = []
    for direction in ("slow", "fast"):
        point = worst(found, direction)
        if point is None:
            cells += ["none", ""]
        else:
            error_ps = (point["table_ns"] - point["simulated_ns"]) * 1e3
            cells += [f"{share(point) * 100:+.1f}% ({error_ps:+.1f} ps)", describe(point)]
    return cells


def row(cells):
    return "| " + " | ".join(cells) + " |"


def derates(found):
    """(least, greatest) simulated over table delay among the points, each with its point."""
    ratios = []
    for point in found:
        error_of(point["table_ns"], point["simulated_ns"])
        if not point["table_ns"] > 0:
            raise StudyError(f"the table gives {point['table_ns']} ns at {describe(point)}")
        ratios.append((point["simulated_ns"] / point["table_ns"], point))
    if not ratios:
        raise StudyError("no points to derate")
    return min(ratios, key=lambda pair: pair[0]), max(ratios, key=lambda pair: pair[0])


def report(pins, found, limits, probes, command, source=None):
    tables = CellTables({}, limits)
    in_legal = [point for point in found if legal(point, tables)]
    lines = [f"<!-- generated by `{command}`; do not edit -->", "",
             f"# Load on the other output of {pins.cell}", "",
             f"Both outputs of {pins.cell} are nodes of its storage loop, so the load on one "
             "can move the other's edges. The characteriser puts the same load on "
             f"{pins.state} and {pins.inverse} in every delay run. Signoff's arcs check "
             "simulates its grid point the same way and, where the table misses, again with "
             "the other output at the tables' first load and open, and it accepts a table "
             "within the span of those runs. This study times the arcs from "
             f"{pins.data} and {pins.enable} with the other output open, at the tables' first "
             f"load ({LIGHTEST * 1e3:g} fF), at its max_capacitance and at the measured "
             "output's own load, and compares each delay with the Liberty table of the "
             "corner, interpolated bilinearly as OpenSTA does."
             + ("" if source is None else f" The tables compared here are those in {source}, "
                "not the committed Liberty."), "",
             f"The points are every grid entry and every middle between two entries: "
             f"{len(SLEWS)} input transitions from {SLEWS[0]:g} to {SLEWS[-1]:g} ns and "
             f"{len(MEASURED_LOADS)} loads from {MEASURED_LOADS[0] * 1e3:g} to "
             f"{MEASURED_LOADS[-1] * 1e3:g} fF on the measured output. The legal region holds "
             "the loads up to the measured output's max_capacitance "
             f"({', '.join(f'{k} {v * 1e3:g} fF' for k, v in limits.items())}), and the whole "
             "region every load of the tables. The stimulus, simulator options, models and "
             "netlist are the characteriser's, so a grid point at equal loads repeats the "
             "run behind its table entry.", "",
             "The error is table less simulation. A table slower than the cell (above zero) "
             "hides hold violations, and a faster one (below zero) hides setup violations. "
             f"A point is outside when it misses both {TOLERANCE_SHARE:.0%} of the simulation "
             f"and {TOLERANCE_NS * 1e3:g} ps, the bar of signoff's arcs check.", "",
             "## Worst errors", "",
             "| corner | region | other output | points | outside | table slower | at | "
             "table faster | at |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for region, points in (("legal", in_legal), ("whole", found)):
            for case in OTHER_CASES:
                chosen = [p for p in points if p["corner"] == corner and p["case"] == case]
                if chosen:
                    lines.append(row([corner, region, case, str(len(chosen)),
                                      str(outside(chosen)), *worst_cells(chosen)]))

    lines += ["", "## Legal region by output", "",
              "| corner | output | other output | points | outside | table slower | at | "
              "table faster | at |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for output in pins.outputs:
            for case in ("open", "lightest", "heaviest"):
                chosen = [p for p in in_legal if p["corner"] == corner and p["case"] == case
                          and p["output"] == output]
                if chosen:
                    lines.append(row([corner, output, case, str(len(chosen)),
                                      str(outside(chosen)), *worst_cells(chosen)]))

    lines += ["", "## Loading rule", "",
              "In the legal region the other output is a width lighter than the measured one "
              "(down to nothing) or a width heavier (up to its max_capacitance).", "",
              "| width (fF) | corner | output | other output | points | outside | table slower "
              "| at | table faster | at |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    held = []
    for width in RULE_WIDTHS:
        chosen_width = [p for p in in_legal if p.get("width_pf") == width]
        if chosen_width and outside(chosen_width) == 0:
            held.append(width)
        for corner in CORNERS:
            for output in pins.outputs:
                for case in RULE_CASES:
                    chosen = [p for p in chosen_width if p["corner"] == corner
                              and p["case"] == case and p["output"] == output]
                    if chosen:
                        lines.append(row([f"{width * 1e3:g}", corner, output, case,
                                          str(len(chosen)), str(outside(chosen)),
                                          *worst_cells(chosen)]))
    lines += ["", f"The widest rule with no point outside is {max(held) * 1e3:g} fF." if held
              else "Every width leaves a point outside."]

    lines += ["", "## Derates", "",
              "The least and greatest simulated over table delay in the legal region, with "
              "the other output anywhere from open to its max_capacitance. "
              "An early derate at or below the least, and a late one at or above the "
              "greatest, on the cell's delays keep STA on the safe side at these points.", "",
              "| corner | least | at | greatest | at |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        chosen = [p for p in in_legal if p["corner"] == corner and p["case"] in OTHER_CASES]
        if chosen:
            (least, low), (greatest, high) = derates(chosen)
            lines.append(row([corner, f"{least:.3f}", describe(low), f"{greatest:.3f}",
                              describe(high)]))

    lines += ["", "## Grid points at equal load", "",
              "Where the tables were made at equal loads, the simulation at a grid point with "
              "equal loads repeats the run behind its entry.", "",
              "| corner | points | largest difference | at |", "|---|---|---|---|"]
    for corner in CORNERS:
        grid = [p for p in found if p["corner"] == corner and p["case"] == "equal"
                and p["transition_ns"] in TRANSITIONS and p["load_pf"] in LOADS]
        if grid:
            largest = max(grid, key=lambda p: abs(p["table_ns"] - p["simulated_ns"]))
            lines.append(row([corner, str(len(grid)),
                              f"{(largest['table_ns'] - largest['simulated_ns']) * 1e3:+.3f} ps",
                              describe(largest)]))
    if probes:
        lines += ["", "## The issue's probe", "",
                  f"{PROBE['related']} to {PROBE['output']} {PROBE['edge']} at "
                  f"{PROBE['corner']}, {PROBE['transition_ns']:g} ns input transition, "
                  f"{PROBE['load_pf'] * 1e3:g} fF on {PROBE['output']}, which is above its "
                  "max_capacitance, so the point lies in the whole region only.", "",
                  f"| load on {other(pins, PROBE['output'])} (fF) | simulated (ns) | table (ns) | "
                  "table over simulated |", "|---|---|---|---|"]
        for other_pf, (simulated, table) in probes:
            lines.append(row([f"{other_pf * 1e3:g}", f"{simulated:.4f}", f"{table:.4f}",
                              f"{table / simulated:.2f}"]))
    return "\n".join(lines) + "\n"


def write_points(found, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    keys = ("corner", "related", "output", "edge", "transition_ns", "load_pf", "other_pf", "case",
            "width_pf", "simulated_ns", "table_ns")
    rows = ["\t".join(keys)] + ["\t".join(f"{p[k]:.6g}" if isinstance(p[k], float) else str(p[k])
                                          for k in keys) for p in found]
    path.write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/latch_other_load.py")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=None, help="report (default: runs/latch_other_load.md "
                        f"for {CELL}, runs/latch_other_load_CELL.md for another cell)")
    parser.add_argument("--liberty", default=None,
                        help="folder of the corners' Liberty files, in place of the "
                        "configuration's own")
    parser.add_argument("--jobs", type=int, default=WORKERS, choices=(1, 2))
    args = parser.parse_args(argv)
    if args.liberty is not None and args.out is None:
        parser.error("--liberty needs --out, so that the committed report stays")
    out = Path(args.out) if args.out else \
        REPORT if args.cell == CELL else REPORT.with_name(f"latch_other_load_{args.cell}.md")
    command = "python3 benches/latch_other_load.py" + ("" if args.cell == CELL
                                                       else f" --cell {args.cell}")
    if args.liberty is not None:
        command += f" --liberty {args.liberty}"

    try:
        pins = pins_of(args.cell)
        setup = config.load(ROOT / args.config, ROOT)
        corners = {corner.name: corner for corner in setup.corners}
        missing = [name for name in CORNERS if name not in corners]
        if missing:
            raise StudyError(f"{args.config} has no corner {', '.join(missing)}")
        netlist = ROOT / "build" / "extracted" / f"{args.cell}.spice"
        if not netlist.is_file():
            raise StudyError(f"there is no {netlist}; run 'signoff extract {args.config} "
                             f"{args.cell}'")
        libraries = {name: corners[name].lib if args.liberty is None
                     else Path(args.liberty) / corners[name].lib.name for name in CORNERS}
        tables = {name: read_tables(libraries[name], pins, name) for name in CORNERS}
        limits = tables[CORNERS[0]].max_capacitance
        if any(tables[name].max_capacitance != limits for name in CORNERS):
            raise StudyError("max_capacitance differs between corners")
        folder = FOLDER / (args.cell if args.liberty is None
                           else f"{args.cell}.{Path(args.liberty).name}")
        with ThreadPoolExecutor(args.jobs) as pool:
            futures = [pool.submit(study_corner, pins, corners[name], netlist, setup.models,
                                   tables[name], folder / name) for name in CORNERS]
            found = [point for future in futures for point in future.result()]
        probes = []
        if args.cell == CELL:
            corner = corners[PROBE["corner"]]
            for other_pf in (0.0, LIGHTEST, PROBE["load_pf"]):
                probes.append((other_pf, probe(pins, corner, netlist, setup.models,
                                               tables[corner.name], folder / "probe", other_pf)))
    except (StudyError, config.ConfigError, ngspice.SimulationError) as error:
        print(f"latch_other_load: {error}", file=sys.stderr)
        return 1

    write_points(found, folder / "points.tsv")
    out.write_text(report(pins, found, limits, probes, command, args.liberty))
    print(f"wrote {out} and {folder / 'points.tsv'} ({len(found)} points)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
