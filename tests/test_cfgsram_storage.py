import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import cfgsram_storage as bench             # noqa: E402

HERE = CASES / "cfgsram_storage"
OUTPUTS = {deck: (HERE / f"{deck}.out").read_text() for deck in bench.FIGURES}
READ = {
    "write.errors": 0, "write.write_rise_ps": 556.0, "write.write_fall_ps": 556.0,
    "write.write_time_ps": 556.0,
    "retention.excursion_zero_mv": 4.801, "retention.excursion_one_mv": 4.813,
    "retention.excursion_mv": 4.813, "retention.flips": 0,
    "disturb.switch_q_mv": 705.777, "disturb.switch_qn_mv": 705.777,
    "disturb.margin_mv": 669.16688, "disturb.excursion_mv": 200.618, "disturb.flips": 0,
    "powerup.q_end_mv": 1600.001, "powerup.qn_end_mv": -0.003468441, "powerup.invalid": 0,
}
LINES = {"write.write_time_ps": "write_time_ps = 5.5600000000e+02",
         "disturb.margin_mv": "margin_mv = 6.6916688000e+02"}


def replaced(deck, old, new):
    assert old in OUTPUTS[deck]
    return OUTPUTS[deck].replace(old, new)


def all_figures():
    figures = {}
    for deck, output in OUTPUTS.items():
        figures.update(bench.parse(output, deck))
    return figures


# PARSING

def test_figures_are_read():
    assert all_figures() == pytest.approx(READ)


def test_meas_lines_of_other_names_are_not_figures():
    # The write deck's own measurements print q_now and gate_up; they are no figures.
    assert "q_now" in OUTPUTS["write"] and "gate_up" in OUTPUTS["write"]
    assert set(bench.parse(OUTPUTS["write"], "write")) == {
        f"write.{name}" for name in bench.FIGURES["write"]}


@pytest.mark.parametrize("first, second", [("600", "700"), ("700", "600")])
def test_a_greatest_figure_printed_twice_counts_at_its_greatest(first, second):
    output = replaced("write", LINES["write.write_time_ps"],
                      f"write_time_ps = {first}\nwrite_time_ps = {second}")
    assert bench.parse(output, "write")["write.write_time_ps"] == 700


@pytest.mark.parametrize("first, second", [("350", "450"), ("450", "350")])
def test_a_least_figure_printed_twice_counts_at_its_least(first, second):
    output = replaced("disturb", LINES["disturb.margin_mv"],
                      f"margin_mv = {first}\nmargin_mv = {second}")
    assert bench.parse(output, "disturb")["disturb.margin_mv"] == 350


@pytest.mark.parametrize("deck, name", [(deck, name) for deck, names in bench.FIGURES.items()
                                        for name in names])
def test_a_missing_figure_fails(deck, name):
    output = "\n".join(line for line in OUTPUTS[deck].splitlines()
                       if not line.startswith(f"{name} ="))
    assert output != OUTPUTS[deck]
    with pytest.raises(bench.StorageError, match=f"not printed: {name}"):
        bench.parse(output, deck)


@pytest.mark.parametrize("line", [
    "margin_mv = 644 mV",
    "margin_mv = wide",
    "margin_mv =",
    "margin_mv = nan",
    "margin_mv = -inf",
    "margin_mv = 6.44e",
])
def test_a_garbled_figure_fails(line):
    with pytest.raises(bench.StorageError):
        bench.parse(replaced("disturb", LINES["disturb.margin_mv"], line), "disturb")


def test_an_empty_output_fails():
    with pytest.raises(bench.StorageError, match="not printed"):
        bench.parse("", "powerup")


def test_an_ngspice_error_stops_a_deck(tmp_path):
    with pytest.raises(bench.margin.MarginError, match="ngspice"):
        bench.margin.simulate("broken\nx1 a b nosuchcell\n.end\n", tmp_path, "broken")


# JUDGING

def limit_cases():
    """(figure, value just inside, value just past) for each limit."""
    cases = []
    for key, limit in bench.LIMITS.items():
        if "max" in limit:
            cases.append((key, limit["max"], limit["max"] + 0.01))
        if "min" in limit:
            cases.append((key, limit["min"], limit["min"] - 0.01))
    return cases


@pytest.mark.parametrize("key, inside, past", limit_cases())
def test_a_value_just_past_each_limit_fails(key, inside, past):
    figures = all_figures()
    assert bench.judge(figures) == []
    assert bench.judge(dict(figures, **{key: inside})) == []
    reasons = bench.judge(dict(figures, **{key: past}))
    assert len(reasons) == 1 and reasons[0].startswith(f"{key} ")


@pytest.mark.parametrize("key", list(bench.LIMITS))
def test_a_limited_figure_that_is_absent_fails(key):
    figures = all_figures()
    del figures[key]
    assert bench.judge(figures) == [f"{key} missing"]


@pytest.mark.parametrize("first, second", [(500.0, 620.0), (620.0, 500.0)])
def test_worst_write_time_is_the_slowest(first, second):
    results = [{"corner": {"name": "ss_n40C_1v60"},
                "figures": dict(READ, **{"write.write_time_ps": first})},
               {"corner": {"name": "fs_100C_1v60"},
                "figures": dict(READ, **{"write.write_time_ps": second})},
               {"corner": {"name": "tt_n40C_1v60"}, "figures": None}]
    name = "ss_n40C_1v60" if first > second else "fs_100C_1v60"
    assert bench.worst(results, "write.write_time_ps") == (name, 620.0)


@pytest.mark.parametrize("first, second", [(508.0, 644.0), (644.0, 508.0)])
def test_worst_margin_is_the_least(first, second):
    results = [{"corner": {"name": "ss_n40C_1v60"},
                "figures": dict(READ, **{"disturb.margin_mv": first})},
               {"corner": {"name": "fs_100C_1v60"},
                "figures": dict(READ, **{"disturb.margin_mv": second})},
               {"corner": {"name": "tt_n40C_1v60"}, "figures": None}]
    name = "ss_n40C_1v60" if first < second else "fs_100C_1v60"
    assert bench.worst(results, "disturb.margin_mv") == (name, 508.0)


# WHOLE COMMAND, WITH NGSPICE'S OUTPUT STOOD IN

def outputs(monkeypatch, changed=None):
    """Every corner prints the cases, and the corner `changed` (name, deck, old, new)
    prints a change; new None stands for a failed run."""
    def simulate(text, folder, name="deck"):
        deck = name.removeprefix("cfgsram_")
        if changed and folder.name == changed[0] and deck == changed[1]:
            if changed[3] is None:
                raise bench.margin.MarginError(f"{name}: ngspice exited with 1")
            return replaced(deck, changed[2], changed[3])
        return OUTPUTS[deck]
    monkeypatch.setattr(bench.margin, "simulate", simulate)
    monkeypatch.setenv("PDK_ROOT", "/kit")


def command(tmp_path, *extra):
    return bench.main(["--netlist", str(HERE / "cell.spice"), "--mux-netlist",
                       str(HERE / "mux.spice"), "--report", str(tmp_path / "report.md"),
                       "--folder", str(tmp_path), *extra])


def test_all_corners_pass(monkeypatch, tmp_path):
    outputs(monkeypatch)
    assert command(tmp_path) == 0
    text = (tmp_path / "report.md").read_text()
    assert text.startswith("<!-- generated by")
    assert text.count("| pass |") == 20
    assert "Every corner passed." in text


@pytest.mark.parametrize("deck, old, new", [
    ("write", "errors = 0.0000000000e+00", "errors = 1"),
    ("write", "write_time_ps = 5.5600000000e+02", "write_time_ps = 1000.01"),
    ("write", "write_time_ps = 5.5600000000e+02\n", ""),
    ("retention", "flips = 0.0000000000e+00", "flips = 1"),
    ("retention", "excursion_mv = 4.8130000000e+00", "excursion_mv = 100.01"),
    ("disturb", "margin_mv = 6.6916688000e+02", "margin_mv = 299.99"),
    ("disturb", "margin_mv = 6.6916688000e+02", "margin_mv = 644 mV"),
    ("disturb", "flips = 0.0000000000e+00", "flips = 2"),
    ("powerup", "invalid = 0.0000000000e+00", "invalid = 1"),
    ("powerup", "invalid = 0.0000000000e+00", "invalid = nan"),
    ("powerup", "invalid", None),
])
def test_one_failing_corner_fails_the_command(monkeypatch, tmp_path, deck, old, new):
    outputs(monkeypatch, ("sf_100C_1v95", deck, old, new))
    assert command(tmp_path) == 1
    text = (tmp_path / "report.md").read_text()
    rows = [line for line in text.splitlines() if line.startswith("| sf_100C_1v95 ")]
    assert len(rows) == 1 and "| fail: " in rows[0]
    assert text.count("| pass |") == 19 and "1 of 20 corners failed" in text


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    outputs(monkeypatch)
    status = bench.main(["--netlist", str(tmp_path / "absent.spice"), "--mux-netlist",
                         str(HERE / "mux.spice"), "--report", str(tmp_path / "report.md"),
                         "--folder", str(tmp_path)])
    assert status == 1
    assert not (tmp_path / "report.md").exists()


def test_a_missing_deck_fails(monkeypatch, tmp_path):
    outputs(monkeypatch)
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    assert command(tmp_path) == 1
    assert not (tmp_path / "report.md").exists()


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    outputs(monkeypatch)
    monkeypatch.delenv("PDK_ROOT")
    assert command(tmp_path) != 0


# LIMITS AND ROWS

def rows():
    config = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())
    storage = {f"cfgsram_{deck}" for deck in bench.FIGURES}
    return [row for row in config["spec"] if row["figure"].split(".")[0] in storage], config


def test_limits_are_the_rows_of_the_configuration():
    found, config = rows()
    assert len(found) == len(bench.LIMITS) == 7
    for row in found:
        assert row["cell"] == "umtess__cfgsram_1" and row["unit"] and row["about"]
        key = row["figure"].removeprefix("cfgsram_")
        assert bench.LIMITS[key] == {kind: row[kind] for kind in ("min", "max") if kind in row}
    assert bench.LIMITS["disturb.margin_mv"] == {"min": 300}
    benches = {entry["name"]: entry.get("deck") for entry in config["bench"]}
    for deck in bench.FIGURES:
        assert benches[f"cfgsram_{deck}"] == f"benches/cfgsram_{deck}.sp"


ROWS = """
[[spec]]
name = "a"
figure = "cfgsram_write.errors"
max = 0
[[spec]]
name = "b"
figure = "cfgsram_retention.flips"
max = 0
[[spec]]
name = "c"
figure = "cfgsram_disturb.margin_mv"
min = 300
[[spec]]
name = "d"
figure = "cfgsram_powerup.invalid"
max = 0
[[spec]]
name = "other"
figure = "mux4pass_margin.errors"
max = 0
corners = ["tt"]
"""


def test_limits_are_read_from_rows(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(ROWS)
    assert bench.read_limits(path) == {"write.errors": {"max": 0}, "retention.flips": {"max": 0},
                                       "disturb.margin_mv": {"min": 300},
                                       "powerup.invalid": {"max": 0}}


@pytest.mark.parametrize("old, new, message", [
    ('min = 300\n', 'min = 300\nat = {vdd = 1.6}\n', "every corner"),
    ('min = 300\n', 'min = 300\nstretch = true\n', "every corner"),
    ('figure = "cfgsram_retention.flips"', 'figure = "cfgsram_retention.flip"', "does not print"),
    ('figure = "cfgsram_retention.flips"', 'figure = "cfgsram_write.errors"', "a second time"),
    ('max = 0\n[[spec]]\nname = "b"', '[[spec]]\nname = "b"', "no min or max"),
    ('figure = "cfgsram_powerup.invalid"', 'figure = "powerup.invalid"', "no row judges powerup"),
    ('[[spec]]\nname = "a"', '[[spec\nname = "a"', "cannot be read"),
])
def test_rows_that_cannot_be_applied_fail(tmp_path, old, new, message):
    path = tmp_path / "config.toml"
    assert ROWS.count(old) == 1, old
    path.write_text(ROWS.replace(old, new))
    with pytest.raises(bench.StorageError, match=message):
        bench.read_limits(path)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(bench.StorageError, match="cannot be read"):
        bench.read_limits(tmp_path / "none.toml")


def test_every_limited_figure_is_printed_by_its_deck():
    for key in bench.LIMITS:
        deck, name = key.split(".")
        assert name in bench.FIGURES[deck]


def test_write_deck_drives_data_as_its_row_states():
    deck = (ROOT / "benches" / "cfgsram_write.sp").read_text()
    found, _ = rows()
    about = next(row["about"] for row in found if row["name"] == "cfgsram_write_errors")
    line = re.search(r"^\.param cline=(\d+)f$", deck, re.M)
    assert line and f"through {line.group(1)} fF" in about
    assert re.search(r"^xdn d din vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15$", deck, re.M)
    assert re.search(r"^xdp d din vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15$", deck, re.M)
    assert re.search(r"^vgate gate 0 pulse\(0 \{vdd\} 10n 1n 1n 9n 30n\)$", deck, re.M)


def test_every_tran_has_its_largest_step():
    for deck in bench.FIGURES:
        text = (ROOT / "benches" / f"cfgsram_{deck}.sp").read_text()
        trans = re.findall(r"^tran .*$", text, re.M)
        assert trans, deck
        for line in trans:
            assert len(line.split()) == 5, line
        assert "set num_threads=1" in text


# SIZING STUDY
import cfgsram_sizing as sizing             # noqa: E402

SCHEMATIC_TEXT = sizing.SCHEMATIC.read_text()


def test_schematic_widths_become_one_parameter_for_each_role():
    text = sizing.parameterised()
    assert text.count("w={wa}") == 2 and text.count("w={wn}") == 2 and text.count("w={wp}") == 2
    assert sizing.widths(sizing.SCHEMATIC) == {"access": 0.42, "pull_down": 0.65,
                                               "pull_up": 0.55}


def test_a_cell_netlist_with_an_unknown_device_or_mixed_widths_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(SCHEMATIC_TEXT.replace("XN1 Q Q_N VGND", "XN1 Q D VGND"))
    with pytest.raises(sizing.SizingError, match="no known role"):
        sizing.parameterised(path)
    path.write_text(SCHEMATIC_TEXT.replace("XN1 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65",
                                           "XN1 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.5"))
    with pytest.raises(sizing.SizingError, match="pull_down devices of widths"):
        sizing.widths(path)


def test_each_variant_runs_after_its_own_alterparam():
    corner = sizing.margin.corners()[0]
    deck = sizing.study_deck("retention", corner, HERE / "cell.spice", "/kit",
                             sizing.variants()[:2])
    assert "let hold = 5e-6" in deck and "let hold = 50e-6" not in deck
    control = deck[deck.index(".control"):]
    assert control.index("alterparam wp=0.55") < control.index(f"echo {sizing.MARK} = 1")
    assert control.count("reset") == 2 and control.count("tran 1n") == 2


@pytest.mark.parametrize("output, message", [
    ("cfgsram_variant = 0\nflips = 0\n", "not 0 to 1"),
    ("cfgsram_variant = 0\ncfgsram_variant = 0\ncfgsram_variant = 1\n", "printed twice"),
    ("flips = 0\n", "not 0 to 1"),
])
def test_variant_parts_missing_or_doubled_fail(output, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.split(output, 2)


def test_write_times_are_required_only_after_a_clean_write():
    assert sizing.figures("write", "errors = 1\n") == {"errors": 1}
    with pytest.raises(sizing.margin.MarginError, match="not printed: write_rise_ps"):
        sizing.figures("write", "errors = 0\n")


def entry(load, pull_up, margin_mv, qualifies=True, pull_down=0.42):
    variant = {"access": 0.42, "pull_down": pull_down, "pull_up": pull_up}
    return {"variant": variant, "qualifies": qualifies, "load": load,
            "margin": ("fs_100C_1v60", margin_mv)}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("entries, chosen", [
    ([entry(1.07, 0.42, 400), entry(1.28, 0.42, 500)], 0),
    ([entry(1.07, 0.6, 500), entry(1.07, 0.42, 400)], 1),
    ([entry(1.071, 0.42, 499, pull_down=0.65), entry(1.07, 0.42, 434)], 0),
    ([entry(1.07, 0.42, 434), entry(1.06, 0.42, 420)], 1),
    ([entry(1.00, 0.42, 600, qualifies=False), entry(1.65, 0.42, 400)], 1),
])
def test_pick_is_least_load_then_fitting_then_greatest_margin(entries, chosen, reverse):
    expected = entries[chosen]
    if reverse:
        entries = entries[::-1]
    assert sizing.choose(entries) is expected


@pytest.mark.parametrize("access, pull_down, pull_up, drawn", [
    (0.42, 0.65, 0.565, True),
    (0.42, 0.65, 0.57, False),
    (0.5, 0.5, 0.42, True),
    (0.5, 0.42, 0.42, False),
])
def test_a_variant_fits_where_the_cell_script_draws_it(access, pull_down, pull_up, drawn):
    assert sizing.fits({"access": access, "pull_down": pull_down, "pull_up": pull_up}) is drawn


def test_no_qualifying_variant_is_no_pick():
    assert sizing.choose([entry(1.07, 0.42, 400, qualifies=False)]) is None


def test_a_failure_at_any_corner_disqualifies():
    good = {"write.errors": 0, "retention.flips": 0, "disturb.flips": 0,
            "disturb.margin_mv": 400}
    assert sizing.failures(good) == []
    for change in ({"write.errors": 1}, {"retention.flips": 1}, {"disturb.flips": 1},
                   {"disturb.margin_mv": 0}):
        assert sizing.failures(dict(good, **change))
    assert sizing.failures(None) == ["no figures"]


# THE EXTRACTED CELL
# One corner of make storage on the drawn cell, and the retention deck on the schematic
# as drawn and with the planted fault cfgsram_pull_ups_open, which leaves a stored 1
# held by nothing in the 50 us hold.

def extracted_or_fail():
    netlists = [bench.EXTRACTED, bench.MUX_EXTRACTED]
    for path in netlists:
        assert path.is_file(), f"{path} is missing; make storage builds it"
    return netlists


def test_the_extracted_cell_passes_at_a_configuration_corner(tmp_path):
    corner = next(c for c in bench.margin.corners() if c["name"] == "ss_100C_1v60")
    decks = {deck: (bench.BENCHES / f"cfgsram_{deck}.sp").read_text() for deck in bench.FIGURES}
    result = bench.run_corner(corner, decks, extracted_or_fail(), bench.os.environ["PDK_ROOT"],
                              tmp_path)
    assert result["reasons"] == []
    assert set(result["figures"]) >= set(bench.LIMITS)


def schematic_copy(folder, fault=None):
    copy = folder / "copy"
    (copy / "cdl").mkdir(parents=True)
    source = ROOT / "cdl" / "umtess__cfgsram_1.cdl"
    shutil.copy(source, copy / "cdl")
    if fault:
        patch = ROOT / "tests" / "faults" / f"{fault}.patch"
        assert re.search("deliberate test bug", patch.read_text().split("\n", 1)[0], re.I)
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                       check=True, capture_output=True, timeout=60)
        assert (copy / "cdl" / source.name).read_text() != source.read_text()
    return copy / "cdl" / source.name


@pytest.mark.parametrize("fault", [None, "cfgsram_pull_ups_open"])
def test_open_pull_ups_fail_retention_and_the_drawn_schematic_holds(tmp_path, fault):
    _, mux = extracted_or_fail()
    cell = schematic_copy(tmp_path, fault)
    corner = next(c for c in bench.margin.corners() if c["name"] == "ss_100C_1v60")
    decks = {"retention": (bench.BENCHES / "cfgsram_retention.sp").read_text()}
    result = bench.run_corner(corner, decks, [cell, mux], bench.os.environ["PDK_ROOT"],
                              tmp_path / "run")
    failing = {reason.split()[0] for reason in result["reasons"]}
    retention = {name for name in failing if name.startswith("retention.")}
    assert retention == ({"retention.excursion_mv"} if fault else set())
    assert "retention.excursion_mv" in result["figures"]
