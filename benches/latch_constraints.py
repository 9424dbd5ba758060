"""Setup and pulse width of the latch in Liberty against fresh writes: at every table
point a write at the table value stores at the lightest load and at max_capacitance
(and, for pulse width, of both values), and a write at SHORT of it fails in one of
those cases at least."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from umtess import liberty                                  # noqa: E402
from umtess.characterise import config, measure, ngspice    # noqa: E402
from umtess.characterise.deck import DeckError             # noqa: E402
from umtess.characterise import latch as latches            # noqa: E402
from umtess.characterise.core import CharacteriseError      # noqa: E402

CELL = "umtess__cfglatch_1"
LIBERTY = "liberty/central_{corner}.lib"
LIGHTEST = 0.0005   # pF, the lightest load of the delay tables
SHORT = 0.7         # share of the table value at which a write must fail


class BoundError(Exception):
    pass


def read_points(path, cell=CELL):
    """Every setup and pulse width point of a latch in a Liberty file, with the loads
    to write at: [{kind, variants, gate_ns, data_ns, table_ns}], loads in pF. A setup
    point's variant is its D edge; a pulse width point is the greater of writing 0 and 1."""
    path = Path(path)
    if not path.is_file():
        raise BoundError(f"there is no Liberty file {path}")
    try:
        library = liberty.read(path)
    except (liberty.LibertyError, ValueError, IndexError, KeyError) as error:
        raise BoundError(f"{path}: {error}") from None
    cells = [found for found in library.cells if found.name == cell]
    if len(cells) != 1:
        raise BoundError(f"{path} holds {len(cells)} cells named {cell}, not one")
    outputs = [pin for pin in cells[0].pins if pin.name in ("Q", "Q_N")]
    if len(outputs) != 2 or any(not pin.max_capacitance or pin.max_capacitance <= 0
                                for pin in outputs):
        raise BoundError(f"{path}: Q and Q_N of {cell} need a max_capacitance above 0")
    heaviest = min(pin.max_capacitance for pin in outputs)

    found = liberty.constraints(library)
    templates = {template.name: template for template in library.templates}
    points = []
    setup = found.get((cell, "D", "GATE", "setup_falling"))
    pulse = found.get((cell, "GATE", "GATE", "min_pulse_width"))
    if setup is None or pulse is None:
        raise BoundError(f"{path}: {cell} needs a setup_falling of D and a min_pulse_width of "
                         "GATE, both against GATE")
    for kind, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
        table = setup.get(kind)
        if table is None:
            raise BoundError(f"{path}: the setup of D has no {kind}")
        variables = templates.get(table.template, liberty.Template("", (), ())).variables
        if variables != ("related_pin_transition", "constrained_pin_transition"):
            raise BoundError(f"{path}: setup template {table.template} has variables "
                             f"{variables}")
        for i, gate_ns in enumerate(table.index_1):
            for j, data_ns in enumerate(table.index_2):
                points.append({"kind": "setup", "variants": (edge,), "gate_ns": gate_ns,
                               "data_ns": data_ns, "table_ns": table.values[i][j]})
    table = pulse.get("rise_constraint")
    if table is None or table.index_2:
        raise BoundError(f"{path}: the pulse width of GATE is not one row of rise_constraint")
    for gate_ns, width_ns in zip(table.index_1, table.values[0], strict=True):
        points.append({"kind": "pulse", "variants": (0, 1), "gate_ns": gate_ns,
                       "data_ns": gate_ns, "table_ns": width_ns})
    return points, (LIGHTEST, heaviest)


def verdict(results):
    """(failing, loose) points from [(point, {case: (stores at table, stores at SHORT)})],
    a case being a variant at a load: failing where a case does not store at the table
    value, loose where every case still stores at SHORT of it."""
    failing, loose = [], []
    for point, by_case in results:
        if not by_case:
            raise BoundError(f"nothing was written for {describe(point)}")
        if not all(at_table for at_table, _ in by_case.values()):
            failing.append(point)
        if all(at_short for _, at_short in by_case.values()):
            loose.append(point)
    return failing, loose


def describe(point):
    which = f"D {point['variants'][0]}" if point["kind"] == "setup" else "width"
    return (f"{point['kind']} {which}, GATE {point['gate_ns']} ns, D {point['data_ns']} ns, "
            f"table {point['table_ns']} ns")


def writes_of(prober, point, variant, load_pf):
    """passes_at(offset in s) for one write of a point at a load, under the push-out rule."""
    latch, vdd = prober.latch, prober.vdd
    if point["kind"] == "setup":
        def make(offset):
            return latches.setup_probe(latch, vdd, variant, point["gate_ns"],
                                       point["data_ns"], load_pf, offset)
    else:
        def make(width):
            return latches.pulse_probe(latch, vdd, variant, point["gate_ns"], load_pf, width)
    far = latches.brackets(point["kind"], point["gate_ns"], point["data_ns"], load_pf)[1]
    return latches.writes(prober, make, far,
                          f"{describe(point)}, case {variant}, load {load_pf} pF")


def simulate(prober, points, loads):
    results = []
    for point in points:
        by_case = {}
        for variant in point["variants"]:
            for load_pf in loads:
                passes_at = writes_of(prober, point, variant, load_pf)
                table_s = point["table_ns"] * 1e-9
                by_case[(variant, load_pf)] = (passes_at(table_s), passes_at(SHORT * table_s))
        results.append((point, by_case))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a latch's setup and pulse width in Liberty.")
    parser.add_argument("--cell", default=CELL)
    cell = parser.parse_args(argv).cell
    try:
        corner = config.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                               float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                               Path(LIBERTY.format(corner=os.environ["SIGNOFF_CORNER"])))
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        print(f"latch_constraints: SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _HEADER, _NETLIST "
              f"and _DIR must be set ({error})", file=sys.stderr)
        return 2

    try:
        points, loads = read_points(corner.lib, cell)
        latch = latches.Latch(cell)
        if not header.is_file():
            raise BoundError(f"there is no header {header}")
        with latches.prober_on(latch, netlist, None, corner, folder,
                               f"{cell} constraints against Liberty", header) as prober:
            results = simulate(prober, points, loads)
        failing, loose = verdict(results)
    except (BoundError, CharacteriseError, DeckError, config.ConfigError, measure.MeasureError,
            ngspice.SimulationError) as error:
        print(f"latch_constraints: {error}", file=sys.stderr)
        return 1

    for point in failing:
        print(f"not stored at the table value: {describe(point)}")
    for point in loose:
        print(f"stored at {SHORT} of the table value at every load: {describe(point)}")
    print(f"failing = {len(failing)}")
    print(f"loose = {len(loose)}")
    print(f"checked = {len(results)}")
    print(f"heaviest_load_ff = {loads[-1] * 1e3:g}")
    for kind in ("setup", "pulse"):
        greatest = max(point["table_ns"] for point in points if point["kind"] == kind)
        print(f"{kind}_greatest_ps = {greatest * 1e3:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
