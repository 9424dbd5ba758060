import pytest

from conftest import CASES
from umtess import liberty
from umtess.verilog import VerilogError, centre, delays, with_specify, write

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

