import re

import klayout.db as db
import pytest

from umtess.cells import CELLS
from umtess.draw import DrawError, Drawing
from umtess.rules import DEFAULT_TABLE, load_rules


def changed_table(tmp_path, rule, delta):
    """A copy of the project's table with one rule moved by delta."""
    text = DEFAULT_TABLE.read_text()
    pattern = re.compile(r'(\[rules\."' + re.escape(rule) + r'"\]\nvalue = )([0-9.]+)')
    match = pattern.search(text)
    assert match, rule
    value = round(float(match.group(2)) + delta, 6)
    path = tmp_path / "changed.toml"
    path.write_text(pattern.sub(lambda m: m.group(1) + str(value), text))
    return load_rules(path)


def region(drawing, layer):
    number, datatype = drawing.rules.layer(layer)
    index = drawing.layout.find_layer(number, datatype)
    return db.Region(drawing.cell.begin_shapes_rec(index)).merged()


def gates(drawing):
    return region(drawing, "poly") & region(drawing, "diff")


def boxes_um(reg):
    return sorted(tuple(round(v * 0.001, 4) for v in (b.left, b.bottom, b.right, b.top))
                  for b in (p.bbox() for p in reg.each()))


@pytest.mark.parametrize("width,length", [(0.42, 0.15), (0.84, 0.15), (1.0, 0.5)])
def test_device_has_exactly_the_gate_drawn(width, length):
    d = Drawing(load_rules(), "one", 4)
    row = d.mos_row("n", 0.5, 0.5, width, 1, length)
    (box,) = boxes_um(gates(d))
    assert box == (round(row.gates[0] - length / 2, 4), 0.5,
                   round(row.gates[0] + length / 2, 4), round(0.5 + width, 4))
    assert gates(d).area() == round(width * length * 1e6)


def test_channel_below_minimum_is_refused():
    d = Drawing(load_rules(), "narrow", 4)
    with pytest.raises(DrawError, match="difftap.2"):
        d.mos_row("n", 0.5, 0.5, 0.40, 1)


def test_contact_to_gate_rule_moves_the_gate(tmp_path):
    base = Drawing(load_rules(), "a", 4).mos_row("n", 0.5, 0.5, 0.42, 2)
    wider = Drawing(changed_table(tmp_path, "licon.11", 0.02), "b", 4).mos_row("n", 0.5, 0.5, 0.42, 2)
    assert wider.gates[0] == pytest.approx(base.gates[0] + 0.02)
    assert wider.contacts[1] == pytest.approx(base.contacts[1] + 0.04)
    assert wider.x1 == pytest.approx(base.x1 + 0.08)


def test_endcap_rule_moves_the_poly_ends(tmp_path):
    a = Drawing(load_rules(), "a", 4)
    a.mos_row("n", 0.5, 0.5, 0.42, 1)
    b = Drawing(changed_table(tmp_path, "poly.8", 0.05), "b", 4)
    b.mos_row("n", 0.5, 0.5, 0.42, 1)
    (pa,), (pb,) = boxes_um(region(a, "poly")), boxes_um(region(b, "poly"))
    assert pb[1] == pytest.approx(pa[1] - 0.05)
    assert pb[3] == pytest.approx(pa[3] + 0.05)


def test_tap_contact_follows_its_enclosure_rule(tmp_path):
    def licons(rules):
        return boxes_um(region(CELLS["umtess__tap_1"].draw(rules), "licon"))
    base, moved = licons(load_rules()), licons(changed_table(tmp_path, "licon.7", 0.02))
    # the p tap contact moves up and the n tap contact moves down by the change
    assert moved[0][1] == pytest.approx(base[0][1] + 0.02)
    assert moved[1][1] == pytest.approx(base[1][1] - 0.02)


def test_mux_follows_the_contact_to_gate_rule(tmp_path):
    def gate_boxes(rules):
        return boxes_um(gates(CELLS["umtess__mux2tg_1"].draw(rules)))
    base = gate_boxes(load_rules())
    moved = gate_boxes(changed_table(tmp_path, "licon.11", 0.01))
    assert len(base) == len(moved) == 4
    for (x0, y0, x1, y1), (u0, v0, u1, v1) in zip(base, moved):
        assert (v0, v1) == (y0, y1)
        assert u1 - u0 == pytest.approx(x1 - x0)
        assert u0 - x0 in (pytest.approx(0.01), pytest.approx(0.03))


def test_mux_refuses_a_table_it_cannot_fit(tmp_path):
    with pytest.raises(DrawError):
        CELLS["umtess__mux2tg_1"].draw(changed_table(tmp_path, "licon.14", 0.3))


@pytest.mark.parametrize("name", list(CELLS))
def test_cells_sit_on_the_template(name):
    rules = load_rules()
    d = CELLS[name].draw(rules)
    outline = boxes_um(region(d, "prboundary"))
    assert outline == [(0.0, 0.0, round(d.sites * rules.template.site_width, 4), rules.template.height)]
    assert [p.name for p in d.ports] == list(CELLS[name].ports)


def test_mux_gates_have_the_template_length_and_minimum_width():
    rules = load_rules()
    d = CELLS["umtess__mux2tg_1"].draw(rules)
    for x0, y0, x1, y1 in boxes_um(gates(d)):
        assert x1 - x0 == pytest.approx(rules.template.gate_length)
        assert y1 - y0 == pytest.approx(rules["difftap.2"])


def test_off_grid_shape_is_refused():
    d = Drawing(load_rules(), "grid", 1)
    with pytest.raises(DrawError, match="off the 0.005 um grid"):
        d.rect("li1", 0.0, 0.0, 0.172, 0.17)


@pytest.mark.parametrize("name", list(CELLS))
def test_pin_purpose_covers_every_metal_of_every_port(name):
    d = CELLS[name].draw(load_rules())
    ported = {p.name for p in d.ports}
    for metal in ("li1", "met1"):
        number, datatype = d.rules.layer(metal, "pin")
        index = d.layout.find_layer(number, datatype)
        pins = db.Region(d.cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        drawn = db.Region()
        for s in d.shapes:
            if s.layer == metal and s.purpose == "drawing" and s.net in ported:
                drawn.insert(db.Box(*(round(v / 0.001) for v in (s.x0, s.y0, s.x1, s.y1))))
        assert (pins ^ drawn.merged()).is_empty(), metal


def test_mux_a0_jumper_on_met1_pin_purpose():
    d = CELLS["umtess__mux2tg_1"].draw(load_rules())
    number, datatype = d.rules.layer("met1", "pin")
    pins = db.Region(d.cell.begin_shapes_rec(d.layout.find_layer(number, datatype)))
    jumper = [s for s in d.shapes if s.net == "A0" and s.layer == "met1"]
    assert jumper
    for s in jumper:
        box = db.Region(db.Box(*(round(v / 0.001) for v in (s.x0, s.y0, s.x1, s.y1))))
        assert (box - pins).is_empty()


def test_mux_jumper_fits_up_to_the_spacing_it_keeps_from_the_edge(tmp_path):
    # The rising leg sits m1.2 right of S's landing and m1.2/2 inside the right edge.
    assert CELLS["umtess__mux2tg_1"].draw(changed_table(tmp_path, "m1.2", 0.04))
    with pytest.raises(DrawError, match="right edge"):
        CELLS["umtess__mux2tg_1"].draw(changed_table(tmp_path, "m1.2", 0.045))


# CONFIGURATION CELL

def test_cfgsram_gates_have_the_schematic_widths():
    d = CELLS["umtess__cfgsram_1"].draw(load_rules())
    found = boxes_um(gates(d))
    assert all(round(x1 - x0, 4) == 0.15 for x0, y0, x1, y1 in found)
    widths = sorted(round(y1 - y0, 4) for x0, y0, x1, y1 in found)
    assert widths == [0.42, 0.42, 0.55, 0.55, 0.65, 0.65]


def test_cfgsram_draws_the_widest_devices_of_its_sizing_study_in_six_sites():
    from umtess.cells import cfgsram
    d = cfgsram.draw(load_rules(), access_width=0.65, pull_down_width=0.65, pull_up_width=0.565)
    assert d.sites == cfgsram.SITES


def test_cfgsram_refuses_a_pmos_whose_endcap_reaches_the_row_above():
    from umtess.cells import cfgsram
    with pytest.raises(DrawError, match="PMOS endcap"):
        cfgsram.draw(load_rules(), pull_up_width=0.57)


def test_cfgsram_refuses_access_devices_wider_than_the_pull_downs():
    from umtess.cells import cfgsram
    with pytest.raises(DrawError, match="steps up from the access devices"):
        cfgsram.draw(load_rules(), access_width=0.5, pull_down_width=0.42)


def test_cfgsram_refuses_an_nmos_past_the_implant_band():
    from umtess.cells import cfgsram
    with pytest.raises(DrawError, match="NMOS too wide"):
        cfgsram.draw(load_rules(), pull_down_width=0.655)


def test_cfgsram_needs_its_sixth_site(monkeypatch):
    from umtess.cells import cfgsram
    monkeypatch.setattr(cfgsram, "SITES", 5)
    with pytest.raises(DrawError, match="needs 2.660 um, more than 5 sites"):
        cfgsram.draw(load_rules())


def test_cfgsram_pads_reach_the_psdm_band_at_licon_9(tmp_path):
    CELLS["umtess__cfgsram_1"].draw(changed_table(tmp_path, "licon.9", 0.08))
    with pytest.raises(DrawError, match="licon.9"):
        CELLS["umtess__cfgsram_1"].draw(changed_table(tmp_path, "licon.9", 0.085))
