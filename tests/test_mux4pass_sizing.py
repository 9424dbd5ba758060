import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import mux4pass_sizing as study             # noqa: E402

SCHEMATIC = ROOT / "cdl" / "umtess__mux4pass_1.cdl"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_roles_follow_the_connections():
    cell = study.read_cell(SCHEMATIC)
    roles = {device["name"]: device["role"] for device in cell["devices"]}
    assert [name for name, role in roles.items() if role == "pass"] == \
        ["XN0", "XN1", "XN2", "XN3", "XN4", "XN5"]
    assert roles["XN6A"] == roles["XN6B"] == "restorer_n" and roles["XP0"] == "restorer_p"
    assert roles["XP1"] == "keeper"
    assert roles["XN7"] == "output_n" and roles["XP2A"] == roles["XP2B"] == "output_p"


def test_one_role_changes_and_the_rest_stays():
    cell = study.read_cell(SCHEMATIC)
    committed = devices(study.netlist(cell, {}))
    changed = devices(study.netlist(cell, {"keeper": {"l": 1.0}}))
    assert changed["XP1"].endswith("w=0.42 l=1")
    assert {name: line for name, line in changed.items() if name != "XP1"} == \
        {name: line for name, line in committed.items() if name != "XP1"}


def test_keeper_left_out_and_inner_nodes_brought_out():
    cell = study.read_cell(SCHEMATIC)
    text = study.netlist(cell, {"inner_cap": "2f"}, keeper=False, inner_ports=True)
    assert "XP1" not in devices(text)
    assert text.splitlines()[0].endswith("VPWR INNER INNER_N")
    assert "CINNER INNER 0 2f" in text


@pytest.mark.parametrize("old, new, message", [
    (".SUBCKT umtess__mux4pass_1", ".SUBCKT umtess__other_1", "no subcircuit"),
    ("XP1 INNER INNER_N VPWR", "XP1 INNER A0 VPWR", "no known role"),
    ("XN5 INNER S1 MID1", "XN5 INNER INNER MID1", "six pass devices"),
])
def test_unexpected_schematic_fails(tmp_path, old, new, message):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "cell.cdl"
    path.write_text(text.replace(old, new))
    with pytest.raises(study.SizingError, match=message):
        study.read_cell(path)


@pytest.mark.parametrize("output, value", [("trip_open = 0.686\n", 0.686), ("", None)])
def test_a_level_may_be_absent(output, value):
    assert study.optional(output, "trip_open") == value


def test_a_garbled_level_fails():
    with pytest.raises(study.margin.MarginError):
        study.optional("trip_open = low\n", "trip_open")
