"""umtess__famirror_1: 28-transistor mirror full adder with inverters on SUM and COUT."""

import math

from umtess.draw import DrawError, Drawing

NAME = "umtess__famirror_1"
PORTS = ("A", "B", "CIN", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR")
INPUTS = ("A", "B", "CIN")
OUTPUTS = {"SUM": "A^B^CIN", "COUT": "(A&B)|(A&CIN)|(B&CIN)"}
SETTLE_NS = 3.0     # at ss_n40C_1v60 the inner nodes still draw 2.5 uA 1 ns after an unloaded edge
NMOS_WIDTH = 0.42       # runs/famirror_sizing.md, candidate pmos_055
PMOS_WIDTH = 0.55

# Both rows share one column order, so every gate column runs straight from NMOS to
# PMOS. Three diffusions:
#
#   X [B] GND [A] X [CIN] COUT_N [B] . [A] GND [COUT_N] COUT
#   SUM_N [COUT_N] Z [A] GND [B] Z [CIN] GND [CIN] . [B] . [A] SUM_N
#   GND [SUM_N] SUM
#
# One pad row fits between the diffusions at 2.38 um, so every pad sits on its own
# gate and the gates are spread to the pad pitch. A and B run on met1 over their pads
# (A on the pads themselves, B from short li1 stubs above them), and CIN on met1 from
# li1 stubs below its pads. The li1 lane under the pads carries COUT_N from its strap
# to the COUT inverter, whose gate is joined in poly to the COUT_N gate of the sum
# stage, and the Z link. The X links, the PMOS Z link and the NMOS SUM_N link are met1
# obstructions on the contact rows.
#
# Tokens: ("c", node) is a contact column, ("g", net, pad) a gate, where pad is
# None (joined in poly to a neighbour), "pad", "up" or "down" (pad with a stub) or
# "shifted" (pad moved towards the previous column, clear of the strap after it), and
# ("break",) a gap between diffusions.
COLUMNS = (
    ("c", "X"), ("g", "B", "up"), ("c", "GND"), ("g", "A", "pad"), ("c", "X"),
    ("g", "CIN", "down"), ("c", "COUT_N"), ("g", "B", "up"), ("g", "A", "pad"), ("c", "GND"),
    ("g", "COUT_N", "down"), ("c", "COUT"),
    ("break",),
    ("c", "SUM_N"), ("g", "COUT_N", None), ("c", "Z"), ("g", "A", "pad"), ("c", "GND"),
    ("g", "B", "up"), ("c", "Z"), ("g", "CIN", None), ("c", "GND"), ("g", "CIN", "down"),
    ("g", "B", "up"), ("g", "A", "pad"), ("c", "SUM_N"),
    ("break",),
    ("c", "GND"), ("g", "SUM_N", "shifted"), ("c", "SUM"),
)
STRAPS = ("COUT_N", "COUT", "SUM_N", "SUM")     # nodes with one li1 strap NMOS to PMOS
NODES = {"X": ("N_PAR", "P_PAR"), "Z": ("N_SUM", "P_SUM"), "GND": ("VGND", "VPWR")}


def _node(name, row):
    return NODES[name][row] if name in NODES else name


def steps(rules):
    """Contact to gate without a pad, with a pad, and with a pad beside an li1 strap."""
    r = rules
    half = r["licon.3"] / 2
    base = half + r["licon.11"] + rules.template.gate_length / 2
    return base, max(base, half + r["licon.8"] + r["poly.2"] / 2), r["li.1"] + r["li.3"]


def columns(rules):
    """x of every token and the span from the left cell edge to the right one."""
    r = rules
    t = rules.template
    half = r["licon.3"] / 2
    base_step, gate_step, strap_step = steps(rules)
    pad_pitch = 2 * (half + r["licon.8"]) + r["poly.2"]
    diff_end = half + r["licon.5c"]
    gap = 2 * diff_end + r["difftap.3"]

    x = 0.0
    placed = []
    for index, token in enumerate(COLUMNS):
        if index:
            before = COLUMNS[index - 1]
            if token[0] == "break":
                step = 0.0
            elif before[0] == "break":
                step = gap
            elif token[0] == before[0] == "g":
                step = pad_pitch if token[2] and before[2] else t.gate_length + r["poly.2"]
            else:
                contact, gate = (before, token) if before[0] == "c" else (token, before)
                if not gate[2]:
                    step = base_step
                elif contact[1] in STRAPS and gate[2] != "shifted":
                    step = strap_step
                else:
                    step = gate_step
            x = round(x + step, 6)
        placed.append((token, x))
    left = -diff_end - r["difftap.3"] / 2
    right = placed[-1][1] + diff_end + r["difftap.3"] / 2
    return placed, left, right


def sites_needed(rules):
    _, left, right = columns(rules)
    return math.ceil(round((right - left) / rules.template.site_width, 6))


def draw(rules, layout=None):
    r = rules
    t = rules.template
    d = Drawing(rules, NAME, sites_needed(rules), layout)
    d.outline()
    d.rails()
    d.wells()

    half = r["licon.3"] / 2
    li_width, li_space, li_over = r["li.1"], r["li.3"], r["li.5"]
    length = t.gate_length
    endcap = r["poly.8"]
    diff_end = half + r["licon.5c"]
    short_half = half + r["m1.4"]
    wire = r["m1.1"] / 2
    rail_li = t.rail_li1_width / 2
    rail_m1 = t.rail_met1_width / 2

    # HEIGHTS
    n_contact = rail_li + li_space + li_over + half
    n_y0 = r["poly.2"] / 2 + endcap
    n_top = n_y0 + NMOS_WIDTH
    if n_contact - half - r["licon.5a"] < n_y0 - 1e-9:
        raise DrawError(f"{NAME}: NMOS contacts closer than licon.5a to the diffusion edge")
    if n_top + r["difftap.9"] > t.nwell_bottom + 1e-9:
        raise DrawError(f"{NAME}: NMOS closer than difftap.9 to the n-well")
    lane_y0 = n_contact + half + li_over + li_space             # li1 lane under the pads
    lane_y1 = lane_y0 + li_width
    pad_y = t.psdm_bottom - r["licon.9"] - half
    pad_li_y0 = pad_y - half - li_over
    pad_li_y1 = pad_y + half + li_over
    if pad_li_y0 < lane_y1 + li_space - 1e-9:
        raise DrawError(f"{NAME}: pads closer than li.3 to the lane under them")
    if pad_y - half < n_top + r["licon.14"] - 1e-9:
        raise DrawError(f"{NAME}: pad contacts closer than licon.14 to the NMOS")

    # met1 levels: A on the pads, B above them, CIN below, all on tracks
    pitch, offset = t.track_pitch, t.track_offset
    a_y = round(offset + math.ceil((pad_li_y0 + half - offset) / pitch - 1e-6) * pitch, 6)
    b_y = round(a_y + pitch, 6)
    cin_y = round(a_y - pitch, 6)
    if a_y + half > pad_li_y1 + 1e-9:
        raise DrawError(f"{NAME}: no met1 track crosses the pads")
    if b_y - short_half - r["m1.2"] < a_y + wire - 1e-9 or \
            b_y - wire - r["m1.2"] < a_y + short_half - 1e-9:
        raise DrawError(f"{NAME}: B's met1 closer than m1.2 to A's")
    if a_y - wire - r["m1.2"] < cin_y + wire - 1e-9 or cin_y - half < lane_y0 - 1e-9:
        raise DrawError(f"{NAME}: CIN's met1 does not fit under A's")
    stub_top = b_y + half
    p_contact = stub_top + li_space + li_over + half
    p_y0 = r.snap(max(t.psdm_bottom + r["psd.5a"], t.nwell_bottom + r["difftap.8"]))
    p_top = p_y0 + PMOS_WIDTH
    if p_contact + half + r["licon.5a"] > p_top + 1e-9:
        raise DrawError(f"{NAME}: PMOS narrower than the contacts above the B stubs need")
    if p_contact + half + li_over > d.height - rail_li - li_space + 1e-9:
        raise DrawError(f"{NAME}: PMOS contacts closer than li.3 to the VPWR rail")
    if p_top + endcap > d.height - r["poly.2"] / 2 + 1e-9:
        raise DrawError(f"{NAME}: PMOS endcap closer than poly.2 to the row above")
    if p_y0 - (pad_y + half) < r["licon.14"] - 1e-9:
        raise DrawError(f"{NAME}: pad contacts closer than licon.14 to the PMOS")
    low_y = r.snap(rail_m1 + r["m1.2"] + short_half)             # NMOS links
    high_y = p_contact                                           # PMOS links
    if high_y + short_half > d.height - rail_m1 - r["m1.2"] + 1e-9:
        raise DrawError(f"{NAME}: PMOS links closer than m1.2 to the VPWR rail")
    if high_y - short_half - r["m1.2"] < b_y + short_half - 1e-9:
        raise DrawError(f"{NAME}: PMOS links closer than m1.2 to B's landings")
    if low_y - half < n_contact - half - li_over - 1e-9:
        raise DrawError(f"{NAME}: NMOS link mcons off their contacts")

    # COLUMNS
    placed, left, right = columns(rules)
    spare = d.width - (right - left)
    if spare < -1e-9:
        raise DrawError(f"{NAME}: needs {right - left:.3f} um, more than {d.sites} sites")
    shift = r.snap(spare / 2 - left)
    contacts = [(token[1], round(x + shift, 6)) for token, x in placed if token[0] == "c"]
    gates = [(token[1], token[2], round(x + shift, 6)) for token, x in placed if token[0] == "g"]

    # DIFFUSION
    strips = [[]]
    for token, x in placed:
        if token[0] == "break":
            strips.append([])
        else:
            strips[-1].append(round(x + shift, 6))
    for strip in strips:
        for y0, width in ((n_y0, NMOS_WIDTH), (p_y0, PMOS_WIDTH)):
            d.rect("diff", strip[0] - diff_end, y0, strip[-1] + diff_end, y0 + width)

    # GATES AND PADS
    _, gate_step, strap_step = steps(rules)
    shift_pad = strap_step - gate_step
    pad_x = {}
    for net, pad, x in gates:
        d.rect("poly", x - length / 2, n_y0 - endcap, x + length / 2, p_top + endcap, net)
        if pad:
            pad_x[x] = round(x - shift_pad, 6) if pad == "shifted" else x
            d.poly_contact(pad_x[x], pad_y, net)
        if pad == "down":
            d.rect("li1", x - half, lane_y0, x + half, pad_li_y1, net)
        if pad == "up":
            d.rect("li1", x - half, pad_li_y0, x + half, stub_top, net)
    for first, second in zip(gates, gates[1:]):
        if first[0] == second[0] and (first[1] is None or second[1] is None):
            d.rect("poly", first[2], pad_y - length / 2, second[2], pad_y + length / 2, first[0])
    npc_y0 = pad_y - half - r["licon.15"]
    npc_y1 = pad_y + half + r["licon.15"]
    if npc_y0 - n_top < r["npc.4"] - 1e-9 or p_y0 - npc_y1 < r["npc.4"] - 1e-9:
        raise DrawError(f"{NAME}: npc band closer than npc.4 to a gate")
    d.rect("npc", 0, npc_y0, d.width, npc_y1)

    # DIFFUSION CONTACTS
    for node, x in contacts:
        low, high = _node(node, 0), _node(node, 1)
        d.diff_contact(x, n_contact, low)
        d.diff_contact(x, p_contact, high)
        if node == "GND":
            d.rect("li1", x - half, 0, x + half, n_contact, low)
            d.rect("li1", x - half, p_contact, x + half, d.height, high)
        elif node in STRAPS:
            d.rect("li1", x - half, n_contact, x + half, p_contact, node)

    def column(node, nth=0):
        return [x for name, x in contacts if name == node][nth]

    def gate(net, nth=0):
        return [x for name, _, x in gates if name == net][nth]

    # LI1 ROUTES
    # COUT_N: strap, lane under the pads, stub of the COUT inverter's pad
    d.rect("li1", column("COUT_N") - half, lane_y0, gate("COUT_N") + half, lane_y1, "COUT_N")
    # NMOS Z link in the same lane
    z_left, z_right = column("Z", 0), column("Z", 1)
    for x in (z_left, z_right):
        d.rect("li1", x - half, n_contact, x + half, lane_y1, "N_SUM")
    d.rect("li1", z_left - half, lane_y0, z_right + half, lane_y1, "N_SUM")
    # SUM_N: second strap to the SUM inverter's pad along the pad row
    d.rect("li1", column("SUM_N", 1), pad_y - half, pad_x[gate("SUM_N")], pad_y + half, "SUM_N")

    # MET1
    def run(net, xs, y, short=False):
        """mcons at (x, y) for each x, with their landings and a wire between them."""
        for x in xs:
            d.mcon(x, y, net)
        half_height = short_half if short else wire
        d.rect("met1", min(xs), y - half_height, max(xs), y + half_height, net)

    a_pads = [x for net, _, x in gates if net == "A"]
    b_pads = [x for net, _, x in gates if net == "B"]
    cin_pads = [x for net, pad, x in gates if net == "CIN" and pad]
    run("A", a_pads, a_y)
    run("B", b_pads, b_y)
    run("CIN", cin_pads, cin_y)
    x_left, x_right = column("X", 0), column("X", 1)
    run("N_PAR", (x_left, x_right), low_y, short=True)
    run("P_PAR", (x_left, x_right), high_y, short=True)
    run("P_SUM", (z_left, z_right), high_y, short=True)
    run("SUM_N", (column("SUM_N", 0), column("SUM_N", 1)), low_y)
    for shape in d.shapes:
        if shape.layer == "met1" and shape.net not in ("VGND", "VPWR"):
            if shape.x0 < r["m1.2"] / 2 - 1e-9 or shape.x1 > d.width - r["m1.2"] / 2 + 1e-9:
                raise DrawError(f"{NAME}: {shape.net}'s met1 closer than m1.2/2 to a side")

    # PORTS
    d.port("A", "input", "signal", "li1", a_pads[0], pad_y)
    d.port("B", "input", "signal", "li1", b_pads[0], pad_y)
    d.port("CIN", "input", "signal", "li1", cin_pads[0], pad_y)
    d.port("COUT", "output", "signal", "li1", column("COUT"), (n_contact + p_contact) / 2)
    d.port("SUM", "output", "signal", "li1", column("SUM"), (n_contact + p_contact) / 2)
    d.body_ports()
    return d.finish(PORTS)
