import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from umtess import liberty                          # noqa: E402
from umtess.characterise import ngspice             # noqa: E402

CELL = "umtess__cfglatch_1"
LIBERTY = "liberty/central_{corner}.lib"
EDGES = {"rise_constraint": (0, 1), "fall_constraint": (1, 0)}   # stored value, then written
SETTLE = 10e-9      # s after the last edge before Q is judged
STEP = 10e-12       # largest step, s


class SetupError(Exception):
    pass


def _floats(args):
    return [float(x) for x in ",".join(args).replace("\\", " ").split(",") if x.strip()]


def _number(group, name, where):
    value = group.get(name)
    if value is None:
        raise SetupError(f"{where} has no {name}")
    try:
        return float(value)
    except ValueError:
        raise SetupError(f"{where}: {name} is '{value}', not a number") from None


def read_setup(path):
    """Setup tables of D against the falling GATE, Q's max_capacitance and the thresholds."""
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"there is no Liberty file {path}")
    try:
        top = liberty.parse(path.read_text())
    except liberty.LibertyError as error:
        raise SetupError(f"{path}: {error}") from None

    cells = [group for group in top.all("cell") if group.args and group.args[0] == CELL]
    if len(cells) != 1:
        raise SetupError(f"{path} holds {len(cells)} cells named {CELL}, not one")
    pins = {group.args[0]: group for group in cells[0].all("pin") if group.args}
    for name in ("D", "Q"):
        if name not in pins:
            raise SetupError(f"{path}: {CELL} has no pin {name}")

    # THRESHOLDS
    where = f"{path}: the library"
    thresholds = {name: _number(top, name, where) for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
    thresholds["slew_derate_from_library"] = float(top.get("slew_derate_from_library", 1))
    templates = {group.args[0]: group for group in top.all("lu_table_template") if group.args}

    # SETUP TABLES
    timings = [group for group in pins["D"].all("timing")
               if group.get("related_pin") == "GATE" and group.get("timing_type") == "setup_falling"]
    if len(timings) != 1:
        raise SetupError(f"{path}: pin D of {CELL} has {len(timings)} setup_falling groups "
                         "against GATE, not one")
    tables = {}
    for kind in EDGES:
        found = timings[0].all(kind)
        if len(found) != 1:
            raise SetupError(f"{path}: the setup of D has {len(found)} {kind} tables, not one")
        tables[kind] = _table(found[0], templates, f"{path}: {kind} of D")

    load = _number(pins["Q"], "max_capacitance", f"{path}: pin Q of {CELL}")
    if load <= 0:
        raise SetupError(f"{path}: max_capacitance of Q is {load}, not above 0")
    return {"tables": tables, "max_capacitance_pf": load, "thresholds": thresholds}


def _table(group, templates, where):
    """[(GATE transition ns, D transition ns, setup ns)] for every point of a table."""
    template = templates.get(group.args[0] if group.args else "")
    if template is None:
        raise SetupError(f"{where}: no template named {group.args}")
    variables = [template.get("variable_1"), template.get("variable_2")]
    if sorted(variables) != ["constrained_pin_transition", "related_pin_transition"]:
        raise SetupError(f"{where}: template variables are {variables}")
    index_1 = _floats(group.get("index_1") or template.get("index_1") or [])
    index_2 = _floats(group.get("index_2") or template.get("index_2") or [])
    try:
        rows = [_floats([row]) for row in group.get("values") or []]
    except ValueError:
        raise SetupError(f"{where}: values are not numbers") from None
    if not index_1 or not index_2 or len(rows) != len(index_1) \
            or any(len(row) != len(index_2) for row in rows):
        raise SetupError(f"{where}: values are not {len(index_1)} by {len(index_2)}")
    points = []
    for i, first in enumerate(index_1):
        for j, second in enumerate(index_2):
            gate, data = (first, second) if variables[0] == "related_pin_transition" \
                else (second, first)
            points.append((gate, data, rows[i][j]))
    return points


def ramp_time(transition_ns, thresholds, edge):
    """Full swing of a straight ramp whose Liberty transition is transition_ns, in s."""
    share = (thresholds[f"slew_upper_threshold_pct_{edge}"]
             - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
    return transition_ns * 1e-9 / thresholds["slew_derate_from_library"] / share


def crossing_share(thresholds, edge):
    """Share of a ramp's duration at which it passes the input threshold."""
    share = thresholds[f"input_threshold_pct_{edge}"] / 100
    return share if edge == "rise" else 1 - share


def cases(setup):
    """Every table point with the written value, at max_capacitance and with Q unloaded."""
    found = []
    for kind, (stored, written) in EDGES.items():
        for gate_ns, data_ns, setup_ns in setup["tables"][kind]:
            for load_pf in (setup["max_capacitance_pf"], 0.0):
                found.append({"kind": kind, "stored": stored, "written": written,
                              "gate_ns": gate_ns, "data_ns": data_ns, "setup_ns": setup_ns,
                              "load_pf": load_pf})
    return found


def deck(setup, found, vdd, includes=()):
    """One transient with a latch for every case; returns the text and the judging time."""
    thresholds = setup["thresholds"]
    timed = []
    for case in found:
        data_edge = "rise" if case["written"] else "fall"
        data_ramp = ramp_time(case["data_ns"], thresholds, data_edge)
        gate_ramp = ramp_time(case["gate_ns"], thresholds, "fall")
        timed.append((data_ramp, data_ramp * crossing_share(thresholds, data_edge),
                      gate_ramp, gate_ramp * crossing_share(thresholds, "fall"),
                      case["setup_ns"] * 1e-9))

    # D crosses its threshold at `data_at` in every latch, GATE one setup time later.
    data_at = 1e-9 + max(max(data_lead, gate_lead - setup)
                         for _, data_lead, _, gate_lead, setup in timed)
    ends = []
    lines = [f"{CELL} with a write one Liberty setup time before GATE falls"]
    lines += [f".include {path}" for path in includes] + [""]
    for k, (case, (data_ramp, data_lead, gate_ramp, gate_lead, setup_s)) in \
            enumerate(zip(found, timed)):
        old, new = (vdd * case["stored"], vdd * case["written"])
        data_start = data_at - data_lead
        gate_start = data_at + setup_s - gate_lead
        ends += [data_start + data_ramp, gate_start + gate_ramp]
        lines += [
            f"vd{k} d{k} 0 pwl(0 {old} {data_start:.6e} {old} {data_start + data_ramp:.6e} {new})",
            f"vg{k} g{k} 0 pwl(0 {vdd} {gate_start:.6e} {vdd} {gate_start + gate_ramp:.6e} 0)",
            f"x{k} d{k} g{k} q{k} qn{k} 0 0 vpwr vpwr {CELL}",
        ]
        if case["load_pf"]:
            lines += [f"cq{k} q{k} 0 {case['load_pf']}p", f"cqn{k} qn{k} 0 {case['load_pf']}p"]
    judged = max(ends) + SETTLE
    lines += [f"vpwr vpwr 0 {vdd}", "", ".control", "set num_threads=1",
              f"tran 1p {judged + 1e-10:.6e} 0 {STEP:.6e}"]
    lines += [f"meas tran q{k}_end find v(q{k}) at={judged:.6e}" for k in range(len(found))]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), judged


def judge(found, values, vdd):
    """The cases whose Q ended on the wrong side of half supply."""
    wrong = []
    for case, value in zip(found, values, strict=True):
        if (value > vdd / 2) != bool(case["written"]):
            wrong.append(case)
    return wrong


def measure(liberty_path, vdd, includes, folder):
    """Every case, Q at its end, and the cases that did not store the written value."""
    setup = read_setup(liberty_path)
    found = cases(setup)
    text, _ = deck(setup, found, vdd, [Path(path).resolve() for path in includes])
    output = ngspice.run(text, folder, name="loaded_setup")
    values = [ngspice.printed(output, f"q{k}_end") for k in range(len(found))]
    return setup, found, judge(found, values, vdd)


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        print(f"latch_loaded_setup: SIGNOFF_CORNER, _VDD, _HEADER, _NETLIST and _DIR must be set "
              f"({error})", file=sys.stderr)
        return 2

    try:
        setup, found, wrong = measure(LIBERTY.format(corner=corner), vdd, includes, folder)
    except (SetupError, ngspice.SimulationError) as error:
        print(f"latch_loaded_setup: {error}", file=sys.stderr)
        return 1

    for case in wrong:
        print(f"not stored: {case['kind']}, GATE {case['gate_ns']} ns, D {case['data_ns']} ns, "
              f"setup {case['setup_ns']} ns, load {case['load_pf']} pF")
    setups = [case["setup_ns"] for case in found]
    print(f"errors = {len(wrong)}")
    print(f"checked = {len(found)}")
    print(f"max_capacitance_ff = {setup['max_capacitance_pf'] * 1e3:g}")
    print(f"setup_least_ps = {min(setups) * 1e3:g}")
    print(f"setup_greatest_ps = {max(setups) * 1e3:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
