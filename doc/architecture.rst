Architecture
============

umtess is an eFPGA logic tile for SKY130 built from leaf cells of our own, placed on a
site of our own and pitch-matched to each other. Every cell, and later the tile and
the array, is drawn by a Python script on ``klayout.db``. The scripts take every kit
rule and every template value from ``rules/sky130.toml``, under the kit's rule names,
and use no PCells. Each cell has a hand-written CDL schematic, a LEF written from the
drawn shapes, a Verilog model whose specify block comes from the typical Liberty, and
Liberty characterised by ``umtess/characterise/`` on the netlist of
``signoff extract``.

Built so far are the tap cell, the two fill cells, the four central cells (the
transmission-gate mux stage, the configuration latch, the switch mux and the mirror
adder) and the gate-load configuration cell, with the central sign-off configuration at
three corners and its routed block.
Everything else below is planned, and each planned part stands as a row in
``signoff/pending``.

Leaf template
-------------

Every leaf cell is a whole number of sites of ``umtess_7t`` and shares one set of
rails, wells and implant bands, so any cell abuts any other in either flip and
mirrored rows share rails and n-well.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - site
     - ``umtess_7t``, 0.46 x 2.38 um: the kit's 0.46 um vertical track pitch wide and
       seven 0.34 um met1 tracks high
   * - rails
     - VGND at the bottom edge and VPWR at the top, met1 0.34 um wide over li1
       0.17 um wide, centred on the edge and joined by one mcon in every site
   * - n-well
     - from 1.28 um to the top edge, 0.19 um past both side edges
   * - implants
     - nsdm from 0.19 um below the bottom edge up to 1.01 um, psdm from 1.455 um to
       0.19 um above the top edge
   * - tap bands
     - in the tap cell only, nsdm 0.19 um either side of VGND and psdm 0.19 um either
       side of VPWR
   * - npc
     - one band across the whole cell around the poly contacts, so the bands of
       neighbouring cells merge
   * - supply ports
     - VPWR, VGND, VPB (n-well) and VNB (substrate); the cells are tapless

Wiring inside a cell is li1. Met1 is used for the rails and only otherwise where a cell
cannot be wired in li1 and poly within its width. All transistors are
``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` at 0.15 um length, unless a
keeper needs a longer one. The reasons for each template value are in
``doc/leaf_template.rst``.

We expect 2.38 um to hold every central cell. If the mirror adder does not fit, the
height grows to 2.72 um for every cell at once, and the cell areas at both heights are
recorded.

Pin access
~~~~~~~~~~

A router must reach every signal pin from met1 without moving anything inside the
cell. The rule for every cell is:

- Every signal pin has shapes on li1.
- At least one spot on each signal pin takes an mcon with the met1 landing of the
  technology LEF's ``L1M1_PR`` via (0.29 x 0.23 um) where the landing stays clear of
  every other net's metal by the met1 spacing (``m1.2``) and stays half that spacing
  inside the cell's side edges.
- Where the shape allows, the spot lies on a met1 track of the technology LEF,
  y = 0.17 + 0.34 k. Because 2.38 um is seven track pitches, the tracks fall at the same
  height in every row.
- Any met1 in a cell other than the rails is either part of a pin, and then also drawn
  on the met1 pin purpose and listed under that pin in the LEF, or an obstruction
  (``OBS``) in the LEF.

The spots of all the signal pins of a cell must also fit at once, with their landings
clear of each other, because the router places them all in one instance. The ``lef``
check of ``signoff`` judges that every metal is under a pin or an obstruction, but not
that an access spot exists, so ``umtess/access.py`` finds the spots from the drawn
shapes and ``tests/test_access.py`` holds every cell to the rule. The OpenROAD run in
``runs/pin_access.md`` places four instances of each row cell, one in each
orientation, on our site and has the detailed router reach every signal pin. The routed
block of the central configuration signs it off.

Rows of our own
~~~~~~~~~~~~~~~

The kit's ``unithd`` site is 2.72 um high, so our cells cannot share rows with
sky130_fd_sc_hd cells. OpenROAD refuses a floorplan with both sites
(``runs/mixed_rows.md``). A block of our cells therefore takes its tap and fill cells
from this library, and its inverters, buffers and tie cells too once they are drawn.
``signoff`` places row cells between taps of our own only because ``library.tap``
names ``umtess__tap_1``, so the tap and fill cells belong to every configuration.

Cells
-----

Ports follow the kit's names: A for data, S for select, X for a non-inverting output,
Y for an inverting one, Q and Q_N for storage. A select that arrives in both
polarities is declared to ``signoff`` as a legal pair, so its checks drive the two
together.

.. list-table::
   :header-rows: 1
   :widths: 24 12 24 40

   * - Cell
     - State
     - Ports
     - Role in the tile
   * - ``umtess__tap_1``
     - drawn
     - VPWR, VGND
     - one in every row; ties the n-well to VPWR and the substrate to VGND
   * - ``umtess__fill_1``, ``umtess__fill_2``
     - drawn
     - supplies only
     - fill gaps in the rows
   * - ``umtess__mux2tg_1``
     - drawn
     - A0, A1, S, S_N, X
     - the fifteen stages of the LUT tree, and the output select
   * - ``umtess__cfglatch_1``
     - drawn, central
     - D, GATE, Q, Q_N
     - none; a general-purpose D latch of the library, too wide for the tile's 25 bits
   * - ``umtess__cfgsram_1``
     - drawn, central
     - D, D_N, GATE, Q, Q_N
     - the eight switch mux selects and MODE
   * - ``umtess__cfgsrambuf_1``
     - planned, central
     - D, D_N, GATE, X
     - the sixteen LUT truth-table bits
   * - ``umtess__mux4pass_1``
     - drawn, central
     - A0 to A3, S0, S0_N, S1, S1_N, X
     - one switch mux for each side of the switch box
   * - ``umtess__famirror_1``
     - drawn, central
     - A, B, CIN, SUM, COUT
     - the full adder of the carry chain
   * - ``umtess__inv_1``, ``_2``, ``_4``
     - planned
     - A, Y
     - the LUT's four select inverters
   * - ``umtess__buf_1``, ``_2``, ``_4``
     - planned
     - A, X
     - the LUT output buffer and the output select buffer
   * - ``umtess__tie_1``
     - planned
     - HI, LO
     - constants in routed blocks
   * - ``umtess__mux4tg_1``
     - planned
     - as ``umtess__mux4pass_1``
     - none; transmission-gate switch mux, compared with the pass-transistor one
   * - ``umtess__fatgate_1``
     - planned
     - as ``umtess__famirror_1``
     - none; transmission-gate full adder, compared with the mirror adder

The central cells are the latch, the mux stage, the switch mux and the mirror adder,
with the tap and fill cells. The two configuration cells join them in the central
configuration. All of them must pass every check before any library cell is drawn.

Mux stage
~~~~~~~~~

``umtess__mux2tg_1`` is two transmission gates into a shared X, X = S ? A1 : A0, with
0.42 um wide devices. It has no select inverter and no output buffer. S_N comes from
outside, from an inverter that a whole tree level shares or from a latch's other
output, and S with S_N is the legal pair ``S ^ S_N``. Both diffusion rows run data
input, S_N gate, X, S gate, data input, so the two gate columns run straight from NMOS
to PMOS. Each data input therefore sits at opposite ends of the two rows. A1 crosses X
in li1 along the bottom of the cell and A0 crosses on a met1 jumper, which is part of
the A0 pin. The jumper runs round the right of the S pad, so that S, S_N, X and A1
each keep an access spot on a met1 track. With li1 and poly alone the crossing needs
a fifth site. The cell is four sites, 4.3792 um2, which is 0.389 of
``sky130_fd_sc_hd__mux2_1`` (``runs/area_central.md``).

S and S_N each have arcs to X, characterised with the other pin of the pair switching
the opposite way at the same instant, as ``signoff`` drives a legal pair. The Liberty
function ``(A0&S_N) | (A1&S)`` names both, so a late S_N from its select inverter is on
a timed path. The two arcs are equal by construction, and skew between S and S_N is
not characterised. The Verilog model gives x on X whenever S equals S_N, where the
silicon has A0 and A1 fighting.

Because the stage is unbuffered, the load on X is hidden from whatever drives A0 or
A1. With ``sky130_fd_sc_hd__inv_1`` on A0 and 20 fF on X, the chain is 34% slower at
tt_025C_1v80 than its two Liberty arcs added (``runs/issue7_mux_driven.md``). The
Liberty therefore marks the stage ``dont_use``, and paths through it are to be timed
from blocks characterised whole (the LUT4 block and the tile). The ``mux_driven``
bench keeps the figure as a recorded row of the central configuration.

Configuration latch
~~~~~~~~~~~~~~~~~~~

The latch is transparent while GATE is high and makes the complement of GATE
itself. Its input transmission gate feeds a forward inverter (output Q_N) and a
feedback inverter (output Q), closed into a loop by a clocked feedback gate. Both
outputs are nodes of the storage loop, so a LUT leaf on Q shares charge with the tree
behind it when a select changes, which the read-disturb bench covers. The latch has no
reset, because the fabric is always configured before use. Its benches write every
value with a 1 ns GATE edge, hold each value 50 us with D at the other level, and
check a write one setup time before GATE falls with Q at its maximum load.

The latch's Liberty takes the form of ``sky130_fd_sc_hd__dlxtp_1``: a ``latch`` group
on IQ and IQN, arcs to Q and Q_N from D and from the rising edge of GATE, setup and
hold of D against the falling edge of GATE, and a minimum high pulse on GATE. The
delay tables are taken with the same load on Q and Q_N, as where the two outputs
drive a select pair. A GATE arc starts from a stored value that an earlier GATE pulse
wrote, with D at the other level.

Setup, hold and pulse width come from a bisection of 13 steps on a 3 by 3 grid of
GATE and D transitions (10, 140 and 1500 ps). Every bracket spans both signs and
must fail at its low end and pass at its high end, or the run stops. A probe passes
when Q and Q_N lie within 10% of VDD of the written rails from the settling time after
the last edge to the end of the run, and an output that keeps its level must stay
that close to its rail throughout. A write of setup or pulse width must also carry
each changing output past half supply no more than 10% later than a write that is
not marginal, which keeps the bound clear of the metastable edge. Every bound then
gets a guard band of 5 ps and 5% of its size, because near the bound the write turns
on a race of a few ps that moves with the simulator's options
(``runs/latch_setup_guard.md``). Every constraint is bisected at two loads on Q and
Q_N, the lightest of the tables (0.5 fF) and max_capacitance, and the worse bound is
kept. A slow Q writes the old level back through the feedback gate, so setup and pulse
width grow with the load (second review, case 1); a fast Q carries a late D change into
the loop, which works on hold the other way.

The max_capacitance of Q and Q_N is 4 fF, one LUT leaf (2.6 fF on A0 of the mux
stage) and its wire. Setup rises steeply with the load on Q (``runs/latch_setup_load.md``),
so a larger rating would give every user of the cell setup times several times what a
lightly loaded latch needs. signoff's arcs check simulates setup and pulse width with
0.5 fF on the outputs alone, where the latch writes more than 30% inside the 4 fF
bound at the 10 ps GATE edge (setup at tt_025C_1v80 and ss_n40C_1v60, pulse width at
ss_n40C_1v60). The configuration therefore declares both as a definition of our own
(``models.differs``), and two rows of our own judge them at every point of the
tables and every corner instead: at the table value a write stores at 0.5 fF and at
4 fF (and, for pulse width, of both values), and at 0.7 of it a write fails in one of
those cases at least, so no entry lies more than 30% above the bound of the case that
sets it (``benches/latch_constraints.py``). Hold is still compared by signoff. The
loaded-setup bench writes at every setup point with ngspice's default options as
well.

The latch is nine sites wide (9.8532 um2, 0.656 of ``sky130_fd_sc_hd__dlxtp_1``);
``doc/leaf_template.rst`` gives its layout.

Configuration cell
~~~~~~~~~~~~~~~~~~

``umtess__cfgsram_1`` holds a configuration bit whose loads are MOS gates only: two
cross-coupled inverters on Q and Q_N, written through NMOS access devices from D and
D_N while GATE is high. D and D_N are a legal pair, and its Liberty has a latch group
with GATE as enable and D as data; D_N has arcs of its own. Q and Q_N are the storage
nodes and are rated for 8 fF each. The cell is six sites (6.5688 um2, 0.437 of
``sky130_fd_sc_hd__dlxtp_1``), one more than the plan's estimate;
``doc/leaf_template.rst`` gives the layout and the reason, and
``doc/design_review.rst`` what the extra site does to the tile's budget.

Its write, retention, disturb and power-up benches are rows of the central
configuration and run at all 20 corners in ``make storage``
(``runs/cfgsram_storage.md``). The LUT bits will use ``umtess__cfgsrambuf_1``, the
same core with an output inverter, because a LUT leaf must not see a storage node.

Switch mux
~~~~~~~~~~

``umtess__mux4pass_1`` is a two-level tree of NMOS pass transistors whose selects come
from two configuration cells, each giving Q and Q_N. They are declared as the legal pairs
``(S0 ^ S0_N) & (S1 ^ S1_N)``. The tree is binary coded, so exactly one input reaches
the inner node in every configuration. The inner node rises only to about a threshold
below the supply, so a level restorer follows: an inverter with a low switching point,
a weak PMOS keeper fed back from it, and an output inverter. A rising input is slowest
at cold slow NMOS, so this cell brings the corner ss_n40C_1v60, and its margin bench
runs at tt, ss, ff, fs and sf at both temperature and both supply ends.

The pass devices are 0.65 um, as wide as the NMOS row allows, because a narrow NMOS
has a higher threshold and passes a lower 1. The restorer has a 1.26 um NMOS and a
0.42 um PMOS that is 0.35 um long, and the keeper is 0.42 um wide and 0.5 um long. A
restorer PMOS of 0.15 um did not switch at fs_n40C_1v60 with these pass devices, so
the restorer PMOS is long like the keeper. ``doc/switch_mux_sizing.rst`` gives the
method and the inner-node levels. The cell is 15 sites (16.422 um2, 0.729 of
``sky130_fd_sc_hd__mux4_2``).

Its arcs are taken from the side state that pulls against the selected path: every
data input that changes no output before or after the edge sits at the level opposite
to the output's, so the devices that are off leak against the moving node. That keeps
24 of the 128 switching edges that the legal states give, and signoff's arcs check, which
simulates the slowest side state, passes at all three corners. A passed 1 takes up to
about 6 ns to reach X at ss_n40C_1v60, so each of its runs settles for 12 ns. The data
inputs take about 10 fF of charge on a falling edge, which also carries the keeper's
current while the restorer turns, and about 5 fF on a rising one (0.010 and 0.005 pF
for A0 at tt_025C_1v80); Liberty's ``capacitance`` is the larger.

Full adder
~~~~~~~~~~

``umtess__famirror_1`` is the mirror full adder with an inverter on each output. The
transmission-gate adder ``umtess__fatgate_1`` is drawn later for comparison, and both
are measured beside ``sky130_fd_sc_hd__fa_1`` at every corner.

The adder fits the 2.38 um template, so the template keeps its height. It is 19 sites
(20.8012 um2, 1.039 of ``sky130_fd_sc_hd__fa_1``) with 0.42 um NMOS and 0.55 um PMOS
throughout, chosen by a schematic study in the survey's fixture
(``runs/famirror_sizing.md``). A, B and CIN run on met1 as pins, because one row of
poly pads and one li1 lane fit between the diffusions and the three inputs
interleave along the row. Its characterisation runs settle for 3 ns after each edge, because
at ss_n40C_1v60 the inner nodes of its stacks still drew 2.5 uA 1 ns after an
unloaded edge. The characteriser refuses any run of a combinational cell that ends
with more than 100 nA on a supply or an input, since energy and pin charge take the
current at the end as leakage.

LUT4
----

``umtess__lut4_1`` is fifteen mux stages, four select inverters and an output buffer,
with X = T[{I3, I2, I1, I0}]. It is signed off as a block with its own taps, and its
Liberty is what times paths through the mux stages. The tile does not place the block
but the same stages and inverters with the same netlist, in its own rows next to the
configuration cells that hold T0 to T15. A buffer after the second tree level is added only if a
simulation shows that it shortens the select-to-output delay at the slow corner.

Logic tile
----------

``umtess__tile`` holds one LUT4, one mirror adder, an output select, a switch box and
25 configuration bits in configuration cells. Every side has one routing track each way.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Connection
   * - LUT4
     - I0 = W_IN, I1 = S_IN, I2 = E_IN, I3 = N_IN
   * - full adder
     - A = W_IN, B = S_IN, CIN from the tile below, COUT to the tile above
   * - output select
     - O = MODE ? SUM : LUT output, through a mux stage and a buffer
   * - switch box
     - one switch mux per side, choosing among the other three inputs and O

.. list-table::
   :header-rows: 1

   * - Output
     - Code 0
     - Code 1
     - Code 2
     - Code 3
   * - E_OUT
     - W_IN
     - N_IN
     - S_IN
     - O
   * - W_OUT
     - E_IN
     - N_IN
     - S_IN
     - O
   * - N_OUT
     - S_IN
     - W_IN
     - E_IN
     - O
   * - S_OUT
     - N_IN
     - W_IN
     - E_IN
     - O

Every routing wire has exactly one driver in every configuration, the random one at
power-up included, so no configuration can short the supplies. A configuration can
still close a combinational loop through several tiles, and the bitstream tool
refuses such a configuration.

Floorplan and edges
~~~~~~~~~~~~~~~~~~~

The tile is a block drawn by its own script from a netlist and a track table, not by a
router.

- The width is a multiple of 7.82 um, which is 17 sites and 23 track pitches of
  0.34 um, so vertical pins stay on the met2 grid in any column of an array.
- The height is an even number of rows, a multiple of 4.76 um. Rows alternate R0 and
  MX, and both the top and bottom edges are VGND rails, so a tile abuts the one above
  it without joining VPWR to VGND.
- Every row has one ``umtess__tap_1``, placed so that every diffusion of the row is
  within the kit's tap distance of it inside the tile. The rule then holds whatever
  sits next to the tile, and the array edge needs no end taps.
- Cells use li1 and met1, tile wiring met1 to met3, and power one VPWR and one VGND
  strap on met4, joined to every rail of its net by stacked vias. Met5 is left to the
  parent block.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Edge signal
     - Layer
     - Track
   * - W_IN with E_OUT, W_OUT with E_IN
     - met3
     - y = 0.34 + 0.68 k, one track for each pair, the same on both sides
   * - S_IN with N_OUT, S_OUT with N_IN, CIN with COUT
     - met2
     - x = 0.23 + 0.46 k, one track for each pair, the same on both edges
   * - CFG_DATA[4:0]
     - met2
     - through the tile from bottom to top
   * - CFG_FRAME[4:0]
     - met3
     - through the tile from left to right

An output and the input it meets in the next tile share a track, so abutment joins
them with no wire between tiles. The via stacks under the straps leave met2 and met3
pads on the rails, so a horizontal signal that crosses the tile uses only met3 tracks
with k = 1, 2, 4 or 5 (mod 7).

Configuration
~~~~~~~~~~~~~

The 25 bits are five frames of five. CFG_DATA[4:0] runs vertically through every tile
of a column and CFG_FRAME[4:0] horizontally through every tile of a row, and five
inverters in each tile make CFG_DATA_N[4:0]. The configuration cell of frame f and
bit b takes CFG_DATA[b] on Q and CFG_DATA_N[b] on Q_N while CFG_FRAME[f] is high.

.. list-table::
   :header-rows: 1

   * - Frame
     - Bit 0
     - Bit 1
     - Bit 2
     - Bit 3
     - Bit 4
   * - 0
     - T0
     - T1
     - T2
     - T3
     - T4
   * - 1
     - T5
     - T6
     - T7
     - T8
     - T9
   * - 2
     - T10
     - T11
     - T12
     - T13
     - T14
   * - 3
     - E_SEL0
     - E_SEL1
     - W_SEL0
     - W_SEL1
     - T15
   * - 4
     - N_SEL0
     - N_SEL1
     - S_SEL0
     - S_SEL1
     - MODE

The map is to be held once, in ``umtess/bitstream.py``, from which the Verilog model,
the benches and the datasheets take it.

An array is written one tile row and one frame at a time. The frame's data for every
tile of the row is applied to all columns at once and the row's strobe is pulsed, so
a tile row takes five pulses and the 2x2 macro ten. Both bits of a select share a
frame, so a select never passes through a code that neither the old nor the new
configuration holds. A rewrite still passes through mixed states, and one of them can
close a loop that neither configuration has. The bitstream tool therefore emits only
sequences whose every intermediate state is free of loops, setting selects to code 0
(straight through) first where needed, and it refuses a sequence that it cannot make
safe. Icarus Verilog runs the model with ``-gspecify``, so a loop that does occur
oscillates with delay instead of hanging the simulation.

In a wide array the far end of a strobe falls later than the near end, so the
configuration port's hold time grows with the number of columns. The datasheet gives
it per column from the characterised strobe delay.

Macro
-----

``umtess__array2x2`` is four tiles abutted. Its pins are the edge signals of the outer
tiles, indexed by row or column, CFG_DATA for each column and CFG_FRAME for each row
(each reachable from both ends), CIN and COUT for each column, and the met4 straps.
``umtess array COLS ROWS`` is to draw any size from the same tile, but only the 2x2
macro is characterised and signed off.

The tile and macro Liberty hold pin capacitances, the configuration port's setup, hold
and pulse width, and worst-case arcs through one switch mux, through the LUT and along
the carry chain, each measured in the configuration that enables it. Only COUT has a
Liberty function (the majority of W_IN, S_IN and CIN in every configuration). The
other outputs depend on the configuration, and the macro benches prove their logic.

The macro's limits are the specification's, locked, and the project's copy is
``signoff/macro.limits.toml``:

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Bench
     - What it does
     - Limits
   * - lut_codes
     - loads 0xAAAA, 0xCCCC, 0xF0F0, 0xFF00 and 0x00FF into every tile through the
       configuration port, applies all 16 input codes, routes through turned and
       straight connections, reads O on E_OUT too, and compares with the Verilog model
     - no mismatch, at least 320 outputs checked, at least 16 switch-box connections
       toggled
   * - add4
     - configures a 4-bit ripple adder across the four tiles and compares sums and
       carries with the Verilog model, the full ripple included
     - no error, at least 16 operand pairs
   * - tile_area
     - compares the tile with the sky130_fd_sc_hd cells that do the same functions
       (609.3 um2)
     - at most 396 um2 (0.65); 335.1 um2 (0.55) as a stretch row

Two planted faults must each fail a bench while LVS still passes:
``lut_select_swap`` exchanges I0 and I1 at the LUT4 block and fails lut_codes, and
``latch_feedback_open`` stops the latch's feedback gate from ever conducting, so the
storage node is dynamic once GATE falls, and fails the retention bench.

Sign-off
--------

``signoff run`` judges the project in three configurations, each with its own Liberty
per corner (``liberty/CONFIGURATION_CORNER.lib``), because a Liberty file that holds a
cell the configuration does not list fails its ``liberty`` check.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Configuration
     - State
     - Cells
     - Also judges
   * - ``signoff/central.toml``
     - in use
     - tap, fill, the four central cells and the gate-load configuration cell
     - the ``mux_driven`` recorded row, the latch benches, the configuration cell's
       storage benches, the switch mux margin bench and the routed block of these cells
   * - ``signoff/library.toml``
     - planned
     - every leaf cell and the LUT4 block
     - the routed block of every row cell
   * - ``signoff/macro.toml``
     - planned; its locked limits are already in the repository
     - the tile and the 2x2 macro
     - the macro benches and the planted faults

For the cells, ``signoff`` runs DRC in the kit's KLayout deck and in Magic's full rules,
abutment in every flip, LVS, extraction, LEF, the check that no cell copies a kit cell,
logic, Liberty, and arcs against its own ngspice runs to 5% or 2 ps. It also compares
the committed LEF, Liberty and Verilog with freshly built ones. The central
configuration ends ``SIGNOFF PASS``.

A routed block places and routes every row cell of its configuration with
OpenROAD-flow-scripts. The library's block is a structural netlist of the tile, with
the LUT4 block flattened into its stages, plus one instance of every row cell that the
tile does not use. The flow runs on a copy of the sky130hd platform that the build
makes under ``build/``, with our site and our tap, fill, tie and buffer cells. The
central block is routed with port buffering, timing repair and tie insertion off, so
it holds only the cells of its configuration.

Central routed block
~~~~~~~~~~~~~~~~~~~~

The tile is not designed yet, so the central block is a four-bit slice built from the
cells the tile will use (``flow/central/slice.v``). Each bit holds a LUT2, whose four
latches are read by a tree of three mux stages, and a switch mux, whose two select
bits are ``umtess__cfgsram_1`` configuration cells that pick one of four tracks. A
mirror adder adds the two with the ripple carry. The library has no inverter yet, so
each LUT input and each select data line arrives with its complement from a port. All
six storage cells of a bit share one strobe, and the data lines run across the four
bits. The LUT bits stay in latches until the buffered configuration cell is drawn.

Yosys flattens the netlist against the typical Liberty, and ``make routed`` places and
routes it with OR_SEED 1 and two threads. The platform is the flow's sky130hd, copied to
``build/central/platform`` with our site, LEF, Liberty and GDS, and these changes:

- ``umtess__tap_1`` at most 14 um apart in every row, and both fill cells;
- met1 followpins 0.34 um wide over the cells' own rails, and met4 straps 1.6 um wide
  at a 13.8 um pitch that carry the supply pins;
- the kit's nominal OpenRCX rules (``rules.openrcx.sky130A.nom.calibre``), because the
  platform's own rules file is a link to another platform that the copy does not follow.

Port buffering, tie insertion, timing repair, antenna repair and clock tree synthesis
are off. The flow calls ``repair_design`` after placement and clock tree synthesis
whatever its settings, and both stop without a buffer cell, so
``flow/central/keep_netlist.tcl`` makes them do nothing; the block has no clock.

``flow/central/report.py`` then checks that the placed logic instances are exactly
those of the netlist, with the same connections in the flow's final netlist, that
every cell of the configuration is used and no other, that the detailed router and
the antenna check left no violation, and that every connected driver has parasitics.
It times the block in OpenSTA at the three corners with the flow's parasitics
(``runs/central_routed.md``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - core
     - 27.14 x 26.18 um, 11 rows, 710.5 um2
   * - cells
     - 44 logic (16 latches, 8 configuration cells), 19 taps, 139 fills
   * - utilisation
     - 60.9% with taps, 57.9% logic alone
   * - worst path, tt_025C_1v80
     - 1.654 ns
   * - worst path, ss_100C_1v60
     - 2.826 ns
   * - worst path, ss_n40C_1v60
     - 7.044 ns

At every corner the worst path runs from a track input (``track[1]`` at tt_025C_1v80,
``track[0]`` at the slow corners) through a switch mux and the carry chain to
``sum[3]``. At ss_n40C_1v60 the switch mux passing a 1 takes 4.90 ns of the 7.04 ns.
The delays are reported, not held to a limit, since the slice has no
specification of its own. The report also lists every pin past a limit of its cell's
Liberty (max_capacitance, max_transition, max_fanout) at each corner: three latch Q
nets, each a LUT leaf and its wire, carry 5.0 to 5.4 fF against the latch's 4 fF, and
``signoff/pending`` keeps them open until the LUT bits move to the buffered
configuration cell. The select nets of the configuration cells stay inside their 8 fF. The signoff ``routed`` check runs DRC and LVS on the block;
neither it nor our report checks metal density.

``flow/central/slice_tb.v`` uses the routed netlist as a user would, in Icarus Verilog
with the cells' models and their specify delays. It writes 22 configurations through
the latches and configuration cells, then compares the sums and the carry out with its own model: every LUT2
table in every bit at every input word, every track select with each track at 0 and
1, and a carry that rises and falls through all four adders, 4232 vectors in all. The
select cells are written with D_N at the complement of D.
An x or z on an output counts as a mismatch. ``make routed`` runs it on the flow's
final netlist, and ``tests/test_slice_sim.py`` also runs it on the source and on six
planted faults in ``tests/faults/``, each of which it must catch. Icarus does not run
the latch's setup and width checks, so the bench keeps its data 2 ns either side of
each strobe, far outside them.

The first run of the block showed that OpenSTA's ``report_power`` stopped with
STA-0226 on our Liberty, because its output power tables were indexed by
``input_net_transition``, which OpenSTA's power model does not read. The characteriser
now writes ``input_transition_time`` there, as the kit's Liberty does, and
``tests/test_sta.py`` runs ``report_power`` at every corner.

The operating range is -40 C to 100 C at 1.60 V to 1.95 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - State
   * - tt_025C_1v80
     - tt
     - 1.80 V
     - 25 C
     - characterised, typical
   * - ss_100C_1v60
     - ss
     - 1.60 V
     - 100 C
     - characterised, slow
   * - ss_n40C_1v60
     - ss
     - 1.60 V
     - -40 C
     - characterised, cold slow
   * - ff_n40C_1v95
     - ff
     - 1.95 V
     - -40 C
     - added after the central cells pass

The switch mux margin bench also runs at fs, sf and ff at both ends of temperature
and supply, from its own command (``make margin``), and the latch benches are to
follow there. It holds the rise and fall at each of its 20 corners to a limit with
its reason (``benches/mux4pass_margin_limits.toml``): at the configuration's corners
the Liberty's own delay at the deck's edge and load plus the 5% that the arcs check
allows, elsewhere the committed cell's extracted delay plus 25%. The design review of the drawn switch mux found that it passes a 1 in
9.7 ns at fs_n40C_1v60, twice its time at ss_n40C_1v60, so the Liberty does not bound
it at that corner. Making fs_n40C_1v60 a characterised corner is open. Its design
review found that the switch mux then needs a 25 ns settling window and that its X
rises in up to 1.95 ns there, beyond the 1.5 ns top of the transition index, so the
change waits for a stronger output stage or a per-corner max_capacitance
(``doc/design_review.rst``, ``signoff/pending``).
