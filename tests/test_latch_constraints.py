import sys

import pytest

from conftest import CASES, ROOT, changed_copy

sys.path.insert(0, str(ROOT / "benches"))
import latch_constraints as bench           # noqa: E402

LIBERTY = CASES / "latch_constraints" / "latch.lib"


def variant(tmp_path, old, new):
    return changed_copy(LIBERTY.read_text(), tmp_path, "variant.lib", old, new)


# LIBERTY

def test_points_and_loads_are_read():
    points, loads = bench.read_points(LIBERTY)
    assert loads == (0.0005, 0.004)
    setups = [p for p in points if p["kind"] == "setup"]
    pulses = [p for p in points if p["kind"] == "pulse"]
    assert len(setups) == 18 and len(pulses) == 3
    assert setups[1] == {"kind": "setup", "variants": ("rise",), "gate_ns": 0.01,
                         "data_ns": 0.14, "table_ns": 0.1176699}
    assert setups[9]["variants"] == ("fall",) and setups[9]["table_ns"] == 0.1074827
    assert pulses[2] == {"kind": "pulse", "variants": (0, 1), "gate_ns": 1.5, "data_ns": 1.5,
                         "table_ns": 0.2120469}


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(bench.BoundError, match="no Liberty file"):
        bench.read_points(tmp_path / "none.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LIBERTY.read_text()[:9000])
    with pytest.raises(bench.BoundError):
        bench.read_points(path)


def test_table_value_that_is_no_number_fails(tmp_path):
    path = variant(tmp_path, '"0.06692334, ', '"0.066x2334, ')
    with pytest.raises(bench.BoundError):
        bench.read_points(path)


def test_liberty_without_pulse_width_fails(tmp_path):
    path = variant(tmp_path, "timing_type : min_pulse_width ;", "timing_type : minimum_period ;")
    with pytest.raises(bench.BoundError, match="min_pulse_width"):
        bench.read_points(path)


def test_lighter_max_capacitance_of_either_output_is_taken(tmp_path):
    path = variant(tmp_path, "max_capacitance : 0.004 ;", "max_capacitance : 0.003 ;")
    assert bench.read_points(path)[1] == (0.0005, 0.003)


# VERDICT

POINT = {"kind": "setup", "variants": ("rise",), "gate_ns": 0.01, "data_ns": 0.14,
         "table_ns": 0.1}


@pytest.mark.parametrize("cases", [
    {("rise", 0.0005): (True, True), ("rise", 0.004): (False, False)},
    {("rise", 0.004): (False, False), ("rise", 0.0005): (True, True)},
])
def test_a_case_that_fails_at_the_table_fails_the_point_in_either_order(cases):
    failing, loose = bench.verdict([(POINT, cases)])
    assert failing == [POINT] and loose == []


@pytest.mark.parametrize("cases", [
    {("rise", 0.0005): (True, True), ("rise", 0.004): (True, False)},
    {("rise", 0.004): (True, False), ("rise", 0.0005): (True, True)},
])
def test_one_case_failing_short_keeps_the_point_tight_in_either_order(cases):
    assert bench.verdict([(POINT, cases)]) == ([], [])


def test_every_case_storing_short_is_loose():
    cases = {("rise", 0.0005): (True, True), ("rise", 0.004): (True, True)}
    assert bench.verdict([(POINT, cases)]) == ([], [POINT])


def test_a_point_with_no_case_fails():
    with pytest.raises(bench.BoundError, match="nothing was written"):
        bench.verdict([(POINT, {})])


# WRITES AT THE TABLE AND SHORT OF IT

def bound_at(monkeypatch, bound_s):
    """simulate() with every write storing from bound_s on."""
    offsets = []

    def writes_of(prober, point, variant, load_pf):
        def passes_at(offset):
            offsets.append(offset)
            return offset >= bound_s
        return passes_at
    monkeypatch.setattr(bench, "writes_of", writes_of)
    return offsets


def test_bound_just_above_short_of_the_table_is_tight(monkeypatch):
    offsets = bound_at(monkeypatch, 0.0701e-9)
    results = bench.simulate(None, [POINT], (0.0005, 0.004))
    assert offsets == pytest.approx([0.1e-9, 0.07e-9] * 2)
    assert bench.verdict(results) == ([], [])


def test_bound_just_below_short_of_the_table_is_loose(monkeypatch):
    bound_at(monkeypatch, 0.0699e-9)
    results = bench.simulate(None, [POINT], (0.0005, 0.004))
    assert bench.verdict(results) == ([], [POINT])


def test_bound_just_above_the_table_fails(monkeypatch):
    bound_at(monkeypatch, 0.1001e-9)
    results = bench.simulate(None, [POINT], (0.0005, 0.004))
    assert bench.verdict(results) == ([POINT], [])


def test_pulse_width_is_written_with_both_values(monkeypatch):
    offsets = bound_at(monkeypatch, 0.0)
    pulse = {"kind": "pulse", "variants": (0, 1), "gate_ns": 0.01, "data_ns": 0.01,
             "table_ns": 0.1}
    results = bench.simulate(None, [pulse], (0.0005, 0.004))
    assert set(results[0][1]) == {(0, 0.0005), (0, 0.004), (1, 0.0005), (1, 0.004)}
    assert len(offsets) == 8


def test_the_configuration_cell_is_read_by_name():
    points, loads = bench.read_points(ROOT / "liberty" / "central_tt_025C_1v80.lib", "umtess__cfgsram_1")
    assert loads == (0.0005, 0.008)
    assert len([p for p in points if p["kind"] == "setup"]) == 18
    assert len([p for p in points if p["kind"] == "pulse"]) == 3


def test_a_cell_the_liberty_lacks_fails():
    with pytest.raises(bench.BoundError, match="0 cells named nocell"):
        bench.read_points(ROOT / "liberty" / "central_tt_025C_1v80.lib", "nocell")
