import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import famirror_sizing as study          # noqa: E402

CDL = (ROOT / "cdl" / "umtess__famirror_1.cdl").read_text()
VDD = 1.8
NS = 1e-9


# INPUT WALK

def test_walk_takes_each_single_input_change_once():
    walk = study.states()
    moves = list(zip(walk, walk[1:]))
    assert all(bin(a ^ b).count("1") == 1 for a, b in moves)
    assert len(set(moves)) == len(moves) == 24


# SIZED NETLIST

def test_every_device_gets_its_group_width():
    text = study.sized(CDL, study.CANDIDATES["pmos_055"], "fa")
    assert ".SUBCKT fa " in text
    assert "XN9 SUM_N A N_S1 VNB sky130_fd_pr__nfet_01v8 w=0.42" in text
    assert "XP12 SUM SUM_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55" in text


def test_missing_device_fails():
    garbled = "\n".join(line for line in CDL.splitlines() if not line.startswith("XN5 "))
    with pytest.raises(study.StudyError, match="XN5"):
        study.sized(garbled, study.CANDIDATES["all_042"], "fa")


def test_device_without_width_fails():
    garbled = CDL.replace("XP3 P_PAR A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55",
                          "XP3 P_PAR A VPWR VPB sky130_fd_pr__pfet_01v8")
    assert garbled != CDL
    with pytest.raises(study.StudyError, match="XP3"):
        study.sized(garbled, study.CANDIDATES["all_042"], "fa")


def test_committed_widths_name_their_candidate():
    assert study.carried(CDL) == "candidate pmos_055"
    assert study.carried(CDL.replace("w=0.55", "w=0.6", 1)) == "no candidate"


# WAVEFORMS

def test_garbled_wave_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 0 0 0 0 0 0\n" * 200)
    with pytest.raises(study.StudyError, match="9 fields"):
        study.waves(path)


def test_short_wave_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 0 0 0 0 0 0 0\n" * 10)
    with pytest.raises(study.StudyError, match="only 10 points"):
        study.waves(path)


def test_crossing_is_interpolated_and_bounded():
    times, values = [0.0, 1.0, 2.0], [0.0, 0.0, 1.0]
    assert study.crossing(times, values, 0.5, 0.0, 2.0) == pytest.approx(1.5)
    assert study.crossing(times, values, 0.5, 0.0, 0.99) is None


# DELAYS

def ramp(times, edges, start):
    """Level at each time of a signal that toggles at each edge time, from `start`."""
    values = []
    for t in times:
        level = start
        for edge in edges:
            if t >= edge:
                level = 1 - level
        values.append(level * VDD)
    return values


def synthetic(delays, broken=False):
    """A toggles three times; SUM follows after the given delays, COUT stays low."""
    walk = [0, 1, 0, 1]
    step = study.STEP
    times = [k * 0.001 * NS for k in range(int(len(walk) * step / (0.001 * NS)) + 1)]
    a_edges = [k * step + 0.1 * NS for k in range(1, len(walk))]
    sum_edges = [edge + delay for edge, delay in zip(a_edges, delays)]
    if broken:
        sum_edges = sum_edges[:1]
    values = {"A": ramp(times, a_edges, 0), "B": ramp(times, [], 0), "CIN": ramp(times, [], 0),
              "SUM": ramp(times, sum_edges, 0), "COUT": ramp(times, [], 0)}
    return times, values, walk


@pytest.mark.parametrize("first, third", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_delay_is_kept_in_either_order(first, third):
    times, values, walk = synthetic([first * NS, 0.15 * NS, third * NS])
    found = study.delays(times, values, walk, VDD)
    assert found[("A", "SUM", "rise")] == pytest.approx(0.3 * NS, abs=2e-12)
    assert found[("A", "SUM", "fall")] == pytest.approx(0.15 * NS, abs=2e-12)
    assert not any(key[1] == "COUT" for key in found)


def test_output_that_does_not_follow_fails():
    times, values, walk = synthetic([0.2 * NS, 0.2 * NS, 0.2 * NS], broken=True)
    with pytest.raises(study.StudyError, match="SUM is"):
        study.delays(times, values, walk, VDD)


@pytest.mark.parametrize("high, passes", [(0.91, True), (0.89, False)])
def test_settled_level_within_a_tenth_of_the_rail(high, passes):
    times, values, walk = synthetic([0.2 * NS, 0.2 * NS, 0.2 * NS])
    values["SUM"] = [v * high for v in values["SUM"]]
    if passes:
        assert study.delays(times, values, walk, VDD)
    else:
        with pytest.raises(study.StudyError, match="SUM is"):
            study.delays(times, values, walk, VDD)
