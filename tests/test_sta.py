import math
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from umtess import liberty

CASE = CASES / "sta"
STAGE = re.compile(r"^\s*(\S+)\s+(\S+)\s+[\^v]\s+u_mux/X \(umtess__mux2tg_1\)$", re.M)


def stage_delay(report):
    """Delay of u_mux on the one path that report_checks printed through u_mux/S_N."""
    if "u_mux/S_N (umtess__mux2tg_1)" not in report:
        raise ValueError(f"no path through u_mux/S_N in:\n{report}")
    found = STAGE.findall(report)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines for u_mux/X in:\n{report}")
    delay = float(found[0][0])
    if not (math.isfinite(delay) and delay > 0):
        raise ValueError(f"u_mux/X delay is {delay}")
    return delay


def test_path_through_the_inverse_select_is_timed():
    assert shutil.which("sta"), "sta is not on PATH"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / "mux_select.tcl")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Startpoint: s_n (input port clocked by clk)" in done.stdout, done.stdout
    assert "Endpoint: x (output port clocked by clk)" in done.stdout, done.stdout

    # The SDC's input transition (0.06 ns) and load (0.004 pF) are grid points of the
    # tables, so the stage delay is the S_N arc's worse edge there, read from the file.
    cell = liberty.read(ROOT / "liberty" / "central_tt_025C_1v80.lib").cell("umtess__mux2tg_1")
    arc = [t for t in cell.pin("X").timing if t.related_pin == "S_N"]
    assert len(arc) == 1
    row, column = arc[0].tables["cell_rise"].index_1.index(0.06), arc[0].tables["cell_rise"].index_2.index(0.004)
    table = max(arc[0].tables[kind].values[row][column] for kind in ("cell_rise", "cell_fall"))
    assert stage_delay(done.stdout) == pytest.approx(table, abs=6e-5)


@pytest.mark.parametrize("report", [
    "No paths found.\n",
    "   0.0000    1.0000 ^ s_n (in)\n   0.0655    1.0655 ^ u_mux/X (umtess__mux2tg_1)\n",
    "   0.0000    1.0000 ^ u_mux/S_N (umtess__mux2tg_1)\n   inf    inf ^ u_mux/X (umtess__mux2tg_1)\n",
])
def test_report_without_a_timed_path_fails(report):
    with pytest.raises(ValueError):
        stage_delay(report)


# LATCH SETUP AND HOLD

LATCH_LIBERTY = ROOT / "liberty" / "central_tt_025C_1v80.lib"
LATCH = "umtess__cfglatch_1"
ENDPOINT = "Endpoint: u_latch (positive level-sensitive latch clocked by gate)"
DATA = re.compile(r"^\s*\S+\s+\S+\s+([\^v])\s+u_latch/D \(" + LATCH + r"\)$", re.M)
SETUP = re.compile(r"^library setup time\s+(\S+)$", re.M)
HOLD = re.compile(r"^\s*(\S+)\s+\S+\s+library hold time$", re.M)


def latch_checks(report):
    """(path type, D edge, limit) of each path that report_checks printed into
    the latch; the setup is printed negated among the time borrowing lines."""
    paths = report.split("Startpoint: ")[1:]
    if not paths:
        raise ValueError(f"no path in:\n{report}")
    found = []
    for path in paths:
        kind = re.search(r"^Path Type: (max|min)$", path, re.M)
        edge = DATA.findall(path)
        limit = (SETUP if kind and kind.group(1) == "max" else HOLD).findall(path)
        if ENDPOINT not in path or not kind or len(edge) != 1 or len(limit) != 1:
            raise ValueError(f"unread path:\n{path}")
        value = float(limit[0])
        if not math.isfinite(value):
            raise ValueError(f"limit is {value} in:\n{path}")
        found.append((kind.group(1), "rise" if edge[0] == "^" else "fall",
                      -value if kind.group(1) == "max" else value))
    return found


def constraint(path, cell, timing_type, kind, related, constrained):
    """A constraint table's entry of pin D at two grid points."""
    [timing] = [timing for timing in liberty.read(path).cell(cell).pin("D").timing
                if timing.timing_type == timing_type]
    table = timing.tables[kind]
    return table.values[table.index_1.index(related)][table.index_2.index(constrained)]


def test_latch_setup_and_hold_at_d_are_the_table_entries():
    assert shutil.which("sta"), "sta is not on PATH"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / "latch_setup.tcl")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr, done.stdout + done.stderr

    # The SDC gives GATE a 0.14 ns and D a 0.01 ns edge, both grid points and
    # unequal, so a swapped index reads another entry.
    expected = [(path, edge, constraint(LATCH_LIBERTY, LATCH, f"{check}_falling",
                                        f"{edge}_constraint", 0.14, 0.01))
                for edge in ("rise", "fall")
                for path, check in (("max", "setup"), ("min", "hold"))]
    found = latch_checks(done.stdout)
    assert [key[:2] for key in found] == [key[:2] for key in expected]
    for (path, edge, limit), (_, _, table) in zip(found, expected):
        assert limit == pytest.approx(table, abs=6e-5), f"{path} {edge}"


@pytest.mark.parametrize("report", [
    "No paths found.\n",
    "Startpoint: d (input port clocked by gate)\n" + ENDPOINT + "\nPath Type: max\n"
    "   0.0000    1.0000 ^ u_latch/D (umtess__cfglatch_1)\n",
    "Startpoint: d (input port clocked by gate)\nEndpoint: q (output port clocked by gate)\n"
    "Path Type: max\n   0.0000    1.0000 ^ u_latch/D (umtess__cfglatch_1)\n"
    "library setup time                     -0.1250\n",
    "Startpoint: d (input port clocked by gate)\n" + ENDPOINT + "\nPath Type: min\n"
    "   0.0000   11.0000 ^ u_latch/D (umtess__cfglatch_1)\n"
    "  nan    4.9400   library hold time\n",
])
def test_latch_report_without_a_check_fails(report):
    with pytest.raises(ValueError):
        latch_checks(report)
