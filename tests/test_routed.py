import importlib.util
import re
import sys

import pytest

from conftest import CASES, ROOT, changed_copy
from umtess import liberty

spec = importlib.util.spec_from_file_location("routed_report", ROOT / "flow" / "central" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)
sys.path.insert(0, str(ROOT / "benches"))
from mux4pass_margin import interpolate  # noqa: E402

CASE = CASES / "routed"
BUILD = ROOT / "build" / "central"
RESULTS = BUILD / "results" / "umtess_sky130hd" / "central" / "base"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60")
CELLS = ["umtess__tap_1", "umtess__fill_1", "umtess__fill_2", "umtess__mux2tg_1",
         "umtess__cfglatch_1", "umtess__mux4pass_1", "umtess__famirror_1"]
LEF_SIZE = re.compile(r"^\s*SIZE (\S+) BY (\S+) ;$", re.M)


# FLOW OUTPUT READERS
def test_figures_are_read():
    figures = report.read_figures(CASE / "figures.tsv")
    assert figures["core"] == (4.14, 4.76, 32.2, 30.94)
    assert figures["rows"] == 11
    assert len(figures["instances"]) == 202
    assert figures["instances"]["slice_0__switch_mux"][:2] == ("umtess__mux4pass_1", "logic")


@pytest.mark.parametrize("old, new", [
    ("# written by flow/central/figures.tcl\n", ""),
    ("\nend", "\n"),
    ("core\t4.1400", "core\tfour"),
    ("core\t4.1400\t4.7600\t32.2000", "core\t32.2000\t4.7600\t4.1400"),
    ("rows\t11\n", ""),
    ("rows\t11", "rows\t11\t12"),
    ("\tCORE\t8.7400", "\tBLOCK\t8.7400"),
    ("\tCORE\t8.7400", "\tCORE\t0.0000"),
    ("slice_0__switch_mux\t", "slice_0__first_adder\t"),
    ("rows\t11", "rows\t0"),
    ("rows\t11", "rows\t-3"),
    ("core\t4.1400\t4.7600\t32.2000", "core\t4.1400\t4.7600\tinf"),
    ("\tCORE\t8.7400", "\tCORE\tinf"),
    ("\tCORE\t8.7400\t2.3800", "\tCORE\t8.7400\tnan"),
])
def test_garbled_figures_fail(tmp_path, old, new):
    path = changed_copy((CASE / "figures.tsv").read_text(), tmp_path, "figures.tsv", old, new)
    with pytest.raises(report.Unreadable):
        report.read_figures(path)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(report.Unreadable):
        report.read_figures(tmp_path / "figures.tsv")


def test_path_is_read():
    path = report.read_path((CASE / "timing_ss_n40C_1v60.txt").read_text())
    assert (path["start"], path["end"], path["delay"]) == ("track[0]", "sum[3]", 7.0375)
    assert [stage["pin"] for stage in path["stages"]][:3] == ["track[0]", "slice_0__switch_mux/A0",
                                                             "slice_0__switch_mux/X"]
    assert path["stages"][2]["edge"] == "rise" and path["stages"][-2]["edge"] == "fall"
    assert path["stages"][2]["cap"] == 0.0073 and path["stages"][1]["cap"] is None
    assert len(path["unannotated"]) == 16


@pytest.mark.parametrize("old, new", [
    ("timing.tcl done\n", ""),
    ("Startpoint: track[0] (input port clocked by virtual)\n", ""),
    (" 7.0375   data arrival time", " 7.0376   data arrival time"),
    ("4.8520    4.8524 ^ slice_0__switch_mux/X", "4.8520    4.8524 ? slice_0__switch_mux/X"),
    ("4.8520    4.8524", "inf    inf"),
    ("             0.1479    0.0003    7.0375 v sum[3] (out)\n", ""),
    ("Found 16 unannotated drivers.", "Found 17 unannotated drivers."),
    ("Found 0 partially unannotated drivers.\n", ""),
    ("   0.0070    0.1479    0.8311    7.0372 v slice_3__last_adder/SUM", 
     "   0.0070    0.1479    0.8311    7.0374 v slice_3__last_adder/SUM"),
    ("             0.1479    0.0003    7.0375 v sum[3] (out)", "             0.1479    0.0003    7.0374 v sum[3] (out)"),
    ("             0.2528    0.0003    5.8169 ^ slice_2__middle_adder/CIN (umtess__famirror_1)\n", ""),
])
def test_garbled_path_fails(old, new):
    text = (CASE / "timing_ss_n40C_1v60.txt").read_text()
    assert text.count(old) == 1, old
    with pytest.raises(report.Unreadable):
        report.read_path(text.replace(old, new))


def test_ratings_past_their_limit_are_read():
    ratings = report.read_path((CASE / "timing_ss_n40C_1v60.txt").read_text())["ratings"]
    assert ratings == [
        {"check": "max_capacitance", "pin": "slice_3__table_bit_0__latch/Q", "limit": 0.004, "value": 0.00527},
        {"check": "max_capacitance", "pin": "slice_2__table_bit_3__latch/Q", "limit": 0.004, "value": 0.00506}]


def test_no_rating_past_its_limit_is_an_empty_list():
    text = (CASE / "timing_ss_n40C_1v60.txt").read_text()
    start = text.index("rating checks\n") + len("rating checks\n")
    end = text.index("rating checks done")
    assert report.read_path(text[:start] + text[end:])["ratings"] == []


@pytest.mark.parametrize("old, new", [
    ("rating checks\n", ""),
    ("rating checks done\n", ""),
    ("max capacitance\n", ""),
    ("max capacitance\n", "max area\n"),
    ("0.00527   -0.00127 (VIOLATED)", "0.00527   -0.00124 (VIOLATED)"),
    ("0.00527   -0.00127 (VIOLATED)", "0.00527   -0.00127 (MET)"),
    ("0.00527   -0.00127 (VIOLATED)", "0.00527    0.00127 (VIOLATED)"),
    ("0.00400    0.00527", "0.00400    nan"),
])
def test_garbled_ratings_fail(old, new):
    text = (CASE / "timing_ss_n40C_1v60.txt").read_text()
    assert text.count(old) == 1 or old == "max capacitance\n", old
    with pytest.raises(report.Unreadable):
        report.read_path(text.replace(old, new, 1))


def test_path_times_may_differ_by_their_rounding_alone():
    # 5.4099 + 0.0001 is printed as 5.4101, one step of 0.1 ps off; two steps fail.
    text = (CASE / "timing_ss_n40C_1v60.txt").read_text()
    line = "             0.1892    0.0001    5.4101 ^ slice_1__middle_adder/CIN (umtess__famirror_1)"
    assert text.count(line) == 1
    assert report.read_path(text)["stages"][5]["time"] == 5.4101
    assert report.read_path(text.replace(line, line.replace("5.4101", "5.4100")))
    with pytest.raises(report.Unreadable):
        report.read_path(text.replace(line, line.replace("5.4101", "5.4102")))


def test_route_log_takes_the_last_counts(tmp_path):
    route = report.read_route_log(CASE / "route.txt")
    assert route == {"drc": 0, "antenna_nets": 0, "antenna_pins": 0}
    text = (CASE / "route.txt").read_text()
    path = changed_copy(text, tmp_path, "late.log", "Number of violations = 0.", "Number of violations = 3.")
    assert report.read_route_log(path)["drc"] == 3
    path = changed_copy(text, tmp_path, "early.log", "Number of violations = 4.", "Number of violations = 0.")
    assert report.read_route_log(path)["drc"] == 0


@pytest.mark.parametrize("line", ["Number of violations", "ANT-0002", "ANT-0001"])
def test_route_log_without_a_count_fails(tmp_path, line):
    text = "".join(row for row in (CASE / "route.txt").read_text().splitlines(True) if line not in row)
    path = tmp_path / "route.txt"
    path.write_text(text)
    with pytest.raises(report.Unreadable):
        report.read_route_log(path)
    with pytest.raises(report.Unreadable):
        report.read_route_log(tmp_path / "none.log")


def test_netlist_is_read(tmp_path):
    path = tmp_path / "net.v"
    path.write_text("module m (a, y);\n umtess__mux2tg_1 u_one (.A0(a),\n    .S(s), .X(y));\n"
                    "  umtess__cfglatch_1 \\u_two  (.D(a), .Q_N());\nendmodule\n")
    assert report.read_netlist(path) == {"u_one": ("umtess__mux2tg_1", {"A0": "a", "S": "s", "X": "y"}),
                                         "\\u_two": ("umtess__cfglatch_1", {"D": "a"})}
    path.write_text("module m (a);\nendmodule\n")
    with pytest.raises(report.Unreadable):
        report.read_netlist(path)
    path.write_text("module m (a);\n umtess__mux2tg_1 u (.A0(a));\n umtess__mux2tg_1 u (.A1(a));\nendmodule\n")
    with pytest.raises(report.Unreadable):
        report.read_netlist(path)


# CHECKS
INSTANCES = {"u_mux": ("umtess__mux2tg_1", "logic", 4.3792), "u_latch": ("umtess__cfglatch_1", "logic", 9.8532),
             "u_switch": ("umtess__mux4pass_1", "logic", 16.422),
             "u_adder": ("umtess__famirror_1", "logic", 20.8012), "TAP_1": ("umtess__tap_1", "tap", 1.0948),
             "FILLER_1": ("umtess__fill_1", "fill", 1.0948), "FILLER_2": ("umtess__fill_2", "fill", 2.1896)}
NETLIST = {"u_mux": ("umtess__mux2tg_1", {"A0": "q", "X": "y"}),
           "u_latch": ("umtess__cfglatch_1", {"D": "d", "Q": "q"}),
           "u_switch": ("umtess__mux4pass_1", {"A0": "t", "X": "b"}),
           "u_adder": ("umtess__famirror_1", {"B": "b", "SUM": "s"})}


def with_instances(**instances):
    """Floorplan figures of a small block; an instance given as None is taken out."""
    merged = dict(INSTANCES, **instances)
    return {"die": (0, 0, 20, 20), "core": (2, 2.38, 18, 16.66), "rows": 6,
            "instances": {name: value for name, value in merged.items() if value is not None}}


def block(**changes):
    """The reasons judge gives for a small routed block that passes, with some parts changed."""
    parts = {"figures": with_instances(), "netlist": NETLIST, "routed": NETLIST,
             "paths": {"tt": {"unannotated": ["u_latch/Q_N"]}},
             "route": {"drc": 0, "antenna_nets": 0, "antenna_pins": 0}}
    parts.update(changes)
    return report.judge(parts["figures"], parts["netlist"], parts["routed"], parts["paths"], parts["route"],
                        CELLS)


def test_small_block_passes():
    assert block() == []


@pytest.mark.parametrize("instances, words", [
    ({"u_buffer": ("sky130_fd_sc_hd__buf_1", "logic", 3.75)}, "not a cell of the configuration"),
    ({"FILLER_2": None}, "umtess__fill_2 is not used"),
    ({"TAP_1": None}, "umtess__tap_1 is not used"),
    ({"u_mux": ("umtess__mux4pass_1", "logic", 16.422)}, "not exactly those of the netlist"),
])
def test_block_with_other_cells_fails(instances, words):
    reasons = block(figures=with_instances(**instances))
    assert any(words in reason for reason in reasons), reasons


def test_final_netlist_that_differs_fails():
    rewired = dict(NETLIST, u_mux=("umtess__mux2tg_1", {"A0": "t", "X": "y"}))
    assert any("connects an instance differently" in reason for reason in block(routed=rewired))
    missing = {name: value for name, value in NETLIST.items() if name != "u_adder"}
    assert any("final netlist's instances" in reason for reason in block(routed=missing))


def test_unannotated_connected_driver_fails():
    assert block(paths={"tt": {"unannotated": ["u_latch/Q_N"]}}) == []
    reasons = block(paths={"tt": {"unannotated": ["u_latch/Q"]}})
    assert reasons == ["tt: u_latch/Q drives a net with no parasitics"]
    assert block(paths={"tt": {"unannotated": ["u_other/Q_N"]}})


@pytest.mark.parametrize("route, words", [
    ({"drc": 1, "antenna_nets": 0, "antenna_pins": 0}, "1 violations after detailed routing"),
    ({"drc": 0, "antenna_nets": 1, "antenna_pins": 0}, "antenna"),
    ({"drc": 0, "antenna_nets": 0, "antenna_pins": 1}, "antenna"),
])
def test_route_just_past_zero_fails(route, words):
    assert any(words in reason for reason in block(route=route))


def test_utilisation_by_hand():
    figures = with_instances()
    area = report.areas(figures)
    assert area["core"] == pytest.approx(16 * 14.28)
    assert area["logic"] == pytest.approx(4.3792 + 9.8532 + 16.422 + 20.8012)
    assert area["utilisation"] == pytest.approx((51.4556 + 1.0948) / 228.48)
    assert area["logic_utilisation"] == pytest.approx(51.4556 / 228.48)


# THE FLOW'S OWN RUN
def lef_area(cell):
    [(width, height)] = LEF_SIZE.findall((ROOT / "lef" / f"{cell}.lef").read_text())
    return float(width) * float(height)


def fresh_figures():
    path = BUILD / "report" / "figures.tsv"
    assert path.exists(), "make routed has not run"
    return report.read_figures(path)


def test_fresh_utilisation_matches_a_hand_count_and_the_flow():
    figures = fresh_figures()
    counts = {}
    for master, kind, _ in figures["instances"].values():
        counts[(kind, master)] = counts.get((kind, master), 0) + 1
    placed = sum(count * lef_area(master) for (kind, master), count in counts.items() if kind != "fill")
    x0, y0, x1, y1 = figures["core"]
    assert report.areas(figures)["utilisation"] == pytest.approx(placed / ((x1 - x0) * (y1 - y0)), rel=1e-6)

    # The flow's own figure, rounded to whole um2 and percent, from its last report.
    text = (BUILD / "logs" / "umtess_sky130hd" / "central" / "base" / "6_report.log").read_text()
    [(flow_area, flow_share)] = re.findall(r"^Design area (\d+) um\^2 (\d+)% utilization\.$", text, re.M)
    assert round(placed) == int(flow_area)
    assert round(100 * report.areas(figures)["utilisation"]) == int(flow_share)


@pytest.mark.parametrize("corner", CORNERS)
def test_fresh_worst_path_matches_the_liberty_by_hand(corner):
    # Each cell stage of the path is its arc's table at the stage's input transition and
    # output load, interpolated as OpenSTA does; the flow's parasitics move it by well
    # under 1%, a rise read as a fall or a doubled load by far more.
    log = BUILD / "report" / f"timing_{corner}.log"
    assert log.exists(), "make routed has not run"
    path = report.read_path(log.read_text())
    library = liberty.read(ROOT / "liberty" / f"central_{corner}.lib")
    checked = 0
    for before, after in zip(path["stages"], path["stages"][1:]):
        instance, _, pin = before["pin"].rpartition("/")
        if not instance or not after["pin"].startswith(instance + "/"):
            continue
        output = after["pin"].rpartition("/")[2]
        arcs = [arc for arc in library.cell(after["cell"]).pin(output).timing if arc.related_pin == pin]
        kind = f"cell_{after['edge']}"
        expected = max(interpolate(arc.tables[kind], before["slew"], after["cap"]) for arc in arcs)
        assert after["delay"] == pytest.approx(expected, rel=0.01), after["pin"]
        checked += 1
    assert checked >= 5
    assert sum(stage["delay"] for stage in path["stages"]) == pytest.approx(path["delay"], abs=6e-4)


def test_committed_run_is_the_fresh_run():
    # The flow runs with a fixed seed and thread count, so its figures repeat exactly.
    fresh = BUILD / "report.md"
    assert fresh.exists(), "make routed has not run"
    assert (ROOT / "runs" / "central_routed.md").read_text() == fresh.read_text()
