import importlib.util
import shutil

import pytest

from conftest import CASES, ROOT
from umtess.cli import main as umtess

spec = importlib.util.spec_from_file_location("pin_access_check", ROOT / "flow" / "pin_access" / "check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

MUX = "umtess__mux2tg_1"
LATCH = "umtess__cfglatch_1"
PASS = "umtess__mux4pass_1"
ADDER = "umtess__famirror_1"
SRAM = "umtess__cfgsram_1"
PINS = {MUX: ("A0", "A1", "S", "S_N", "X"), LATCH: ("D", "GATE", "Q", "Q_N"),
        SRAM: ("D", "D_N", "GATE", "Q", "Q_N"),
        PASS: ("A0", "A1", "A2", "A3", "S0", "S0_N", "S1", "S1_N", "X"), ADDER: ("A", "B", "CIN", "COUT", "SUM")}
CELLS = (("u_mux", MUX, "R0"), ("u_mux_my", MUX, "MY"), ("u_latch", LATCH, "R0"), ("u_latch_mx", LATCH, "MX"))
ORIENTATIONS = {"R0", "MY", "MX", "R180"}


def access_file(path, counts=None, status=None, lines=None):
    counts = counts or {}
    status = status or {}
    rows = lines if lines is not None else [
        f"pin\t{name}\t{master}\t{orientation}\t{pin}\t{counts.get((name, pin), 1)}\t{status.get((name, pin), 'ok')}"
        for name, master, orientation in CELLS for pin in PINS[master]]
    path.write_text("\n".join(["# written by test", *rows, "end"]) + "\n")
    return path


def route_file(path, **values):
    figures = {"global_route": "ok", "detailed_route": "ok", "drc_violations": "0", "unrouted_nets": "0"}
    figures.update(values)
    rows = [f"{key}\t{value}" for key, value in figures.items()]
    path.write_text("\n".join(["# written by test", *rows, "end"]) + "\n")
    return path


def verdict(tmp_path, counts=None, status=None, **route):
    access = check.read_access(access_file(tmp_path / "access.tsv", counts, status))
    return check.judge(access, check.read_route(route_file(tmp_path / "route.tsv", **route)))


# VERDICT
def test_one_access_point_per_pin_and_a_clean_route_pass(tmp_path):
    assert verdict(tmp_path) == []


def test_a_pin_without_access_point_fails(tmp_path):
    reasons = verdict(tmp_path, {("u_mux_my", "S_N"): 0}, {("u_mux_my", "S_N"): "DRT-0073"},
                      detailed_route="DRT-0073", drc_violations="-", unrouted_nets="-")
    assert reasons == ["u_mux_my/S_N has no access point (DRT-0073)", "detailed_route stopped with DRT-0073"]


def test_a_latch_pin_without_access_point_fails(tmp_path):
    reasons = verdict(tmp_path, {("u_latch_mx", "D"): 0}, {("u_latch_mx", "D"): "DRT-0073"},
                      detailed_route="DRT-0073", drc_violations="-", unrouted_nets="-")
    assert reasons == ["u_latch_mx/D has no access point (DRT-0073)", "detailed_route stopped with DRT-0073"]


def test_one_drc_violation_fails(tmp_path):
    assert verdict(tmp_path, drc_violations="1") == ["1 DRC violations"]


def test_one_unrouted_net_fails(tmp_path):
    assert verdict(tmp_path, unrouted_nets="1") == ["1 unrouted nets"]


def test_a_figure_that_could_not_be_read_fails(tmp_path):
    assert verdict(tmp_path, drc_violations="-") == ["the number of DRC violations could not be read"]


def test_a_count_lost_to_another_error_fails(tmp_path):
    reasons = verdict(tmp_path, {("u_mux", "X"): "-"}, {("u_mux", "X"): "DRT-0074"})
    assert reasons == ["u_mux/X: no access point count (DRT-0074)"]


def test_a_global_route_error_fails(tmp_path):
    reasons = verdict(tmp_path, global_route="GRT-0119", detailed_route="-", drc_violations="-", unrouted_nets="-")
    assert reasons == ["global_route stopped with GRT-0119"]


# UNREADABLE RESULTS
def test_missing_results_are_unreadable(tmp_path):
    with pytest.raises(check.Unreadable, match="missing"):
        check.read_route(tmp_path / "route.tsv")


def test_results_without_end_line_are_unreadable(tmp_path):
    path = route_file(tmp_path / "route.tsv")
    path.write_text(path.read_text().replace("end\n", ""))
    with pytest.raises(check.Unreadable, match="no end line"):
        check.read_route(path)


@pytest.mark.parametrize("line", [f"pin\tu_mux\t{MUX}\tR0\tA0\tseven\tok", f"pin\tu_mux\t{MUX}\tR0\tA0\t7",
                                  f"pin\tu_mux\t{MUX}\tR0\tA0\t-\tok", f"pin\tu_mux\t{MUX}\tR0\tA0\t3\tDRT-0073",
                                  f"pin\tu_mux\t{MUX}\tR0\tA0\t3\tDRT-0074", "pin\tu_mux\tR0\tA0\t1\tok"])
def test_garbled_access_lines_are_unreadable(tmp_path, line):
    with pytest.raises(check.Unreadable):
        check.read_access(access_file(tmp_path / "access.tsv", lines=[line]))


def test_two_masters_with_different_pins_are_read(tmp_path):
    lines = [f"pin\tu_mux\t{MUX}\tR0\tA0\t1\tok", f"pin\tu_latch\t{LATCH}\tR0\tD\t2\tok"]
    access = check.read_access(access_file(tmp_path / "access.tsv", lines=lines))
    assert access == [("u_mux", MUX, "R0", "A0", 1, "ok"), ("u_latch", LATCH, "R0", "D", 2, "ok")]


@pytest.mark.parametrize("master, first, second", [(MUX, "A0", "A1"), (LATCH, "GATE", "Q")])
def test_instances_of_one_master_with_different_pins_are_unreadable(tmp_path, master, first, second):
    lines = [f"pin\tu_one\t{master}\tR0\t{first}\t1\tok", f"pin\tu_two\t{master}\tMY\t{second}\t1\tok"]
    with pytest.raises(check.Unreadable, match=f"instances of {master} list different pins"):
        check.read_access(access_file(tmp_path / "access.tsv", lines=lines))


@pytest.mark.parametrize("master, orientation", [(LATCH, "R0"), (MUX, "MY")])
def test_an_instance_with_two_masters_or_orientations_is_unreadable(tmp_path, master, orientation):
    lines = [f"pin\tu_mux\t{MUX}\tR0\tA0\t1\tok", f"pin\tu_mux\t{master}\t{orientation}\tA1\t1\tok"]
    with pytest.raises(check.Unreadable, match="two masters or orientations"):
        check.read_access(access_file(tmp_path / "access.tsv", lines=lines))


def test_a_repeated_pin_is_unreadable(tmp_path):
    lines = [f"pin\tu_latch\t{LATCH}\tR0\tD\t1\tok", f"pin\tu_latch\t{LATCH}\tR0\tD\t1\tok"]
    with pytest.raises(check.Unreadable, match="listed twice"):
        check.read_access(access_file(tmp_path / "access.tsv", lines=lines))


def test_the_table_has_one_part_per_master(tmp_path):
    access = check.read_access(access_file(tmp_path / "access.tsv", {("u_latch_mx", "Q_N"): 7}))
    assert check.access_table(access) == [
        MUX,
        "instance    orient    A0    A1     S   S_N     X",
        "u_mux       R0         1     1     1     1     1",
        "u_mux_my    MY         1     1     1     1     1",
        LATCH,
        "instance    orient     D  GATE     Q   Q_N",
        "u_latch     R0         1     1     1     1",
        "u_latch_mx  MX         1     1     1     7",
    ]


def test_an_empty_access_list_is_unreadable(tmp_path):
    with pytest.raises(check.Unreadable, match="no cell pin"):
        check.read_access(access_file(tmp_path / "access.tsv", lines=[]))


@pytest.mark.parametrize("values", [{"drc_violations": "3.5"}, {"unrouted_nets": "many"}])
def test_garbled_route_figures_are_unreadable(tmp_path, values):
    with pytest.raises(check.Unreadable):
        check.read_route(route_file(tmp_path / "route.tsv", **values))


def test_a_repeated_route_figure_is_unreadable(tmp_path):
    path = route_file(tmp_path / "route.tsv")
    path.write_text(path.read_text().replace("end\n", "drc_violations\t0\nend\n"))
    with pytest.raises(check.Unreadable, match="unreadable line"):
        check.read_route(path)


# OPENROAD RUNS
def library(tmp_path, mux):
    folder = tmp_path / "lef"
    umtess(["lef", str(folder)])
    shutil.copy(CASES / "pin_access" / mux, folder / "umtess__mux2tg_1.lef")
    return folder


def test_mux_with_s_n_under_the_jumper_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert check.main([str(library(tmp_path, "mux_blocked.lef")), str(out)]) == 1
    access = check.read_access(out / "access.tsv")
    assert {(row[0], row[3]) for row in access if row[4] == 0} == {
        (name, "S_N") for name in ("u_mux", "u_mux_my", "u_mux_mx", "u_mux_r180")}
    assert check.read_route(out / "route.tsv")["detailed_route"] == "DRT-0073"
    assert capsys.readouterr().out.endswith("PIN ACCESS FAIL\n")


def test_mux_without_the_jumper_passes(tmp_path, capsys):
    out = tmp_path / "out"
    assert check.main([str(library(tmp_path, "mux_open.lef")), str(out)]) == 0
    assert all(row[4] > 0 for row in check.read_access(out / "access.tsv"))
    assert capsys.readouterr().out.endswith("PIN ACCESS PASS\n")


def test_missing_lef_fails(tmp_path, capsys):
    (tmp_path / "lef").mkdir()
    assert check.main([str(tmp_path / "lef"), str(tmp_path / "out")]) == 1
    assert "access.tsv is missing" in capsys.readouterr().out


def test_missing_openroad_fails(tmp_path, capsys):
    folder = library(tmp_path, "mux_open.lef")
    assert check.main([str(folder), str(tmp_path / "out"), "--openroad", str(tmp_path / "no_openroad")]) == 1
    assert "is not installed" in capsys.readouterr().out


def test_cells_as_drawn_pass(tmp_path, capsys):
    folder = tmp_path / "lef"
    umtess(["lef", str(folder)])
    out = tmp_path / "out"
    assert check.main([str(folder), str(out)]) == 0, capsys.readouterr().out
    printed = capsys.readouterr().out.splitlines()
    assert all(master in printed for master in PINS)
    access = check.read_access(out / "access.tsv")
    assert all(row[4] > 0 for row in access)
    for master, pins in PINS.items():
        rows = [row for row in access if row[1] == master]
        assert {row[2] for row in rows} == ORIENTATIONS
        assert {row[3] for row in rows} == set(pins)
        assert len(rows) == len(ORIENTATIONS) * len(pins)
    route = check.read_route(out / "route.tsv")
    assert (route["drc_violations"], route["unrouted_nets"]) == ("0", "0")
