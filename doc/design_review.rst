Design review
=============

Five reviews of our own found the faults below. The first two reviewed the plan, the
first before any design work and the second later, from the plan and the
specification. The third reviewed the switch mux as sized and drawn, and the corner
list, on the extracted cell. The fourth reviewed the proposal that followed from it,
fs_n40C_1v60 as a corner of the central configuration, which was not adopted. The
fifth reviewed the width of the gate-load configuration cell as first drawn. The plan's own
review of the configuration cells is listed with what covers each of its faults. Each
row is a fault with its failing case. The last column names the test or run that
covers it, or the part whose arrival will cover it. Of the second review's cases, the
mux stage's was simulated, two were worked by arithmetic, and the other three were
entered as written because their parts were not built then; the switch mux case has
since been confirmed on the drawn cell by the third review.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Our cells sit on our own site, so signoff places them between taps only when
       ``library.tap`` names a drawn tap; the central routed block also needs our
       tap and fill cells.
     - serious
     - ``umtess__tap_1``, ``umtess__fill_1`` and ``umtess__fill_2`` are drawn with
       the first central cell and belong to every configuration. The central block
       is routed with buffering, repair and tie insertion off.
     - ``signoff run signoff/central.toml`` in CI (drc, abutment and lvs with our
       tap, and routed on the block of ``flow/central``, ``make routed``).
   * - One Liberty file per corner holds cells that a configuration does not list,
       and the liberty check fails it.
     - serious
     - One Liberty file per configuration and corner, each under [[rebuilt]].
     - The liberty check of ``signoff/central.toml`` in CI.
   * - With the latch feedback gate stuck open a stored 0 still reads correctly for
       microseconds, so the LUT bench cannot catch it.
     - serious
     - A retention bench holds each value 50 us at every corner with the data line
       at the other level; the fault ``latch_feedback_open`` must fail it.
     - The retention bench ``latch_retention`` (rows ``latch_retention_flips`` and
       ``latch_retention_excursion``) at the three corners of the configuration on the
       extracted latch (``runs/latch_signoff.md``), and the fault
       ``latch_feedback_open``, which the faults check finds caught by
       ``latch_retention_flips`` (``runs/latch_benches.md``).
   * - A 1 through two series NMOS into the restorer is slowest at cold slow NMOS
       (6.4 ns at ss_n40C_1v60 against 1.4 ns at ss_100C_1v60), and at fs, 1.60 V,
       -40 C a first sizing read a 1 as 0.
     - serious
     - Operating range -40 C to 100 C; ss_n40C_1v60 is characterised; the restorer
       is sized at the skewed and cold corners; a transmission-gate variant is
       drawn for comparison.
     - The switch mux margin gate at all 20 corners, with a rise and a fall limit at
       each (``make margin``, ``benches/mux4pass_margin_limits.toml``,
       ``runs/mux4pass_margin.md``), and the ss_n40C_1v60 Liberty. Not covered yet:
       the mux comparison study (``plan:bench:mux_comparison``).
   * - Without a legal pair signoff drives S0 and S0_N alike.
     - minor
     - ``legal = "(S0 ^ S0_N) & (S1 ^ S1_N)"`` for the switch mux; the mux stage
       declares ``S ^ S_N`` the same way.
     - The mux stage's logic and arcs checks in CI; the switch mux is not covered yet.
   * - With the two bits of a select in different frames a rewrite passes through a
       code neither configuration holds, which can close a loop, and a zero-delay
       loop hangs Icarus.
     - serious
     - Both bits of a select share a frame; the bitstream tool emits only loop-free
       sequences; Icarus runs with ``-gspecify``.
     - Not covered yet: the bitstream tool's tests and the lut_codes bench.
   * - ngspice's default largest step makes a 2 us macro run take hours.
     - minor
     - Every ``tran`` states its largest step; one lut_codes run is timed first.
     - The characteriser's decks; the macro benches are not covered yet.
   * - A bisection that starts at zero misses the latch's negative hold time.
     - minor
     - The bracket spans both signs and a bracket whose ends agree fails.
     - ``tests/test_bisect.py`` and ``tests/test_latch.py`` (a negative bound found
       negative, agreeing ends refused, setup against a swept deck).
   * - The hd-equivalent area used ``mux4_1`` where ``mux4_2`` is smaller.
     - serious
     - The equivalent is read per function from the kit's LEF: 609.3 um2.
     - Not covered yet: the tile_area bench. The LEF reading and its hand check
       exist for the mux stage (``tests/test_area.py``).
   * - With a centred tap in every row and the LUT4 block placed whole, the smallest
       tile is 446.7 um2, so the 0.6 goal cannot be met.
     - serious
     - Taps may sit anywhere within 15 um of every diffusion, the tile places the LUT
       stages directly, and the goal is 0.65 (396 um2).
     - Not covered yet: the tile_area rows.
   * - Netlist start-up in ngspice grows with the square of the device count, and a
       LUT bench with a 10 ps step cap takes about 28 minutes, so CI cannot finish in
       60 minutes on 2 cores.
     - serious
     - Macro benches test two tiles at once within 6 minutes each; constraint tables
       are 3 by 3; the configuration port is bisected on the tile only; the budget
       is measured.
     - The README's budget table, measured for what exists.
   * - The straps' via stacks leave met3 pads on the rails, and met3 tracks 0, 3 and 6
       (mod 7) pass within spacing of them.
     - minor
     - Signals that cross the tile use tracks 1, 2, 4 and 5 (mod 7).
     - Not covered yet: the tile drawing.
   * - A ten-transistor latch cannot isolate both outputs; a precharged four-stage
       LUT leaf pulls the storage node to about 1.2 V at ss_100C_1v60 and sf.
     - minor
     - The isolation claim is dropped and a read-disturb bench runs at every corner.
     - The read-disturb bench ``latch_read_disturb`` (rows ``latch_read_disturb_flips``
       and ``latch_read_disturb_excursion``) at the three corners of the configuration
       on the extracted latch (``runs/latch_signoff.md``). The skewed corners ran on
       the schematic only (``runs/latch_benches.md``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Setup and pulse width measured with a light load on Q: a write one setup
       time before GATE falls stores the new value in the storage node, but Q at
       50 fF is still near the old level and pulls it back through the feedback
       gate.
     - serious
     - Setup and minimum pulse width are measured with Q and Q_N at their
       max_capacitance; in the tile, on the selected LUT leaf with the tree at the
       other level.
     - The latch characterisation bisects setup and pulse width with Q and Q_N at
       their max_capacitance of 4 fF (``tests/test_latch.py``,
       ``runs/latch_setup_load.md``), and the loaded-setup bench
       ``latch_loaded_setup`` (row ``latch_loaded_setup_errors``) writes at every
       setup point of the committed Liberty with Q and Q_N at max_capacitance and
       unloaded (``tests/test_loaded_setup.py``). signoff's arcs check simulates
       setup and pulse width at 0.5 fF only, so the configuration declares both as
       our own definition, and the ``latch_constraints`` rows check every setup and
       pulse width point at both loads: stored at the table value, not stored at 0.7
       of it (``tests/test_latch_constraints.py``).
   * - Four switch muxes on a cold fs part take about 38 ns where the macro's slow
       corner times them at about 5.6 ns.
     - serious
     - The switch mux, tile and macro are characterised at the slowest routing
       corner in the first release; adding fs_n40C_1v60 changes the corner list,
       so it gets a design review of its own before the switch mux is drawn.
     - Not covered yet. The review of the drawn switch mux (below, first case)
       confirmed the fault and keeps ``plan:corner:fs_n40C_1v60`` open.
   * - Liberty for the unbuffered mux stage gives A0 one fixed capacitance, so the
       20 fF on X is in neither the driver's arc nor the stage's.
     - serious
     - ``umtess__mux2tg_1`` is ``dont_use``; paths through it are to be timed from
       blocks characterised whole (LUT4, tile). The case holds: inv_1 into A0 with
       20 fF on X is 34% slower at tt_025C_1v80 than the two arcs added.
     - The recorded row ``mux_driven_optimism`` in ``signoff/central.toml``
       (``runs/issue7_mux_driven.md``); open until the LUT4 block is characterised
       whole (``plan:spec:mux_driven_optimism``).
   * - The add4 routes leave four switch-box connections that no bench exercises,
       so a miswired code ships unseen.
     - serious
     - The benches toggle all 16 switch-box connections, with turned routes through
       the passing tiles and O read on E_OUT.
     - Not covered yet: the lut_codes bench (``plan:bench:lut_codes``).
   * - Three truth tables give only eight patterns to sixteen leaves; with 0xAAAA,
       0xCCCC and 0xF0F0, T7 and T15 both read 1, 1, 1, so a swap of their
       latches passes.
     - serious
     - Five tables per tile: 0xAAAA, 0xCCCC, 0xF0F0, 0xFF00 and 0x00FF. With three
       tables, leaves i and i+8 share a pattern; the two added give every leaf its own
       pattern and read each as both 0 and 1 (worked by script, not yet by a bench).
     - Not covered yet: the lut_codes bench (``plan:bench:lut_codes``).
   * - The 3 by 3 step tile is 23.46 x 14.28 = 335.0088 um2, over the stretch row's
       335 um2.
     - minor
     - The locked row now allows 335.1 um2, the 0.55 ratio that it states.
     - The tile_area bench, once the tile is drawn (``plan:bench:tile_area``).

Switch mux and corner list
--------------------------

This review ran the extracted switch mux (5 fF on X, 10 ps edge on A0 unless stated)
at the 20 corners of the operating range, with kit inverters and our latches as
drivers, and with local mismatch. Its decks are not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ss_n40C_1v60 Liberty does not bound the switch mux. A0 to X rises in
       9.66 ns at fs_n40C_1v60 against 4.77 ns at ss_n40C_1v60 (8.95 to 11.42 ns
       against 4.29 to 5.36 ns over 0.5 to 32 fF); select to X with latch drivers
       takes 9.73 ns at fs; two switch-mux hops take 20.0 ns at fs and 9.59 ns at ss.
     - serious
     - fs_n40C_1v60 to become a characterised corner. Not done: its own review
       (below, adding fs_n40C_1v60) found that the change fails as it stands.
     - The margin bench reports the rise at fs_n40C_1v60 at every run
       (``runs/mux4pass_margin.md``); the corner stays open as
       ``plan:corner:fs_n40C_1v60`` in ``signoff/pending``.
   * - Local mismatch makes the cold rise several times slower than the corner
       value: fs_mm at -40 C and 1.60 V, 500 instances, median 9.4 ns, p99 30.7 ns,
       maximum 39.2 ns; ss_mm, 200 instances, maximum 13.1 ns. Every sample
       switched.
     - serious
     - A derate for this arc from a Monte Carlo run of the margin bench, or the cold
       corner stated as unsupported by the pass-transistor tile with the
       transmission-gate mux as the cold option. Not done yet.
     - Not covered yet: ``plan:bench:switch_mux_mismatch`` in ``signoff/pending``.
   * - The restorer has almost no DC margin at fs_n40C_1v60: its trip point is
       0.706 V and INNER sits at 0.691 V one nanosecond after the edge, so the rise
       rests on subthreshold creep. Below the operating range it grows fast (12.1 ns
       at 1.58 V, 32.6 ns at 1.50 V), and a third or fourth restorer finger gives
       only 9.08 or 8.89 ns.
     - serious
     - No sizing within nfet_01v8 and pfet_01v8 recovers it. The operating range
       stops at 1.60 V at the cell pins, which the datasheet must state; the
       transmission-gate mux is the cold option.
     - The margin gate at fs_n40C_1v60, whose stated rise limit of 12.04 ns is the
       committed 9.63 ns plus 25% (``benches/mux4pass_margin_limits.toml``,
       ``runs/mux4pass_margin.md``), and the sizing note
       (``doc/switch_mux_sizing.rst``).
   * - X rises with a 1.96 ns slew into 32 fF at fs_n40C_1v60, beyond the 1.5 ns top
       of the transition index; 0.62 ns at ss_n40C_1v60.
     - minor now
     - Within range at every characterised corner. The transition index is to grow
       with the fs_n40C_1v60 corner.
     - ``plan:corner:fs_n40C_1v60``.
   * - About 10 fF on each data pin (charge over swing, worst state) overstates the
       load: a real W_IN net draws 27.6 fF rising and 55.2 fF falling at
       fs_n40C_1v60, the falling figure holding the keeper's fight current, and
       drives like less than 32 fF.
     - minor
     - None. The Liberty gives rise_capacitance and fall_capacitance apart, and
       capacitance is the worse of the two, which errs on the heavy side.
     - signoff's arcs check holds the pin capacitance within 1.35 of its own runs.
   * - The sizing figures quoted from a schematic with 2 fF on INNER (4.8 ns at fs,
       3 ns at ss, -40 C, 1.60 V) understate the drawn cell (9.66 and 4.77 ns).
     - minor
     - The sizing note gives the extracted figures of the margin bench.
     - ``doc/switch_mux_sizing.rst`` and ``runs/mux4pass_margin.md``.
   * - The plan's rule of 0.15 um gates unless a keeper needs more does not allow the
       0.35 um restorer PMOS, and with 0.15 um the extracted cell rises in 44.5 ns at
       fs_n40C_1v60.
     - minor
     - The restorer PMOS is long like the keeper, with the reason, in
       ``doc/architecture.rst``.
     - The margin bench.

What held: the restorer switched and the keeper lost at all 20 corners, with a 1.5 ns
edge, on the A3 path, with a kit inverter or another switch mux as driver, and under
mismatch at fs -40 C and 100 C, 1.95 V; select changes driven by latches, with Q and
Q_N skewed either way, gave no glitch and the right final level; and data inputs
toggling under the select latches left Q at 1.34 V at worst (sf, 100 C, 1.60 V),
from which it recovered.

Adding fs_n40C_1v60
-------------------

The proposal added fs_n40C_1v60 to the central configuration, so that every central
cell gets a Liberty there and every bench runs there. The review ran the
characteriser, signoff and OpenSTA on copies of the project with the corner added.
The change was not made.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The characteriser stops at fs_n40C_1v60 on a negative pin charge of S1_N
       (16 pin-charge runs of S1 or S1_N go negative). The switch mux's 12 ns
       settling window closes while the restorer still switches: INNER is 1.00 V
       with 17.9 uA from VPWR when the run ends at 12.15 ns, though X already passes
       the 1% end-level check; 286 delay runs also end above 100 nA.
     - serious
     - A 25 ns window for the switch mux, with which the session finishes and the
       liberty, logic and arcs checks pass at fs_n40C_1v60; a run whose supply
       current at its end lies far above leakage is to be refused. At the three
       characterised corners every run of the switch mux ends at 3 nA or less.
     - ``plan:corner:fs_n40C_1v60``.
   * - At fs_n40C_1v60 X rises in 1.54, 1.83 and 1.95 ns into 8, 16 and 32 fF, above
       the 1.5 ns top of the transition index; OpenSTA reports a 1.829 ns slew
       against the 1.5 ns limit with 16 fF on X. The unbuffered mux stage reaches
       2.32 ns into 32 fF at ss_n40C_1v60 already.
     - serious for the tile and macro
     - A stronger restorer or output stage, a max_capacitance per corner, or a wider
       transition index. Not done; the mux stage is ``dont_use``.
     - ``plan:corner:fs_n40C_1v60``; for the mux stage, its ``dont_use``.
   * - In the tile, W_IN loads one switch mux's X with three switch mux data pins and
       the adder's A: 37.9 fF in OpenSTA at tt_025C_1v80 against the 32 fF
       max_capacitance, before the LUT input and the wire.
     - serious for the tile
     - A buffer on the switch mux output or on W_IN, or a data-pin capacitance taken
       without the keeper's fight charge. Not done; the tile is not drawn.
     - Not covered yet: the tile (``plan:cell:umtess__tile``).
   * - 40 mismatch samples at fs -40 C 1.60 V rise in 3.2 to 24.9 ns (9.65 ns
       nominal), and at ss -40 C 1.60 V in 2.0 to 9.8 ns against 4.8 ns in the
       ss_n40C_1v60 Liberty.
     - serious
     - As in the switch mux review's second case.
     - ``plan:bench:switch_mux_mismatch``.
   * - The latch's read-disturb excursion at sf -40 C 1.95 V is 616.2 mV against the
       600 mV row, with no flip (stored 1 at 1.334 V, switching point 746 mV).
     - minor
     - The row is to be written as a margin to the measured switching point, with
       the skewed corners added to the latch benches.
     - ``plan:corner:skewed``.

What held at fs_n40C_1v60: the latch benches (retention 23.9 mV, read disturb 310 mV,
writes, loaded setup and constraints), the mux_driven row, and the characterisation
of the latch, the mux stage and the adder, all inside their ss_n40C_1v60 values; of
50 corners swept over process, five temperatures and both supply ends, fs_n40C_1v60
is the slowest for the switch mux. Characterising four corners took 1117 s on two
workers of a shared machine, close to the budget's 20 minutes.

Configuration cells
-------------------

The plan's own review of the configuration cells ("Design review of the architecture",
section "Configuration cells") found six faults. This issue builds the gate-load cell
``umtess__cfgsram_1``, which answers the fourth and the sixth and the switch mux select
case that the review checked. The buffered cell answers the others.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A LUT select edge flips a stored 1 in a 6T cell on a first-level leaf: both
       gates of the stage conduct while the select inverter switches, and the cell
       fights its neighbour while charging the tree (three corners at 1 fF a node,
       twelve at 3 fF).
     - serious
     - The LUT bits use ``umtess__cfgsrambuf_1``; its disturb bench is the review's case,
       and the latch is run in the same case.
     - ``plan:cell:umtess__cfgsrambuf_1`` and ``plan:bench:cfgsram_storage``; the
       latch case is not built (``plan:bench:latch_select_overlap``).
   * - The read-disturb limit kept no reserve and its mismatch run could not fail.
     - serious
     - 193 mV beyond the tile's own tree load, and zero flips over a stated sample count.
     - ``plan:bench:cfgsram_storage``.
   * - The 0.55 claim left out the driver strip.
     - serious
     - The CFG_DATA_N inverters sit inside the tile, and the first release targets the
       2 by 5 step tile.
     - ``plan:bench:tile_area``.
   * - The 3 by 3 tile rested on an undrawn 5-site cell, and a PMOS of more than
       0.665 um or a second pad row does not fit the template.
     - serious
     - The cell is drawn. It is 6 sites, one more than the budget's estimate, because
       the two storage straps cross the one pad row that fits (``doc/leaf_template.rst``).
       The tile budget with the drawn width is the subject of the next section.
     - ``runs/area_central.md`` (6.5688 um2); the tile_area row when the tile exists.
   * - The planted pull-up fault does not flip a stored value.
     - minor
     - The fault entry names the retention excursion row of the buffered cell.
     - ``plan:fault:cfgsram_pullup_open``.
   * - Power-up on the schematic tests the solver, which can hold a symmetric cell at
       its switching point.
     - minor
     - Power-up is judged on the extracted cell only.
     - Spec row ``cfgsram_powerup_invalid`` at the three corners of the configuration
       and ``make storage`` at all 20 corners (``runs/cfgsram_storage.md``); the
       extracted cell settles at every corner.

The review found no fault in the switch mux selects: with all four data inputs of a
switch mux toggling together, the select node kept 592 mV from its switching point at
every corner. Spec rows ``cfgsram_disturb_flips`` and ``cfgsram_disturb_margin`` hold
that case on the extracted cell at the three corners of the configuration, and
``make storage`` at all 20 corners of the operating range. The drawn cell keeps 571 mV
at worst (fs_100C_1v60), against the row's 300 mV (``runs/cfgsram_storage.md``).

Configuration cell width
------------------------

The drawn ``umtess__cfgsram_1`` is 6 sites where the plan's site budget counted 5. A
fresh review was given the plan, its review, the rule table, the cell script and the
cell's GDS, and a note of the change with its stated consequence (328 of the 2 by 5
tile's 340 sites with the buffered cell at 6, 344 at 7). It worked the budget over every
allowed tile shape, drew abutment and pin access cases in KLayout, and ran ngspice on
writes with estimated wiring. It did not run the kit's DRC or LVS. It saw the cell with
every device at 0.42 um; the sizing study's later widths (0.65 um pull-downs on a
stepped diffusion, 0.55 um pull-ups) and the 8 fF rating of Q and Q_N came after it and
were not reviewed, though they leave the width and the pad row as reviewed.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No allowed tile shape holds the tile's cells. The buffered cell cannot be 6
       sites: the core at its rule minimum is 2.24 um, and the output inverter's NMOS
       adds at least 0.43 um in the same strip or 0.69 um beside it. On the drawn core
       it needs at least 3.35 um, more than 7 sites. With the buffered cell at 7 sites
       the tile needs 344 sites and at 8 sites 360, against 340 in the 2 by 5 step
       tile; a search over all 18 allowed shapes finds none that fits. The next shapes
       hold 408 sites (446.7 um2, 0.733 of the hd equivalent) and fail the 0.65 row.
     - serious
     - Not fixed here. The gate-load cell stays at 6 sites, because no 5-site
       arrangement was found (``doc/leaf_template.rst``). The budget is rebuilt from
       drawn widths when the buffered cell and the inverters are drawn; reaching the
       0.65 row needs about 4 to 20 sites from elsewhere in the tile, for example a
       buffered cell that does not reuse this core's drawing.
     - ``plan:bench:tile_area`` and ``plan:cell:umtess__tile``, whose rows now state it.
   * - A one-finger inverter needs 0.95 um with its diffusion ends and difftap.3, more
       than 2 sites (0.92 um), so the nine select and CFG_DATA_N inverters take 27
       sites, not 18, and the buffers take 8, not 7.
     - serious for the tile
     - To be settled when the inverters are drawn: 3 sites each, or a cell of two
       inverters in 3 sites.
     - ``plan:cell:umtess__inv_1`` and ``plan:bench:tile_area``.
   * - The cell draws npc from edge to edge, and the rule table holds no npc.2, so a
       neighbour whose npc stopped short of its own edge would leave a gap under
       npc.2 (0.27 um) at the join.
     - minor
     - No change. The template draws npc across the whole width of every cell with
       poly contacts, so abutting bands merge (``doc/leaf_template.rst``, template
       table), and signoff's abutment check runs every pair of row cells in every flip.
     - signoff's abutment check of the central configuration.
   * - The cell script's comment gave the stretch of the row as 0.30 um; it is 0.38 um.
     - minor
     - Corrected.
     - ``umtess/cells/cfgsram.py``.

What held: the budget arithmetic of the change; that two stacked pad rows do not fit
at 5 sites; abutment of the cell with itself in seven placements; an mcon spot on a
track for every pin, with the GATE met1 blocking track 1.19 um over the cell and mcon
landings on tracks 0.85 and 1.53 um over most of it; and writes at eight corners that
were 17 to 32 ps slower with three times the estimated wiring on the storage nodes.
