import math
import sys
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT, changed_copy

sys.path.insert(0, str(ROOT / "benches"))
import latch_other_load as bench                # noqa: E402

from umtess import liberty                      # noqa: E402
from umtess.cells import Cell, cfgsram          # noqa: E402
from umtess.characterise import config          # noqa: E402
from umtess.characterise import latch as latches  # noqa: E402

HERE = CASES / "other_load"
LIBERTY = HERE / "latch.lib"
PROBE = tomllib.loads((HERE / "probe.toml").read_text())
TT = "tt_025C_1v80"
VDD = 1.8
LATCH = bench.pins_of("umtess__cfglatch_1")


def variant(tmp_path, old, new, count=1):
    return changed_copy(LIBERTY.read_text(), tmp_path, "variant.lib", old, new, count)


def point(table_ns, simulated_ns, name="x"):
    return {"table_ns": table_ns, "simulated_ns": simulated_ns, "name": name}


# PINS

def test_pins_of_the_latch():
    assert (LATCH.data, LATCH.data_n, LATCH.enable) == ("D", None, "GATE")
    assert (LATCH.state, LATCH.inverse) == ("Q", "Q_N")
    assert bench.other(LATCH, "Q") == "Q_N" and bench.other(LATCH, "Q_N") == "Q"


# A description of the 6-transistor cell made from its module's constants, as its
# entry in umtess.cells is.
SRAM = Cell(cfgsram.NAME, cfgsram.draw, cfgsram.PORTS, inputs=cfgsram.INPUTS,
            outputs=cfgsram.OUTPUTS, legal=cfgsram.LEGAL, latch=cfgsram.LATCH,
            max_capacitance=cfgsram.MAX_CAPACITANCE)


def test_pins_of_the_sram_cell_drive_d_n_too():
    pins = bench.pins_of(SRAM.name, SRAM)
    assert (pins.data, pins.data_n, pins.enable) == ("D", "D_N", "GATE")
    assert set(pins.inputs) == {"D", "D_N", "GATE"}


@pytest.mark.parametrize("name", ["umtess__mux2tg_1", "umtess__nosuch_1"])
def test_a_cell_that_is_no_latch_fails(name):
    with pytest.raises(bench.StudyError, match="not a latch"):
        bench.pins_of(name)


# STIMULUS

@pytest.mark.parametrize("pin, state", [("D", (1, 1, 0)), ("D", (0, 1, 1)),
                                        ("GATE", (1, 0, 0)), ("GATE", (0, 0, 1))])
def test_a_grid_point_repeats_the_characteriser_run(pin, state):
    latch = latches.Latch("umtess__cfglatch_1")
    written = state[0]
    run, begin = bench.stimulus(LATCH, bench.Transient(pin, written), 0.14,
                                {"Q": 0.004, "Q_N": 0.004}, VDD)
    before = state if pin == "GATE" else (1 - written, 1, 1 - written)
    theirs = latches.run("t0000", "t", latch, before, pin, 0.14,
                         {"Q": 0.004e-12, "Q_N": 0.004e-12}, VDD)
    assert run.waves == theirs.waves
    assert (run.stop, run.step, begin) == (theirs.stop, theirs.step, theirs.info["begin"])


def test_unequal_loads_set_the_run_by_the_heavier():
    run, _ = bench.stimulus(LATCH, bench.Transient("D", 1), 0.01, {"Q": 0.0005, "Q_N": 0.004},
                            VDD)
    same, _ = bench.stimulus(LATCH, bench.Transient("D", 1), 0.01, {"Q": 0.004, "Q_N": 0.004},
                             VDD)
    assert run.loads == {"Q": 0.0005e-12, "Q_N": 0.004e-12}
    assert (run.stop, run.step) == (same.stop, same.step)


@pytest.mark.parametrize("pin", ["D", "GATE"])
def test_the_complement_of_d_moves_with_it(pin):
    pins = bench.pins_of(SRAM.name, SRAM)
    run, begin = bench.stimulus(pins, bench.Transient(pin, 1), 0.06,
                                {"Q": 0.001, "Q_N": 0.001}, VDD)
    times = sorted({t for wave in run.waves.values() for t, _ in wave})
    d = np.interp(times, *zip(*run.waves["D"]))
    d_n = np.interp(times, *zip(*run.waves["D_N"]))
    assert np.allclose(d + d_n, VDD)
    assert d[0] == 0 and d[-1] == VDD


# DELAYS

def hand_wave(q_cross=2.0e-9, q_n_cross=1.8e-9, q_start=0.0, stop=4e-9):
    """D rises through half supply at 1.5 ns; Q rises and Q_N falls through it later."""
    time = np.linspace(0, stop, 4001)

    def ramp(middle, rising):
        share = np.clip((time - middle) / 0.2e-9 + 0.5, 0, 1)
        return VDD * (share if rising else 1 - share)
    return {"time": time, "v(d)": ramp(1.5e-9, True), "v(gate)": np.full_like(time, VDD),
            "v(q)": ramp(q_cross, True) + q_start, "v(q_n)": ramp(q_n_cross, False)}


def test_delays_of_a_hand_wave():
    found = bench.delays(hand_wave(), LATCH, bench.Transient("D", 1), 1.0e-9, 4e-9, VDD)
    assert found["Q"] == pytest.approx(0.5, abs=1e-6)
    assert found["Q_N"] == pytest.approx(0.3, abs=1e-6)


def test_an_output_that_does_not_switch_fails():
    wave = hand_wave()
    wave["v(q)"] = np.zeros_like(wave["time"])
    with pytest.raises(bench.StudyError, match="Q is 0 V at the end"):
        bench.delays(wave, LATCH, bench.Transient("D", 1), 1.0e-9, 4e-9, VDD)


def test_an_output_off_its_level_before_the_edge_fails():
    with pytest.raises(bench.StudyError, match="before the edge"):
        bench.delays(hand_wave(q_start=0.05), LATCH, bench.Transient("D", 1), 1.0e-9, 4e-9, VDD)


def test_a_record_that_ends_early_fails():
    with pytest.raises(bench.StudyError, match="record ends"):
        bench.delays(hand_wave(stop=3.9e-9), LATCH, bench.Transient("D", 1), 1.0e-9, 4e-9, VDD)


def test_an_edge_that_never_comes_fails():
    wave = hand_wave()
    wave["v(d)"] = np.zeros_like(wave["time"])
    with pytest.raises(bench.StudyError, match="no rise"):
        bench.delays(wave, LATCH, bench.Transient("D", 1), 1.0e-9, 4e-9, VDD)


# NGSPICE OUTPUT

class Session:
    """Stands in for ngspice: writes `text` as the run's record, or nothing."""

    def __init__(self, folder, text):
        self.folder, self.text = folder, text

    def command(self, *lines):
        if self.text is not None:
            (self.folder / "run.txt").write_text(self.text)
        return ""


def stand_in(tmp_path, text):
    simulator = bench.Simulator.__new__(bench.Simulator)
    simulator.pins = LATCH
    simulator.corner = config.Corner(TT, "tt", VDD, 25, LIBERTY)
    simulator.folder = tmp_path
    simulator.saved = ["v(d)", "v(gate)", "v(q)", "v(q_n)"]
    simulator.session = Session(tmp_path, text)
    return simulator


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("time v(d) v(gate) v(q)\n0 0 1.8 0\n", "columns"),
    ("time v(d) v(gate) v(q) v(q_n)\n0 0 1.8 0 1.8\n1e-9 0 1.8 x 1.8\n", "run.txt"),
    ("time v(d) v(gate) v(q) v(q_n)\n0 0 1.8 0 1.8\n1e-9 0 1.8 nan 1.8\n2e-9 0 1.8 0 1.8\n",
     "not finite"),
])
def test_missing_or_garbled_ngspice_output_fails(tmp_path, text, message):
    with pytest.raises(bench.StudyError, match=message):
        stand_in(tmp_path, text).delays(bench.Transient("D", 1), 0.01, {"Q": 0.001, "Q_N": 0.001})


def test_an_ngspice_error_fails(tmp_path):
    corner = config.Corner(TT, "tt", VDD, 25, LIBERTY)
    with pytest.raises(bench.ngspice.SimulationError):
        bench.Simulator(LATCH, HERE / "nomodel.spice", CASES / "characterise" / "models.lib",
                        corner, tmp_path)


def test_a_netlist_without_the_cell_fails(tmp_path):
    corner = config.Corner(TT, "tt", VDD, 25, LIBERTY)
    with pytest.raises(bench.StudyError, match="no .subckt"):
        bench.Simulator(bench.pins_of(SRAM.name, SRAM), HERE / "nomodel.spice",
                        CASES / "characterise" / "models.lib", corner, tmp_path)


# INTERPOLATION

TABLE = liberty.Table("t", (0.1, 0.3), (1.0, 2.0), [(1.0, 2.0), (3.0, 6.0)])


def test_interpolation_at_grid_points_and_between():
    assert bench.interpolate(TABLE, 0.1, 1.0) == 1.0
    assert bench.interpolate(TABLE, 0.3, 2.0) == 6.0
    assert bench.interpolate(TABLE, 0.2, 1.5) == pytest.approx(3.0)
    # A quarter along index_1 and three quarters along index_2, by hand.
    low, high = 1.0 + 0.75 * 1.0, 3.0 + 0.75 * 3.0
    assert bench.interpolate(TABLE, 0.15, 1.75) == pytest.approx(0.75 * low + 0.25 * high)


def test_interpolation_of_the_probe_from_the_table():
    tables = bench.read_tables(LIBERTY, LATCH, TT)
    table = tables.tables[("D", "Q", "fall")]
    assert bench.interpolate(table, 0.0235, 0.0176) == pytest.approx(0.553881, abs=1e-6)


@pytest.mark.parametrize("transition, load", [(0.3 + 1e-9, 1.5), (0.1 - 1e-9, 1.5),
                                              (0.2, 2.0 + 1e-9), (0.2, 1.0 - 1e-9)])
def test_a_point_just_past_the_table_fails(transition, load):
    with pytest.raises(bench.StudyError, match="outside the table"):
        bench.interpolate(TABLE, transition, load)


# ERRORS

def test_error_sign():
    assert bench.error_of(0.3, 0.2) == pytest.approx(0.1)      # table slower: hold side
    assert bench.error_of(0.2, 0.3) == pytest.approx(-0.1)     # table faster: setup side


@pytest.mark.parametrize("table, simulated", [(0.2, 0.0), (0.2, -0.1), (math.nan, 0.2),
                                              (0.2, math.inf)])
def test_an_error_of_no_number_fails(table, simulated):
    with pytest.raises(bench.StudyError):
        bench.error_of(table, simulated)


@pytest.mark.parametrize("table, simulated, inside", [
    (1.049, 1.0, True), (1.051, 1.0, False), (0.951, 1.0, True), (0.949, 1.0, False),
    (0.0119, 0.010, True), (0.0121, 0.010, False), (0.0081, 0.010, True), (0.0079, 0.010, False),
])
def test_signoff_bar_just_inside_and_just_past(table, simulated, inside):
    assert bench.within(table, simulated) is inside


@pytest.mark.parametrize("first, second", [((0.3, 0.2), (0.5, 0.4)), ((0.5, 0.4), (0.3, 0.2))])
def test_worst_slow_side_is_the_greater_share_in_either_order(first, second):
    # 0.1 ns on 0.2 ns is worse than 0.1 ns on 0.4 ns.
    found = [point(*first), point(*second)]
    assert bench.worst(found, "slow") is next(p for p in found if p["simulated_ns"] == 0.2)
    assert bench.worst(found, "fast") is None


@pytest.mark.parametrize("first, second", [((0.15, 0.2), (0.1, 0.2)), ((0.1, 0.2), (0.15, 0.2))])
def test_worst_fast_side_in_either_order(first, second):
    found = [point(*first), point(*second), point(0.3, 0.2)]
    assert bench.worst(found, "fast")["table_ns"] == 0.1
    assert bench.worst(found, "slow")["table_ns"] == 0.3


@pytest.mark.parametrize("order", [1, -1])
def test_derates_in_either_order(order):
    found = [dict(point(0.2, 0.1), related="D", output="Q", edge="fall", transition_ns=0.01,
                  load_pf=0.004, other_pf=0.0005),
             dict(point(0.2, 0.3), related="D", output="Q", edge="fall", transition_ns=0.01,
                  load_pf=0.0005, other_pf=0.004)][::order]
    (least, low), (greatest, high) = bench.derates(found)
    assert (least, greatest) == (pytest.approx(0.5), pytest.approx(1.5))
    assert (low["load_pf"], high["load_pf"]) == (0.004, 0.0005)


def test_derates_of_nothing_fail():
    with pytest.raises(bench.StudyError, match="no points"):
        bench.derates([])


@pytest.mark.parametrize("case, load, expected", [
    ("open", 0.002, 0.0), ("lightest", 0.002, 0.0005), ("heaviest", 0.002, 0.004), ("equal", 0.002, 0.002),
    ("lighter", 0.002, 0.00175), ("heavier", 0.002, 0.00225),
    ("lighter", 0.0001, 0.0), ("heavier", 0.0039, 0.004),
])
def test_other_load_cases(case, load, expected):
    assert bench.other_load(case, load, 0.004, 0.00025) == pytest.approx(expected)


# LIBERTY

def test_tables_are_read():
    tables = bench.read_tables(LIBERTY, LATCH, TT)
    assert tables.max_capacitance == {"Q": 0.004, "Q_N": 0.004}
    assert len(tables.tables) == 8
    assert tables.tables[("D", "Q", "fall")].values[0][0] == 0.1081407


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(bench.StudyError, match="no Liberty file"):
        bench.read_tables(tmp_path / "none.lib", LATCH, TT)


@pytest.mark.parametrize("old, new, message", [
    ('cell ("umtess__cfglatch_1")', 'cell ("umtess__other_1")', "0 cells named"),
    ("slew_upper_threshold_pct_fall : 80 ;", "slew_upper_threshold_pct_fall : 90 ;",
     "slew_upper_threshold_pct_fall is 90"),
    ('related_pin : "GATE" ;\n        timing_sense : non_unate',
     'related_pin : "D" ;\n        timing_sense : non_unate', "D to Q has 2 delay arcs"),
    ("max_capacitance : 0.004 ;", "", "max_capacitance None"),
    ("max_capacitance : 0.004 ;", "max_capacitance : 0 ;", "max_capacitance 0"),
    ("cell_fall (", "cell_fallen (", "no cell_fall"),
    ("  }\n}\n", "  }\n", "Liberty"),
    ("values (", "values (fast, ", "Liberty"),
])
def test_incomplete_or_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(bench.StudyError, match=message):
        bench.read_tables(variant(tmp_path, old, new), LATCH, TT)


def test_liberty_of_another_corner_fails():
    with pytest.raises(bench.StudyError, match="is for tt_025C_1v80, not ss_100C_1v60"):
        bench.read_tables(LIBERTY, LATCH, "ss_100C_1v60")


# REPORT

def test_report_names_the_worst_of_each_side():
    base = {"corner": TT, "related": "D", "output": "Q", "edge": "fall", "transition_ns": 0.01,
            "width_pf": None}
    found = [dict(base, load_pf=0.004, other_pf=0.0005, case="lightest", table_ns=0.2,
                  simulated_ns=0.13),
             dict(base, load_pf=0.0005, other_pf=0.004, case="heaviest", table_ns=0.11,
                  simulated_ns=0.17),
             dict(base, load_pf=0.004, other_pf=0.004, case="equal", table_ns=0.2,
                  simulated_ns=0.2)]
    text = bench.report(LATCH, found, {"Q": 0.004, "Q_N": 0.004}, [], "test")
    assert "| tt_025C_1v80 | legal | lightest | 1 | 1 | +53.8% (+70.0 ps) | D to Q fall, " \
           "0.01 ns, 4 fF (0.5 fF on the other) | none |" in text
    assert "-35.3% (-60.0 ps)" in text
    assert "Every width leaves a point outside." in text


# MAIN

def test_a_cell_with_no_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "central.toml").write_text((ROOT / "signoff" / "central.toml")
                                                       .read_text())
    assert bench.main(["--out", str(tmp_path / "report.md")]) == 1
    assert "there is no" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_other_liberty_without_its_own_report_is_refused():
    with pytest.raises(SystemExit):
        bench.main(["--liberty", "build/liberty"])


# THE ISSUE'S PROBE

def test_probe_case_is_the_bench_probe():
    assert {key: PROBE[key] for key in bench.PROBE} == bench.PROBE


def test_probe_case_holds_the_issue_figures():
    table = next(p for p in PROBE["point"] if p["other_pf"] == 0.0005)
    assert abs(table["simulated_ns"] - PROBE["issue_simulated_ns"]) <= 0.001
    assert abs(table["table_ns"] - PROBE["issue_table_ns"]) <= 0.001


def test_probe_table_figures():
    tables = bench.read_tables(ROOT / "liberty" / f"central_{PROBE['corner']}.lib", LATCH,
                               PROBE["corner"])
    table = tables.tables[(PROBE["related"], PROBE["output"], PROBE["edge"])]
    value = bench.interpolate(table, PROBE["transition_ns"], PROBE["load_pf"])
    for case in PROBE["point"]:
        assert value == pytest.approx(case["table_ns"], abs=0.00005)


def test_probe_is_reproduced(tmp_path):
    setup = config.load(ROOT / "signoff" / "central.toml", ROOT)
    corner = next(c for c in setup.corners if c.name == PROBE["corner"])
    netlist = ROOT / "build" / "extracted" / f"{PROBE['cell']}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run 'signoff extract signoff/central.toml'"
    tables = bench.read_tables(corner.lib, LATCH, corner.name)
    for case in PROBE["point"]:
        simulated, table = bench.probe(LATCH, corner, netlist, setup.models, tables,
                                       tmp_path / f"{case['other_pf']}", case["other_pf"])
        assert simulated == pytest.approx(case["simulated_ns"], abs=0.0005)
        assert table == pytest.approx(case["table_ns"], abs=0.00005)
