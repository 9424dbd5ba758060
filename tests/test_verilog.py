import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from umtess import liberty
from umtess.verilog import VerilogError, arcs, centre, delays, specify, with_specify, write

CASE = CASES / "verilog"


def library():
    return liberty.read(CASE / "two_arcs.lib")


def test_centre_is_the_middle_entry():
    arc = library().cell("twin").pin("Y").timing[0]
    assert centre(arc.tables["cell_rise"]) == 0.5


def test_larger_side_state_wins_on_each_edge():
    # rise: 0.5 against 0.3 (first larger); fall: 0.2 against 0.7 (second larger)
    assert delays(library().cell("twin")) == {("A", "Y"): (0.5, 0.7)}


def test_order_of_side_states_does_not_matter():
    cell = library().cell("twin")
    cell.pins[-1].timing.reverse()
    assert delays(cell) == {("A", "Y"): (0.5, 0.7)}


def test_old_block_is_replaced():
    text = with_specify((CASE / "twin.v").read_text(), library().cell("twin"))
    assert "(A => Y) = (0.500, 0.700);" in text
    assert "9.0" not in text
    assert text.count("specify\n") == 2


def test_block_added_before_endmodule():
    source = "module twin (input wire A, input wire B, output wire Y);\n  assign Y = A ^ B;\nendmodule\n"
    text = with_specify(source, library().cell("twin"))
    assert text.endswith("  specify\n    (A => Y) = (0.500, 0.700);\n  endspecify\nendmodule\n")


def test_cell_without_arcs_is_unchanged():
    source = "module plain ();\nendmodule\n"
    assert with_specify(source, library().cell("plain")) == source


def test_block_without_arcs_is_refused():
    with pytest.raises(VerilogError, match="no arc"):
        with_specify((CASE / "twin.v").read_text(), library().cell("plain"))


def test_missing_table_is_refused():
    cell = library().cell("twin")
    del cell.pins[-1].timing[0].tables["cell_fall"]
    with pytest.raises(VerilogError, match="cell_fall"):
        delays(cell)


def test_missing_model_is_refused(tmp_path):
    with pytest.raises(VerilogError, match="cannot be read"):
        write(tmp_path, ["twin"], typical=CASE / "two_arcs.lib", sources=tmp_path)


# LATCH SPECIFY BLOCK
# The latch is built here in memory with round numbers, so that every expected
# specify line can be read off its tables. The reader keeps constraint tables,
# and test_latch_model_written_from_a_liberty_file reads a latch from a file.

SLEWS = (0.01, 0.5, 1.5)


def grid(middle):
    """A 3 by 3 table around its middle entry, the others 0.01 apart."""
    rows = [[round(middle + 0.01 * (3 * (i - 1) + (j - 1)), 6) for j in range(3)] for i in range(3)]
    return liberty.Table("vio_3_3", SLEWS, SLEWS, rows)


def delay(rise, fall):
    return {"cell_rise": grid(rise), "cell_fall": grid(fall),
            "rise_transition": grid(0.1), "fall_transition": grid(0.1)}


def constraint(rise, fall):
    return {"rise_constraint": grid(rise), "fall_constraint": grid(fall)}


def latch():
    d = liberty.Pin("D", "input", timing=[
        liberty.Timing("GATE", None, constraint(0.12, 0.15), timing_type="setup_falling"),
        liberty.Timing("GATE", None, constraint(-0.08, -0.06), timing_type="hold_falling"),
    ])
    width = liberty.Table("pulse_3", SLEWS, (), [(0.2, 0.21, 0.25)])
    gate = liberty.Pin("GATE", "input", timing=[
        liberty.Timing("GATE", None, {"rise_constraint": width}, timing_type="min_pulse_width"),
    ])
    q = liberty.Pin("Q", "output", "IQ", timing=[
        liberty.Timing("D", "positive_unate", delay(0.3, 0.25)),
        liberty.Timing("GATE", "non_unate", delay(0.4, 0.35), timing_type="rising_edge"),
    ])
    q_n = liberty.Pin("Q_N", "output", "IQN", timing=[
        liberty.Timing("D", "negative_unate", delay(0.26, 0.31)),
        liberty.Timing("GATE", "non_unate", delay(0.36, 0.41), timing_type="rising_edge"),
    ])
    return liberty.Cell("umtess__cfglatch_1", 8.7584, pins=[d, gate, q, q_n])


LATCH_BLOCK = """\
  specify
    (D => Q) = (0.300, 0.250);
    (D => Q_N) = (0.260, 0.310);
    (posedge GATE => (Q +: D)) = (0.400, 0.350);
    (posedge GATE => (Q_N : D)) = (0.360, 0.410);
    $setuphold(negedge GATE, negedge D, 0.150, -0.060);
    $setuphold(negedge GATE, posedge D, 0.120, -0.080);
    $width(posedge GATE, 0.210);
  endspecify"""


def test_latch_block_takes_every_middle_entry():
    assert specify(latch()) == LATCH_BLOCK


def test_negative_hold_stays_negative():
    found = arcs(latch()).checks
    assert found[("hold", "negedge", "GATE", "posedge", "D")][0].value == -0.08
    assert "posedge D, 0.120, -0.080);" in specify(latch())


def test_latch_delays_are_the_transparent_arcs():
    assert delays(latch()) == {("D", "Q"): (0.3, 0.25), ("D", "Q_N"): (0.26, 0.31)}


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_check_and_edge_delay_win_on_each_edge(reverse):
    cell = latch()
    d, gate, q = cell.pin("D"), cell.pin("GATE"), cell.pin("Q")
    # setup rise 0.17 beats 0.12, fall 0.10 loses to 0.15; hold rise -0.05 beats
    # -0.08, fall -0.09 loses to -0.06; width 0.23 beats 0.21; GATE to Q rise 0.38
    # loses to 0.40, fall 0.37 beats 0.35
    d.timing.append(liberty.Timing("GATE", None, constraint(0.17, 0.10), when="Q",
                                   timing_type="setup_falling"))
    d.timing.append(liberty.Timing("GATE", None, constraint(-0.05, -0.09), when="Q",
                                   timing_type="hold_falling"))
    gate.timing.append(liberty.Timing("GATE", None, {"rise_constraint": grid(0.23)},
                                      timing_type="min_pulse_width"))
    q.timing.append(liberty.Timing("GATE", "non_unate", delay(0.38, 0.37), when="D",
                                   timing_type="rising_edge"))
    if reverse:
        for pin in cell.pins:
            pin.timing.reverse()
    block = specify(cell)
    assert "$setuphold(negedge GATE, posedge D, 0.170, -0.050);" in block
    assert "$setuphold(negedge GATE, negedge D, 0.150, -0.060);" in block
    assert "$width(posedge GATE, 0.230);" in block
    assert "(posedge GATE => (Q +: D)) = (0.400, 0.370);" in block


@pytest.mark.parametrize("least, written", [(0.21, "0.210"), (0.2101, "0.2103")])
def test_rounding_out_of_a_flat_table_writes_the_entry_whole(least, written):
    cell = latch()
    flat = liberty.Table("pulse_3", SLEWS, (), [(least, 0.2103, 0.211)])
    cell.pin("GATE").timing[0].tables["rise_constraint"] = flat
    assert f"$width(posedge GATE, {written});" in specify(cell)


def test_latch_block_added_to_the_model():
    text = with_specify((ROOT / "verilog" / "umtess__cfglatch_1.v").read_text(), latch())
    assert text.endswith(LATCH_BLOCK + "\nendmodule\n`default_nettype wire\n")


def test_latch_model_written_from_a_liberty_file(tmp_path):
    write(tmp_path, ["umtess__cfglatch_1"], typical=CASES / "sta" / "cfglatch.lib",
          sources=ROOT / "verilog")
    text = (tmp_path / "umtess__cfglatch_1.v").read_text()
    assert "  specify\n" \
           "    (D => Q) = (0.240, 0.215);\n" \
           "    (D => Q_N) = (0.170, 0.145);\n" \
           "    (posedge GATE => (Q +: D)) = (0.255, 0.225);\n" \
           "    (posedge GATE => (Q_N : D)) = (0.190, 0.160);\n" \
           "    $setuphold(negedge GATE, negedge D, 0.140, -0.075);\n" \
           "    $setuphold(negedge GATE, posedge D, 0.150, -0.085);\n" \
           "    $width(posedge GATE, 0.210);\n" \
           "  endspecify\nendmodule\n" in text


@pytest.mark.parametrize("pin, index, kind", [
    ("D", 0, "rise_constraint"),
    ("D", 0, "fall_constraint"),
    ("D", 1, "rise_constraint"),
    ("D", 1, "fall_constraint"),
    ("Q", 1, "cell_fall"),
])
def test_missing_constraint_or_edge_table_is_refused(pin, index, kind):
    cell = latch()
    del cell.pin(pin).timing[index].tables[kind]
    with pytest.raises(VerilogError, match=kind):
        specify(cell)


def test_pulse_width_without_a_table_is_refused():
    cell = latch()
    cell.pin("GATE").timing[0].tables.clear()
    with pytest.raises(VerilogError, match="min_pulse_width has no"):
        specify(cell)


def test_setup_without_hold_is_refused():
    cell = latch()
    del cell.pin("D").timing[1]
    with pytest.raises(VerilogError, match="no hold against negedge GATE"):
        specify(cell)


def test_unknown_timing_type_is_refused():
    cell = latch()
    cell.pin("D").timing[0].timing_type = "recovery_falling"
    with pytest.raises(VerilogError, match="recovery_falling"):
        specify(cell)


def test_edge_path_without_a_unate_data_arc_is_refused():
    cell = latch()
    del cell.pin("Q").timing[0]
    with pytest.raises(VerilogError, match="0 data inputs to Q"):
        specify(cell)
    cell = latch()
    cell.pin("Q").timing[0].sense = "non_unate"
    with pytest.raises(VerilogError, match="non_unate"):
        specify(cell)



# DIFFERENTIAL LATCH SPECIFY BLOCK
# The configuration cell's D_N has its own arcs and checks, with numbers unlike D's,
# so that a D_N line that took D's tables shows.

SRAM = "umtess__cfgsram_1"


def sram():
    d = liberty.Pin("D", "input", timing=[
        liberty.Timing("GATE", None, constraint(0.12, 0.15), timing_type="setup_falling"),
        liberty.Timing("GATE", None, constraint(-0.08, -0.06), timing_type="hold_falling"),
    ])
    d_n = liberty.Pin("D_N", "input", timing=[
        liberty.Timing("GATE", None, constraint(0.16, 0.13), timing_type="setup_falling"),
        liberty.Timing("GATE", None, constraint(-0.05, -0.07), timing_type="hold_falling"),
    ])
    width = liberty.Table("pulse_3", SLEWS, (), [(0.2, 0.21, 0.25)])
    gate = liberty.Pin("GATE", "input", timing=[
        liberty.Timing("GATE", None, {"rise_constraint": width}, timing_type="min_pulse_width"),
    ])
    q = liberty.Pin("Q", "output", "IQ", timing=[
        liberty.Timing("D", "positive_unate", delay(0.3, 0.25)),
        liberty.Timing("D_N", "negative_unate", delay(0.29, 0.26)),
        liberty.Timing("GATE", "non_unate", delay(0.4, 0.35), timing_type="rising_edge"),
    ])
    q_n = liberty.Pin("Q_N", "output", "IQN", timing=[
        liberty.Timing("D", "negative_unate", delay(0.26, 0.31)),
        liberty.Timing("D_N", "positive_unate", delay(0.27, 0.32)),
        liberty.Timing("GATE", "non_unate", delay(0.36, 0.41), timing_type="rising_edge"),
    ])
    return liberty.Cell(SRAM, 6.0, pins=[d, d_n, gate, q, q_n],
                        latch=liberty.Latch(("IQ", "IQN"), "GATE", "D"))


SRAM_BLOCK = """\
  specify
    (D => Q) = (0.300, 0.250);
    (D => Q_N) = (0.260, 0.310);
    (D_N => Q) = (0.290, 0.260);
    (D_N => Q_N) = (0.270, 0.320);
    (posedge GATE => (Q +: D)) = (0.400, 0.350);
    (posedge GATE => (Q_N : D)) = (0.360, 0.410);
    $setuphold(negedge GATE, negedge D, 0.150, -0.060);
    $setuphold(negedge GATE, negedge D_N, 0.130, -0.070);
    $setuphold(negedge GATE, posedge D, 0.120, -0.080);
    $setuphold(negedge GATE, posedge D_N, 0.160, -0.050);
    $width(posedge GATE, 0.210);
  endspecify"""


def sram_model(tmp_path, cell=None):
    model = tmp_path / f"{SRAM}.v"
    model.write_text(with_specify((ROOT / "verilog" / f"{SRAM}.v").read_text(), cell or sram()))
    return model


def test_differential_latch_block_takes_every_middle_entry():
    assert specify(sram()) == SRAM_BLOCK


def test_differential_latch_block_added_to_the_model(tmp_path):
    assert sram_model(tmp_path).read_text().endswith(
        SRAM_BLOCK + "\nendmodule\n`default_nettype wire\n")


def test_differential_latch_delays_hold_both_members():
    assert delays(sram()) == {("D", "Q"): (0.3, 0.25), ("D", "Q_N"): (0.26, 0.31),
                              ("D_N", "Q"): (0.29, 0.26), ("D_N", "Q_N"): (0.27, 0.32)}


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_check_of_the_inverse_data_input_wins_on_each_edge(reverse):
    cell = sram()
    # setup rise 0.18 beats 0.16, fall 0.11 loses to 0.13; hold rise -0.06 loses to
    # -0.05, fall -0.04 beats -0.07
    cell.pin("D_N").timing.append(liberty.Timing("GATE", None, constraint(0.18, 0.11), when="Q",
                                                 timing_type="setup_falling"))
    cell.pin("D_N").timing.append(liberty.Timing("GATE", None, constraint(-0.06, -0.04),
                                                 when="Q", timing_type="hold_falling"))
    if reverse:
        cell.pin("D_N").timing.reverse()
    block = specify(cell)
    assert "$setuphold(negedge GATE, posedge D_N, 0.180, -0.050);" in block
    assert "$setuphold(negedge GATE, negedge D_N, 0.130, -0.040);" in block
    assert "$setuphold(negedge GATE, posedge D, 0.120, -0.080);" in block


def test_edge_path_of_a_pair_names_the_latch_data_input():
    cell = sram()
    cell.latch = liberty.Latch(("IQ", "IQN"), "GATE", "D_N")
    block = specify(cell)
    assert "(posedge GATE => (Q : D_N)) = (0.400, 0.350);" in block
    assert "(posedge GATE => (Q_N +: D_N)) = (0.360, 0.410);" in block


@pytest.mark.parametrize("latch_group, message", [
    (None, "2 data inputs to Q, not one"),
    (liberty.Latch(("IQ", "IQN"), "GATE", "DATA"), "0 data inputs to Q, not one"),
])
def test_pair_without_a_latch_data_input_is_refused(latch_group, message):
    cell = sram()
    cell.latch = latch_group
    with pytest.raises(VerilogError, match=message):
        specify(cell)


def test_inverse_data_input_without_hold_is_refused():
    cell = sram()
    del cell.pin("D_N").timing[1]
    with pytest.raises(VerilogError, match="D_N: no hold against negedge GATE"):
        specify(cell)


@pytest.mark.parametrize("index, kind", [(0, "fall_constraint"), (1, "rise_constraint")])
def test_inverse_data_input_without_a_constraint_table_is_refused(index, kind):
    cell = sram()
    del cell.pin("D_N").timing[index].tables[kind]
    with pytest.raises(VerilogError, match=kind):
        specify(cell)


def test_differential_latch_model_written_from_a_liberty_file(tmp_path):
    library = liberty.Library("typical", "tt_025C_1v80", 1.8, 25, cells=[sram()])
    typical = tmp_path / "typical.lib"
    liberty.write_file(library, typical)
    write(tmp_path / "out", [SRAM], typical=typical, sources=ROOT / "verilog")
    assert (tmp_path / "out" / f"{SRAM}.v").read_text().endswith(
        SRAM_BLOCK + "\nendmodule\n`default_nettype wire\n")


def test_differential_latch_model_missing_from_liberty_is_refused(tmp_path):
    with pytest.raises(VerilogError, match=f"no cell {SRAM}"):
        write(tmp_path, [SRAM], typical=CASES / "sta" / "cfglatch.lib", sources=ROOT / "verilog")


# MUX STAGE MODEL IN ICARUS

def simulate(tmp_path, bench, model):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(compiled), str(bench), str(model)],
                   check=True, capture_output=True, text=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True,
                          text=True, timeout=60)
    return done.stdout


def expected_x(a0, a1, s, s_n):
    if (s, s_n) == ("1", "0"):
        return a1
    if (s, s_n) == ("0", "1"):
        return a0
    return "x"


def test_mux_model_is_x_unless_the_selects_differ(tmp_path):
    text = simulate(tmp_path, CASE / "mux2tg_tb.v", ROOT / "verilog" / "umtess__mux2tg_1.v")
    states = re.findall(r"^state A0=(\S) A1=(\S) S=(\S) S_N=(\S) X=(\S)$", text, re.M)
    assert len(states) == 64, text
    for a0, a1, s, s_n, x in states:
        assert x == expected_x(a0, a1, s, s_n), f"A0={a0} A1={a1} S={s} S_N={s_n} gives X={x}"
    assert {x for _, _, s, s_n, x in states if s == s_n} == {"x"}
    edges = dict(re.findall(r"^edge (\S+) X=(\S)$", text, re.M))
    assert edges == {"0.05": "0", "1.05": "1"}, "the select edge reached X without its specify delay"


def test_mux_model_check_fails_on_garbled_bench(tmp_path):
    bench = tmp_path / "garbled.v"
    bench.write_text("module garbled;\n  initial begin\nendmodule\n")
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, bench, ROOT / "verilog" / "umtess__mux2tg_1.v")


# LATCH MODEL IN ICARUS
# Icarus parses the timing checks but does not run them, so only the paths are
# seen here.

LATCH_STATES = {
    "start": "x", "unwritten": "x",
    "open_1": "1", "open_0": "0", "open_z": "x",
    "closed_0": "0", "held_0": "0", "held_1": "1", "held_1_again": "1",
    "x_same": "1", "x_differs": "x", "rewritten": "0", "z_differs": "x",
}


def test_latch_model_writes_while_gate_is_high_and_holds_while_low(tmp_path):
    model = tmp_path / "umtess__cfglatch_1.v"
    model.write_text(with_specify((ROOT / "verilog" / "umtess__cfglatch_1.v").read_text(), latch()))
    text = simulate(tmp_path, CASE / "cfglatch_tb.v", model)
    states = re.findall(r"^state (\S+) D=(\S) GATE=(\S) Q=(\S) Q_N=(\S)$", text, re.M)
    assert [name for name, *_ in states] == list(LATCH_STATES), text
    for name, d, gate, q, q_n in states:
        assert q == LATCH_STATES[name], f"{name}: D={d} GATE={gate} gives Q={q}"
        assert q_n == {"0": "1", "1": "0", "x": "x"}[q], f"{name}: Q={q} with Q_N={q_n}"

    # GATE to Q rise is 0.400 and D to Q fall 0.250 in the block
    edges = dict(re.findall(r"^edge (\S+) Q=(\S)$", text, re.M))
    assert edges == {"gate_0.3": "0", "gate_0.5": "1", "d_0.2": "1", "d_0.3": "0"}, text


# DIFFERENTIAL LATCH MODEL IN ICARUS

SRAM_STATES = {
    "unwritten": "x", "write_1": "1", "write_0": "0", "equal_0": "x", "rewrite_1": "1",
    "equal_1": "x", "rewrite_0": "0", "open_n": "x", "unknown": "x",
    "closed_1": "1", "held_1": "1", "held_1_equal_0": "1", "held_1_equal_1": "1",
    "held_0": "0", "held_0_equal": "0",
    "x_same": "0", "x_differs": "x", "rewritten": "1", "z_differs": "x",
}


@pytest.mark.parametrize("d_n_fall, early", [(0.26, "1"), (0.15, "0")])
def test_differential_latch_model_writes_while_gate_is_high_and_holds_while_low(tmp_path, d_n_fall,
                                                                                early):
    cell = sram()
    [arc] = [timing for timing in cell.pin("Q").timing if timing.related_pin == "D_N"]
    arc.tables["cell_fall"] = grid(d_n_fall)
    text = simulate(tmp_path, CASE / "cfgsram_tb.v", sram_model(tmp_path, cell))
    states = re.findall(r"^state (\S+) D=(\S) D_N=(\S) GATE=(\S) Q=(\S) Q_N=(\S)$", text, re.M)
    assert [name for name, *_ in states] == list(SRAM_STATES), text
    for name, d, d_n, gate, q, q_n in states:
        assert q == SRAM_STATES[name], f"{name}: D={d} D_N={d_n} GATE={gate} gives Q={q}"
        assert q_n == {"0": "1", "1": "0", "x": "x"}[q], f"{name}: Q={q} with Q_N={q_n}"
    assert {q for name, d, d_n, gate, q, _ in states if gate == "1" and d == d_n} == {"x"}

    # GATE to Q rise is 0.400 in the block and D to Q fall 0.250. D and D_N move together,
    # and Icarus takes the shorter of two paths that fire at once, so a D_N to Q fall of
    # 0.150 shows at 0.2 ns.
    edges = dict(re.findall(r"^edge (\S+) Q=(\S)$", text, re.M))
    assert edges == {"gate_0.3": "0", "gate_0.5": "1", "d_0.2": early, "d_0.3": "0"}, text


def test_differential_latch_model_check_fails_on_a_cut_bench(tmp_path):
    bench = tmp_path / "cut_tb.v"
    text = (CASE / "cfgsram_tb.v").read_text()
    bench.write_text(text[:text.index("  task show")])
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, bench, sram_model(tmp_path))


# SWITCH MUX AND ADDER MODELS IN ICARUS
# The edge checks take their delays from the committed models, so a rewritten
# specify block moves the expected times with it.

PATH = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);$")


def model_delays(text):
    """(rise, fall) of every simple path in a model's specify block."""
    block = re.search(r"^  specify\n(.*?)^  endspecify$", text, re.M | re.S)
    if not block:
        raise ValueError("the model has no specify block")
    found = {}
    for line in block.group(1).splitlines():
        match = PATH.match(line)
        if not match:
            raise ValueError(f"unread specify line: {line}")
        found[match[1], match[2]] = (float(match[3]), float(match[4]))
    return found


@pytest.mark.parametrize("text", [
    "module plain ();\nendmodule\n",
    "  specify\n    (A => X) = (0.350, 0.411);\n    (B => X) = 0.350;\n  endspecify\n",
    "  specify\n    (A => X) = (0.350, nan);\n  endspecify\n",
])
def test_model_without_readable_paths_fails(text):
    with pytest.raises(ValueError):
        model_delays(text)


def edge_changes(text, output):
    """Each edge the bench marks, with the (delay, value) of every change of
    output that follows it before the next edge."""
    found = {}
    for line in text.splitlines():
        edge = re.fullmatch(r"edge (\S+) (\S+)", line)
        change = re.fullmatch(rf"change (\S+) {output}=(\S)", line)
        if edge:
            name, start = edge[1], float(edge[2])
            found[name] = []
        elif change:
            if not found:
                raise ValueError(f"{output} changed before the first edge")
            found[name].append((round(float(change[1]) - start, 3), change[2]))
    return found


def switch_mux_x(data, s0, s0_n, s1, s1_n):
    sides = {("1", "0"): 1, ("0", "1"): 0}
    if (s0, s0_n) not in sides or (s1, s1_n) not in sides:
        return "x"
    value = data[2 * sides[s1, s1_n] + sides[s0, s0_n]]
    return value if value in "01" else "x"


def test_switch_mux_model_is_x_unless_both_select_pairs_differ(tmp_path):
    model = ROOT / "verilog" / "umtess__mux4pass_1.v"
    text = simulate(tmp_path, CASE / "mux4pass_tb.v", model)
    states = re.findall(r"^state A0=(\S) A1=(\S) A2=(\S) A3=(\S) "
                        r"S0=(\S) S0_N=(\S) S1=(\S) S1_N=(\S) X=(\S)$", text, re.M)
    assert len(states) == 81 * 256, text[-2000:]
    for *data, s0, s0_n, s1, s1_n, x in states:
        assert x == switch_mux_x(data, s0, s0_n, s1, s1_n), \
            f"A={''.join(data)} S0={s0} S0_N={s0_n} S1={s1} S1_N={s1_n} gives X={x}"
    assert {state[-1] for state in states if state[4] == state[5] or state[6] == state[7]} == {"x"}

    # S1 rising moves X from A0 (1) to A2 (0); A2 then rises. S1 and S1_N switch
    # together, and of two paths that fire at once Icarus takes the shorter.
    delays = model_delays(model.read_text())
    select = min(delays["S1", "X"][1], delays["S1_N", "X"][1])
    changes = edge_changes(text, "X")
    assert changes == {"select": [(select, "0")], "data": [(delays["A2", "X"][0], "1")]}, changes


def majority(*inputs):
    for level in "01":
        if inputs.count(level) >= 2:
            return level
    return "x"


def parity(*inputs):
    return "x" if "x" in inputs else str(sum(map(int, inputs)) % 2)


def test_adder_model_adds_and_keeps_a_carry_the_other_inputs_agree_on(tmp_path):
    model = ROOT / "verilog" / "umtess__famirror_1.v"
    text = simulate(tmp_path, CASE / "famirror_tb.v", model)
    states = re.findall(r"^state A=(\S) B=(\S) CIN=(\S) SUM=(\S) COUT=(\S)$", text, re.M)
    assert len(states) == 8 + 3 * 4, text
    for a, b, cin, total, carry in states:
        assert (total, carry) == (parity(a, b, cin), majority(a, b, cin)), \
            f"A={a} B={b} CIN={cin} gives SUM={total} COUT={carry}"
    assert sum(1 for *inputs, _, carry in states if "x" in inputs and carry != "x") == 6

    # CIN rising with A=1 and B=0 raises COUT and drops SUM.
    delays = model_delays(model.read_text())
    assert edge_changes(text, "COUT") == {"carry": [(delays["CIN", "COUT"][0], "1")]}, text
    assert edge_changes(text, "SUM") == {"carry": [(delays["CIN", "SUM"][1], "0")]}, text


# MODELS IN YOSYS

@pytest.mark.parametrize("options", ["", "-lib"])
def test_latch_model_with_its_specify_block_reads_in_yosys(tmp_path, options):
    assert shutil.which("yosys"), "yosys is not on PATH"
    model = tmp_path / "umtess__cfglatch_1.v"
    model.write_text(with_specify((ROOT / "verilog" / "umtess__cfglatch_1.v").read_text(), latch()))
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog {options} {model}; hierarchy -top umtess__cfglatch_1"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("options", ["", "-lib"])
def test_differential_latch_model_with_its_specify_block_reads_in_yosys(tmp_path, options):
    assert shutil.which("yosys"), "yosys is not on PATH"
    model = sram_model(tmp_path)
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog {options} {model}; hierarchy -top {SRAM}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("options", ["", "-lib"])
@pytest.mark.parametrize("cell", ["umtess__mux4pass_1", "umtess__famirror_1"])
def test_switch_mux_and_adder_models_read_in_yosys(cell, options):
    assert shutil.which("yosys"), "yosys is not on PATH"
    model = ROOT / "verilog" / f"{cell}.v"
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog {options} {model}; hierarchy -top {cell}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


def test_yosys_check_fails_on_an_inverting_polarity_it_cannot_read(tmp_path):
    model = tmp_path / "umtess__cfglatch_1.v"
    text = with_specify((ROOT / "verilog" / "umtess__cfglatch_1.v").read_text(), latch())
    model.write_text(text.replace("(Q_N : D)", "(Q_N -: D)"))
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog {model}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0


def test_committed_differential_latch_model_has_the_typical_specify_block(tmp_path):
    write(tmp_path, [SRAM], typical=ROOT / "liberty" / "central_tt_025C_1v80.lib",
          sources=ROOT / "verilog")
    committed = (ROOT / "verilog" / f"{SRAM}.v").read_text()
    assert "specify" in committed
    assert (tmp_path / f"{SRAM}.v").read_text() == committed
