"""umtess__cfgsram_1: configuration cell for gate loads, written through D and D_N while GATE is high."""

from umtess.draw import DrawError, Drawing

NAME = "umtess__cfgsram_1"
SITES = 6
PORTS = ("D", "D_N", "GATE", "Q", "Q_N", "VGND", "VNB", "VPB", "VPWR")
INPUTS = ("D", "D_N", "GATE")
OUTPUTS = {"Q": "IQ", "Q_N": "IQN"}
LATCH = {"enable": "GATE", "data_in": "D", "data_in_n": "D_N"}
LEGAL = "D ^ D_N"
MAX_CAPACITANCE = 0.008     # pF on Q and on Q_N: a switch mux select pin (3.2 fF) and its wire

# DEVICE WIDTHS (um), as in the schematic and chosen by benches/cfgsram_sizing.py
ACCESS_WIDTH = 0.42
PULL_DOWN_WIDTH = 0.65
PULL_UP_WIDTH = 0.55

# The NMOS row runs D [GATE] Q [Q_N] VGND [Q] Q_N [GATE] D_N and the PMOS row
# Q [Q_N] VPWR [Q] Q_N on the same two inner gate columns. Q and Q_N join their
# contacts by straight li1 straps, and each reaches the other inverter's gate through
# a pad between the straps: Q_N on a run under the pads, Q on a run over them. The two
# pads need 0.48 um of their own and each must clear a strap, so the middle of the
# row is stretched by 0.38 um and the cell is 6 sites, not 5. GATE joins its two pads
# on met1, because the straps close the band to li1.


def draw(rules, layout=None, access_width=ACCESS_WIDTH, pull_down_width=PULL_DOWN_WIDTH,
         pull_up_width=PULL_UP_WIDTH):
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
    step = half + r["licon.11"] + length / 2          # contact centre to gate centre
    diff_end = half + r["licon.5c"]
    pad_wide = half + r["licon.8"]                    # poly pad, half its width
    pad_tall = half + r["licon.8a"]                   # poly pad, half its height
    long_li = half + li_over                          # li1 on a contact, the long half
    rail_li = t.rail_li1_width / 2
    landing_wide = half + r["m1.5"]
    landing_narrow = half + r["m1.4"]
    if min(access_width, pull_down_width, pull_up_width) < r["difftap.2"]:
        raise DrawError(f"{NAME}: channel width below difftap.2")
    if access_width > pull_down_width + 1e-9:
        raise DrawError(f"{NAME}: the NMOS row steps up from the access devices to the "
                        "pull-downs, not down")
    nmos_width = max(access_width, pull_down_width)
    pmos_width = pull_up_width

    # HEIGHTS
    n_y0 = poly_space / 2 + endcap
    n_top = r.snap(n_y0 + nmos_width)
    n_contact = max(rail_li + li_space + long_li, n_y0 + r["licon.5a"] + half)
    if n_contact + half + r["licon.5a"] > n_y0 + min(access_width, pull_down_width) + 1e-9:
        raise DrawError(f"{NAME}: NMOS contacts do not fit the diffusion")
    if n_top + r["psd.5a"] > t.nsdm_top + 1e-9 or n_top + r["difftap.9"] > t.nwell_bottom + 1e-9:
        raise DrawError(f"{NAME}: NMOS too wide for the template")
    ground_top = n_contact + half                     # VGND li1 spreads sideways, so it stops here
    low_y0 = ground_top + li_space                    # Q_N run under the pads
    low_y1 = low_y0 + li_width
    pad_y = r.snap(max(low_y1 + li_space + long_li,   # the Q pad's li1 rises from the licon
                       n_top + r["licon.14"] + half,
                       n_top + r["npc.4"] + r["licon.15"] + half))
    if pad_y + half + r["licon.9"] > t.psdm_bottom + 1e-9:
        raise DrawError(f"{NAME}: poly contacts closer than licon.9 to the psdm band")
    high_y0 = pad_y + half + li_space                 # Q run over the pads
    high_y1 = high_y0 + li_width
    p_contact = high_y1 + li_space + long_li          # VPWR li1 drops below its contact
    p_y0 = r.snap(max(t.psdm_bottom + r["psd.5a"], t.nwell_bottom + r["difftap.8"],
                      p_contact + half + r["licon.5a"] - pmos_width))
    p_top = r.snap(p_y0 + pmos_width)
    if p_contact - half - r["licon.5a"] < p_y0 - 1e-9:
        raise DrawError(f"{NAME}: PMOS contacts do not fit the diffusion")
    if p_top + endcap > d.height - poly_space / 2 + 1e-9:
        raise DrawError(f"{NAME}: PMOS endcap closer than poly.2 to the row above")
    if p_contact + half > d.height - rail_li - li_space + 1e-9:
        raise DrawError(f"{NAME}: PMOS contacts closer than li.3 to the VPWR rail")
    npc_y0 = pad_y - half - r["licon.15"]
    npc_y1 = pad_y + half + r["licon.15"]
    if p_y0 - npc_y1 < r["npc.4"] - 1e-9 or p_y0 - (pad_y + half) < r["licon.14"] - 1e-9:
        raise DrawError(f"{NAME}: the pads come too close to the PMOS row")

    # COLUMNS
    # x is first counted from the D contact and shifted at the end.
    x_d = 0.0
    x_gate1 = x_d + step
    x_q = x_gate1 + step
    # Where the pull-downs are wider than the access devices, their gates move in far
    # enough for the width step to keep poly.7 from them and poly.4 from the access poly.
    inner = step
    if pull_down_width > access_width + 1e-9:
        inner = max(step, length + r["poly.4"] + r["poly.7"] - step)
    x_qn_gate = x_q + inner                           # pull-down of Q, pull-up of Q
    x_qn_pad = x_q + half + li_space + long_li        # its pad's li1 spreads sideways
    x_q_pad = x_qn_pad + max(2 * pad_wide + poly_space, long_li + li_space + half)
    x_qn = x_q_pad + half + li_space + half
    x_q_gate = x_qn - inner
    if x_q_gate - x_qn_gate < 2 * step - 1e-9:
        raise DrawError(f"{NAME}: no room for the VGND contact between the inner gates")
    x_gate2 = x_qn + step
    x_dn = x_gate2 + step
    grounds = (x_qn_gate + step, x_q_gate - step)
    if grounds[1] - grounds[0] < contact + r["licon.2"] - 1e-9:
        grounds = ((grounds[0] + grounds[1]) / 2,)
    x_gate1_pad = x_q - half - li_space - half        # left of the Q strap
    x_gate2_pad = x_qn + half + li_space + half       # right of the Q_N strap
    left = x_d - diff_end - r["difftap.3"] / 2
    right = x_dn + diff_end + r["difftap.3"] / 2
    spare = d.width - (right - left)
    if spare < -1e-9:
        raise DrawError(f"{NAME}: needs {right - left:.3f} um, more than {SITES} sites")
    shift = r.snap(spare / 2 - left)

    def x(value):
        return round(value + shift, 6)

    # DIFFUSION
    # The NMOS row steps between the access and the pull-down widths poly.7 before each
    # pull-down gate, so that its full width reaches that far past the gate.
    step_left = x_qn_gate - length / 2 - r["poly.7"]
    step_right = x_q_gate + length / 2 + r["poly.7"]
    if step_left < x_gate1 + length / 2 - 1e-9 or step_right > x_gate2 - length / 2 + 1e-9:
        raise DrawError(f"{NAME}: the NMOS width step falls on an access gate")
    d.rect("diff", x(x_d - diff_end), n_y0, x(x_dn + diff_end), r.snap(n_y0 + access_width))
    d.rect("diff", x(step_left), n_y0, x(step_right), r.snap(n_y0 + pull_down_width))
    d.rect("diff", x(x_q - diff_end), p_y0, x(x_qn + diff_end), p_top)

    # GATES
    low = n_y0 - endcap
    for column, pad, net in ((x_gate1, x_gate1_pad, "GATE"), (x_gate2, x_gate2_pad, "GATE")):
        d.rect("poly", x(column - length / 2), low, x(column + length / 2), pad_y + pad_tall, net)
        d.rect("poly", x(min(column - length / 2, pad - pad_wide)), pad_y - pad_tall,
               x(max(column + length / 2, pad + pad_wide)), pad_y + pad_tall, net)
    high = p_top + endcap
    for column, pad, net in ((x_qn_gate, x_qn_pad, "Q_N"), (x_q_gate, x_q_pad, "Q")):
        d.rect("poly", x(column - length / 2), low, x(column + length / 2), high, net)
        d.rect("poly", x(min(column - length / 2, pad - pad_wide)), pad_y - pad_tall,
               x(max(column + length / 2, pad + pad_wide)), pad_y + pad_tall, net)
    for pad, net in ((x_gate1_pad, "GATE"), (x_qn_pad, "Q_N"), (x_q_pad, "Q"),
                     (x_gate2_pad, "GATE")):
        d.square("licon", x(pad), pad_y, contact, net)
    d.rect("npc", 0, npc_y0, d.width, npc_y1)

    # DIFFUSION CONTACTS
    # D and D_N reach up to the Q_N run's height, so that each has an mcon on a track
    for column, net in ((x_d, "D"), (x_dn, "D_N")):
        d.square("licon", x(column), n_contact, contact, net)
        d.rect("li1", x(column - half), n_contact - long_li, x(column + half), low_y1, net)
    for column in grounds:
        d.square("licon", x(column), n_contact, contact, "VGND")
        d.square("licon", x(column), p_contact, contact, "VPWR")
        d.rect("li1", x(column - half), p_contact - long_li, x(column + half), d.height, "VPWR")
    d.rect("li1", x(grounds[0] - long_li), 0, x(grounds[-1] + long_li), ground_top, "VGND")
    for column, net in ((x_q, "Q"), (x_qn, "Q_N")):
        d.square("licon", x(column), n_contact, contact, net)
        d.square("licon", x(column), p_contact, contact, net)
        d.rect("li1", x(column - half), n_contact - long_li, x(column + half), p_contact + half, net)
        d.rect("li1", x(column - long_li), p_contact - half, x(column + long_li), p_contact + half, net)

    # LI1 ROUTES
    # Q_N: under the pads from its strap to its pad, which spreads sideways
    d.rect("li1", x(x_qn_pad - long_li), low_y0, x(x_qn + half), low_y1, "Q_N")
    d.rect("li1", x(x_qn_pad - long_li), low_y0, x(x_qn_pad + long_li), pad_y + half, "Q_N")
    # Q: over the pads from its strap to its pad, which rises from the licon
    d.rect("li1", x(x_q - half), high_y0, x(x_q_pad + half), high_y1, "Q")
    d.rect("li1", x(x_q_pad - half), pad_y - long_li, x(x_q_pad + half), high_y1, "Q")
    # GATE pads, each with its mcon on the track through the pads
    for pad in (x_gate1_pad, x_gate2_pad):
        d.rect("li1", x(pad - half), pad_y - long_li, x(pad + half), pad_y + long_li, "GATE")

    # MET1
    track = t.track_offset + round((pad_y - t.track_offset) / t.track_pitch) * t.track_pitch
    track = round(track, 6)
    for pad in (x_gate1_pad, x_gate2_pad):
        if abs(track - pad_y) + half > long_li + 1e-9:
            raise DrawError(f"{NAME}: the GATE mcon leaves its pad's li1")
        d.square("mcon", x(pad), track, r["ct.1"], "GATE")
    d.rect("met1", x(x_gate1_pad - landing_wide), track - landing_narrow,
           x(x_gate2_pad + landing_wide), track + landing_narrow, "GATE")

    # PORTS
    d.port("D", "input", "signal", "li1", x(x_d), n_contact)
    d.port("D_N", "input", "signal", "li1", x(x_dn), n_contact)
    d.port("GATE", "input", "signal", "li1", x(x_gate1_pad), pad_y)
    d.port("Q", "output", "signal", "li1", x(x_q), (n_contact + p_contact) / 2)
    d.port("Q_N", "output", "signal", "li1", x(x_qn), (n_contact + p_contact) / 2)
    d.body_ports()
    return d.finish(PORTS)
