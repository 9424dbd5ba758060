import sys

import pytest

from conftest import CASES, ROOT, changed_copy

sys.path.insert(0, str(ROOT / "benches"))
import mux4pass_margin as bench             # noqa: E402

HERE = CASES / "mux4pass_margin"
OUTPUT = (HERE / "fs_n40C_1v60.out").read_text()
GOOD = {"level_error_pct": 0.5, "errors": 0, "phases": 12, "rise_ns": 4.35, "fall_ns": 0.37}
WIDE = {"rise_ns": 50.0, "fall_ns": 50.0, "source": "test"}


def replaced(old, new):
    assert old in OUTPUT
    return OUTPUT.replace(old, new)


# PARSING

def test_figures_are_read():
    figures = bench.parse(OUTPUT)
    assert figures == {"level_error_pct": 1.63184e-06, "errors": 0, "phases": 12,
                       "rise_ns": 4.3528, "fall_ns": 0.3739}


@pytest.mark.parametrize("first, second", [("2.5", "7.5"), ("7.5", "2.5")])
def test_a_figure_printed_twice_counts_at_its_worst(first, second):
    output = replaced("rise_ns = 4.3528000000e+00", f"rise_ns = {first}\nrise_ns = {second}")
    assert bench.parse(output)["rise_ns"] == 7.5


@pytest.mark.parametrize("name", bench.FIGURES)
def test_a_missing_figure_fails(name):
    output = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(bench.MarginError, match=f"not printed: {name}"):
        bench.parse(output)


@pytest.mark.parametrize("line", [
    "rise_ns = 4.35 ns",
    "rise_ns = fast",
    "rise_ns =",
    "rise_ns = nan",
    "rise_ns = inf",
    "rise_ns = 4.35e",
])
def test_a_garbled_figure_fails(line):
    with pytest.raises(bench.MarginError):
        bench.parse(replaced("rise_ns = 4.3528000000e+00", line))


def test_figure_named_errors_is_no_trouble_but_an_ngspice_error_is():
    assert bench.ngspice.trouble(OUTPUT) is None
    said = bench.ngspice.trouble(OUTPUT + "Error: measure  x_up  :  failed!\n")
    assert said.startswith("Error: measure")


def test_an_ngspice_error_stops_a_corner(tmp_path):
    with pytest.raises(bench.MarginError, match="ngspice"):
        bench.simulate("broken\nx1 a b nosuchcell\n.end\n", tmp_path, "broken")


# JUDGING

@pytest.mark.parametrize("level, passes", [(9.99, True), (10.0, True), (10.01, False)])
def test_level_error_limit(level, passes):
    assert (bench.judge(dict(GOOD, level_error_pct=level), WIDE) == []) is passes


@pytest.mark.parametrize("changes", [{"errors": 1}, {"phases": 11}, {"rise_ns": 0},
                                     {"fall_ns": -0.1}])
def test_errors_or_untimed_edges_fail(changes):
    assert bench.judge(dict(GOOD, **changes), WIDE)
    assert bench.judge_levels(dict(GOOD, **changes))


@pytest.mark.parametrize("first, second", [(4.35, 9.8), (9.8, 4.35)])
def test_worst_corner_is_the_slowest(first, second):
    results = [{"corner": {"name": "fs_n40C_1v60"}, "figures": dict(GOOD, rise_ns=first)},
               {"corner": {"name": "ss_n40C_1v60"}, "figures": dict(GOOD, rise_ns=second)},
               {"corner": {"name": "tt_n40C_1v60"}, "figures": None}]
    name = "fs_n40C_1v60" if first > second else "ss_n40C_1v60"
    assert bench.worst(results, "rise_ns") == (name, 9.8)


# CORNERS AND HEADER

def test_every_corner_of_the_operating_range():
    names = [corner["name"] for corner in bench.corners()]
    assert len(set(names)) == 20
    assert {"fs_n40C_1v60", "sf_100C_1v95", "tt_n40C_1v95", "ss_100C_1v60"} <= set(names)


def test_header_follows_the_title_line():
    corner = {"name": "fs_n40C_1v60", "process": "fs", "temp": -40, "vdd": 1.6}
    text = bench.with_header("title line\n* body\n.end\n",
                             bench.header(corner, HERE / "cell.spice", "/kit"))
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice fs"
    assert ".temp -40" in lines and ".param vdd=1.6" in lines
    assert lines[5] == f".include {(HERE / 'cell.spice').resolve()}"
    assert lines[6] == "* body"


# WHOLE COMMAND, WITH NGSPICE'S OUTPUT STOOD IN

def outputs(monkeypatch, changed=None):
    """Every corner prints OUTPUT, and the corner `changed` (name, old, new) prints a change."""
    def simulate(text, folder, name="deck"):
        if changed and folder.name == changed[0]:
            return replaced(changed[1], changed[2])
        return OUTPUT
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setenv("PDK_ROOT", "/kit")


def wide_limits(tmp_path):
    """A limits file with a 50 ns stated bound at every corner, so that OUTPUT passes."""
    path = tmp_path / "wide_limits.toml"
    path.write_text("".join(f'[[corner]]\nname = "{corner["name"]}"\nrise_ns = 50\n'
                            'fall_ns = 50\nreason = "wide, for a test"\n\n'
                            for corner in bench.corners()))
    return path


def command(tmp_path, *extra):
    if "--limits" not in extra:
        extra = ("--limits", str(wide_limits(tmp_path)), *extra)
    return bench.main(["--netlist", str(HERE / "cell.spice"), "--report",
                       str(tmp_path / "report.md"), "--folder", str(tmp_path), *extra])


def test_all_corners_pass(monkeypatch, tmp_path):
    outputs(monkeypatch)
    assert command(tmp_path) == 0
    text = (tmp_path / "report.md").read_text()
    assert text.startswith("<!-- generated by")
    assert text.count("| pass |") == 20


@pytest.mark.parametrize("old, new", [
    ("level_error_pct = 1.6318400000e-06", "level_error_pct = 10.01"),
    ("errors = 0.0000000000e+00", "errors = 1"),
    ("rise_ns = 4.3528000000e+00\n", ""),
    ("fall_ns = 3.7390000000e-01", "fall_ns = 0.37 ns"),
])
def test_one_failing_corner_fails_the_command(monkeypatch, tmp_path, old, new):
    outputs(monkeypatch, ("sf_100C_1v95", old, new))
    assert command(tmp_path) == 1
    rows = [line for line in (tmp_path / "report.md").read_text().splitlines()
            if line.startswith("| sf_100C_1v95 ")]
    assert len(rows) == 1 and "| fail: " in rows[0]


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    outputs(monkeypatch)
    status = bench.main(["--netlist", str(tmp_path / "absent.spice"), "--report",
                         str(tmp_path / "report.md"), "--folder", str(tmp_path)])
    assert status == 1
    assert not (tmp_path / "report.md").exists()


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    outputs(monkeypatch)
    monkeypatch.delenv("PDK_ROOT")
    assert command(tmp_path) != 0


# CROSS-CHECK AGAINST LIBERTY

def by_hand(corner):
    """The committed Liberty's worst A0 to A3 to X delays at the deck's edge and load,
    read with numpy's own interpolation. The deck's edges on A take 0.1 ns from rail
    to rail, 0.06 ns between the 20% and 80% thresholds, an index point; 5 fF on X
    lies between the 4 and 8 fF columns."""
    import numpy as np
    from umtess import liberty
    cell = liberty.read(ROOT / "liberty" / f"central_{corner}.lib").cell(bench.CELL)
    expected = {}
    for timing in cell.pin("X").timing:
        if timing.related_pin in ("A0", "A1", "A2", "A3"):
            for kind, name in (("cell_rise", "rise_ns"), ("cell_fall", "fall_ns")):
                table = timing.tables[kind]
                row = table.values[table.index_1.index(0.06)]
                value = float(np.interp(0.005, table.index_2, row))
                expected[name] = max(expected.get(name, 0.0), value)
    return expected


def test_cold_delays_agree_with_the_liberty_of_the_extracted_cell(tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{bench.CELL}.spice"
    corner = next(c for c in bench.corners() if c["name"] == "ss_n40C_1v60")
    result = bench.run_corner(corner, bench.DECK.read_text(), netlist,
                              bench.os.environ["PDK_ROOT"], tmp_path, WIDE)
    assert result["reasons"] == []
    expected = by_hand("ss_n40C_1v60")
    for name in ("rise_ns", "fall_ns"):
        assert result["figures"][name] == pytest.approx(expected[name], rel=0.05)


# DELAY LIMITS
# benches/mux4pass_margin_limits.toml gives each of the 20 corners a rise and a fall
# limit: the configuration's Liberty plus 5% at its corners, a stated bound elsewhere.

LIMITS = bench.read_limits()
LIBERTY_CORNERS = ("ss_n40C_1v60", "ss_100C_1v60")


def test_every_corner_has_a_limit_and_a_reason():
    assert set(LIMITS) == {corner["name"] for corner in bench.corners()}
    for name, limit in LIMITS.items():
        assert limit["reason"].strip()
        assert (limit["source"] != "stated") is (name in LIBERTY_CORNERS)


@pytest.mark.parametrize("corner", ["ss_n40C_1v60", "fs_n40C_1v60"])
@pytest.mark.parametrize("name", ["rise_ns", "fall_ns"])
def test_a_delay_just_past_its_limit_fails(corner, name):
    # One corner of each kind of limit: the Liberty's and a stated bound.
    limit = LIMITS[corner]
    at = dict(GOOD, rise_ns=limit["rise_ns"] * 0.9, fall_ns=limit["fall_ns"] * 0.9)
    assert bench.judge(dict(at, **{name: limit[name]}), limit) == []
    reasons = bench.judge(dict(at, **{name: limit[name] + 1e-4}), limit)
    assert len(reasons) == 1 and reasons[0].startswith(f"{name} ")
    assert "above its limit" in reasons[0]


def test_liberty_limits_are_the_liberty_at_the_decks_edge_and_load_plus_five_percent():
    for corner in LIBERTY_CORNERS:
        expected = by_hand(corner)
        for name in bench.DELAYS:
            assert LIMITS[corner][name] == pytest.approx(1.05 * expected[name], rel=1e-9)


def test_deck_edge_and_load_are_the_ones_the_limits_assume():
    import re
    deck = bench.DECK.read_text()
    assert re.search(r"^cx x 0 5f$", deck, re.M)
    assert bench.LOAD_PF == 0.005 and bench.EDGE_NS == 0.1
    for line in deck.splitlines():
        if re.match(r"va[0-3] ", line):
            times = [float(x) for x in re.findall(r"([0-9.]+)n", line)]
            steps = [round(b - a, 6) for a, b in zip(times[::2], times[1::2])]
            assert steps and set(steps) == {0.1}, line


def liberty_case(tmp_path, change):
    """The committed ss_n40C_1v60 Liberty with `change(cell)` applied, written to a file."""
    from umtess import liberty
    library = liberty.read(ROOT / "liberty" / "central_ss_n40C_1v60.lib")
    change(library)
    path = tmp_path / "case.lib"
    liberty.write_file(library, path)
    return path


@pytest.mark.parametrize("reverse", [False, True])
def test_liberty_limit_is_the_slowest_data_input_in_either_order(tmp_path, reverse):
    def slower(pin, by):
        def change(library):
            x = library.cell(bench.CELL).pin("X")
            for timing in x.timing:
                if timing.related_pin == pin:
                    table = timing.tables["cell_rise"]
                    table.values = tuple(tuple(v + by for v in row) for row in table.values)
            if reverse:
                x.timing.reverse()
        return change
    base = bench.liberty_delays(ROOT / "liberty" / "central_ss_n40C_1v60.lib")["rise_ns"]
    first = bench.liberty_delays(liberty_case(tmp_path, slower("A3", 2.0)))["rise_ns"]
    second = bench.liberty_delays(liberty_case(tmp_path, slower("A0", 3.0)))["rise_ns"]
    assert first == pytest.approx(base + 2.0, abs=0.02)
    assert second == pytest.approx(base + 3.0, abs=0.02)


def test_interpolation_is_linear_and_refuses_a_point_outside_the_table():
    from umtess import liberty
    table = liberty.Table("t", (0.01, 0.1), (0.001, 0.011), [(1.0, 2.0), (3.0, 5.0)])
    assert bench.interpolate(table, 0.01, 0.001) == 1.0
    assert bench.interpolate(table, 0.1, 0.011) == 5.0
    # Halfway in both: the mean of the four corners.
    assert bench.interpolate(table, 0.055, 0.006) == pytest.approx(2.75)
    for transition, load in ((0.0099, 0.005), (0.1001, 0.005), (0.05, 0.0009),
                             (0.05, 0.0111)):
        with pytest.raises(bench.MarginError, match="outside"):
            bench.interpolate(table, transition, load)


@pytest.mark.parametrize("change, message", [
    (lambda library: library.cells.remove(library.cell(bench.CELL)), "0 cells named"),
    (lambda library: library.cell(bench.CELL).pin("X").timing.pop(0), "no arc from A0"),
    (lambda library: library.cell(bench.CELL).pin("X").timing[0].tables.pop("cell_fall"),
     "no cell_fall"),
    (lambda library: library.thresholds.update(input_threshold_pct_rise=40.0),
     "input_threshold_pct_rise"),
])
def test_a_liberty_the_limit_cannot_be_read_from_fails(tmp_path, change, message):
    first = ROOT / "liberty" / "central_ss_n40C_1v60.lib"
    from umtess import liberty
    assert liberty.read(first).cell(bench.CELL).pin("X").timing[0].related_pin == "A0"
    with pytest.raises(bench.MarginError, match=message):
        bench.liberty_delays(liberty_case(tmp_path, change))


def test_a_garbled_or_missing_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  time_unit : \"1ns\" \n")
    for path in (garbled, tmp_path / "absent.lib"):
        with pytest.raises(bench.MarginError, match="Liberty"):
            bench.liberty_delays(path)


LIMITS_TEXT = (ROOT / "benches" / "mux4pass_margin_limits.toml").read_text()


def limits_case(tmp_path, old, new):
    return changed_copy(LIMITS_TEXT, tmp_path, "limits.toml", old, new)


FS = '[[corner]]\nname = "fs_n40C_1v60"\nrise_ns = 12.04\nfall_ns = 0.64\n'
FS_ROW = LIMITS_TEXT[LIMITS_TEXT.index(FS):LIMITS_TEXT.index("\n\n", LIMITS_TEXT.index(FS)) + 2]


@pytest.mark.parametrize("old, new, message", [
    (FS, FS.replace("fs_n40C_1v60", "fs_n40C_1v80"), "not a corner of the gate"),
    (FS, FS.replace("fs_n40C_1v60", "fs_n40C_1v95"), "given twice"),
    (FS_ROW, "", "no row for fs_n40C_1v60"),
    (FS, FS.replace("rise_ns = 12.04\n", ""), "both rise_ns and fall_ns"),
    (FS, FS.replace("12.04", "0"), "not a positive number"),
    (FS, FS.replace("12.04", "-12.04"), "not a positive number"),
    (FS, FS.replace("12.04", '"12.04"'), "not a positive number"),
    (FS, FS.replace("12.04", "true"), "not a positive number"),
    (FS, FS.replace("12.04", "nan"), "not a positive number"),
    (FS, FS + 'liberty = "liberty/central_ss_n40C_1v60.lib"\n', "both a Liberty"),
    (FS, FS + 'margin = 0.25\n', "unknown keys margin"),
    ('reason = "the restorer', 'note = "the restorer', "unknown keys note"),
    ('liberty = "liberty/central_ss_n40C_1v60.lib"',
     'liberty = "liberty/central_ss_n40C_1v80.lib"', "Liberty"),
    ('liberty = "liberty/central_ss_n40C_1v60.lib"', "liberty = 1", "not a path"),
    ('liberty = "liberty/central_ss_n40C_1v60.lib"',
     'liberty = "liberty/central_ss_100C_1v60.lib"', "is for ss_100C_1v60, not ss_n40C_1v60"),
    ("[[corner]]", "[[corner]", "limits"),
])
def test_a_garbled_limits_file_fails(tmp_path, old, new, message):
    with pytest.raises(bench.MarginError, match=message):
        bench.read_limits(limits_case(tmp_path, old, new))


def test_a_row_without_a_reason_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("\n".join(line for line in LIMITS_TEXT.splitlines()
                              if not line.startswith("reason") or "fs_n40C" not in line
                              and "restorer" not in line) + "\n")
    with pytest.raises(bench.MarginError, match="fs_n40C_1v60 has no reason"):
        bench.read_limits(path)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(bench.MarginError, match="limits"):
        bench.read_limits(tmp_path / "absent.toml")


def committed_figures():
    """{corner: (rise_ns, fall_ns)} from the committed report of the extracted cell."""
    rows = {}
    for line in (ROOT / "runs" / "mux4pass_margin.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) > 10 and cells[1] in LIMITS:
            rows[cells[1]] = (float(cells[7]), float(cells[10]))
    assert set(rows) == set(LIMITS)
    return rows


def test_stated_bounds_hold_the_committed_cell_with_a_quarter_to_spare():
    for name, (rise, fall) in committed_figures().items():
        limit = LIMITS[name]
        if limit["source"] != "stated":
            continue
        for figure, value in (("rise_ns", rise), ("fall_ns", fall)):
            # 1.25 times the committed figure (printed to 1 ps), rounded up to 10 ps.
            assert 1.25 * (value - 0.0005) <= limit[figure] <= 1.25 * (value + 0.0005) + 0.01


def test_liberty_corners_are_the_configurations_own():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())
    for corner in config["corner"]:
        if corner["name"] in LIMITS:
            assert corner["name"] in LIBERTY_CORNERS
            assert LIMITS[corner["name"]]["source"].startswith(corner["lib"][0])


def test_signoff_rows_hold_the_gates_limits_at_their_corners():
    # Each rise and fall row runs at one corner of the gate, reached from a corner of
    # the configuration by `at`, and its max is the gate's limit there (a Liberty limit
    # rounded down to 1 ps). Every gate corner of the configuration's processes has both.
    import math
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    seen = set()
    for row in config["spec"]:
        if not row["name"].startswith(("mux4pass_margin_rise_", "mux4pass_margin_fall_")):
            continue
        edge = row["name"].split("_")[2]
        assert row["figure"] == f"mux4pass_margin.{edge}_ns"
        assert len(row["corners"]) == 1 and row.get("stretch") is not True
        base = corners[row["corners"][0]]
        at = row.get("at", {})
        name = bench.corner_name(base["process"], at.get("temp", base["temp"]),
                                 at.get("vdd", base["vdd"]))
        assert row["name"] == f"mux4pass_margin_{edge}_{name}"
        limit = LIMITS[name][f"{edge}_ns"]
        if LIMITS[name]["source"] == "stated":
            assert row["max"] == limit
        else:
            assert row["max"] == math.floor(limit * 1000 + 1e-9) / 1000
        seen.add((edge, name))
    processes = {corner["process"] for corner in config["corner"]}
    expected = {(edge, corner["name"]) for corner in bench.corners()
                if corner["process"] in processes for edge in ("rise", "fall")}
    assert seen == expected


# THE SIZING STUDY'S VARIANT
# The study's "pass 0.42 um" schematic fails the gate where its rise is slowest, and
# the committed schematic passes there. The extracted committed cell runs in make margin.

@pytest.mark.parametrize("variant, fails", [("pass 0.42 um", True), ("committed", False)])
def test_the_study_variant_with_narrow_pass_devices_fails(tmp_path, variant, fails):
    import mux4pass_sizing as sizing
    path = tmp_path / "variant.cdl"
    assert sizing.main(["--write", variant, str(path)]) == 0
    deck = bench.DECK.read_text()
    for corner in bench.corners():
        if corner["name"] not in ("ss_n40C_1v60", "fs_n40C_1v60"):
            continue
        result = bench.run_corner(corner, deck, path, bench.os.environ["PDK_ROOT"],
                                  tmp_path, LIMITS[corner["name"]])
        assert result["figures"] is not None
        if fails:
            assert [reason.split()[0] for reason in result["reasons"]] == ["rise_ns"]
        else:
            assert result["reasons"] == []


def test_one_corner_past_its_committed_limit_fails_the_command(monkeypatch, tmp_path):
    # Every corner prints delays 1 ps under its limits, and fs_100C_1v60 1 ps over.
    def simulate(text, folder, name="deck"):
        limit = LIMITS[folder.name]
        step = 0.001 if folder.name == "fs_100C_1v60" else -0.001
        text = replaced("rise_ns = 4.3528000000e+00", f"rise_ns = {limit['rise_ns'] + step}")
        return text.replace("fall_ns = 3.7390000000e-01", f"fall_ns = {limit['fall_ns'] - 0.001}")
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert command(tmp_path, "--limits", str(bench.LIMITS)) == 1
    text = (tmp_path / "report.md").read_text()
    assert text.count("| pass |") == 19
    assert "1 of 20 corners failed" in text


def test_sizing_write_refuses_an_unknown_variant(tmp_path):
    import mux4pass_sizing as sizing
    assert sizing.main(["--write", "pass 0.3 um", str(tmp_path / "x.cdl")]) == 1
    assert not (tmp_path / "x.cdl").exists()
