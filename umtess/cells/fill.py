"""umtess__fill_1 and umtess__fill_2: rails, well and implants."""

from umtess.draw import Drawing

PORTS = ("VGND", "VNB", "VPB", "VPWR")


def drawer(sites):
    name = f"umtess__fill_{sites}"

    def draw(rules, layout=None):
        d = Drawing(rules, name, sites, layout)
        d.outline()
        d.rails()
        d.wells()
        d.body_ports()
        return d.finish(PORTS)

    draw.NAME = name
    return draw
