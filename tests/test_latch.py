import math

import numpy as np
import pytest

from umtess import liberty
from umtess.characterise import core, latch, measure, ngspice
from umtess.characterise.core import CharacteriseError

LATCH = "umtess__cfglatch_1"
VDD = 1.8
LIMIT = latch.SETTLED_SHARE * VDD


@pytest.fixture
def cell():
    return latch.Latch(LATCH)


# STATES

def test_states_and_their_successors(cell):
    assert cell.states() == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    assert cell.after((0, 1, 0), "D") == (1, 1, 1)
    assert cell.after((1, 0, 0), "D") == (0, 0, 0)
    assert cell.after((1, 0, 0), "GATE") == (1, 1, 1)
    assert cell.after((1, 1, 1), "GATE") == (1, 0, 1)
    assert cell.when((1, 0, 0)) == "D&!GATE&!Q"
    assert (cell.output_level("Q", (0, 0, 1)), cell.output_level("Q_N", (0, 0, 1))) == (1, 0)


def test_switching_runs_set_the_stored_value_first(cell):
    runs = latch.plan(cell, VDD).runs
    switching = [run for run in runs if run.info["kind"] == "t"]
    grid = len(core.TRANSITIONS) * len(core.LOADS)
    assert len(switching) == 4 * grid
    gate = [run for run in switching if run.info["pin"] == "GATE"]
    assert {run.info["state"] for run in gate} == {(0, 0, 1), (1, 0, 0)}
    for run in gate:
        levels = [v for _, v in run.waves["GATE"]]
        assert levels[:3] == [VDD, VDD, 0.0] and levels[-1] == VDD
        assert run.loads["Q"] == run.loads["Q_N"]


def test_pulse_narrower_than_its_edges_is_a_triangle():
    edges = latch.pulse("GATE", 1e-9, 0.0, 0.2e-9)
    assert [(e.start, e.duration, e.level) for e in edges] == \
        [pytest.approx((0.9e-9, 0.1e-9, 0.5)), pytest.approx((1.0e-9, 0.1e-9, 0.0))]
    assert latch.pulse("GATE", 1e-9, -0.2e-9, 0.2e-9) == []
    wide = latch.pulse("GATE", 1e-9, 0.5e-9, 0.2e-9)
    assert [e.level for e in wide] == [1, 0]
    assert wide[1].start - wide[0].start == pytest.approx(0.5e-9)


def test_overlapping_edges_are_refused():
    edges = [latch.Edge("D", 1e-9, 0.2e-9, 1), latch.Edge("D", 1.1e-9, 0.2e-9, 0)]
    with pytest.raises(CharacteriseError, match="edges of D overlap"):
        latch.points({"D": 0}, edges, VDD)


# PASS RULE

@pytest.mark.parametrize("level", [0.0, VDD])
@pytest.mark.parametrize("share, verdict", [(0.99, True), (1.01, False)])
def test_pass_rule_just_inside_and_just_outside(level, share, verdict):
    time = np.linspace(0, 2e-9, 201)
    values = np.full_like(time, level)
    values[150] += (share * LIMIT) * (1 if level == 0 else -1)
    assert latch.settled(time, values, level, VDD, 1e-9) is verdict
    assert latch.settled(time, values, level, VDD, 1.6e-9) is True


def test_pass_rule_outside_the_record_fails():
    time = np.linspace(0, 2e-9, 21)
    with pytest.raises(measure.MeasureError, match="does not hold"):
        latch.settled(time, np.zeros_like(time), 0.0, VDD, 2e-9)


def probe(stored, written, stop=4e-9, judged_from=3e-9):
    return latch.Probe({}, stop, 1e-11, judged_from, written, {"stored": stored, "load": 0.0005})


def wave(q, stop=4e-9):
    time = np.linspace(0, stop, 401)
    q = np.asarray(q(time), dtype=float)
    return {"time": time, "v(q)": q, "v(q_n)": VDD - q}


@pytest.mark.parametrize("glitch, verdict", [(0.99, True), (1.01, False)])
def test_store_that_must_stand_may_not_glitch(cell, glitch, verdict):
    # a hold probe keeps 1: a dip in mid-run counts although Q is back at the end
    dip = lambda t: np.where((t > 1e-9) & (t < 1.2e-9), VDD - glitch * LIMIT, VDD)
    assert latch.judge(wave(dip), cell, VDD, probe(1, 1)) is verdict


@pytest.mark.parametrize("when, verdict", [(2.9e-9, True), (3.1e-9, False)])
def test_write_must_settle_by_the_judging_time(cell, when, verdict):
    rise = lambda t: np.where(t < when, 0.0, VDD)
    assert latch.judge(wave(rise), cell, VDD, probe(0, 1)) is verdict


# PUSH-OUT RULE
# A write of setup or pulse width must carry each changing output past half supply by
# its deadline; here 2.0 ns, with the settling rule met either way.

@pytest.mark.parametrize("when, verdict", [(1.99e-9, True), (2.01e-9, False)])
def test_write_must_cross_half_supply_by_its_deadline(cell, when, verdict):
    rise = lambda t: np.where(t < when, 0.0, VDD)
    written = probe(0, 1)
    written.info["deadlines"] = {"Q": 2.0e-9, "Q_N": 2.0e-9}
    assert latch.judge(wave(rise), cell, VDD, written) is verdict


def test_deadlines_follow_the_reference_delay(cell):
    marginal = latch.with_deadlines(latch.setup_probe(cell, VDD, "rise", 0.14, 0.14, 0.004, 0.1e-9),
                                    {"Q": 200e-12, "Q_N": 100e-12})
    reference = marginal.info["reference"]
    assert marginal.info["deadlines"] == pytest.approx(
        {"Q": reference + 220e-12, "Q_N": reference + 110e-12})


def test_short_record_fails(cell):
    with pytest.raises(measure.MeasureError, match="record ends"):
        latch.judge(wave(lambda t: t * 0, stop=3.5e-9), cell, VDD, probe(0, 0))


# LEAKAGE

def held(cell, end_current, halfway_current, q=VDD):
    """A held state's record with a supply current that goes from one value to another."""
    run = next(run for run in latch.plan(cell, VDD).leakage if run.info["state"] == (0, 0, 1))
    time = np.linspace(0, run.stop, 101)
    current = np.where(time < run.stop - latch.LEAKAGE_HOLD / 4, halfway_current, end_current)
    wave = {"time": time, "v(q)": np.full_like(time, q), "v(q_n)": np.full_like(time, VDD - q)}
    for pin in ("VPWR", "VPB", "VGND", "VNB", "D", "GATE"):
        wave[f"i(v{pin.lower()})"] = current if pin == "VPWR" else np.zeros_like(time)
    for pin in ("D", "GATE"):
        wave[f"v({pin.lower()})"] = np.zeros_like(time)
    return wave, run


LEVELS = {"VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}


@pytest.mark.parametrize("drift, verdict", [(0.019, True), (0.021, False)])
def test_leakage_that_still_drifts_fails(cell, drift, verdict):
    wave, run = held(cell, -1e-11, -1e-11 * (1 + drift))
    if verdict:
        assert latch.leakage_of(wave, cell, VDD, LEVELS, run) == pytest.approx(1.8e-11)
    else:
        with pytest.raises(measure.MeasureError, match="still moves"):
            latch.leakage_of(wave, cell, VDD, LEVELS, run)


def test_leakage_of_the_wrong_state_or_sign_fails(cell):
    wave, run = held(cell, -1e-11, -1e-11, q=0.0)
    with pytest.raises(measure.MeasureError, match="Q holds 0 V, not 1.8 V"):
        latch.leakage_of(wave, cell, VDD, LEVELS, run)
    wave, run = held(cell, 1e-11, 1e-11)
    with pytest.raises(measure.MeasureError, match="leakage is"):
        latch.leakage_of(wave, cell, VDD, LEVELS, run)


# CONSTRAINTS

def test_negative_hold_is_found_negative():
    found = latch.constraint(lambda offset: offset >= -47e-12, "hold", 0.14, 0.14,
                             core.LOADS[0], "hold")
    assert -0.047 <= found < -0.046


def test_setup_at_max_capacitance_is_positive():
    found = latch.constraint(lambda offset: offset >= 330e-12, "setup", 0.14, 0.14,
                             latch.MAX_CAPACITANCE, "setup")
    assert 0.33 <= found < 0.331


@pytest.mark.parametrize("verdict", [True, False])
def test_bracket_whose_ends_agree_fails(verdict):
    with pytest.raises(CharacteriseError, match="setup of D rise: both ends .* holds no bound"):
        latch.constraint(lambda offset: verdict, "setup", 0.14, 0.14, latch.MAX_CAPACITANCE,
                         "setup of D rise")


def test_simulation_failing_partway_fails():
    calls = []

    def passes_at(offset):
        calls.append(offset)
        if len(calls) == 6:
            raise ngspice.SimulationError("ngspice says 'doAnalyses: TRAN: Timestep too small'")
        return offset >= 0.1e-9

    with pytest.raises(CharacteriseError, match="pulse width writing 1: .*Timestep too small"):
        latch.constraint(passes_at, "pulse", 0.14, 0.14, latch.MAX_CAPACITANCE,
                         "pulse width writing 1")
    assert len(calls) == 6


class Session:
    """Stands in for ngspice: writes each probe's record with Q at the next of `levels`."""

    def __init__(self, folder, levels, garble=False):
        self.folder = folder
        self.levels = list(levels)
        self.garble = garble

    def command(self, *lines):
        runs = [line for line in lines if line.startswith("tran")]
        if not runs:
            return ""
        if not self.levels:
            raise ngspice.SimulationError("ngspice stopped before the end of its commands")
        stop = float(runs[0].split()[2])
        time = np.linspace(0, stop, 50)
        q = np.full_like(time, self.levels.pop(0))
        rows = [f"{t:.9e} 0 0 {v:.6f} {VDD - v:.6f}" for t, v in zip(time, q)]
        if self.garble:
            rows[10] = "1.0e-10 0 0 garbled"
        (self.folder / "probe.txt").write_text("time v(d) v(gate) v(q) v(q_n)\n" + "\n".join(rows))
        return ""


def test_prober_bisects_through_a_session(cell, tmp_path):
    # low end fails, high end passes, then pass, fail, pass for three steps
    session = Session(tmp_path, [0.0, VDD, VDD, 0.0, VDD])
    prober = latch.Prober(session, cell, VDD, tmp_path)

    def passes_at(offset):
        return prober.passes(latch.setup_probe(cell, VDD, "rise", 0.14, 0.14, 0.032, offset))

    low, high = latch.brackets("setup", 0.14, 0.14, 0.032)
    from umtess.characterise.bisect import bisect
    found = bisect(passes_at, low, high, 3)
    span = high - low
    assert found == pytest.approx(low + span / 2 - span / 4 + span / 8)
    assert prober.count == 5


@pytest.mark.parametrize("garble, levels, message", [
    (True, [0.0, VDD], "garbled|could not convert"),
    (False, [0.0, VDD, VDD], "stopped before the end"),
])
def test_garbled_or_stopped_probe_fails(cell, tmp_path, garble, levels, message):
    prober = latch.Prober(Session(tmp_path, levels, garble), cell, VDD, tmp_path)
    with pytest.raises(CharacteriseError, match=message):
        latch.constraint(lambda offset: prober.passes(
            latch.hold_probe(cell, VDD, "fall", 0.01, 0.01, 0.0005, offset)),
            "hold", 0.01, 0.01, 0.0005, "hold of D fall")


@pytest.mark.parametrize("widths", [(0.66, 0.35), (0.35, 0.66)])
def test_pulse_width_is_the_greater_of_both_values(widths):
    assert latch.greatest_width(widths) == 0.66


def test_pulse_width_of_no_time_fails():
    with pytest.raises(CharacteriseError, match="no width"):
        latch.greatest_width([-0.01, -0.02])


# ASSEMBLY

def fabricated(cell, monkeypatch, wide_state):
    """Figures for every planned run: the pin charge is larger from `wide_state`, the delay
    of D to Q rises with the load index, and the constraints are numbered."""
    monkeypatch.setattr(latch, "shell", lambda name: liberty.Cell(
        name, 8.7584, pg_pins=[liberty.PgPin("VGND", "primary_ground"),
                               liberty.PgPin("VPWR", "primary_power")]))
    work = latch.plan(cell, VDD)
    results = []
    for run in work.runs:
        figures = {"energy": 1e-15}
        if run.info["kind"] == "t":
            for output in cell.outputs:
                figures[f"delay {output}"] = (100 + run.info["j"]) * 1e-12
                figures[f"slew {output}"] = (30 + run.info["i"]) * 1e-12
        if run.info["kind"] == "c":
            figures["capacitance"] = 3e-15 if run.info["state"] == wide_state else 1e-15
        results.append((run, figures))
    leakage = [(state, 1e-11) for state in cell.states()]
    setup = [[0.3 + i / 10 + j / 100 for j in range(3)] for i in range(3)]
    found = {("setup", "rise"): setup, ("setup", "fall"): setup,
             ("hold", "rise"): [[-x for x in row] for row in setup],
             ("hold", "fall"): setup, "pulse": [0.66, 0.65, 0.45]}
    return latch.assemble(LATCH, cell, VDD, results, leakage, found)


@pytest.mark.parametrize("wide_state", [(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 1, 1)])
def test_capacitance_is_the_greatest_over_states(cell, monkeypatch, wide_state):
    # the wider state comes first or last of those from which D moves each way
    built = fabricated(cell, monkeypatch, wide_state)
    data = built.pin("D")
    # D rises only from D=0 and falls only from D=1
    assert data.rise_capacitance == pytest.approx(0.003 if wide_state[0] == 0 else 0.001)
    assert data.fall_capacitance == pytest.approx(0.003 if wide_state[0] == 1 else 0.001)
    assert data.capacitance == pytest.approx(0.003)


def test_latch_cell_has_the_kit_structure(cell, monkeypatch):
    built = fabricated(cell, monkeypatch, (0, 0, 0))
    assert built.latch == liberty.Latch(("IQ", "IQN"), "GATE", "D")
    setup, hold = built.pin("D").timing
    assert (setup.related_pin, setup.timing_type, setup.sense) == ("GATE", "setup_falling", None)
    assert setup.tables["rise_constraint"].template == "constraint_3x3"
    assert setup.tables["rise_constraint"].values[2][1] == pytest.approx(0.51)
    assert hold.tables["rise_constraint"].values[0][0] == pytest.approx(-0.3)
    gate = built.pin("GATE")
    assert gate.clock and gate.timing[0].timing_type == "min_pulse_width"
    assert gate.timing[0].tables["rise_constraint"].values == ((0.66, 0.65, 0.45),)
    assert [(t.related_pin, t.sense, t.timing_type) for t in built.pin("Q").timing] == \
        [("D", "positive_unate", "combinational"), ("GATE", "non_unate", "rising_edge")]
    assert [t.sense for t in built.pin("Q_N").timing] == ["negative_unate", "non_unate"]
    assert built.pin("Q").max_capacitance == latch.MAX_CAPACITANCE
    assert built.pin("Q").timing[0].tables["cell_rise"].values[0][6] == pytest.approx(0.106)
    assert [leak.when for leak in built.leakage][:2] == ["!D&!GATE&!Q", "!D&!GATE&Q"]
    assert built.pin("GATE").power[0].when == "(!D&!Q) | (D&Q)"
    assert built.pin("D").power[0].when == "!GATE"


def test_internal_energy_leaves_out_the_charged_load(cell):
    run = next(run for run in latch.plan(cell, VDD).runs
               if run.info["kind"] == "t" and run.info["state"] == (0, 1, 0) and run.info["j"] == 6)
    load = core.LOADS[6] * 1e-12
    assert latch.internal(cell, VDD, run, {"energy": 1e-13}) == \
        pytest.approx(1e-13 - load * VDD ** 2)


# CROSS-CHECK
# The setup of D rising at the middle grid point, with Q and Q_N at the latch's own
# max_capacitance at tt, from the characteriser's bisection and push-out rule, and from
# a plain deck that moves D (and D_N against it, for the differential cell) in fixed
# steps. The test reads the deck's records with numpy alone: a step passes when Q and
# Q_N end at the written rails and each crosses half supply no more than 10% later
# after D than in the write with D furthest ahead. The schematic stands in for the
# extraction; both runs simulate the same netlist. Setup of D falling is about twice as
# long and the hold is negative, so a swapped edge or sense lands far outside one step.
# The configuration cell is not written by D alone (with D_N held high, Q stays near
# 0.3 V at tt), so a probe that left D_N out would find no bound.

SWEEPS_PS = {"umtess__cfglatch_1": range(0, 201, 10), "umtess__cfgsram_1": range(0, 401, 10)}
FAR_PS = 2000
FALLS = 3e-9                    # s, GATE at half supply


def sweep_deck(models, netlist, cell):
    gate_ramp, data_ramp = 0.14e-9 / 0.6, 0.14e-9 / 0.6
    load = cell.max_capacitance
    pair = cell.data_n is not None
    pins = "d d_n gate q q_n" if pair else "d gate q q_n"
    lines = ["* setup of D rising, swept by hand",
             f'.lib "{models}" tt',
             f'.include "{netlist}"',
             ".temp 25",
             f"xdut {pins} vgnd vnb vpb vpwr {cell.name}",
             "vvpwr vpwr 0 1.8", "vvpb vpb 0 1.8", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
             f"vgate gate 0 pwl(0 1.8 {FALLS - gate_ramp / 2} 1.8 {FALLS + gate_ramp / 2} 0)",
             "vd d 0 0", *(["vd_n d_n 0 1.8"] if pair else []),
             f"cq q 0 {load}p", f"cqn q_n 0 {load}p",
             ".option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17 trtol=1",
             ".control", "set num_threads=1", "set wr_singlescale"]
    for setup in (*SWEEPS_PS[cell.name], FAR_PS):
        moves = FALLS - setup * 1e-12
        start, end = moves - data_ramp / 2, moves + data_ramp / 2
        lines.append(f"alter @vd[pwl] = [ 0 0 {start} 0 {end} 1.8 ]")
        if pair:
            lines.append(f"alter @vd_n[pwl] = [ 0 1.8 {start} 1.8 {end} 0 ]")
        lines += ["tran 1p 8n 0 5p",
                  f"wrdata sweep_{setup}.txt v(q) v(q_n)",
                  "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def swept_delays(folder, setup):
    """Q's and Q_N's final levels and half-supply crossings after D's, from one record."""
    data = np.loadtxt(folder / f"sweep_{setup}.txt", ndmin=2)
    time, q, q_n = data[:, 0], data[:, 1], data[:, 2]
    moves = FALLS - setup * 1e-12

    def crossing(values, rising):
        above = values > 0.5 * VDD if rising else values < 0.5 * VDD
        index = np.flatnonzero(above & (time > moves - 0.2e-9))
        if not len(index):
            return math.inf
        k = index[0]
        return time[k - 1] + (0.5 * VDD - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])

    return q[-1], q_n[-1], crossing(q, True) - moves, crossing(q_n, False) - moves


@pytest.mark.parametrize("name", sorted(SWEEPS_PS))
def test_setup_against_a_hand_sweep(tmp_path, name):
    from concurrent.futures import ThreadPoolExecutor

    from conftest import ROOT
    from umtess.characterise import config

    netlist = ROOT / "cdl" / f"{name}.cdl"
    models = config.models_file()
    cell = latch.Latch(name)

    def bisected():
        corner = config.Corner("tt_025C_1v80", "tt", VDD, 25, None)
        with latch.prober_on(cell, netlist, models, corner, tmp_path / "bisect",
                             "cross-check") as prober:
            return latch.setup_bound(prober, "rise", 0.14, 0.14, cell.max_capacitance,
                                     "cross-check")

    with ThreadPoolExecutor(max_workers=2) as pool:
        characterised = pool.submit(bisected)
        swept = pool.submit(ngspice.run, sweep_deck(models, netlist, cell), tmp_path / "sweep",
                            "sweep")
        setup, _ = characterised.result(), swept.result()

    _, _, q_far, q_n_far = swept_delays(tmp_path / "sweep", FAR_PS)
    assert 0 < q_far < 1e-9 and 0 < q_n_far < 1e-9, (q_far, q_n_far)
    sweep = SWEEPS_PS[name]
    written = []
    for ps in sweep:
        q, q_n, q_delay, q_n_delay = swept_delays(tmp_path / "sweep", ps)
        written.append(q > 0.9 * VDD and q_n < 0.1 * VDD
                       and q_delay <= 1.1 * q_far and q_n_delay <= 1.1 * q_n_far)
    assert not written[0] and written[-1], f"the sweep holds no bound: {written}"
    first = next(ps for ps, ok in zip(sweep, written) if ok)
    assert written == [ps >= first for ps in sweep]
    assert first - 10 < setup * 1e3 <= first + 1, \
        f"bisection gives {setup * 1e3:.1f} ps, the sweep first writes at {first} ps"


# REFERENCE DELAY OF THE PUSH-OUT RULE

class Stepping(Session):
    """Stands in for ngspice: Q steps to VDD at `when` in every probe."""

    def __init__(self, folder, when):
        super().__init__(folder, [])
        self.when = when

    def command(self, *lines):
        runs = [line for line in lines if line.startswith("tran")]
        if not runs:
            return ""
        stop = float(runs[0].split()[2])
        time = np.linspace(0, stop, 2001)
        q = np.interp(time, [self.when - 5e-12, self.when + 5e-12], [0.0, VDD])
        rows = [f"{t:.12e} 0 0 {v:.6f} {VDD - v:.6f}" for t, v in zip(time, q)]
        (self.folder / "probe.txt").write_text("time v(d) v(gate) v(q) v(q_n)\n" + "\n".join(rows))
        return ""


def test_reference_delay_is_read_from_the_crossing(cell, tmp_path):
    far = latch.setup_probe(cell, VDD, "rise", 0.14, 0.14, 0.004, 1e-9)
    when = far.info["reference"] + 150e-12
    prober = latch.Prober(Stepping(tmp_path, when), cell, VDD, tmp_path)
    delays = prober.delays(far)
    assert delays["Q"] == pytest.approx(150e-12, abs=1e-13)
    assert delays["Q_N"] == pytest.approx(150e-12, abs=1e-13)


def test_reference_write_that_fails_is_refused(cell, tmp_path):
    far = latch.setup_probe(cell, VDD, "rise", 0.14, 0.14, 0.004, 1e-9)
    prober = latch.Prober(Session(tmp_path, [0.0]), cell, VDD, tmp_path)
    with pytest.raises(measure.MeasureError, match="reference delay fails"):
        prober.delays(far)


# GUARD BAND

@pytest.mark.parametrize("bound, expected", [(0.1, 0.1 + 0.005 + 0.005),
                                             (-0.04, -0.04 + 0.005 + 0.002),
                                             (0.0, 0.005)])
def test_guard_band_makes_every_bound_later(bound, expected):
    assert latch.guarded(bound) == pytest.approx(expected)
    assert latch.guarded(bound) > bound


def test_guard_band_keeps_the_order_of_bounds():
    assert latch.guarded(-0.06) < latch.guarded(-0.05) < latch.guarded(0.05) < latch.guarded(0.06)


# OUTPUT RATING

def test_the_configuration_cell_is_rated_for_a_select_pin_and_its_wire():
    sram = latch.Latch("umtess__cfgsram_1")
    assert sram.max_capacitance == 0.008
    assert sram.constraint_loads == (0.0005, 0.008)
    assert latch.Latch("umtess__cfglatch_1").constraint_loads == (0.0005, latch.MAX_CAPACITANCE)


def test_a_rating_off_the_load_index_is_refused(monkeypatch):
    import dataclasses
    from umtess.cells import CELLS
    monkeypatch.setitem(CELLS, "umtess__cfgsram_1",
                        dataclasses.replace(CELLS["umtess__cfgsram_1"], max_capacitance=0.006))
    with pytest.raises(latch.CharacteriseError, match="not a load of the tables"):
        latch.Latch("umtess__cfgsram_1")
