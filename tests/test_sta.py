import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, changed_copy
from umtess import liberty

CASE = CASES / "sta"


def sta(case):
    """OpenSTA run on one tcl case from the project root; it must exit cleanly."""
    assert shutil.which("sta"), "sta is not on PATH"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / f"{case}.tcl")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done


def stage_delay(report, select="S_N", cell="umtess__mux2tg_1"):
    """Delay of u_mux on the one path that report_checks printed through its select."""
    if f"u_mux/{select} ({cell})" not in report:
        raise ValueError(f"no path through u_mux/{select} in:\n{report}")
    found = re.findall(rf"^\s*(\S+)\s+(\S+)\s+[\^v]\s+u_mux/X \({cell}\)$", report, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines for u_mux/X in:\n{report}")
    delay = float(found[0][0])
    if not (math.isfinite(delay) and delay > 0):
        raise ValueError(f"u_mux/X delay is {delay}")
    return delay


def grid_entry(path, cell, related, slew, load):
    """The worse edge's delay entry of an X arc at one grid point."""
    [arc] = [timing for timing in liberty.read(path).cell(cell).pin("X").timing
             if timing.related_pin == related]
    tables = [arc.tables[kind] for kind in ("cell_rise", "cell_fall")]
    return max(table.values[table.index_1.index(slew)][table.index_2.index(load)] for table in tables)


def test_path_through_the_inverse_select_is_timed():
    done = sta("mux_select")
    assert "Startpoint: s_n (input port clocked by clk)" in done.stdout, done.stdout
    assert "Endpoint: x (output port clocked by clk)" in done.stdout, done.stdout

    # The SDC's input transition (0.06 ns) and load (0.004 pF) are grid points of the
    # tables, so the stage delay is the S_N arc's worse edge there, read from the file.
    table = grid_entry(ROOT / "liberty" / "central_tt_025C_1v80.lib", "umtess__mux2tg_1", "S_N", 0.06, 0.004)
    assert stage_delay(done.stdout) == pytest.approx(table, abs=6e-5)


@pytest.mark.parametrize("report", [
    "No paths found.\n",
    "   0.0000    1.0000 ^ s_n (in)\n   0.0655    1.0655 ^ u_mux/X (umtess__mux2tg_1)\n",
    "   0.0000    1.0000 ^ u_mux/S_N (umtess__mux2tg_1)\n   inf    inf ^ u_mux/X (umtess__mux2tg_1)\n",
])
def test_report_without_a_timed_path_fails(report):
    with pytest.raises(ValueError):
        stage_delay(report)


# SWITCH MUX SELECT

def test_path_through_the_switch_mux_upper_select_is_timed():
    done = sta("switch_select")
    assert "Startpoint: s1 (input port clocked by clk)" in done.stdout, done.stdout
    assert "Endpoint: x (output port clocked by clk)" in done.stdout, done.stdout

    # 0.06 ns and 0.016 pF in the SDC are grid points of the tables
    table = grid_entry(ROOT / "liberty" / "central_tt_025C_1v80.lib", "umtess__mux4pass_1", "S1", 0.06, 0.016)
    assert stage_delay(done.stdout, "S1", "umtess__mux4pass_1") == pytest.approx(table, abs=6e-5)


@pytest.mark.parametrize("report", [
    "No paths found.\n",
    "   0.0000    1.0000 ^ u_mux/S0 (umtess__mux4pass_1)\n   0.4893    1.4893 ^ u_mux/X (umtess__mux4pass_1)\n",
    "   0.0000    1.0000 ^ u_mux/S1 (umtess__mux4pass_1)\n   0.4893    1.4893 ^ u_mux/X (umtess__mux2tg_1)\n",
    "   0.0000    1.0000 ^ u_mux/S1 (umtess__mux4pass_1)\n   -0.4893    0.5107 ^ u_mux/X (umtess__mux4pass_1)\n",
])
def test_switch_mux_report_without_a_timed_select_path_fails(report):
    with pytest.raises(ValueError):
        stage_delay(report, "S1", "umtess__mux4pass_1")


# RIPPLE CARRY CHAIN

ADDER = "umtess__famirror_1"
ADDER_LIBERTY = ROOT / "liberty" / "central_ss_n40C_1v60.lib"


def chain_stages(report):
    """(edge, first stage, second stage) of each path that report_checks printed
    from a[0] through both carries to cout."""
    paths = report.split("Startpoint: ")[1:]
    if not paths:
        raise ValueError(f"no path in:\n{report}")
    found = []
    for path in paths:
        stages = [re.findall(rf"^\s*(\S+)\s+\S+\s+([\^v])\s+u_bit{bit}/COUT \({ADDER}\)$", path, re.M)
                  for bit in (0, 1)]
        if not path.startswith("a[0] (input port") or "Endpoint: cout (output port" not in path \
                or f"u_bit0/A ({ADDER})" not in path or f"u_bit1/CIN ({ADDER})" not in path \
                or [len(stage) for stage in stages] != [1, 1] or stages[0][0][1] != stages[1][0][1]:
            raise ValueError(f"unread path:\n{path}")
        delays = [float(stage[0][0]) for stage in stages]
        if not all(math.isfinite(delay) and delay > 0 for delay in delays):
            raise ValueError(f"stage delays {delays} in:\n{path}")
        found.append(("rise" if stages[0][0][1] == "^" else "fall", *delays))
    return found


def along_load(table, slew, load):
    """A delay table's row at a grid slew, interpolated in load as OpenSTA does."""
    row = table.values[table.index_1.index(slew)]
    loads = table.index_2
    if not loads[0] <= load <= loads[-1]:
        raise ValueError(f"load {load} is off the table")
    upper = next(i for i in range(1, len(loads)) if load <= loads[i])
    share = (load - loads[upper - 1]) / (loads[upper] - loads[upper - 1])
    return row[upper - 1] + share * (row[upper] - row[upper - 1])


def test_ripple_carry_through_both_adders_is_timed():
    done = sta("ripple")
    assert "Warning" not in done.stdout + done.stderr, done.stdout + done.stderr
    found = chain_stages(done.stdout)
    assert [edge for edge, *_ in found] == ["rise", "fall"], done.stdout

    # The first stage sees the SDC's 0.14 ns, a grid point, but its load is the
    # carry-in of bit 1, which lies between two load points and differs by edge.
    # So each edge is checked against its row interpolated at that pin's capacitance.
    cell = liberty.read(ADDER_LIBERTY).cell(ADDER)
    [arc] = [timing for timing in cell.pin("COUT").timing if timing.related_pin == "A"]
    carry_in = cell.pin("CIN")
    expected = {"rise": along_load(arc.tables["cell_rise"], 0.14, carry_in.rise_capacitance),
                "fall": along_load(arc.tables["cell_fall"], 0.14, carry_in.fall_capacitance)}
    for edge, first, _ in found:
        assert first == pytest.approx(expected[edge], abs=6e-5), edge
    assert max(first for _, first, _ in found) == pytest.approx(max(expected.values()), abs=6e-5)


def test_load_interpolation_stops_at_the_table_ends():
    table = liberty.Table("delay_1x3", (0.14,), (0.004, 0.008, 0.016), [(0.3, 0.5, 0.6)])
    assert along_load(table, 0.14, 0.008) == 0.5
    assert along_load(table, 0.14, 0.006) == pytest.approx(0.4)
    assert along_load(table, 0.14, 0.012) == pytest.approx(0.55)
    for load in (0.0039, 0.0161):
        with pytest.raises(ValueError):
            along_load(table, 0.14, load)
    with pytest.raises(ValueError):
        along_load(table, 0.06, 0.008)


CHAIN = "Startpoint: a[0] (input port clocked by clk)\nEndpoint: cout (output port clocked by clk)\n" \
        "   0.0000    1.0000 ^ u_bit0/A (umtess__famirror_1)\n" \
        "   0.3374    1.3374 ^ u_bit0/COUT (umtess__famirror_1)\n" \
        "   0.0000    1.3374 ^ u_bit1/CIN (umtess__famirror_1)\n" \
        "   0.3952    1.7327 ^ u_bit1/COUT (umtess__famirror_1)\n"


def test_chain_report_is_read():
    assert chain_stages(CHAIN) == [("rise", 0.3374, 0.3952)]


@pytest.mark.parametrize("report", [
    "No paths found.\n",
    CHAIN.replace("u_bit1/CIN", "u_bit1/B"),
    CHAIN.replace("Endpoint: cout", "Endpoint: sum[1]"),
    CHAIN.replace("1.3374 ^ u_bit0/COUT", "1.3374 v u_bit0/COUT"),
    CHAIN.replace("0.3952    1.7327", "inf    inf"),
    CHAIN.replace("   0.3952    1.7327 ^ u_bit1/COUT (umtess__famirror_1)\n", ""),
])
def test_chain_report_without_both_stages_fails(report):
    with pytest.raises(ValueError):
        chain_stages(report)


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
    done = sta("latch_setup")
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


def power_run(liberty_path):
    """OpenSTA's report_power on one of each timed cell; its Total row in watts."""
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / "power.tcl")], cwd=ROOT,
                          env=dict(os.environ, UMTESS_LIBERTY=str(liberty_path)),
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", output, re.M)
    if done.returncode != 0 or "Critical" in output or "Error" in output or len(rows) != 1:
        raise ValueError(f"report_power did not finish:\n{output}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if not (internal > 0 and switching > 0 and leakage > 0 and total > 0):
        raise ValueError(f"report_power gave {rows[0]}")
    return internal, switching, leakage, total


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60"])
def test_report_power_reads_every_corner(corner):
    internal, switching, leakage, total = power_run(ROOT / "liberty" / f"central_{corner}.lib")
    assert total == pytest.approx(internal + switching + leakage, rel=1e-4)


def test_report_power_stops_on_power_tables_by_input_net_transition(tmp_path):
    # OpenSTA reads power tables only by input_transition_time; the delay tables'
    # variable makes report_power stop with STA-0226.
    text = (ROOT / "liberty" / "central_tt_025C_1v80.lib").read_text()
    old = 'power_lut_template ("energy_7x7") {\n    variable_1 : input_transition_time ;'
    path = changed_copy(text, tmp_path, "old.lib", old, old.replace("input_transition_time", "input_net_transition"))
    with pytest.raises(ValueError, match="unsupported table axes"):
        power_run(path)


# CONFIGURATION CELL
# D_N is no data_in of the latch group, so OpenSTA times it as a plain setup and hold
# against GATE falling, with the setup among the path lines instead of the time
# borrowing lines, and its arcs to Q and Q_N as paths of their own.

SRAM = "umtess__cfgsram_1"
SRAM_ENDPOINT = "Endpoint: u_sram (positive level-sensitive latch clocked by gate)"
SRAM_DATA = re.compile(r"^\s*\S+\s+\S+\s+([\^v])\s+u_sram/(D|D_N) \(" + SRAM + r"\)$", re.M)
PATH_SETUP = re.compile(r"^\s*(\S+)\s+\S+\s+library setup time$", re.M)


def sram_run(liberty_path):
    """OpenSTA on the configuration cell case with one Liberty; its report, which must
    hold no warning or error."""
    assert shutil.which("sta"), "sta is not on PATH"
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / "sram_setup.tcl")],
                          cwd=ROOT, env=dict(os.environ, UMTESS_LIBERTY=str(liberty_path)),
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    return done.stdout


def sram_checks(report):
    """(pin, path type, edge, limit) of each path that report_checks printed into the
    cell; a setup is printed negated, among the time borrowing or the path lines."""
    paths = [path for path in report.split("Startpoint: ")[1:] if SRAM_ENDPOINT in path]
    if not paths:
        raise ValueError(f"no path into u_sram in:\n{report}")
    found = []
    for path in paths:
        kind = re.search(r"^Path Type: (max|min)$", path, re.M)
        data = SRAM_DATA.findall(path)
        if not kind or len(data) != 1:
            raise ValueError(f"unread path:\n{path}")
        limits = (SETUP.findall(path) + PATH_SETUP.findall(path) if kind.group(1) == "max"
                  else HOLD.findall(path))
        if len(limits) != 1:
            raise ValueError(f"{len(limits)} limits in:\n{path}")
        value = float(limits[0])
        if not math.isfinite(value):
            raise ValueError(f"limit is {value} in:\n{path}")
        found.append((data[0][1], kind.group(1), "rise" if data[0][0] == "^" else "fall",
                      -value if kind.group(1) == "max" else value))
    return found


def sram_stage(report, output):
    """Delay and edges (input, output) of u_sram on the path from d_n to `output`."""
    paths = [path for path in report.split("Startpoint: ")[1:]
             if path.startswith("d_n (input port") and f"Endpoint: {output.lower()} (output port" in path]
    if len(paths) != 1:
        raise ValueError(f"{len(paths)} paths from d_n to {output.lower()} in:\n{report}")
    source = re.findall(r"^\s*\S+\s+\S+\s+([\^v])\s+d_n \(in\)$", paths[0], re.M)
    stage = re.findall(rf"^\s*(\S+)\s+\S+\s+([\^v])\s+u_sram/{output} \({SRAM}\)$", paths[0], re.M)
    if len(source) != 1 or len(stage) != 1:
        raise ValueError(f"unread path:\n{paths[0]}")
    delay = float(stage[0][0])
    if not (math.isfinite(delay) and delay > 0):
        raise ValueError(f"u_sram/{output} delay is {delay}")
    edges = tuple("rise" if edge == "^" else "fall" for edge in (source[0], stage[0][1]))
    return delay, edges


def sram_power(report):
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", report, re.M)
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} Total rows in:\n{report}")
    values = [float(value) for value in rows[0]]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"report_power gave {rows[0]}")
    return values


def check_sram(liberty_path):
    """Every setup and hold of D and D_N, and the D_N arcs, against the tables of the
    Liberty that OpenSTA read. The SDC gives GATE a 0.14 ns and the data a 0.01 ns
    edge, both grid points and unequal, and a 0.004 pF load, a grid point too."""
    report = sram_run(liberty_path)
    cell = liberty.read(liberty_path).cell(SRAM)

    def entry(pin, timing_type, kind, related, slew):
        [timing] = [timing for timing in cell.pin(pin).timing if timing.timing_type == timing_type]
        table = timing.tables[kind]
        return table.values[table.index_1.index(related)][table.index_2.index(slew)]

    expected = [(pin, path, edge, entry(pin, f"{check}_falling", f"{edge}_constraint", 0.14, 0.01))
                for pin in ("D", "D_N") for edge in ("rise", "fall")
                for path, check in (("max", "setup"), ("min", "hold"))]
    found = sram_checks(report)
    assert [key[:3] for key in found] == [key[:3] for key in expected], report
    for (pin, path, edge, limit), (*_, table) in zip(found, expected):
        assert limit == pytest.approx(table, abs=6e-5), f"{pin} {path} {edge}"

    # D_N falling raises Q and D_N rising raises Q_N, by the arcs' senses.
    for output, edges in (("Q", ("fall", "rise")), ("Q_N", ("rise", "rise"))):
        delay, seen = sram_stage(report, output)
        assert seen == edges, report
        [arc] = [timing for timing in cell.pin(output).timing if timing.related_pin == "D_N"]
        table = arc.tables["cell_rise"]
        assert delay == pytest.approx(table.values[table.index_1.index(0.01)][table.index_2.index(0.004)],
                                      abs=6e-5), output
    return sram_power(report)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60"])
def test_configuration_cell_is_timed_and_powered(corner):
    internal, switching, leakage, total = check_sram(ROOT / "liberty" / f"central_{corner}.lib")
    assert total == pytest.approx(internal + switching + leakage, rel=1e-4)


SRAM_PATH = "Startpoint: d_n (input port clocked by gate)\n" + SRAM_ENDPOINT + "\nPath Type: max\n" \
            "   0.0000    1.0000 ^ u_sram/D_N (" + SRAM + ")\n" \
            "  -0.1747    4.8253   library setup time\n"


def test_configuration_cell_report_is_read():
    assert sram_checks(SRAM_PATH) == [("D_N", "max", "rise", 0.1747)]


@pytest.mark.parametrize("report", [
    "No paths found.\n",
    SRAM_PATH.replace("u_sram (positive", "u_latch (positive"),
    SRAM_PATH.replace("u_sram/D_N", "u_sram/GATE"),
    SRAM_PATH.replace("  -0.1747    4.8253   library setup time\n", ""),
    SRAM_PATH + "library setup time                     -0.1747\n",
    SRAM_PATH.replace("-0.1747", "nan"),
])
def test_configuration_cell_report_without_one_check_fails(report):
    with pytest.raises(ValueError):
        sram_checks(report)


STAGE = "Startpoint: d_n (input port clocked by gate)\nEndpoint: q (output port clocked by gate)\n" \
        "   0.0000    1.0000 v d_n (in)\n" \
        "   0.0832    1.0832 ^ u_sram/Q (" + SRAM + ")\n"


def test_configuration_cell_stage_is_read():
    assert sram_stage(STAGE, "Q") == (0.0832, ("fall", "rise"))


@pytest.mark.parametrize("report", [
    "No paths found.\n",
    STAGE.replace("Endpoint: q ", "Endpoint: q_n "),
    STAGE + STAGE,
    STAGE.replace("0.0832    1.0832", "-0.0832    0.9168"),
    STAGE.replace("v d_n (in)", "v d (in)"),
])
def test_configuration_cell_report_without_its_stage_fails(report):
    with pytest.raises(ValueError):
        sram_stage(report, "Q")


@pytest.mark.parametrize("report", [
    "Total  1.0e-07  1.0e-07  2.0e-11  2.0e-07 100.0%\n" * 2,
    "Total  1.0e-07  0.0e+00  2.0e-11  1.0e-07 100.0%\n",
    "No power.\n",
])
def test_configuration_cell_power_without_one_total_fails(report):
    with pytest.raises(ValueError):
        sram_power(report)


def test_configuration_cell_check_fails_on_a_liberty_without_the_cell():
    with pytest.raises(AssertionError):
        sram_run(ROOT / "tests" / "cases" / "sta" / "cfglatch.lib")
