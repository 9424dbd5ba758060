import pytest

from conftest import CASES, ROOT
from umtess.area import AreaError, compare, kit_lef, lef_size

LEF = CASES / "area" / "two.lef"


def test_mux_against_kit_mux2_by_hand():
    # 4 sites of 0.46 um by 2.38 um, and the kit's mux2_1 at 4.14 um by 2.72 um
    row = compare(ROOT / "lef" / "umtess__mux2tg_1.lef", kit_lef(),
                  "umtess__mux2tg_1", "sky130_fd_sc_hd__mux2_1")
    assert row["area"] == pytest.approx(1.84 * 2.38) == pytest.approx(4.3792)
    assert row["kit_area"] == pytest.approx(4.14 * 2.72) == pytest.approx(11.2608)
    assert row["ratio"] == pytest.approx(4.3792 / 11.2608, rel=1e-9)


def test_latch_against_kit_dlxtp_by_hand():
    # 9 sites of 0.46 um by 2.38 um, and the kit's dlxtp_1 at 5.52 um by 2.72 um
    row = compare(ROOT / "lef" / "umtess__cfglatch_1.lef", kit_lef(),
                  "umtess__cfglatch_1", "sky130_fd_sc_hd__dlxtp_1")
    assert row["area"] == pytest.approx(4.14 * 2.38) == pytest.approx(9.8532)
    assert row["kit_area"] == pytest.approx(5.52 * 2.72) == pytest.approx(15.0144)
    assert row["ratio"] == pytest.approx(0.656, abs=5e-4)


def test_adder_against_kit_fa_by_hand():
    # 19 sites of 0.46 um by 2.38 um, and the kit's fa_1 at 7.36 um by 2.72 um
    row = compare(ROOT / "lef" / "umtess__famirror_1.lef", kit_lef(),
                  "umtess__famirror_1", "sky130_fd_sc_hd__fa_1")
    assert row["area"] == pytest.approx(8.74 * 2.38) == pytest.approx(20.8012)
    assert row["kit_area"] == pytest.approx(7.36 * 2.72) == pytest.approx(20.0192)
    assert row["ratio"] == pytest.approx(1.039, abs=5e-4)


def test_sizes_in_both_orders():
    assert compare(LEF, LEF, "small_a", "small_b")["ratio"] == pytest.approx(0.92 * 2.38 / (1.38 * 2.72))
    assert compare(LEF, LEF, "small_b", "small_a")["ratio"] == pytest.approx(1.38 * 2.72 / (0.92 * 2.38))


@pytest.mark.parametrize("macro,message", [("absent", "no MACRO absent"),
                                           ("no_size", "has 0 SIZE"),
                                           ("bad_size", "unreadable SIZE")])
def test_bad_macros_fail(macro, message):
    with pytest.raises(AreaError, match=message):
        lef_size(LEF, macro)


def test_missing_file_fails(tmp_path):
    with pytest.raises(AreaError, match="cannot be read"):
        lef_size(tmp_path / "none.lef", "small_a")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AreaError, match="PDK_ROOT is not set"):
        kit_lef()
