"""umtess__cfglatch_1: static configuration latch, transparent while GATE is high."""

from umtess.draw import DrawError, Drawing

NAME = "umtess__cfglatch_1"
SITES = 9
PORTS = ("D", "GATE", "Q", "Q_N", "VGND", "VNB", "VPB", "VPWR")
INPUTS = ("D", "GATE")
OUTPUTS = {"Q": "IQ", "Q_N": "IQN"}
LATCH = {"enable": "GATE", "data_in": "D"}
STORE = "STORE"         # the storage node, labelled so that benches can probe it
GATE_N = "GATE_N"

# Both rows run Q_N [fwd] V [fb] Q [fb gate] STORE [input gate] D | GATE_N [inv] V,
# so every contact has the same net in both rows. The two transmission gates take
# complementary selects in one column each, so their poly is split in the middle band:
# the input gate's NMOS (GATE) reaches the inverter's gate by a loop under the NMOS row,
# the two GATE_N halves are joined by a poly step across the band, and the feedback
# gate's PMOS (GATE) drops to a pad left of it. GATE runs from that pad to the
# inverter's pad on met1, and Q joins its two contacts on met1, because STORE crosses
# under both on its way to the forward inverter.


def draw(rules, layout=None):
    r = rules
    t = rules.template
    d = Drawing(rules, NAME, SITES, layout)
    d.outline()
    d.rails()
    d.wells()

    contact = r["licon.3"]
    half = contact / 2
    li_width, li_space, li_over = r["li.1"], r["li.3"], r["li.5"]
    length = t.gate_length
    endcap = r["poly.8"]
    poly_space = r["poly.2"]
    width = r["difftap.2"]
    step = half + r["licon.11"] + length / 2          # contact centre to gate centre
    pad_wide = half + r["licon.8"]                    # poly pad, half its width
    pad_tall = half + r["licon.8a"]                   # poly pad, half its height
    wide_li = half + li_over                          # li1 on a contact, the long half
    diff_end = half + r["licon.5c"]
    landing_long = half + r["m1.5"]
    landing_short = half + r["m1.4"]
    wire = r["m1.1"] / 2

    # HEIGHTS
    loop_y0 = poly_space / 2
    loop_y1 = loop_y0 + r["poly.1a"]
    n_y0 = loop_y1 + r["poly.4"]
    n_top = n_y0 + width
    n_contact = n_y0 + r["licon.5a"] + half
    if n_contact - wide_li < t.rail_li1_width / 2 + li_space - 1e-9:
        raise DrawError(f"{NAME}: NMOS contacts closer than li.3 to the VGND rail")
    pad_high = t.psdm_bottom - r["licon.9"] - half
    store_y1 = pad_high - half - li_space
    store_y0 = store_y1 - li_width
    if store_y0 < n_contact + wide_li + li_space - 1e-9:
        raise DrawError(f"{NAME}: the STORE run comes closer than li.3 to the NMOS contacts")
    fwd_pad = n_top + r["licon.14"] + half
    step_y0 = n_top + endcap + poly_space
    step_y1 = step_y0 + r["poly.1a"]
    gn_pad = (step_y0 + step_y1) / 2
    qn_y0 = fwd_pad + wide_li + li_space
    qn_y1 = qn_y0 + li_width
    drop_y0 = step_y1 + poly_space
    drop_y1 = drop_y0 + r["poly.1a"]
    p_contact = qn_y1 + li_space + wide_li
    p_y0 = r.snap(max(t.psdm_bottom + r["psd.5a"], drop_y1 + r["poly.4"],
                      p_contact + half + r["licon.5a"] - width))
    p_top = p_y0 + width
    p_contact = max(p_contact, p_y0 + r["licon.5a"] + half)
    if p_contact + wide_li > d.height - t.rail_li1_width / 2 - li_space + 1e-9:
        raise DrawError(f"{NAME}: PMOS contacts closer than li.3 to the VPWR rail")
    if p_top + endcap > d.height - poly_space / 2 + 1e-9:
        raise DrawError(f"{NAME}: PMOS endcap closer than poly.2 to the row above")
    if gn_pad < fwd_pad - 1e-9 or gn_pad > pad_high + 1e-9:
        raise DrawError(f"{NAME}: the GATE_N pad does not fit between the diffusions")
    if n_top + r["difftap.9"] > t.nwell_bottom + 1e-9:
        raise DrawError(f"{NAME}: NMOS closer than difftap.9 to the n-well")

    # COLUMNS
    # x is first counted from the forward inverter's gate and shifted at the end.
    x_qn = -(2 * half + li_space)
    x_fwd = 0.0
    x_vdd = step
    x_fb = 2 * step
    x_q = x_fb + step
    fb_pad = 2 * pad_wide + poly_space
    gate_pad = x_q + wire + r["m1.2"] + landing_long
    x_fbgate = gate_pad + pad_wide + poly_space + length / 2
    x_store = x_fbgate + step
    x_ingate = x_store + step
    x_d = x_ingate + step
    main_right = x_d + diff_end
    inv_left = main_right + r["difftap.3"]
    x_gn = inv_left + diff_end
    x_inv = x_gn + step
    x_vdd2 = x_inv + step
    gn_pad_x = x_d + 2 * half + li_space
    if gn_pad_x + pad_wide > x_inv - length / 2 - poly_space + 1e-9:
        raise DrawError(f"{NAME}: the GATE_N pad comes closer than poly.2 to the inverter gate")
    inv_pad = x_gn + half + li_space + half
    right = max(x_vdd2 + diff_end + r["difftap.3"] / 2,
                inv_pad + landing_long + r["m1.2"] / 2)
    left = x_qn - diff_end - r["difftap.3"] / 2
    spare = d.width - (right - left)
    if spare < -1e-9:
        raise DrawError(f"{NAME}: needs {right - left:.3f} um, more than {SITES} sites")
    shift = r.snap(spare / 2 - left)

    def x(value):
        return round(value + shift, 6)

    # DIFFUSION
    for y0 in (n_y0, p_y0):
        d.rect("diff", x(x_qn - diff_end), y0, x(main_right), y0 + width)
        d.rect("diff", x(inv_left), y0, x(x_vdd2 + diff_end), y0 + width)

    # GATES
    low, high = n_y0 - endcap, p_top + endcap
    for column, net in ((x_fwd, STORE), (x_fb, "Q_N")):
        d.rect("poly", x(column - length / 2), low, x(column + length / 2), high, net)
    d.rect("poly", x(x_inv - length / 2), loop_y0, x(x_inv + length / 2), high, "GATE")
    d.rect("poly", x(x_ingate - length / 2), loop_y0, x(x_ingate + length / 2),
           n_top + endcap, "GATE")
    d.rect("poly", x(x_ingate - length / 2), loop_y0, x(x_inv + length / 2), loop_y1, "GATE")
    d.rect("poly", x(x_fbgate - length / 2), low, x(x_fbgate + length / 2), step_y1, GATE_N)
    d.rect("poly", x(x_fbgate - length / 2), step_y0, x(gn_pad_x + pad_wide), step_y1, GATE_N)
    d.rect("poly", x(x_ingate - length / 2), step_y0, x(x_ingate + length / 2), high, GATE_N)
    d.rect("poly", x(x_fbgate - length / 2), drop_y0, x(x_fbgate + length / 2), high, "GATE")
    d.rect("poly", x(gate_pad - pad_wide), pad_high, x(gate_pad + pad_wide), drop_y1, "GATE")
    d.rect("poly", x(gate_pad - pad_wide), drop_y0, x(x_fbgate + length / 2), drop_y1, "GATE")

    # POLY PADS
    # The pads at the psdm limit take their li1 sideways, clear of the STORE run below.
    def flat_pad(column, y, net):
        d.square("licon", column, y, contact, net)
        d.rect("poly", column - pad_wide, y - pad_tall, column + pad_wide, y + pad_tall, net)
        d.rect("li1", column - wide_li, y - half, column + wide_li, y + half, net)

    d.poly_contact(x(x_fwd), fwd_pad, STORE)
    flat_pad(x(fb_pad), pad_high, "Q_N")
    flat_pad(x(gate_pad), pad_high, "GATE")
    d.poly_contact(x(gn_pad_x), gn_pad, GATE_N)
    d.poly_contact(x(inv_pad), pad_high, "GATE")
    d.rect("poly", x(x_inv - length / 2), pad_high - pad_tall, x(inv_pad), pad_high + pad_tall,
           "GATE")
    npc_y0 = fwd_pad - half - r["licon.15"]
    npc_y1 = pad_high + half + r["licon.15"]
    if npc_y0 - n_top < r["npc.4"] - 1e-9 or p_y0 - npc_y1 < r["npc.4"] - 1e-9:
        raise DrawError(f"{NAME}: npc band closer than npc.4 to a gate")
    d.rect("npc", 0, npc_y0, d.width, npc_y1)

    # DIFFUSION CONTACTS
    rows = ((n_contact, "n"), (p_contact, "p"))
    straps = {x_qn: "Q_N", x_store: STORE, x_d: "D", x_gn: GATE_N}
    for column, net in straps.items():
        for y, _ in rows:
            d.diff_contact(x(column), y, net)
        d.rect("li1", x(column - half), n_contact - wide_li, x(column + half),
               p_contact + wide_li, net)
    for y, _ in rows:
        d.diff_contact(x(x_q), y, "Q")
    d.rect("li1", x(x_q - half), t.rail_li1_width / 2 + li_space, x(x_q + half),
           n_contact + wide_li, "Q")
    d.rect("li1", x(x_q - half), p_contact - wide_li, x(x_q + half),
           d.height - t.rail_li1_width / 2 - li_space, "Q")
    for column in (x_vdd, x_vdd2):
        d.diff_contact(x(column), n_contact, "VGND")
        d.rect("li1", x(column - half), 0, x(column + half), n_contact, "VGND")
        d.diff_contact(x(column), p_contact, "VPWR")
        d.rect("li1", x(column - half), p_contact, x(column + half), d.height, "VPWR")

    # LI1 ROUTES
    d.rect("li1", x(x_fwd - half), store_y0, x(x_store + half), store_y1, STORE)
    d.rect("li1", x(fb_pad - wide_li), pad_high - half, x(fb_pad + wide_li), qn_y0, "Q_N")
    d.rect("li1", x(x_qn - half), qn_y0, x(fb_pad + wide_li), qn_y1, "Q_N")
    d.rect("li1", x(gate_pad - wide_li), pad_high - half, x(gate_pad + wide_li),
           qn_y1, "GATE")
    d.rect("li1", x(gn_pad_x), gn_pad - wide_li, x(x_gn), gn_pad + wide_li, GATE_N)
    d.rect("li1", x(inv_pad - half), pad_high - half - li_over, x(inv_pad + half),
           qn_y1, "GATE")

    # MET1
    q_low = d.mcon(x(x_q), n_contact, "Q", along="y")
    q_high = d.mcon(x(x_q), p_contact, "Q", along="y")
    d.rect("met1", x(x_q - wire), q_low.y0, x(x_q + wire), q_high.y1, "Q")
    if q_low.y0 < t.rail_met1_width / 2 + r["m1.2"] - 1e-9 or \
            q_high.y1 > d.height - t.rail_met1_width / 2 - r["m1.2"] + 1e-9:
        raise DrawError(f"{NAME}: the Q landings come closer than m1.2 to a rail")
    first = d.mcon(x(gate_pad), pad_high, "GATE")
    last = d.mcon(x(inv_pad), pad_high, "GATE")
    d.rect("met1", first.x0, first.y0, last.x1, last.y1, "GATE")
    if first.x0 - (x(x_q) + wire) < r["m1.2"] - 1e-9:
        raise DrawError(f"{NAME}: GATE's met1 comes closer than m1.2 to Q's")

    # PORTS
    d.text("li1", "label", STORE, x(x_store), (store_y0 + store_y1) / 2)
    d.port("D", "input", "signal", "li1", x(x_d), (n_contact + p_contact) / 2)
    d.port("GATE", "input", "signal", "li1", x(inv_pad), pad_high)
    d.port("Q", "output", "signal", "li1", x(x_q), n_contact)
    d.port("Q_N", "output", "signal", "li1", x(x_qn), (n_contact + p_contact) / 2)
    d.body_ports()
    return d.finish(PORTS)
