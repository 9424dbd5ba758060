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

Mux stage
---------

``umtess__mux2tg_1`` is two transmission gates sharing X, with S and S_N as a legal
pair. Both diffusion rows are ordered A [S_N] X [S] A, so the two gate columns run
straight from NMOS to PMOS and each carries one pin contact in the npc band. The
price is that A0 is on the left of the NMOS row and on the right of the PMOS row,
and A1 the other way round. A1 crosses X in li1 along the bottom of the cell, under
the NMOS contacts. A0 crosses on a short met1 jumper from its NMOS contact to its
PMOS contact; the jumper is part of the A0 pin in the LEF, so a router reaches A0 on
met1 as well as on li1.

At 2.38 um the crossing cannot be done in li1 and poly alone within four sites. The
crossing of S and S_N in poly needs 0.83 um between the rows, which leaves the PMOS
row too high for the poly contact above it, and every li1-only order we worked through needs a
third li1 track left of X, which makes the cell five sites wide. Four sites with one
met1 jumper is the smaller cell, and it passes drc, abutment, lvs, lef and original
in ``signoff run signoff/central.toml``.

Both transistors of each gate are 0.42 um wide, the kit's periphery minimum, at
0.15 um length. The cell's area beside ``sky130_fd_sc_hd__mux2_1`` is in
``runs/area_central.md``. The stage is unbuffered, so its Liberty marks it
``dont_use``: the load on X is hidden from the cell that drives A0 or A1, and paths
through it are timed from blocks characterised whole.
