import re

from umtess.cells import CELLS
from umtess.draw import Drawing
from umtess.lef import cell_lef, site_lef
from umtess.rules import load_rules


def pins(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


def test_pins_follow_the_schematic_order():
    rules = load_rules()
    for name, cell in CELLS.items():
        assert pins(cell_lef(cell.draw(rules))) == list(cell.ports), name


def test_mux_pin_a0_holds_its_met1_jumper_and_size_is_the_outline():
    text = cell_lef(CELLS["umtess__mux2tg_1"].draw(load_rules()))
    assert "  SIZE 1.84 BY 2.38 ;\n" in text
    a0 = re.search(r"  PIN A0\n(.*?)  END A0\n", text, re.S).group(1)
    assert "LAYER li1 ;" in a0 and "LAYER met1 ;" in a0
    assert "OBS" not in text


def test_metal_of_no_port_goes_under_obs():
    d = Drawing(load_rules(), "probe", 2)
    d.rect("li1", 0.1, 0.3, 0.27, 0.7, "A")
    d.rect("li1", 0.5, 0.3, 0.67, 0.7, "inner")
    d.rect("met1", 0.1, 1.0, 0.8, 1.2)
    d.port("A", "input", "signal", "li1", 0.18, 0.5)
    text = cell_lef(d.finish(("A",)))
    obs = text.split("  OBS\n")[1]
    assert "RECT 0.5 0.3 0.67 0.7 ;" in obs and "RECT 0.1 1 0.8 1.2 ;" in obs
    assert "RECT 0.1 0.3 0.27 0.7 ;" not in obs


def test_site():
    text = site_lef(load_rules())
    assert "SITE umtess_7t\n" in text and "SIZE 0.46 BY 2.38 ;" in text
