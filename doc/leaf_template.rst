Leaf template and the first cells
=================================

Every leaf cell is drawn by a script in ``umtess/cells/`` on ``klayout.db``, and every
number it uses comes from ``rules/sky130.toml``: the kit's layers, the kit's rules
under the names of its decks, and the template below. A script that needs a rule the
table lacks gets it added to the table under the kit's name.

Template
--------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - site ``umtess_7t``
     - 0.46 x 2.38 um
     - seven 0.34 um tracks high, the kit's 0.46 um vertical pitch wide
   * - rails
     - met1 0.34 um on li1 0.17 um, centred on both edges, one mcon a site
     - half of each rail lies in each abutting row
   * - n-well
     - from 1.28 um to the top edge, 0.19 um past both sides
     - a tap at a row end still encloses its n tap by difftap.10
   * - nsdm, psdm
     - nsdm below 1.01 um, psdm above 1.455 um, both 0.19 um past the rails
     - any cell abuts any other in either flip; psdm starts licon.9 above the
       highest poly contact the central cells use
   * - tap implant bands
     - nsdm 0.19 um either side of VGND and psdm either side of VPWR in the tap
     - the tap's p tap and n tap sit inside the same bands as every other cell
   * - npc
     - one band across the cell around its poly contacts
     - neighbouring bands merge instead of leaving npc.2 gaps

The tap cell ``umtess__tap_1`` ties the n-well to VPWR and the substrate to VGND
through one n tap and one p tap in a single site. The fill cells carry rails, well
and implants only.

Pin access
~~~~~~~~~~

A router reaches a pin by dropping the technology LEF's li1-to-met1 via on it, an
mcon with a met1 landing of 0.29 x 0.23 um (m1.5 past the mcon along one axis, m1.4
across). Every signal pin of every leaf cell must therefore have at least one spot
where:

- The mcon lies wholly on the pin's li1.
- The landing, in one of its two orientations, clears every other net's metal in the cell
  (rails included) by m1.2 and every other net's mcon by ct.2.
- The landing keeps half of m1.2 from both side edges, so abutting cells cannot
  bring their metal closer than m1.2.
- The mcon centre lies on a met1 track of the technology LEF (y = 0.17 + 0.34 k)
  wherever the pin's li1 crosses one.

The grid of vertical tracks (x = 0.23 + 0.46 k) is met where the devices allow. The
contact columns of a cell follow its device pitch, so a spot can lie off that grid,
and the router then reaches it with a short met1 jog.

The spots of all the signal pins of a cell must also be choosable at once, with
their landings clear of each other, because the router places all of them in one
instance. Met1 inside a cell is used only where li1 cannot make a connection; such
met1 is part of its net's pin in the LEF and lies on the met1 pin purpose in the GDS
as well, or, on a net without a port, an obstruction. ``umtess/access.py`` finds
the spots from the drawn shapes, and ``tests/test_access.py`` holds every cell to
this rule. The OpenROAD run in ``runs/pin_access.md`` shows the detailed router
reaching every signal pin.

Mux stage
---------

``umtess__mux2tg_1`` is two transmission gates sharing X, with S and S_N as a legal
pair. Both diffusion rows are ordered A [S_N] X [S] A, so the two gate columns run
straight from NMOS to PMOS and each carries one pin contact in the npc band. The
price is that A0 is on the left of the NMOS row and on the right of the PMOS row,
and A1 the other way round. A1 crosses X in li1 along the bottom of the cell, under
the NMOS contacts. A0 crosses on a met1 jumper that leaves its NMOS contact along
the met1 track at y = 0.85 um, rises at the right side of the cell past S's pad and
enters its PMOS contact on the track at y = 1.87 um. The jumper is part of the A0
pin in the LEF and the GDS.

The jumper's route is set by pin access. An earlier drawing took A0 up the left side
over S_N's pad, which left 0.03 um of that pad free, and OpenROAD's detailed router
found no access point for S_N. On the right, the rising leg stays m1.2 clear of a
landing on S's pad, so every pin keeps a spot on a met1 track:

.. list-table::
   :header-rows: 1

   * - Pin
     - mcon at (um)
     - met1 track
   * - A0
     - 1.37, 1.87 (the jumper's own landing)
     - 1.87
   * - A1
     - 1.37, 0.51
     - 0.51
   * - S
     - 1.28, 1.19
     - 1.19
   * - S_N
     - 0.60, 1.19
     - 1.19
   * - X
     - 0.94, 1.87
     - 1.87

These are the spots that ``umtess/access.py`` chooses together; A1 also has spots on
the track at 1.87 over its PMOS contact. No met1 track runs through the cell
unbroken: the jumper's run takes the track at 0.85 um, its rising leg crosses the
tracks from 1.19 to 1.87 um, and its NMOS landing comes within m1.2 of the track at
0.51 um. The earlier jumper blocked the same five, so wiring crosses the stage on
met2 and above, as before.

At 2.38 um the crossing cannot be done in li1 and poly alone within four sites. The
crossing of S and S_N in poly needs 0.83 um between the rows, which leaves the PMOS
row too high for the poly contact above it, and every li1-only order we worked through needs a
third li1 track left of X, which makes the cell five sites wide. Four sites with one
met1 jumper is the smaller cell (4.3792 um2 against 5.474 um2), and it passes drc,
abutment, lvs, lef and original in ``signoff run signoff/central.toml``.

Both transistors of each gate are 0.42 um wide, the kit's periphery minimum, at
0.15 um length. The cell's area beside ``sky130_fd_sc_hd__mux2_1`` is in
``runs/area_central.md``. The stage is unbuffered, so its Liberty marks it
``dont_use``: the load on X is hidden from the cell that drives A0 or A1, and paths
through it are timed from blocks characterised whole.

Both pins of the select pair have arcs to X. An edge of S_N is characterised with S
moving the other way at the same instant, which is the same transient as the opposite
edge of S, so the two pins' tables are equal and cost no extra simulation. The Liberty
function ``(A0&S_N) | (A1&S)`` names both pins, and OpenSTA times a path through S_N
(``tests/test_sta.py``). The energy of a select edge is given in full on both S and
S_N, each as the arcs check defines a pin's energy with its partner switching, so a
power analysis that toggles both pins counts it twice. Skew between S and S_N is not
characterised. The Verilog model drives x on X whenever S equals S_N, because the
silicon then has A0 and A1 fighting (``tests/test_verilog.py`` runs it in Icarus).

Configuration latch
-------------------

``umtess__cfglatch_1`` is the plan's ten-transistor latch: a local inverter makes
GATE_N, the input transmission gate joins D to the storage node STORE while GATE is
high, the forward inverter drives Q_N from STORE, the feedback inverter drives Q from
Q_N, and the feedback transmission gate joins Q back to STORE while GATE is low.
Every transistor is 0.42 um wide at 0.15 um length. The cell is nine sites wide
(4.14 x 2.38 um, 9.8532 um2), beside 15.0144 um2 for ``sky130_fd_sc_hd__dlxtp_1``
(``runs/area_central.md``).

Both diffusion rows run, left to right::

    Q_N [fwd] V [fb] Q [fb gate] STORE [input gate] D  |  GATE_N [inv] V

so each contact column carries one net in both rows and joins them with a straight
strap, except Q. The two inverters of the loop share their supply contact, and the
local inverter sits in its own diffusion after the one break that the three supply
connections of each row force. The price of this order is that the two transmission
gates take complementary selects in one column each, so their poly is split in the
npc band:

- The input gate's NMOS half (GATE) runs down past the NMOS row and joins the local
  inverter's gate in a poly loop 0.105 um above the cell edge, under the D and
  GATE_N diffusion ends.
- The feedback gate's NMOS half and the input gate's PMOS half (both GATE_N) are one
  poly step across the band, which crosses the STORE and D straps and ends in a pad
  beside the GATE_N strap.
- The feedback gate's PMOS half (GATE) drops to a pad left of its column, 0.21 um
  clear of the GATE_N step.

STORE reaches the forward inverter's pad along an li1 run just above the NMOS
contacts, and Q_N reaches the feedback inverter's pad along an li1 run above that
pad. Because the STORE run passes between Q's two contacts and the feedback gate's
GATE pad cannot reach GATE in li1, two nets use met1: Q joins its NMOS and PMOS
contacts with a vertical met1 strap, and GATE runs from the feedback gate's pad to
the inverter's pad along y = 1.26 um, over the met1 track at 1.19 um. Both are pins in the LEF, so
the cell has no obstruction. The pads at the top of the band sit licon.9 below
psdm, and their li1 is enclosed sideways so that it keeps li.3 from the STORE run.

The spots that ``umtess/access.py`` chooses together are all on met1 tracks:

.. list-table::
   :header-rows: 1

   * - Pin
     - mcon at (um)
     - met1 track
   * - D
     - 2.78, 0.51
     - 0.51
   * - GATE
     - 3.68, 1.19
     - 1.19
   * - Q
     - 1.36, 0.51
     - 0.51
   * - Q_N
     - 0.375, 0.51
     - 0.51

The width is set by the feedback gate's column: Q's met1 strap, m1.2, GATE's
landing, the pad and poly.2 to the split column take 0.99 um between the feedback
inverter and the feedback gate, where shared diffusion alone needs 0.43 um. Each
row's supply node serves three transistors, so each row breaks once at least, and
an order with one break per row splits both transmission gates as here. Its
diffusion and cell edges need 3.27 um, so eight sites (3.68 um) leave 0.41 um for
every pad and strap. The eight-site orders we worked through by hand each needed a
second met1 crossing or a pad closer to psdm than licon.9 allows, so nine sites is
what is drawn.

STORE is labelled in the top cell, so the benches probe ``xdut.store`` on the
extracted netlist as well as on the schematic.

Configuration cell
------------------

``umtess__cfgsram_1`` is the plan's six-transistor configuration cell for gate loads:
two cross-coupled inverters hold Q and Q_N, and two NMOS access devices join D to Q
and D_N to Q_N while GATE is high. D and D_N are a legal pair, ``D ^ D_N``. The cell
is six sites wide (2.76 x 2.38 um, 6.5688 um2), beside 9.8532 um2 for the ten-transistor
latch and 15.0144 um2 for ``sky130_fd_sc_hd__dlxtp_1`` (``runs/area_central.md``).

The NMOS row is one diffusion and the PMOS row sits on its two inner gate columns::

    D [GATE] Q [Q_N] VGND [Q] Q_N [GATE] D_N
             Q [Q_N] VPWR [Q] Q_N

Q and Q_N each join their NMOS and PMOS contacts with a straight li1 strap. Between
the diffusions there is one row of poly pads at y = 1.18 um: the two GATE pads
outside the straps, and the pads of the two inner gates between them. Q_N reaches
its pad along an li1 run under the pad row (0.675 to 0.845 um), and Q reaches its
pad along a run over it (1.435 to 1.605 um), so the two cross-coupling links pass
each other without a crossing. The straps close the band to li1, so GATE joins its
two pads on met1 along the track at 1.19 um. That met1 is GATE's pin in the LEF, and
the cell has no obstruction.

The plan's budget counted five sites. The diffusion row alone needs 2.28 um, which
five sites (2.30 um) hold, but the two inner pads need 0.48 um of poly pitch and each
keeps li.3 from a strap, so the straps must lie 1.24 um apart, where one shared VGND
contact puts them 0.86 um apart. The middle of the row is therefore stretched by
0.38 um and the cell needs 2.66 um. Two rows of pads, which would let the pads sit
above each other, need licon centres 0.34 um apart for the li1 between them. The band
allows licon centres only from 0.93 um (licon.14 above a 0.42 um NMOS whose endcap
keeps poly.2/2 from the cell edge) to 1.26 um (licon.9 below psdm at 1.455 um), which
is 0.33 um. Moving a cross-coupling link to met1 does not help, because the pads
still have to fit between the two straps. The cell is therefore one site wider than
the estimate, and the tile's site budget is recomputed in ``doc/design_review.rst``.

The spots that ``umtess/access.py`` chooses together are all on the met1 track at
0.51 um, except GATE's, which is its met1 at 1.19 um:

.. list-table::
   :header-rows: 1

   * - Pin
     - mcon at (um)
     - met1 track
   * - D
     - 0.33, 0.51
     - 0.51
   * - D_N
     - 2.43, 0.51
     - 0.51
   * - GATE
     - 0.42, 1.19
     - 1.19
   * - Q
     - 0.76, 0.51
     - 0.51
   * - Q_N
     - 2.00, 0.51
     - 0.51

The widths come from the sizing study (``benches/cfgsram_sizing.py``, report in
``runs/cfgsram_sizing.md``): 0.42 um access devices, 0.65 um pull-downs and 0.55 um
pull-ups, all at 0.15 um length. The NMOS diffusion therefore steps from 0.42 to
0.65 um between an access gate and its pull-down. The step keeps poly.7 (0.25 um)
from the pull-down gate and poly.4 from the access gate's endcap, so the two pull-down
gates sit 0.045 um closer to the middle than a shared contact would put them; the
width of the cell does not change. The script draws every NMOS up to 0.65 um with
pull-downs at least as wide as the access devices, and PMOS up to 0.565 um, where the
PMOS endcap reaches poly.2/2 from the top edge, all in the same six sites
(``tests/test_draw.py``). A copy drawn with every NMOS at 0.65 um and PMOS at 0.5 um
was clean in signoff's drc check when run by hand (that run is not kept in ``runs/``); wider PMOS than the drawn 0.55 um
were not run through it.

The Liberty has a latch group with GATE as enable and D as data, and D_N has its own
arcs, capacitance and internal power. Every characterisation run drives D_N as the
exact complement of D, so an edge of D_N is the same transient as the opposite edge of
D: D_N to Q is negative unate with D to Q's delays, and D_N's setup and hold for a
rising edge are D's for a falling one, taken from the same bisection. D's and D_N's
``capacitance`` (7.3 fF at tt_025C_1v80) is the charge of a write that flips the cell
over the swing, the worst state, which is what a data line sees; an edge that does not
write draws about 0.45 fF. Q and Q_N are rated for 8 fF each (``max_capacitance``), a
switch mux select pin (up to 3.2 fF in the typical Liberty) and its wire; no
configuration cell of the routed block passes it (``runs/central_routed.md``). Setup and pulse width follow the latch's definition, the worse of 0.5 fF and
the rating on Q and Q_N, so the ``cfgsram_constraints`` rows judge them at every table
point. The Verilog model stores D while GATE is high and D differs from
D_N, stores x when they are equal or unknown, and holds while GATE is low.

Switch mux
----------

``umtess__mux4pass_1`` is the plan's pass-transistor switch mux: a two-level NMOS
tree joins A0 to A3 to the inner node INNER, the restorer inverter drives INNER_N,
a long-channel PMOS keeper pulls INNER up while INNER_N is low, and an output
inverter drives X. Both select pairs are legal pairs, ``(S0 ^ S0_N) & (S1 ^ S1_N)``.
The cell is 15 sites wide (6.90 x 2.38 um, 16.422 um2), beside 22.5216 um2 for
``sky130_fd_sc_hd__mux4_2`` (``runs/area_central.md``).

The NMOS row runs, left to right::

    A0 [S0_N] MID0 [S0] A1 | MID0 [S1_N] INNER [S1] MID1 | A3 [S0] MID1 [S0_N] A2 | X [N7] VGND [N6A] INNER_N [N6B] VGND

and the PMOS row, which starts over the last pass diffusion::

    INNER [keeper] VPWR [P2A] X [P2B] VPWR [P0] INNER_N

The pass tree has no PMOS, so psdm is cut above it, apart from the band along the
VPWR edge, and its select pads sit on the met1 track at 1.53 um, clear of psdm by
licon.9. MID0 and MID1 run on li1 under the A1 and A3 contacts, which sit at the top
of the diffusion for that reason. S0 joins its two pads on li1 along the track at
1.87 um, over the S1 and S1_N pads, and S0_N joins its two gates on poly above that.
INNER leaves the middle diffusion on li1 along the track at 1.19 um, crosses the S0
and S0_N columns, reaches the keeper's drain and ends on a pad under the restorer
PMOS in the npc band. The three INNER_N gates of the PMOS row are joined on poly over
the top of the row, N7 reaches them by a straight column, and INNER_N reaches that
column by a pad left of it, under the INNER run. Because INNER and INNER_N both cross
X's column on li1, X joins its NMOS and PMOS contacts on a vertical met1 strap, which
is part of the X pin in the LEF. The cell has no other met1 and no obstruction above
li1. INNER is labelled in the top cell, so benches probe ``xdut.inner`` on the
extracted netlist as well as on the schematic.

Every pin has spots on met1 tracks. These are the ones that ``umtess/access.py``
chooses together:

.. list-table::
   :header-rows: 1

   * - Pin
     - mcon at (um)
     - met1 track
   * - A0
     - 0.28, 0.51
     - 0.51
   * - A1
     - 1.14, 0.85
     - 0.85
   * - A2
     - 3.98, 0.51
     - 0.51
   * - A3
     - 3.12, 0.85
     - 0.85
   * - S0
     - 0.845, 1.53
     - 1.53
   * - S0_N
     - 0.445, 1.53
     - 1.53
   * - S1
     - 2.30, 1.53
     - 1.53
   * - S1_N
     - 1.80, 1.53
     - 1.53
   * - X
     - 5.27, 0.51
     - 0.51

X's met1 strap cuts the tracks from 0.51 to 1.87 um at x = 5.27 um, so wiring that
crosses the cell there uses met2.

The drawn devices are those of the schematic, with the restorer NMOS and the output
PMOS split into fingers:

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Total W (um)
   * - pass N0 to N5
     - 0.65 / 0.15 each
     - 0.65 each
   * - restorer NMOS N6A, N6B
     - 0.63 / 0.15
     - 1.26
   * - restorer PMOS P0
     - 0.42 / 0.35
     - 0.42
   * - keeper P1
     - 0.42 / 0.5
     - 0.42
   * - output NMOS N7
     - 0.42 / 0.15
     - 0.42
   * - output PMOS P2A, P2B
     - 0.42 / 0.15
     - 0.84

The pass devices take the whole NMOS row, from an endcap and half of poly.2 above the
cell edge to psd.5a under the nsdm boundary, which is 0.65 um. The restorer diffusion is 0.63 um high
under N6A and N6B and 0.42 um under N7; it widens poly.4 past the N7 column and
poly.7 before N6A, and the INNER_N pad sits over the narrow part at licon.14. The
sizing itself is argued in the sizing study, ``runs/mux4pass_sizing.md``.

The width is set by the two rows together. The NMOS row needs 6.11 um of diffusion
and edges, four diffusions because the pass tree alone needs three. The PMOS row
is one shared diffusion of 2.56 um, and it can start no further left than poly.4
past the S0_N column, which rises through the PMOS height to the S0_N poly. The
restorer NMOS then lies under the right end of that row, 1.0 um from the pass tree
where difftap.3 asks for 0.27 um, and the cell needs 6.885 um, so 15 sites. The cell
is in the central configuration and passes every check of ``signoff run`` there.

Mirror adder
------------

``umtess__famirror_1`` is the 28-transistor mirror adder of "Performance Analysis of
Different Topologies of 1-Bit Full Adder in UDSM Technology" (section 2.5). The carry
network drives COUT_N through A and B in series and through CIN in series with A and
B in parallel. The sum network drives SUM_N through COUT_N in series with A, B and
CIN in parallel and through A, B and CIN in series. The PMOS networks have the same
topology. An inverter on each node gives SUM and COUT. The series stack of the
sum network has A next to SUM_N and CIN next to the rail.

Both rows share one column order, so each gate column runs straight from NMOS to
PMOS. The transistors sit in three diffusions, left to right::

    X [B] GND [A] X [CIN] COUT_N [B] . [A] GND [COUT_N] COUT
    SUM_N [COUT_N] Z [A] GND [B] Z [CIN] GND [CIN] . [B] . [A] SUM_N
    GND [SUM_N] SUM

where X and Z are the parallel nodes of the carry and sum networks, a dot is a
shared diffusion without a contact, and GND reads VPWR in the PMOS row. The COUT
inverter shares the last supply contact of the carry, and its gate is joined in poly
to the COUT_N gate of the sum network across the first break. The two CIN gates
around the GND contact of the sum network are joined in poly as well.

Between the two diffusions there is room at 2.38 um for one row of poly pads and one
li1 lane under it. Every gate that is not joined in poly to a neighbour gets a pad on
its own column, so the gates are spread to the pad pitch (0.48 um). Columns with an
li1 strap from NMOS to PMOS (COUT_N, COUT, SUM_N, SUM) keep 0.34 um to a neighbouring
pad. The wiring is:

- A runs on met1 along the track at 1.19 um over its four pads. B runs on met1 along
  the track at 1.53 um from short li1 stubs that rise from its pads. CIN runs on met1
  along the track at 0.85 um from stubs that drop from its pads. The three input
  nets interleave along the row, so one li1 lane cannot carry them, and the kit's
  ``sky130_fd_sc_hd__fa_1`` puts A and B on met1 in the same way. The met1 is part
  of each pin in the LEF and the GDS.
- The li1 lane under the pads carries COUT_N from its strap to the COUT inverter's
  pad, and the NMOS Z link.
- The X links, the PMOS Z link and the NMOS link between the two SUM_N contacts run
  on met1 along the contact rows. They are obstructions in the LEF.
- The second SUM_N strap reaches the SUM inverter's pad along the pad row, across the
  supply contact of the third diffusion.

The B stubs need the PMOS contacts li.3 above them, which fits only with PMOS of at
least 0.495 um, so a PMOS row of 0.42 um would need another arrangement.

Sizing
~~~~~~

The widths come from a schematic study in the survey's fixture
(``benches/famirror_sizing.py``, report in ``runs/famirror_sizing.md``). Every input is
shaped by two ``sky130_fd_sc_hd__inv_1``, CIN comes from the COUT of an equal adder, SUM
drives one ``sky130_fd_sc_hd__inv_1`` and COUT drives the CIN of an equal adder. The
inputs walk through all 24 single-input changes at tt_025C_1v80 and ss_100C_1v60, and
each candidate is judged by its worst delay from an adder input to SUM or COUT. One
finger a device keeps every width inside the 0.42 to 0.65 um the rows hold.

.. list-table::
   :header-rows: 1

   * - Candidate
     - NMOS (um)
     - PMOS (um)
     - Worst delay, ss_100C_1v60 (ps)
   * - every device 0.42
     - 0.42
     - 0.42
     - 375.5
   * - sum series stack widened
     - 0.42, stack 0.55
     - 0.42, stack 0.55
     - 386.6
   * - every PMOS 0.55 (drawn)
     - 0.42
     - 0.55
     - 339.7
   * - every device 0.55
     - 0.55
     - 0.55
     - 355.8

The worst arc of every candidate is B to a rising SUM. Widening the sum series stack
alone made the worst delay longer, and widening the NMOS together with the PMOS gave
a longer worst delay than the PMOS alone. The PMOS at 0.55 um gives the lowest worst
delay at both corners, and the cell is the same size for every candidate that fits
the columns, so the drawn cell has 0.42 um NMOS and 0.55 um PMOS throughout, output
inverters included. These are schematic
figures without wiring, and the adder's Liberty will come from the extracted
netlist.

Size and checks
~~~~~~~~~~~~~~~

The cell is 19 sites wide, 8.74 x 2.38 um (20.8012 um2), beside 20.0192 um2 for
``sky130_fd_sc_hd__fa_1`` (ratio 1.039, ``runs/area_central.md``). The spots that
``umtess/access.py`` chooses together are all on met1 tracks:

.. list-table::
   :header-rows: 1

   * - Pin
     - mcon at (um)
     - met1 track
   * - A
     - 1.02, 1.19
     - 1.19
   * - B
     - 0.54, 1.19
     - 1.19
   * - CIN
     - 1.50, 0.85
     - 0.85
   * - COUT
     - 3.48, 0.51
     - 0.51
   * - SUM
     - 8.44, 0.51
     - 0.51

OpenROAD's detailed router reaches all five pins in each of the four orientations with
no DRC violation (``runs/pin_access.md``).
Met1 blocks the tracks at 0.85, 1.19 and 1.53 um over most of the cell, and the
obstructions cover parts of the tracks at 0.51 and 1.87 um, so wiring crosses the
adder on met2 and above, as it crosses the kit's fa_1. The cell is in the central
configuration and passes every check of ``signoff run`` there.
