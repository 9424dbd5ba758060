import os
import sys

import pytest

from conftest import changed_copy, CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import latch_loaded_setup as bench          # noqa: E402

HERE = CASES / "loaded_setup"
LIBERTY = HERE / "latch.lib"
VDD = 1.8


def variant(tmp_path, old, new, count=1):
    return changed_copy(LIBERTY.read_text(), tmp_path, "variant.lib", old, new, count)


# LIBERTY

def test_setup_tables_are_read():
    setup = bench.read_setup(LIBERTY)
    assert setup["max_capacitance_pf"] == 0.032
    assert setup["thresholds"]["slew_lower_threshold_pct_fall"] == 20
    rise, fall = setup["tables"]["rise_constraint"], setup["tables"]["fall_constraint"]
    assert len(rise) == len(fall) == 9
    assert rise[1] == (0.01, 0.14, 2.1)     # GATE transition, D transition, setup
    assert rise[3] == (0.14, 0.01, 2.3)
    assert fall[0] == (0.01, 0.01, 0.4)


def test_template_order_is_followed(tmp_path):
    path = variant(tmp_path, "variable_1 : related_pin_transition ;\n"
                             "    variable_2 : constrained_pin_transition ;",
                   "variable_1 : constrained_pin_transition ;\n"
                   "    variable_2 : related_pin_transition ;")
    rise = bench.read_setup(path)["tables"]["rise_constraint"]
    assert rise[1] == (0.14, 0.01, 2.1)
    assert rise[3] == (0.01, 0.14, 2.3)


@pytest.mark.parametrize("old, new, message", [
    ('cell ("umtess__cfglatch_1")', 'cell ("umtess__other_1")', "0 cells named"),
    ("timing_type : setup_falling ;", "timing_type : hold_falling ;", "0 setup_falling"),
    ('values ("0.4, 2.1, 2.2"', 'values ("0.4, 2.1"', "not 3 by 3"),
    ('values ("0.4, 2.1, 2.2"', 'values ("0.4, fast, 2.2"', "not numbers"),
    ("max_capacitance : 0.032 ;", "", "no max_capacitance"),
    ("max_capacitance : 0.032 ;", "max_capacitance : 0 ;", "not above 0"),
    ("slew_upper_threshold_pct_fall : 80 ;", "", "no slew_upper_threshold_pct_fall"),
    ('pin ("Q") {', 'pin ("QQ") {', "no pin Q"),
    ("  }\n}\n", "  }\n", "expected|ends inside"),
])
def test_incomplete_or_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(bench.SetupError, match=message):
        bench.read_setup(variant(tmp_path, old, new))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(bench.SetupError, match="no Liberty file"):
        bench.read_setup(tmp_path / "central_tt_025C_1v80.lib")


# STIMULUS

def test_ramp_follows_the_thresholds():
    thresholds = bench.read_setup(LIBERTY)["thresholds"]
    assert bench.ramp_time(0.6, thresholds, "fall") == pytest.approx(1e-9)
    wide = dict(thresholds, slew_lower_threshold_pct_rise=10, slew_upper_threshold_pct_rise=90,
                slew_derate_from_library=0.5)
    assert bench.ramp_time(0.6, wide, "rise") == pytest.approx(1.5e-9)


@pytest.mark.parametrize("setup_ns", [0.3, -0.2])
def test_gate_falls_one_setup_after_data_moves(setup_ns):
    setup = bench.read_setup(LIBERTY)
    case = dict(bench.cases(setup)[0], setup_ns=setup_ns)
    text, judged = bench.deck(setup, [case], VDD)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    data = [float(x) for x in sources["vd0"].split("pwl(")[1].rstrip(")").split()]
    gate = [float(x) for x in sources["vg0"].split("pwl(")[1].rstrip(")").split()]
    assert min(data[2], gate[2]) > 0
    data_half = (data[2] + data[4]) / 2
    gate_half = (gate[2] + gate[4]) / 2
    assert gate_half - data_half == pytest.approx(setup_ns * 1e-9, abs=1e-15)
    assert judged == pytest.approx(max(data[4], gate[4]) + bench.SETTLE)


def test_every_point_at_both_loads():
    found = bench.cases(bench.read_setup(LIBERTY))
    assert len(found) == 36
    assert {case["load_pf"] for case in found} == {0.032, 0.0}
    assert {(case["stored"], case["written"]) for case in found} == {(0, 1), (1, 0)}


# JUDGING

@pytest.mark.parametrize("written, value, wrong", [
    (1, VDD / 2 + 0.001, False), (1, VDD / 2 - 0.001, True),
    (0, VDD / 2 - 0.001, False), (0, VDD / 2 + 0.001, True),
])
def test_judged_at_half_supply(written, value, wrong):
    case = {"written": written}
    assert bench.judge([case], [value], VDD) == ([case] if wrong else [])


def test_judge_counts_every_wrong_case_in_either_order():
    cases = [{"written": 1}, {"written": 0}]
    assert bench.judge(cases, [0.0, 0.0], VDD) == [cases[0]]
    assert bench.judge(cases[::-1], [0.0, 0.0], VDD) == [cases[0]]
    assert bench.judge(cases, [0.0, VDD], VDD) == cases


def test_missing_value_fails():
    with pytest.raises(ValueError):
        bench.judge([{"written": 1}, {"written": 0}], [VDD], VDD)


def test_without_signoff_environment_it_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 2


def test_liberty_without_the_latch_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    for name, value in (("SIGNOFF_CORNER", "tt_025C_1v80"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert bench.main() == 1


# NGSPICE

def test_short_setup_fails_only_with_the_load(tmp_path):
    # A stored 1 written to 0 at 0.4 ns setup with the fastest edges holds unloaded
    # at tt and is pulled back by 32 fF on Q and Q_N; every other point has 2 ns or more.
    models = os.environ["PDK_ROOT"] + "/sky130A/libs.tech/combined/sky130.lib.spice"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models} tt\n.temp 25\n.param vdd={VDD}\n")
    setup, found, wrong = bench.measure(LIBERTY, VDD,
                                        [header, ROOT / "cdl" / "umtess__cfglatch_1.cdl"],
                                        tmp_path / "run")
    assert len(found) == 36
    assert [(case["kind"], case["gate_ns"], case["data_ns"], case["load_pf"]) for case in wrong] \
        == [("fall_constraint", 0.01, 0.01, 0.032)]
