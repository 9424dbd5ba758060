import math
import re
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, ROOT
from umtess import liberty
from umtess.cells import CELLS
from umtess.characterise import config, core, latch, measure, ngspice
from umtess.characterise.logic import Logic, LogicError, evaluate

HERE = CASES / "characterise"
VDD = 1.8
MUX = "umtess__mux2tg_1"


def ramp(time, start, duration, v0, v1):
    return np.interp(time, [start, start + duration], [v0, v1])


# MEASUREMENT

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossing(time, values, 0.25, "rise") == pytest.approx(1.25)
    assert measure.crossing(time, values[::-1].copy(), 0.25, "fall") == pytest.approx(1.75)


@pytest.mark.parametrize("source_edge, target_edge", [("rise", "fall"), ("fall", "rise"),
                                                      ("rise", "rise"), ("fall", "fall")])
def test_delay_for_each_pair_of_edges(source_edge, target_edge):
    time = np.linspace(0, 1e-9, 1001)
    source = ramp(time, 100e-12, 40e-12, *((0, VDD) if source_edge == "rise" else (VDD, 0)))
    target = ramp(time, 150e-12, 80e-12, *((0, VDD) if target_edge == "rise" else (VDD, 0)))
    found = measure.delay(time, source, target, VDD, source_edge, target_edge)
    assert found == pytest.approx(190e-12 - 120e-12, abs=1e-15)
    assert measure.transition(time, target, VDD, target_edge) == pytest.approx(48e-12, abs=1e-15)


def test_output_crossing_before_the_input_moves_is_not_taken():
    time = np.linspace(0, 1e-9, 1001)
    source = ramp(time, 400e-12, 20e-12, 0, VDD)
    target = ramp(time, 450e-12, 20e-12, 0, VDD)
    target[(time > 100e-12) & (time < 120e-12)] = VDD   # a glitch well before the edge
    assert measure.delay(time, source, target, VDD, "rise", "rise") == pytest.approx(50e-12,
                                                                                      abs=1e-15)


def test_missing_crossing_fails():
    time = np.linspace(0, 1e-9, 101)
    source = ramp(time, 100e-12, 20e-12, 0, VDD)
    stuck = np.full_like(time, 0.3 * VDD)
    with pytest.raises(measure.MeasureError, match="no rise through 0.9"):
        measure.delay(time, source, stuck, VDD, "rise", "rise")
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.transition(time, stuck, VDD, "fall")


def test_wrdata_file_is_read():
    wave = measure.read_wrdata(HERE / "edge.txt", ["v(a)", "v(y)"])
    assert measure.delay(wave["time"], wave["v(a)"], wave["v(y)"], VDD, "rise", "fall") \
        == pytest.approx(10e-12)
    assert measure.transition(wave["time"], wave["v(y)"], VDD, "fall") == pytest.approx(13.5e-12)


@pytest.mark.parametrize("name, message", [("garbled.txt", "garbled.txt"),
                                           ("short_row.txt", "short_row.txt"),
                                           ("missing.txt", "No such file")])
def test_garbled_ngspice_output_fails(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(HERE / name, ["v(a)", "v(y)"])


def test_other_columns_fail():
    with pytest.raises(measure.MeasureError, match="columns are"):
        measure.read_wrdata(HERE / "edge.txt", ["v(y)", "v(a)"])


def test_printed_values():
    text = (HERE / "printed.txt").read_text()
    assert ngspice.printed(text, "leak0_p") == 4.157249545e-12
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.printed(text, "leak1_p")
    with pytest.raises(ngspice.SimulationError, match="0 times"):
        ngspice.printed(text, "leak2_p")


def test_rc_in_ngspice(tmp_path):
    ngspice.run((HERE / "rc.sp").read_text(), tmp_path, name="rc")
    wave = measure.read_wrdata(tmp_path / "rc.txt", ["v(in)", "v(out)"])
    rc = 1e-9
    delay = measure.delay(wave["time"], wave["v(in)"], wave["v(out)"], VDD, "rise", "rise")
    assert delay == pytest.approx(rc * math.log(2), rel=0.01)
    slew = measure.transition(wave["time"], wave["v(out)"], VDD, "rise")
    assert slew == pytest.approx(rc * math.log(4), rel=0.01)


def test_ngspice_error_stops(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="broken.sp|deck.sp"):
        ngspice.run((HERE / "broken.sp").read_text(), tmp_path)


PRINTS = "prints\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho errors = 0\n{}.endc\n.end\n"


def test_a_deck_that_quits_must_say_so_at_the_end(tmp_path):
    assert "errors = 0" in ngspice.run(PRINTS.format("quit\n"), tmp_path / "quits")
    with pytest.raises(ngspice.SimulationError, match="did not finish"):
        ngspice.run(PRINTS.format(""), tmp_path / "open")
    assert "errors = 0" in ngspice.run(PRINTS.format(""), tmp_path / "bench", quits=False)


@pytest.mark.parametrize("line, said", [
    ("errors = 0", None),
    ("loose_errors = 1.5e-3", None),
    ("Error: measure x_up : failed!", "Error: measure x_up : failed!"),
    ("errors = 0 of 12", "errors = 0 of 12"),
])
def test_trouble_passes_printed_figures_only(line, said):
    assert ngspice.trouble(f"ngspice-45\n{line}\nngspice-45 done\n") == said


# LOGIC

def test_mux_arcs_and_senses():
    logic = core.logic_of(MUX)
    assert logic.inputs == ("A0", "A1", "S", "S_N")
    assert logic.sense("A0", "X") == "positive_unate"
    assert logic.sense("S", "X") == "non_unate"
    assert len(list(logic.states())) == 8
    assert all(state["S"] != state["S_N"] for state in logic.states())
    edges = {(event.pin_edge, event.output_edge) for event in logic.events("S", "X")}
    assert edges == {("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall")}
    assert logic.quiet_condition("A0") == "S&!S_N"
    assert logic.quiet_condition("S") == "(!A0&!A1) | (A0&A1)"


def test_both_members_of_a_pair_have_events():
    logic = core.logic_of(MUX)
    driver, follower = logic.events("S", "X"), logic.events("S_N", "X")
    assert [event.before for event in follower] == [event.before for event in driver]
    assert [event.output_edge for event in follower] == [event.output_edge for event in driver]
    assert all(f.pin_edge != d.pin_edge for f, d in zip(follower, driver))
    assert all(event.after(logic.followers) == logic.flipped(event.state(), "S")
               for event in follower)
    assert logic.sense("S_N", "X") == "non_unate"
    assert logic.quiet_condition("S_N") == "(!A0&!A1) | (A0&A1)"


@pytest.mark.parametrize("function, sense_of_a, sense_of_a_n", [
    ("A_N", "negative_unate", "positive_unate"),
    ("!A_N", "positive_unate", "negative_unate"),
    ("A", "positive_unate", "negative_unate")])
def test_sense_of_a_pair_member_named_in_the_function(function, sense_of_a, sense_of_a_n):
    logic = Logic(("A", "A_N"), {"Y": function}, "A ^ A_N")
    assert logic.sense("A", "Y") == sense_of_a
    assert logic.sense("A_N", "Y") == sense_of_a_n


def test_mux_function_names_both_selects():
    logic = core.logic_of(MUX)
    assert logic.outputs["X"] == "(A0&S_N) | (A1&S)"
    single = Logic(logic.inputs, {"X": "(A0&!S) | (A1&S)"}, "S ^ S_N")
    for pin in logic.inputs:
        assert logic.sense(pin, "X") == single.sense(pin, "X")
        assert logic.events(pin, "X") == single.events(pin, "X")
    # the two differ only where S equals S_N, which no event starts from
    illegal = {"A0": 1, "A1": 0, "S": 0, "S_N": 0}
    assert evaluate(logic.outputs["X"], illegal) != evaluate(single.outputs["X"], illegal)


def test_pair_members_share_their_runs():
    logic = core.logic_of(MUX)
    runs, _ = core.plan(logic, VDD)
    grid = len(core.TRANSITIONS) * len(core.LOADS)
    assert sum(run.info["kind"] == "t" for run in runs) == 12 * grid
    for run in runs:
        pins = [event.pin for event in run.info["events"]]
        assert pins == ["S", "S_N"] or "S" not in pins and "S_N" not in pins
        views = core.views(run)
        assert [view.info["event"] for view in views] == run.info["events"]
        assert all(view.waves is run.waves for view in views)
    shared = [run for run in runs if len(run.info["events"]) == 2]
    assert sum(run.info["kind"] == "t" for run in shared) == 4 * grid
    for run in shared:
        s, s_n = run.waves["S"], run.waves["S_N"]
        assert [t for t, _ in s] == [t for t, _ in s_n]
        assert all(a + b == pytest.approx(VDD) for (_, a), (_, b) in zip(s, s_n))


# OPPOSITE SIDES

SWITCH = "(A0&S0_N&S1_N) | (A1&S0&S1_N) | (A2&S0_N&S1) | (A3&S0&S1)"
SWITCH_INPUTS = ("A0", "A1", "A2", "A3", "S0", "S0_N", "S1", "S1_N")
SWITCH_LEGAL = "(S0 ^ S0_N) & (S1 ^ S1_N)"


@pytest.mark.parametrize("edge, sides", [("rise", 0), ("fall", 1)])
def test_opposite_sides_keep_the_unselected_inputs_against_the_output(edge, sides):
    logic = Logic(SWITCH_INPUTS, {"X": SWITCH}, SWITCH_LEGAL, opposite_sides=True)
    events = [event for event in logic.events("A0", "X") if event.pin_edge == edge]
    assert len(events) == 1
    state = events[0].state()
    assert [state[pin] for pin in ("A1", "A2", "A3")] == [sides] * 3
    assert (state["S0"], state["S1"]) == (0, 0)


def test_opposite_sides_leave_the_selects_and_the_selected_pair():
    every = Logic(SWITCH_INPUTS, {"X": SWITCH}, SWITCH_LEGAL)
    sides = Logic(SWITCH_INPUTS, {"X": SWITCH}, SWITCH_LEGAL, opposite_sides=True)
    assert len(every.events("S0", "X")) == 32 and len(sides.events("S0", "X")) == 8
    for event in sides.events("S0", "X"):
        state = event.state()
        selected, unselected = (("A0", "A1"), ("A2", "A3")) if state["S1"] == 0 \
            else (("A2", "A3"), ("A0", "A1"))
        assert state[selected[0]] != state[selected[1]]
        level = 1 if event.output_edge == "rise" else 0
        assert [state[pin] for pin in unselected] == [1 - level] * 2
    assert sides.sense("S0", "X") == every.sense("S0", "X") == "non_unate"


def test_opposite_sides_keep_the_quiet_condition_of_every_state():
    every = Logic(SWITCH_INPUTS, {"X": SWITCH}, SWITCH_LEGAL)
    sides = Logic(SWITCH_INPUTS, {"X": SWITCH}, SWITCH_LEGAL, opposite_sides=True)
    assert len(sides.quiet_events("A1")) < len(every.quiet_events("A1"))
    assert sides.quiet_condition("A1") == every.quiet_condition("A1")
    assert sides.quiet_condition("A1") == \
        "(!S0&S0_N&!S1&S1_N) | (!S0&S0_N&S1&!S1_N) | (S0&!S0_N&S1&!S1_N)"


def test_opposite_sides_change_nothing_without_side_inputs():
    adder = {"SUM": "A^B^CIN", "COUT": "(A&B)|(A&CIN)|(B&CIN)"}
    every = Logic(("A", "B", "CIN"), adder)
    sides = Logic(("A", "B", "CIN"), adder, opposite_sides=True)
    for pin in every.inputs:
        for output in adder:
            assert sides.events(pin, output) == every.events(pin, output)


# LOAD ENERGY

ADDER = {"SUM": "A^B^CIN", "COUT": "(A&B)|(A&CIN)|(B&CIN)"}


def adder_run(state, pin):
    logic = Logic(("A", "B", "CIN"), ADDER)
    event = next(event for output in ADDER for event in logic.events(pin, output)
                 if event.state() == state)
    return logic, core.decks.Run("t0000", {}, {"SUM": 2e-15, "COUT": 3e-15}, 1e-9, 1e-11,
                                 {"kind": "t", "event": event, "events": [event]})


def test_load_energy_counts_the_other_output_that_rises():
    # A falls with B=1, CIN=0: COUT falls and SUM rises, so COUT's fall arc pays for SUM
    logic, run = adder_run({"A": 1, "B": 1, "CIN": 0}, "A")
    assert core.load_energy(logic, run, VDD) == pytest.approx(2e-15 * VDD ** 2)


def test_load_energy_counts_only_outputs_that_rise():
    # A rises with B=1, CIN=0: COUT rises and SUM falls
    logic, run = adder_run({"A": 0, "B": 1, "CIN": 0}, "A")
    assert core.load_energy(logic, run, VDD) == pytest.approx(3e-15 * VDD ** 2)
    # A falls with B=0, CIN=0: SUM falls and COUT stays low
    logic, run = adder_run({"A": 1, "B": 0, "CIN": 0}, "A")
    assert core.load_energy(logic, run, VDD) == 0


# SETTLING

def settled_wave(run, logic, end_current=0.0, pin="VPWR"):
    """A wave of a mux run: A0 rises, X follows, and `pin` still carries end_current."""
    time = np.linspace(0, run.stop, 201)
    ramp = np.clip((time - core.START) / core.ramp_time(0.06), 0, 1) * VDD
    wave = {"time": time, "v(x)": np.clip((time - core.START - 1e-10) / 1e-10, 0, 1) * VDD}
    for name in logic.inputs:
        wave[f"v({core.decks.node(name)})"] = ramp if name == "A0" else \
            np.full_like(time, run.info["event"].state()[name] * VDD)
    for name in (*logic.inputs, "VGND", "VNB", "VPB", "VPWR"):
        wave[f"i({core.decks.source(name)})"] = np.zeros_like(time)
    wave[f"i({core.decks.source(pin)})"][-1] = end_current
    return wave


def mux_run():
    logic = core.logic_of(MUX)
    runs, _ = core.plan(logic, VDD)
    run = next(r for r in runs if r.info["kind"] == "t" and r.info["event"].pin == "A0"
               and r.info["event"].pin_edge == "rise" and r.info["i"] == 2 and r.info["j"] == 0)
    return logic, core.views(run)[0]


@pytest.mark.parametrize("pin", ["VPWR", "VGND", "A1"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_current_at_the_end_just_above_the_limit_fails(pin, sign):
    logic, run = mux_run()
    levels = core.decks.supply_levels(["VGND", "VNB", "VPB", "VPWR"], VDD)
    wave = settled_wave(run, logic, sign * 1.01 * core.END_CURRENT, pin)
    with pytest.raises(measure.MeasureError, match=f"{pin} still carries"):
        core.figures(run, wave, logic, VDD, levels)


def test_a_current_at_the_end_just_below_the_limit_passes():
    logic, run = mux_run()
    levels = core.decks.supply_levels(["VGND", "VNB", "VPB", "VPWR"], VDD)
    wave = settled_wave(run, logic, 0.99 * core.END_CURRENT)
    found = core.figures(run, wave, logic, VDD, levels)
    assert found["delay"] > 0


def test_functions_and_legal_pairs():
    assert evaluate("!A ^ B", {"A": 0, "B": 1}) is False
    assert evaluate("(A0&!S) | (A1&S)", {"A0": 1, "A1": 0, "S": 0}) is True
    with pytest.raises(LogicError, match="names C"):
        evaluate("A & C", {"A": 1})
    with pytest.raises(LogicError, match="not a pair"):
        Logic(("A", "B"), {"Y": "A&B"}, "A | B")


# WORST CASES

def fabricated(slow_a1, capacitance_high_when_s):
    """Figures for every planned run of the mux, with A1's level setting the delay and
    slew of A0->X and S_N->X, and S setting A0's charge, so the worst case is known.
    The energy is higher where S starts high, which tells an edge of S from S_N's."""
    logic = core.logic_of(MUX)
    runs, statics = core.plan(logic, VDD)
    results = []
    for run in (view for planned in runs for view in core.views(planned)):
        state = run.info["event"].state()
        figures = {"energy": (1e-15 if state["A1"] else 3e-15) + (4e-15 if state["S"] else 0)}
        if run.info["kind"] == "t":
            slow = state["A1"] == slow_a1 and run.info["event"].pin in ("A0", "S_N")
            figures["delay"] = (20e-12 if slow else 10e-12) + run.info["i"] * 1e-12
            figures["slew"] = (40e-12 if slow else 30e-12) + run.info["j"] * 1e-12
        if run.info["kind"] == "c":
            for pin in logic.moving(run.info["event"].pin):
                edge = run.info["event"].pin_edge if pin == run.info["event"].pin else \
                    ("fall" if run.info["event"].pin_edge == "rise" else "rise")
                high = state["S"] == capacitance_high_when_s
                figures[f"capacitance {pin} {edge}"] = 2e-15 if high else 1e-15
        results.append((run, figures))
    leakage = [(static.info["state"], 1e-11 * (index + 1)) for index, static in enumerate(statics)]
    return core.assemble(MUX, logic, VDD, results, leakage)


@pytest.mark.parametrize("slow_a1", [0, 1])
def test_tables_hold_the_slowest_side_state(slow_a1):
    cell = fabricated(slow_a1, 0)
    timing = {t.related_pin: t.tables for t in cell.pin("X").timing}
    assert timing["A0"]["cell_rise"].values[2][0] == pytest.approx(0.022)
    assert timing["A0"]["fall_transition"].values[0][3] == pytest.approx(0.043)
    assert timing["A1"]["cell_fall"].values[2][0] == pytest.approx(0.012)
    # S_N switches X both ways from either level of A1; S shares its runs but not its figures
    for kind in ("cell_rise", "cell_fall"):
        assert timing["S_N"][kind].values[2][0] == pytest.approx(0.022)
        assert timing["S"][kind].values[2][0] == pytest.approx(0.012)
    assert timing["S_N"]["rise_transition"].values[0][3] == pytest.approx(0.043)
    assert [t.sense for t in cell.pin("X").timing] == \
        ["positive_unate", "positive_unate", "non_unate", "non_unate"]


@pytest.mark.parametrize("high_when_s", [0, 1])
def test_capacitance_is_the_greatest_over_states(high_when_s):
    cell = fabricated(0, high_when_s)
    assert cell.pin("A0").capacitance == pytest.approx(0.002)
    assert cell.pin("S_N").capacitance == pytest.approx(0.002)
    # S_N falls only from states with S=0
    falling = cell.pin("S_N").fall_capacitance
    assert falling == pytest.approx(0.002 if high_when_s == 0 else 0.001)


def test_energy_and_leakage_are_means():
    cell = fabricated(0, 0)
    power = {p.related_pin: p for p in cell.pin("X").power}
    assert power["A0"].rise.values[0][0] == pytest.approx(0.002)
    assert cell.cell_leakage_power == pytest.approx(0.045)
    assert cell.dont_use.startswith("the output is not buffered")


def test_both_selects_have_internal_power():
    cell = fabricated(0, 0)
    select, inverse = cell.pin("S").power[0], cell.pin("S_N").power[0]
    assert select.when == inverse.when == "(!A0&!A1) | (A0&A1)"
    assert select.rise.values[0][0] == pytest.approx(0.002)
    assert inverse.rise.values[0][0] == pytest.approx(0.006)
    assert inverse.rise.values == select.fall.values
    assert inverse.fall.values == select.rise.values
    assert [p.related_pin for p in cell.pin("X").power] == ["A0", "A1", "S", "S_N"]


# ERRORS

def test_missing_netlist_is_an_error(tmp_path):
    corner = config.Corner("tt_025C_1v80", "tt", 1.8, 25, tmp_path / "x.lib")
    job = core.Job(MUX, corner, tmp_path / "none.spice", tmp_path / "models", tmp_path / "run")
    with pytest.raises(core.CharacteriseError,
                       match=r"umtess__mux2tg_1 at tt_025C_1v80: there is no extracted netlist"):
        core.characterise(job)


def test_wrong_kit_is_refused(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(config.ConfigError, match="kit is 'nokit'"):
        config.load(path)


def test_unset_pdk_root_names_the_kit_folder(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(config.ConfigError, match="folder that holds the sky130A kit"):
        config.models_file()


def test_pdk_root_without_the_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match="no device models at .*holds sky130A"):
        config.models_file()


# CROSS-CHECK
# The tt capacitance of S against a hand figure: the extracted wiring capacitance on S,
# and the gate of the two devices that S drives, each Cox W Leff for the channel plus the
# overlap on either side, taken from the kit's bin for W 0.42-0.55 um, L 0.15-0.18 um
# (models_fet.spice, nshort_model.48 and pshort_model.48). The state is the worst one,
# which the Liberty holds: S rises while S_N falls and X falls from A0=1 to A1=0, so the
# capacitors to S_N and X see twice the swing. The channel is counted as if it switched
# over the whole swing, which puts the hand figure about 15% high; a factor of 2 either
# way falls outside 0.7 to 1.15.

EPSILON_OX = 3.9 * 8.854e-12
GATES = {  # toxe (m), dlc (m), overlap per side (cgso + cgsl, F/m)
    "sky130_fd_pr__nfet_01v8": (4.148e-9, 9.87908e-9, 2.449068e-10),
    "sky130_fd_pr__pfet_01v8": (4.23e-9, -3e-9, 5.248925e-11 + 9.54827e-12),
}
SWING = {"S": 1, "S_N": -1, "X": -1}   # in units of VDD, for the worst state


def hand_capacitance_of_s(netlist):
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if re.match(r"^C", line, re.I):
            a, b, value = fields[1], fields[2], float(fields[3])
            if "S" in (a, b):
                other = b if a == "S" else a
                total += value * (1 - SWING.get(other, 0))
        elif re.match(r"^X", line) and fields[2] == "S":
            drain, source, model = fields[1], fields[3], fields[5]
            size = dict(field.split("=") for field in fields[6:])
            width, length = float(size["w"]) * 1e-6, float(size["l"]) * 1e-6
            toxe, dlc, overlap = GATES[model]
            total += EPSILON_OX / toxe * width * (length - 2 * dlc)
            for side in (drain, source):
                total += overlap * width * (1 - SWING.get(side, 0))
    return total


def test_s_capacitance_against_hand_figure():
    netlist = ROOT / "build" / "extracted" / f"{MUX}.spice"
    lib = ROOT / "liberty" / "central_tt_025C_1v80.lib"
    assert netlist.is_file(), f"{netlist} is missing: run 'signoff extract signoff/central.toml'"
    hand = hand_capacitance_of_s(netlist)
    assert 1.5e-15 < hand < 2.1e-15, f"hand figure {hand * 1e15:.3f} fF"
    characterised = liberty.read(lib).cell(MUX).pin("S").capacitance * 1e-12
    assert 0.7 < characterised / hand < 1.15, \
        f"Liberty {characterised * 1e15:.3f} fF against {hand * 1e15:.3f} fF by hand"


def stand_in_job(tmp_path, netlist):
    corner = config.Corner("tt_025C_1v80", "tt", 1.8, 25, tmp_path / "x.lib")
    return core.Job(MUX, corner, HERE / netlist, HERE / "models.lib", tmp_path / "run")


def test_ngspice_error_names_cell_corner_and_point(tmp_path):
    with pytest.raises(core.CharacteriseError,
                       match=r"umtess__mux2tg_1 at tt_025C_1v80: .*ngspice.*it stopped at run "
                             r"t0000 \(A0 rise from A0=0 A1=0 S=0 S_N=1, transition 0.01 ns, "
                             r"load 0.0005 pF\)"):
        core.characterise(stand_in_job(tmp_path, "nomodel.spice"))


def test_missing_edge_names_cell_corner_and_point(tmp_path):
    with pytest.raises(core.CharacteriseError,
                       match=r"umtess__mux2tg_1 at tt_025C_1v80: run t0000 \(A0 rise from "
                             r"A0=0 A1=0 S=0 S_N=1, transition 0.01 ns, load 0.0005 pF\): "
                             r"X is .* V at the end of the run, not 1.8 V"):
        core.characterise(stand_in_job(tmp_path, "stuck.spice"))


# SESSIONS

RC = "* RC low-pass, RC = 1 ns\nv1 in 0 pwl(0 0 100p 0 101p 1.8 1 1.8)\nr1 in out 1k\nc1 out 0 1p\n.end\n"


def test_session_runs_one_command_after_another(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as session:
        session.command("set wr_singlescale", "set wr_vecnames")
        for stop in ("4n", "8n"):
            session.command(f"tran 1p {stop} 0 10p", "wrdata rc.txt v(in) v(out)", "destroy all")
            wave = measure.read_wrdata(tmp_path / "rc.txt", ["v(in)", "v(out)"])
            assert wave["time"][-1] == pytest.approx(float(stop[0]) * 1e-9)
        assert "x = 3" in session.command("let x = 3", "print x").replace("x = 3.0", "x = 3")


def test_session_command_in_error_fails(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as session:
        with pytest.raises(ngspice.SimulationError, match="no such device"):
            session.command("alter r9 = 5")


def test_session_on_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="Error|can't|could not|No such"):
        ngspice.Session(".include nothing_here.sp\n.end\n", tmp_path, "missing", timeout=30)


def test_session_that_stops_fails(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as session:
        with pytest.raises(ngspice.SimulationError, match="stopped"):
            session.command("quit")


# DIFFERENTIAL LATCH
# The configuration cell umtess__cfgsram_1 is written through D and D_N, which its
# legal pair makes complements. Its drawing is not needed here.

SRAM = "umtess__cfgsram_1"
SRAM_INPUTS = ("D", "D_N", "GATE")
SUPPLIES = {"VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}


@pytest.fixture
def sram():
    return latch.Latch(SRAM)


def complementary(waves):
    """Whether D_N's points are D's, at the same times, mirrored about half supply."""
    d, d_n = waves["D"], waves["D_N"]
    return [t for t, _ in d] == [t for t, _ in d_n] and \
        all(a + b == pytest.approx(VDD) for (_, a), (_, b) in zip(d, d_n))


def test_differential_latch_pins_and_levels(sram):
    assert sram.inputs == SRAM_INPUTS and sram.data_pins == ("D", "D_N")
    assert sram.states() == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    assert [sram.level(pin, (1, 0, 0)) for pin in SRAM_INPUTS] == [1, 0, 0]
    assert sram.after((0, 1, 0), "D_N") == sram.after((0, 1, 0), "D") == (1, 1, 1)
    assert sram.after((1, 0, 0), "D_N") == (0, 0, 0)
    assert (sram.edge((0, 1, 0), "D"), sram.edge((0, 1, 0), "D_N")) == ("rise", "fall")
    assert sram.driver("D_N") == "D" and sram.driver("GATE") == "GATE"
    assert sram.when((1, 0, 0)) == "D&!D_N&!GATE&!Q"
    assert latch.Latch("umtess__cfglatch_1").when((1, 0, 0)) == "D&!GATE&!Q"


def test_every_run_drives_d_n_as_the_complement_of_d(sram):
    work = latch.plan(sram, VDD)
    assert all(complementary(run.waves) for run in work.runs + work.leakage)
    grid = len(core.TRANSITIONS) * len(core.LOADS)
    assert sum(run.info["kind"] == "t" for run in work.runs) == 4 * grid
    assert {tuple(run.info["pins"]) for run in work.runs} == {("D", "D_N"), ("GATE",)}
    moving = [run for run in work.runs if run.info["pins"] == ["D", "D_N"]]
    assert len(moving) == 2 * grid + 4 * len(core.TRANSITIONS) + 6


def test_constraint_probes_drive_d_n_as_the_complement_of_d(sram):
    probes = [latch.setup_probe(sram, VDD, "rise", 0.14, 0.01, 0.004, 0.1e-9),
              latch.hold_probe(sram, VDD, "fall", 0.01, 1.5, 0.0005, -0.05e-9),
              latch.pulse_probe(sram, VDD, 0, 0.14, 0.004, 0.2e-9)]
    assert all(complementary(probe.waves) for probe in probes)
    assert [v for _, v in probes[0].waves["D_N"]][:2] == [VDD, VDD]
    assert probes[2].waves["D_N"][-1][1] == VDD


def test_views_measure_each_member_of_the_pair_on_its_own_edge(sram):
    run = next(run for run in latch.plan(sram, VDD).runs
               if run.info["kind"] == "t" and run.info["state"] == (0, 1, 0))
    d, d_n = latch.views(sram, run)
    assert (d.info["pin"], d.info["edge"]) == ("D", "rise")
    assert (d_n.info["pin"], d_n.info["edge"]) == ("D_N", "fall")
    assert d.waves is d_n.waves is run.waves


def edge_wave(run, d_n_late=0.0, q_end=VDD, charges=(0.0, 0.0)):
    """A record of a D and D_N edge of `run` (D rising): D_N crosses half supply d_n_late
    after D, Q rises 100 ps after D to q_end, and D and D_N take the given charges (C)."""
    time = np.linspace(0, run.stop, 4001)
    begin, ramp = run.info["begin"], core.ramp_time(0.06)
    rising = np.clip((time - begin) / ramp, 0, 1)
    late = np.clip((time - begin - d_n_late) / ramp, 0, 1)
    q = np.clip((time - begin - ramp / 2 - 100e-12) / 20e-12 + 0.5, 0, 1) * q_end
    wave = {"time": time, "v(d)": rising * VDD, "v(d_n)": (1 - late) * VDD,
            "v(gate)": np.full_like(time, VDD), "v(q)": q, "v(q_n)": VDD - q}
    window = (time > begin) & (time < begin + ramp)
    for name in ("VPWR", "VPB", "VGND", "VNB", "GATE"):
        wave[f"i(v{name.lower()})"] = np.zeros_like(time)
    for name, charge in zip(("D", "D_N"), charges):
        wave[f"i(v{name.lower()})"] = np.where(window, -charge / ramp, 0.0)
    return wave


def sram_run(sram, kind):
    return next(run for run in latch.plan(sram, VDD).runs if run.info["kind"] == kind
                and run.info["state"] == (0, 1, 0) and run.info["pins"] == ["D", "D_N"]
                and run.info["i"] in (None, 2) and run.info["j"] in (None, 3))


def test_delay_of_d_n_counts_from_its_own_crossing(sram):
    d, d_n = latch.views(sram, sram_run(sram, "t"))
    wave = edge_wave(d, d_n_late=20e-12)
    early = latch.figures(d, wave, sram, VDD, SUPPLIES)
    late = latch.figures(d_n, wave, sram, VDD, SUPPLIES)
    assert early["delay Q"] == pytest.approx(100e-12, abs=1e-12)
    assert late["delay Q"] == pytest.approx(80e-12, abs=1e-12)
    assert early["energy"] == late["energy"]


def test_capacitance_of_d_n_is_its_own_charge(sram):
    d, d_n = latch.views(sram, sram_run(sram, "c"))
    wave = edge_wave(d, charges=(2e-15 * VDD, -3e-15 * VDD))
    assert latch.figures(d, wave, sram, VDD, SUPPLIES)["capacitance"] == pytest.approx(2e-15, rel=1e-3)
    assert latch.figures(d_n, wave, sram, VDD, SUPPLIES)["capacitance"] == pytest.approx(3e-15, rel=1e-3)
    wave = edge_wave(d, charges=(2e-15 * VDD, 3e-15 * VDD))
    with pytest.raises(measure.MeasureError, match="D_N takes -3"):
        latch.figures(d_n, wave, sram, VDD, SUPPLIES)


@pytest.mark.parametrize("share, verdict", [(0.0099, True), (0.0101, False)])
def test_output_level_after_a_d_n_edge_just_inside_and_just_outside(sram, share, verdict):
    _, d_n = latch.views(sram, sram_run(sram, "t"))
    wave = edge_wave(d_n, q_end=VDD * (1 - share))
    if verdict:
        assert latch.figures(d_n, wave, sram, VDD, SUPPLIES)["delay Q"] > 0
    else:
        with pytest.raises(measure.MeasureError, match="Q is .* V at the end, not 1.8 V"):
            latch.figures(d_n, wave, sram, VDD, SUPPLIES)


# DIFFERENTIAL LATCH ASSEMBLY

SETUP_RISE = [[0.3 + i / 10 + j / 100 for j in range(3)] for i in range(3)]
SETUP_FALL = [[0.5 + i / 10 + j / 100 for j in range(3)] for i in range(3)]
HOLD_RISE = [[-0.2 + i / 10 + j / 100 for j in range(3)] for i in range(3)]
HOLD_FALL = [[-0.1 + i / 10 + j / 100 for j in range(3)] for i in range(3)]


def sram_cell(sram, monkeypatch, wide_state, drop=None):
    """The assembled cell from figures for every view of every planned run: D takes
    1 or 3 fF and D_N 2 or 4 fF, the more from `wide_state`; an edge where D rises
    costs 1 fJ and one where it falls 5 fJ; views of `drop` are left out."""
    monkeypatch.setattr(latch, "shell", lambda name: liberty.Cell(
        name, 6.0, pg_pins=[liberty.PgPin("VGND", "primary_ground"),
                            liberty.PgPin("VPWR", "primary_power")]))
    results = []
    for run in latch.plan(sram, VDD).runs:
        for view in latch.views(sram, run):
            if view.info["pin"] == drop:
                continue
            info = view.info
            rises = sram.level("D", sram.after(info["state"], info["pin"])) == 1
            figures = {"energy": 1e-15 if rises else 5e-15}
            if info["kind"] == "t":
                for output in sram.outputs:
                    figures[f"delay {output}"] = (100 + info["j"]) * 1e-12
                    figures[f"slew {output}"] = (30 + info["i"]) * 1e-12
            if info["kind"] == "c":
                wide = info["state"] == wide_state
                figures["capacitance"] = {"D": 3e-15 if wide else 1e-15,
                                          "D_N": 4e-15 if wide else 2e-15,
                                          "GATE": 1e-15}[info["pin"]]
            results.append((view, figures))
    leakage = [(state, 1e-11) for state in sram.states()]
    found = {("setup", "rise"): SETUP_RISE, ("setup", "fall"): SETUP_FALL,
             ("hold", "rise"): HOLD_RISE, ("hold", "fall"): HOLD_FALL, "pulse": [0.66, 0.65, 0.45]}
    return latch.assemble(SRAM, sram, VDD, results, leakage, found)


@pytest.mark.parametrize("wide_state", [(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 1, 1)])
def test_capacitance_of_each_member_is_its_greatest_over_states(sram, monkeypatch, wide_state):
    built = sram_cell(sram, monkeypatch, wide_state)
    d, d_n = built.pin("D"), built.pin("D_N")
    # D rises and D_N falls only from D=0
    assert d.rise_capacitance == pytest.approx(0.003 if wide_state[0] == 0 else 0.001)
    assert d.fall_capacitance == pytest.approx(0.003 if wide_state[0] == 1 else 0.001)
    assert d_n.rise_capacitance == pytest.approx(0.004 if wide_state[0] == 1 else 0.002)
    assert d_n.fall_capacitance == pytest.approx(0.004 if wide_state[0] == 0 else 0.002)
    assert (d.capacitance, d_n.capacitance) == (pytest.approx(0.003), pytest.approx(0.004))


def table_values(rows):
    return tuple(tuple(pytest.approx(value) for value in row) for row in rows)


def test_d_n_takes_the_bounds_of_the_opposite_edge_of_d(sram, monkeypatch):
    built = sram_cell(sram, monkeypatch, (0, 0, 0))
    for pin, rise, fall in (("D", "RISE", "FALL"), ("D_N", "FALL", "RISE")):
        setup, hold = built.pin(pin).timing
        assert (setup.related_pin, setup.timing_type, setup.sense) == ("GATE", "setup_falling", None)
        assert (hold.related_pin, hold.timing_type, hold.sense) == ("GATE", "hold_falling", None)
        assert setup.tables["rise_constraint"].values == table_values(globals()[f"SETUP_{rise}"])
        assert setup.tables["fall_constraint"].values == table_values(globals()[f"SETUP_{fall}"])
        assert hold.tables["rise_constraint"].values == table_values(globals()[f"HOLD_{rise}"])
        assert hold.tables["fall_constraint"].values == table_values(globals()[f"HOLD_{fall}"])


def test_differential_latch_cell_has_the_kit_structure(sram, monkeypatch):
    built = sram_cell(sram, monkeypatch, (0, 0, 0))
    assert built.latch == liberty.Latch(("IQ", "IQN"), "GATE", "D")
    assert [pin.name for pin in built.pins] == ["D", "D_N", "GATE", "Q", "Q_N"]
    assert built.pin("GATE").clock and not built.pin("D_N").clock
    assert [(t.related_pin, t.sense, t.timing_type) for t in built.pin("Q").timing] == \
        [("D", "positive_unate", "combinational"), ("D_N", "negative_unate", "combinational"),
         ("GATE", "non_unate", "rising_edge")]
    assert [t.sense for t in built.pin("Q_N").timing] == \
        ["negative_unate", "positive_unate", "non_unate"]
    arcs = {t.related_pin: t.tables for t in built.pin("Q").timing}
    assert arcs["D_N"]["cell_rise"].values[0][6] == pytest.approx(0.106)
    assert [leak.when for leak in built.leakage][:2] == ["!D&D_N&!GATE&!Q", "!D&D_N&!GATE&Q"]
    assert [p.when for p in built.pin("D_N").power] == ["!GATE"]
    assert built.pin("GATE").power[0].when == "(!D&!Q) | (D&Q)"


def test_internal_power_of_d_n_is_the_whole_edge(sram, monkeypatch):
    built = sram_cell(sram, monkeypatch, (0, 0, 0))
    d, d_n = built.pin("D").power[0], built.pin("D_N").power[0]
    assert d.rise.values[0][0] == pytest.approx(0.001) and d.fall.values[0][0] == pytest.approx(0.005)
    assert d_n.rise.values == d.fall.values and d_n.fall.values == d.rise.values
    power = {p.related_pin: p for p in built.pin("Q").power}
    assert power["D_N"].rise.values == power["D"].rise.values


def test_differential_latch_without_figures_of_d_n_fails(sram, monkeypatch):
    with pytest.raises(core.CharacteriseError, match="no value to take the worst of"):
        sram_cell(sram, monkeypatch, (0, 0, 0), drop="D_N")


@pytest.mark.parametrize("changes, message", [
    ({"latch": {"enable": "GATE", "data_in": "D"}}, r"inputs \('D', 'D_N', 'GATE'\) are not D and GATE"),
    ({"latch": {"enable": "GATE", "data_in": "D", "data_n": "D_N"}}, "the latch names"),
    ({"latch": {"data_in": "D", "data_in_n": "D_N"}}, "the latch names"),
    ({"legal": None}, "legal None does not pair D and D_N alone"),
    ({"legal": "D ^ GATE"}, r"legal 'D \^ GATE' does not pair D and D_N alone"),
    ({"legal": "(D ^ D_N) & (GATE ^ D)"}, "does not pair D and D_N alone"),
    ({"legal": "D | D_N"}, "is not a pair"),
    ({"inputs": ("D", "GATE")}, r"inputs \('D', 'GATE'\) are not D, D_N and GATE"),
])
def test_garbled_differential_latch_is_refused(monkeypatch, changes, message):
    monkeypatch.setitem(CELLS, SRAM, replace(CELLS[SRAM], **changes))
    with pytest.raises(core.CharacteriseError, match=message):
        latch.Latch(SRAM)


def test_single_latch_with_a_legal_pair_is_refused(monkeypatch):
    name = "umtess__cfglatch_1"
    monkeypatch.setitem(CELLS, name, replace(CELLS[name], legal="D ^ GATE"))
    with pytest.raises(core.CharacteriseError, match="does not pair D alone"):
        latch.Latch(name)
