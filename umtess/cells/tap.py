"""umtess__tap_1: ties the n-well to VPWR and the substrate to VGND."""

from umtess.draw import Drawing

NAME = "umtess__tap_1"
SITES = 1
PORTS = ("VGND", "VPWR")


def draw(rules, layout=None):
    r = rules
    t = rules.template
    d = Drawing(rules, NAME, SITES, layout)
    d.outline()
    d.rails()

    # WELL AND IMPLANTS
    # The bands at both rails match every other cell, so any neighbour in a
    # mirrored row meets the same implant at the shared edge.
    d.nwell("VPWR")
    band = t.tap_band
    ntap_bottom = t.nsdm_top + r["nsdm.1"]
    d.rect("nsdm", 0, -band, d.width, band)
    d.rect("nsdm", 0, ntap_bottom, d.width, d.height - band)
    d.rect("psdm", 0, d.height - band, d.width, d.height + band)

    x = d.width / 2
    contact = r["licon.3"]
    column = max(contact, r["difftap.1"])
    tap_height = r.snap(max(r.area("nsd.10b") / column, contact + 2 * r["licon.7"]))

    # P TAP TO VGND
    y0 = band + r["psd.5b"]
    y1 = y0 + tap_height
    d.rect("psdm", 0, band, d.width, r.snap(y1 + r["psd.5b"]))
    d.rect("tap", x - column / 2, y0, x + column / 2, y1)
    yc = y0 + r["licon.7"] + contact / 2
    d.square("licon", x, yc, contact, "VGND")
    d.rect("li1", x - contact / 2, 0, x + contact / 2, yc + contact / 2 + r["li.5"], "VGND")

    # N TAP TO VPWR
    y1 = d.height - band - r["psd.5b"]
    y0 = y1 - tap_height
    d.rect("tap", x - column / 2, y0, x + column / 2, y1)
    yc = y1 - r["licon.7"] - contact / 2
    d.square("licon", x, yc, contact, "VPWR")
    d.rect("li1", x - contact / 2, yc - contact / 2 - r["li.5"], x + contact / 2, d.height, "VPWR")
    return d.finish(PORTS)
