"""umtess__mux4pass_1: two-level NMOS pass tree with a level restorer and an output inverter."""

import math

from umtess.draw import DrawError, Drawing

NAME = "umtess__mux4pass_1"
SITES = 15
PORTS = ("A0", "A1", "A2", "A3", "S0", "S0_N", "S1", "S1_N", "X", "VGND", "VNB", "VPB", "VPWR")
INPUTS = ("A0", "A1", "A2", "A3", "S0", "S0_N", "S1", "S1_N")
OUTPUTS = {"X": "(A0&S0_N&S1_N) | (A1&S0&S1_N) | (A2&S0_N&S1) | (A3&S0&S1)"}
LEGAL = "(S0 ^ S0_N) & (S1 ^ S1_N)"
SETTLE_NS = 12.0    # a passed 1 takes up to about 6 ns to reach X at ss_n40C_1v60
INNER = "INNER"         # the inner node, labelled so that benches can probe it
INNER_N = "INNER_N"

RESTORER_WIDTH = 0.63   # each of the two restorer NMOS fingers
RESTORER_LENGTH = 0.35  # restorer PMOS
KEEPER_LENGTH = 0.5

# The NMOS row runs A0 [S0_N] MID0 [S0] A1 | MID0 [S1_N] INNER [S1] MID1 |
# A3 [S0] MID1 [S0_N] A2 | X [N7] VGND [N6A] INNER_N [N6B] VGND. The pass tree has
# no PMOS, so psdm is cut above it and its select pads sit on the met1 track at
# 1.53 um. MID0 and MID1 cross under the A1 and A3 contacts, S0 joins on li1 above
# the pads and S0_N on poly above that. INNER leaves the tree on li1 and crosses the
# S0 and S0_N columns to the restorer. The PMOS row
# INNER [keeper] VPWR [P2A] X [P2B] VPWR [P0] INNER_N joins the INNER_N gates on
# poly over its top, INNER_N reaches them by a pad beside the N7 column, and X joins
# its two contacts on met1 because INNER and INNER_N both cross its column on li1.


def draw(rules, layout=None):
    r = rules
    t = rules.template
    d = Drawing(rules, NAME, SITES, layout)
    d.outline()
    d.rails()
    d.nwell("VPB")

    contact = r["licon.3"]
    half = contact / 2
    li_width, li_space, li_over = r["li.1"], r["li.3"], r["li.5"]
    length = t.gate_length
    endcap = r["poly.8"]
    poly_space = r["poly.2"]
    narrow = r["difftap.2"]
    gap = half + r["licon.11"]                        # contact centre to gate edge
    step = gap + length / 2
    diff_end = half + r["licon.5c"]
    pad_wide = half + r["licon.8"]
    pad_tall = half + r["licon.8a"]
    wide_li = half + li_over
    rail_li = t.rail_li1_width / 2
    pitch, offset = t.track_pitch, t.track_offset

    def track_under(y):
        return round(offset + math.floor((y - offset) / pitch + 1e-6) * pitch, 6)

    # HEIGHTS
    n_y0 = poly_space / 2 + endcap
    n_top = t.nsdm_top - r["psd.5a"]
    pass_width = round(n_top - n_y0, 6)
    if pass_width < narrow:
        raise DrawError(f"{NAME}: the NMOS row holds {pass_width} um, below difftap.2")
    if n_top + r["difftap.9"] > t.nwell_bottom + 1e-9:
        raise DrawError(f"{NAME}: NMOS closer than difftap.9 to the n-well")
    run_y0 = rail_li + li_space
    run_y1 = run_y0 + li_width
    high = n_top - r["licon.5a"] - half
    low = run_y0 + li_over + half
    if high - low < contact + r["licon.2"] - 1e-9:
        raise DrawError(f"{NAME}: two contacts do not fit in one pass column")
    contact_top = high + wide_li
    pin_top = max(contact_top, track_under(contact_top) + half)
    if high - wide_li < run_y1 + li_space - 1e-9:
        raise DrawError(f"{NAME}: A1 and A3 contacts closer than li.3 to the MID runs")
    inner_y0 = pin_top + li_space
    inner_y1 = inner_y0 + li_width
    pad_y = inner_y1 + li_space + half
    s0_y0 = pad_y + half + li_space
    s0_y1 = s0_y0 + li_width
    if s0_y1 > d.height - rail_li - li_space + 1e-9:
        raise DrawError(f"{NAME}: the S0 run comes closer than li.3 to the VPWR rail")
    bar_y0 = pad_y + pad_tall + poly_space
    bar_y1 = bar_y0 + r["poly.1a"]
    if abs(pad_y - track_under(pad_y)) > 1e-6:
        raise DrawError(f"{NAME}: the select pads are off the met1 tracks")

    # restorer
    wide_top = n_y0 + RESTORER_WIDTH
    narrow_top = n_y0 + narrow
    p_y0 = r.snap(max(t.psdm_bottom + r["psd.5a"], t.nwell_bottom + r["difftap.8"]))
    p_top = p_y0 + narrow
    p_contact = p_y0 + narrow / 2
    top_y0 = p_top + r["poly.4"]
    top_y1 = top_y0 + r["poly.1a"]
    if top_y1 > d.height - poly_space / 2 + 1e-9:
        raise DrawError(f"{NAME}: the INNER_N poly over the PMOS row comes closer than poly.2 "
                        "to the row above")
    inner_pad_y = t.psdm_bottom - r["licon.9"] - half
    if inner_pad_y - half < wide_top + r["licon.14"] - 1e-9:
        raise DrawError(f"{NAME}: the INNER pad comes closer than licon.14 to the NMOS")
    upper_y1 = inner_pad_y + wide_li
    upper_y0 = upper_y1 - li_width
    if upper_y1 + li_space > p_contact - wide_li + 1e-9:
        raise DrawError(f"{NAME}: the INNER run comes closer than li.3 to the PMOS contacts")
    n_pad_y = narrow_top + r["licon.14"] + half
    if n_pad_y + half + li_space > upper_y0 + 1e-9:
        raise DrawError(f"{NAME}: the INNER_N pad comes closer than li.3 to the INNER run")
    n_run_y1 = inner_pad_y - wide_li - li_space
    n_run_y0 = n_run_y1 - li_width
    x_contact_y = n_y0 + narrow / 2
    if x_contact_y - wide_li < rail_li + li_space - 1e-9:
        raise DrawError(f"{NAME}: the X contact comes closer than li.3 to the VGND rail")

    # PASS COLUMNS
    x = r["difftap.3"] / 2 + diff_end
    diffusions = []
    for _ in range(3):
        contacts = [round(x + 2 * step * k, 6) for k in range(3)]
        gates = [round(x + step + 2 * step * k, 6) for k in range(2)]
        diffusions.append((contacts, gates))
        x = contacts[-1] + diff_end + r["difftap.3"] + diff_end
    (a0, mid0_left, a1), (s0_n_left, s0_left) = diffusions[0]
    (mid0_right, x_inner, mid1_left), (s1_n, s1) = diffusions[1]
    (a3, mid1_right, a2), (s0_right, s0_n_right) = diffusions[2]
    pass_end = a2 + diff_end

    # RESTORER COLUMNS
    p_left = s0_n_right + length / 2 + r["poly.4"]
    x_keep_d = p_left + diff_end
    keeper = (x_keep_d + gap, x_keep_d + gap + KEEPER_LENGTH)
    x_vdd1 = keeper[1] + gap
    p2a = (x_vdd1 + gap, x_vdd1 + gap + length)
    x_x = p2a[1] + gap
    p2b = (x_x + gap, x_x + gap + length)
    x_vdd2 = p2b[1] + gap
    p0 = (x_vdd2 + gap, x_vdd2 + gap + RESTORER_LENGTH)
    x_pn = p0[1] + gap
    p_right = x_pn + diff_end

    n_left = x_x - diff_end
    if n_left < pass_end + r["difftap.3"] - 1e-9:
        raise DrawError(f"{NAME}: the restorer NMOS comes closer than difftap.3 to the pass tree")
    n7 = p2b
    widen = n7[1] + r["poly.4"]
    n6a = (widen + r["poly.7"], widen + r["poly.7"] + length)
    x_gnd1 = n7[1] + gap
    x_nn = n6a[1] + gap
    n6b = (x_nn + gap, x_nn + gap + length)
    x_gnd2 = n6b[1] + gap
    n_right = x_gnd2 + diff_end
    if n_right + r["difftap.3"] / 2 > d.width + 1e-9 or p_right + r["difftap.3"] / 2 > d.width + 1e-9:
        raise DrawError(f"{NAME}: needs more than {SITES} sites")
    if x_gnd1 + half + r["licon.11"] > n6a[0] + 1e-9:
        raise DrawError(f"{NAME}: the VGND contact comes closer than licon.11 to the restorer gate")

    # IMPLANTS
    # psdm stays along the VPWR edge and over the PMOS; above the pass tree it is cut
    # so that the select pads keep licon.9.
    p_implant = p_left - r["psd.5a"]
    d.rect("nsdm", 0, -t.implant_overhang, d.width, t.nsdm_top)
    d.rect("psdm", 0, d.height - t.tap_band, d.width, d.height + t.implant_overhang)
    d.rect("psdm", p_implant, t.psdm_bottom, d.width, d.height + t.implant_overhang)

    # DIFFUSION
    for contacts, _ in diffusions:
        d.rect("diff", contacts[0] - diff_end, n_y0, contacts[-1] + diff_end, n_top)
    d.rect("diff", n_left, n_y0, widen, narrow_top)
    d.rect("diff", widen, n_y0, n_right, wide_top)
    d.rect("diff", p_left, p_y0, p_right, p_top)

    # PASS GATES
    pass_low = n_y0 - endcap
    for column, net in ((s0_n_left, "S0_N"), (s0_n_right, "S0_N")):
        d.rect("poly", column - length / 2, pass_low, column + length / 2, bar_y1, net)
    d.rect("poly", s0_n_left - length / 2, bar_y0, s0_n_right + length / 2, bar_y1, "S0_N")

    s0_n_pad = min(s0_n_left, s0_left - 2 * pad_wide - poly_space)
    s1_n_pad = x_inner - wide_li - li_space / 2
    s1_pad = x_inner + wide_li + li_space / 2
    for column, pad, net in ((s0_left, s0_left, "S0"), (s1_n, s1_n_pad, "S1_N"),
                             (s1, s1_pad, "S1"), (s0_right, s0_right, "S0")):
        d.rect("poly", column - length / 2, pass_low, column + length / 2, pad_y, net)
        if abs(pad - column) > pad_wide + length / 2 - 1e-9:
            raise DrawError(f"{NAME}: the {net} pad misses its gate column")
    pads = ((s0_n_pad, "S0_N", "y"), (s0_left, "S0", "x"), (s1_n_pad, "S1_N", "x"),
            (s1_pad, "S1", "x"), (s0_right, "S0", "x"))
    for pad, net, along in pads:
        d.square("licon", pad, pad_y, contact, net)
        d.rect("poly", pad - pad_wide, pad_y - pad_tall, pad + pad_wide, pad_y + pad_tall, net)
        if along == "y":
            d.rect("li1", pad - half, pad_y - wide_li, pad + half, pad_y + wide_li, net)
        else:
            d.rect("li1", pad - wide_li, pad_y - half, pad + wide_li, pad_y + half, net)
    if s0_left - pad_wide - (s0_n_pad + pad_wide) < poly_space - 1e-9:
        raise DrawError(f"{NAME}: the S0 and S0_N pads come closer than poly.2")
    if s1_pad - s1_n_pad < 2 * wide_li + li_space - 1e-9:
        raise DrawError(f"{NAME}: the S1 and S1_N pads come closer than li.3")

    # S0 joins its two pads on li1 over the S1 pads
    for pad in (s0_left, s0_right):
        d.rect("li1", pad - half, pad_y - half, pad + half, s0_y1, "S0")
    d.rect("li1", s0_left - half, s0_y0, s0_right + half, s0_y1, "S0")

    # PASS CONTACTS
    def pass_contact(column, net, bottom, top, licons):
        for y in licons:
            d.square("licon", column, y, contact, net)
        d.rect("li1", column - half, bottom, column + half, top, net)

    both = (low, high)
    pass_contact(a0, "A0", run_y0, pin_top, both)
    pass_contact(a2, "A2", run_y0, pin_top, both)
    pass_contact(a1, "A1", high - wide_li, pin_top, (high,))
    pass_contact(a3, "A3", high - wide_li, pin_top, (high,))
    for column, net in ((mid0_left, "MID0"), (mid0_right, "MID0"),
                        (mid1_left, "MID1"), (mid1_right, "MID1")):
        pass_contact(column, net, run_y0, contact_top, both)
    d.rect("li1", mid0_left - half, run_y0, mid0_right + half, run_y1, "MID0")
    d.rect("li1", mid1_left - half, run_y0, mid1_right + half, run_y1, "MID1")
    pass_contact(x_inner, INNER, run_y0, inner_y1, both)

    # INNER: across the S0 and S0_N columns on li1, then up to the restorer's run
    rise = s0_right + wide_li + li_space
    inner_pad = (n6a[0] + n6a[1]) / 2
    d.rect("li1", x_inner - half, inner_y0, rise + li_width, inner_y1, INNER)
    d.rect("li1", rise, inner_y0, rise + li_width, upper_y1, INNER)
    d.rect("li1", rise, upper_y0, inner_pad + half, upper_y1, INNER)

    # PMOS
    p_low, p_high = p_y0 - endcap, p_top + endcap
    for (x0, x1), net in ((keeper, INNER_N), (p2a, INNER_N), (p2b, INNER_N)):
        d.rect("poly", x0, p_low, x1, top_y1, net)
    d.rect("poly", keeper[0], top_y0, p2b[1], top_y1, INNER_N)
    d.rect("poly", p0[0], p_low, p0[1], p_high, INNER)
    if p0[0] - p2b[1] < poly_space - 1e-9 or p_left - (s0_n_right + length / 2) < r["poly.4"] - 1e-9:
        raise DrawError(f"{NAME}: PMOS gate poly closer than poly.2 or poly.4")

    p_li_low = p_contact - wide_li
    d.diff_contact(x_keep_d, p_contact, INNER)
    d.rect("li1", x_keep_d - half, upper_y0, x_keep_d + half, p_contact + wide_li, INNER)
    for column in (x_vdd1, x_vdd2):
        d.diff_contact(column, p_contact, "VPWR")
        d.rect("li1", column - half, p_li_low, column + half, d.height, "VPWR")
    d.diff_contact(x_x, p_contact, "X")
    d.diff_contact(x_pn, p_contact, INNER_N)

    # RESTORER NMOS
    d.rect("poly", n7[0], pass_low, n7[1], p_y0, INNER_N)
    for x0, x1 in (n6a, n6b):
        d.rect("poly", x0, pass_low, x1, wide_top + endcap, INNER)
    ground_y = n_y0 + r["licon.5a"] + half
    for column in (x_gnd1, x_gnd2):
        d.square("licon", column, ground_y, contact, "VGND")
        d.rect("li1", column - half, 0, column + half, ground_y + wide_li, "VGND")
    nn_contact = wide_top - r["licon.5a"] - half
    d.diff_contact(x_nn, nn_contact, INNER_N)
    d.diff_contact(x_x, x_contact_y, "X")

    # INNER gates: N6A up to P0 through its pad, N6B by a bar under the INNER_N strap
    pad_left = inner_pad - pad_wide
    if pad_left - p2b[1] < poly_space - 1e-9:
        raise DrawError(f"{NAME}: the INNER pad comes closer than poly.2 to the N7 column")
    bar_bottom = wide_top + r["poly.4"]
    pad_bottom = inner_pad_y - pad_tall
    d.rect("poly", n6a[0], wide_top, n6a[1], p_y0, INNER)
    d.rect("poly", n6a[0], bar_bottom, n6b[1], pad_bottom, INNER)
    d.rect("poly", pad_left, pad_bottom, inner_pad + pad_wide, p_low, INNER)
    d.square("licon", inner_pad, inner_pad_y, contact, INNER)
    d.rect("li1", inner_pad - half, inner_pad_y - wide_li, inner_pad + half, upper_y1, INNER)

    # INNER_N: pad left of the N7 column, a run above the NMOS contacts, a strap up
    n_pad = widen - r["licon.14"] - half
    if n_pad + pad_wide < n7[0] + 1e-9:
        raise DrawError(f"{NAME}: the INNER_N pad misses the N7 column")
    d.square("licon", n_pad, n_pad_y, contact, INNER_N)
    d.rect("poly", n_pad - pad_wide, n_pad_y - pad_tall, n_pad + pad_wide, n_pad_y + pad_tall,
           INNER_N)
    run_x0 = x_x + half + li_space
    d.rect("li1", n_pad - wide_li, n_pad_y - half, run_x0 + li_width, n_pad_y + half, INNER_N)
    strap = x_pn
    d.rect("li1", run_x0, n_run_y0, strap + half, n_run_y1, INNER_N)
    d.rect("li1", strap - half, n_run_y0, strap + half, p_contact + wide_li, INNER_N)
    d.rect("li1", x_nn - half, nn_contact - wide_li, x_nn + half, n_run_y1, INNER_N)

    # X on met1
    low_x = d.mcon(x_x, x_contact_y, "X")
    high_x = d.mcon(x_x, track_under(p_contact + wide_li), "X")
    wire = r["m1.1"] / 2
    d.rect("met1", x_x - wire, low_x.y0, x_x + wire, high_x.y1, "X")
    if low_x.y0 < t.rail_met1_width / 2 + r["m1.2"] - 1e-9:
        raise DrawError(f"{NAME}: the X landing comes closer than m1.2 to VGND")

    # NPC
    npc_y0 = inner_pad_y - half - r["licon.15"]
    npc_y1 = inner_pad_y + half + r["licon.15"]
    d.rect("npc", 0, npc_y0, d.width, npc_y1)
    d.rect("npc", 0, npc_y0, s0_right + half + r["licon.15"], pad_y + half + r["licon.15"])
    d.rect("npc", n_pad - half - r["licon.15"], n_pad_y - half - r["licon.15"],
           n_pad + half + r["licon.15"], npc_y0 + r["npc.1"])
    if p_y0 - npc_y1 < r["npc.4"] - 1e-9 or n_pad_y - half - r["licon.15"] - narrow_top < r["npc.4"] - 1e-9:
        raise DrawError(f"{NAME}: npc closer than npc.4 to a gate")

    # PORTS
    d.text("li1", "label", INNER, x_inner, (inner_y0 + inner_y1) / 2)
    d.port("A0", "input", "signal", "li1", a0, high)
    d.port("A1", "input", "signal", "li1", a1, high)
    d.port("A2", "input", "signal", "li1", a2, high)
    d.port("A3", "input", "signal", "li1", a3, high)
    d.port("S0", "input", "signal", "li1", s0_left, pad_y)
    d.port("S0_N", "input", "signal", "li1", s0_n_pad, pad_y)
    d.port("S1", "input", "signal", "li1", s1_pad, pad_y)
    d.port("S1_N", "input", "signal", "li1", s1_n_pad, pad_y)
    d.port("X", "output", "signal", "li1", x_x, p_contact)
    d.body_ports()
    return d.finish(PORTS)
