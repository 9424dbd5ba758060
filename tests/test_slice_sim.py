import importlib.util
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, changed_copy

spec = importlib.util.spec_from_file_location("slice_simulate", ROOT / "flow" / "central" / "simulate.py")
simulate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(simulate)

SLICE = ROOT / "flow" / "central" / "slice.v"
ROUTED = ROOT / "build" / "central" / "results" / "umtess_sky130hd" / "central" / "base" / "6_final.v"
FAULTS = ROOT / "tests" / "faults"
BENCH_TEXT = simulate.BENCH.read_text()
FULL = simulate.MINIMUM_CHECKED
PASS_LINE = f"slice_tb: checked {FULL} mismatches 0"
FINISH = "flow/central/slice_tb.v:85: $finish called at 42848000 (1ps)"


def run(capsys, netlist, folder, *options):
    status = simulate.main([str(netlist), str(folder), *map(str, options)])
    return status, capsys.readouterr().out


# NETLISTS
def test_the_bench_passes_on_the_slice_source(tmp_path, capsys):
    status, out = run(capsys, SLICE, tmp_path)
    assert status == 0, out
    assert PASS_LINE in out.splitlines()
    assert out.endswith("SLICE SIMULATION PASS\n")


def test_the_bench_passes_on_the_routed_netlist(tmp_path, capsys):
    assert ROUTED.is_file(), f"{ROUTED.relative_to(ROOT)} is missing, and make routed writes it"
    assert "umtess__famirror_1" in ROUTED.read_text()
    status, out = run(capsys, ROUTED, tmp_path)
    assert status == 0, out
    assert PASS_LINE in out.splitlines()


# PLANTED FAULTS
def faulty_slice(folder, name):
    patch = FAULTS / f"{name}.patch"
    assert re.search("deliberate test bug", patch.read_text().split("\n", 1)[0], re.I)
    copy = folder / "copy" / "flow" / "central"
    copy.mkdir(parents=True)
    shutil.copy(SLICE, copy / "slice.v")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder / "copy",
                   check=True, capture_output=True, timeout=60)
    assert (copy / "slice.v").read_text() != SLICE.read_text()
    return copy / "slice.v"


@pytest.mark.parametrize("name", ["slice_i0_swapped", "slice_tracks_swapped", "slice_carry_from_cin",
                                  "slice_gate_from_neighbour", "slice_cout_open", "slice_select_pair_equal"])
def test_a_planted_fault_fails_by_mismatch(tmp_path, capsys, name):
    status, out = run(capsys, faulty_slice(tmp_path, name), tmp_path / "run")
    assert status == 1, out
    found = re.search(rf"^slice_tb: checked {FULL} mismatches (\d+)$", out, re.M)
    assert found and int(found[1]) > 0, out
    assert out.endswith("SLICE SIMULATION FAIL\n")


# SUMMARY LINE
def test_the_pass_line_passes():
    assert simulate.verdict(f"{PASS_LINE}\n{FINISH}\n") == []


def test_more_checks_than_the_minimum_pass():
    assert simulate.verdict(f"slice_tb: checked {FULL + 1} mismatches 0\n") == []


def test_a_missing_line_fails():
    assert simulate.verdict(f"{FINISH}\n") == ["the bench printed no summary line, so it did not finish"]


def test_two_lines_fail():
    assert simulate.verdict(f"{PASS_LINE}\n{PASS_LINE}\n") == ["the bench printed 2 summary lines"]


@pytest.mark.parametrize("line", [
    f"slice_tb: checked {FULL} mismatches",
    f"slice_tb: checked {FULL} mismatches 0 of 4",
    f"slice_tb: checked {FULL}, mismatches 0",
    f"slice_tb: checked {FULL} mismatches x",
    f"slice_tb: checked {FULL} mismatches -1",
    "slice_tb: checked  mismatches 0",
    "slice_tb:",
])
def test_a_garbled_line_fails(line):
    reasons = simulate.verdict(f"{line}\n{FINISH}\n")
    assert reasons == [f"unreadable summary line {line.strip()!r}"]


def test_one_mismatch_fails():
    assert simulate.verdict(f"slice_tb: checked {FULL} mismatches 1\n") == ["1 mismatches"]


def test_one_check_short_fails():
    reasons = simulate.verdict(f"slice_tb: checked {FULL - 1} mismatches 0\n")
    assert reasons == [f"only {FULL - 1} checks, fewer than the {FULL} of the full sequence"]


# RUNS THAT CANNOT PASS
def test_a_bench_without_summary_fails(tmp_path, capsys):
    bench = changed_copy(BENCH_TEXT, tmp_path, "slice_tb.v", '$display("slice_tb: checked', '$display("slice_tb checked')
    status, out = run(capsys, SLICE, tmp_path / "run", "--bench", bench)
    assert status == 1
    assert "no summary line" in out


def test_a_bench_printing_two_summaries_fails(tmp_path, capsys):
    line = '$display("slice_tb: checked %0d mismatches %0d", checked, mismatches);'
    bench = changed_copy(BENCH_TEXT, tmp_path, "slice_tb.v", line, line + "\n    " + line)
    status, out = run(capsys, SLICE, tmp_path / "run", "--bench", bench)
    assert status == 1
    assert "2 summary lines" in out


def test_a_bench_that_does_not_end_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(simulate, "TIMEOUT", 2)
    bench = changed_copy(BENCH_TEXT, tmp_path, "slice_tb.v", "    $finish;", "    forever #1;")
    status, out = run(capsys, SLICE, tmp_path / "run", "--bench", bench)
    assert status == 1
    assert "timed out after 2 s" in out


def test_a_netlist_that_does_not_compile_fails(tmp_path, capsys):
    netlist = changed_copy(SLICE.read_text(), tmp_path, "slice.v", "endgenerate", "")
    status, out = run(capsys, netlist, tmp_path / "run")
    assert status == 1
    assert "iverilog ended with" in out
    assert not (tmp_path / "run" / "simulate.log").exists()


def test_a_missing_netlist_fails(tmp_path, capsys):
    status, out = run(capsys, tmp_path / "6_final.v", tmp_path / "run")
    assert status == 1
    assert "6_final.v is missing" in out


def test_missing_icarus_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out = run(capsys, SLICE, tmp_path / "run")
    assert status == 1
    assert "iverilog is not on PATH" in out
