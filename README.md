# umtess

umtess is a pitch-matched, full-custom eFPGA logic tile for SKY130 and the standard
cells it is built from. Every cell is drawn by a Python script on `klayout.db` that
reads one design-rule table, `rules/sky130.toml`, with no PCells. Each cell ships its
layout script, a hand-written CDL schematic, LEF, a Verilog model with a specify
block, and Liberty characterised with ngspice on the netlist that sign-off extracts.
FPGA architects tile the logic tile into arrays for their own sweeps; library
designers can reuse the leaf cells in routed blocks.

`doc/architecture.rst` describes the design as it stands and what is still to be
built. `doc/leaf_template.rst` covers the template and the cells drawn so far, and
`doc/design_review.rst` keeps the faults found in the design and what covers them.

## Setting up

Everything the project runs comes with the machine image: the `signoff` command, the
sky130A kit, ngspice, Magic, Netgen, KLayout (with the `klayout` module of Python
3.11), OpenROAD with OpenSTA (`sta`), OpenROAD-flow-scripts (`FLOW_HOME`, on the image
`/opt/orfs/flow`), Yosys and Icarus Verilog. The project installs none of them. `PDK_ROOT`
must name the folder that holds `sky130A`, which on the image is `/opt/pdk`:

    export PDK_ROOT=/opt/pdk PDK=sky130A

Without it the characteriser stops with "PDK_ROOT is not set; it must name the folder
that holds the sky130A kit, which comes with the machine image (there, /opt/pdk)".

## Commands

| command | what it does |
|---|---|
| `make` | draws every cell (`build/gds`), writes LEF (`build/lef`), extracts the cells with `signoff extract`, characterises them at the three corners (`build/liberty`), writes the Verilog with its specify block (`build/verilog`) and the area report (`runs/area_central.md`) |
| `make routed` | places and routes the central block (`flow/central`) with OpenROAD-flow-scripts on a copy of the sky130hd platform with our site, cells and rails in `build/central`, then checks that it holds exactly its netlist's cells with no routing or antenna violation and times it in OpenSTA at the three corners (`build/central/report.md`; the committed run is `runs/central_routed.md`), and simulates the routed netlist in Icarus Verilog with the cells' models and the bench `flow/central/slice_tb.v`, which writes 22 configurations through the latches and configuration cells and compares 4232 vectors with its own model |
| `make check` | builds as `make` does, routes the central block, makes the test venv in `build/venv` with pytest, runs the tests, `make margin` and `make storage`, runs `signoff run signoff/central.toml` whole, then prints `signoff/pending` |
| `make margin` | runs the switch mux margin deck at all 20 corners of the operating range (tt, ss, ff, fs, sf; -40 C, 100 C; 1.60 V, 1.95 V) on the extracted netlist and fails if X misses its rail at any, or if its rise or fall is above that corner's limit in `benches/mux4pass_margin_limits.toml`; part of `make check`, with the table in `build/mux4pass_margin.md` (the committed run is `runs/mux4pass_margin.md`). `MARGIN_NETLIST=FILE` runs another netlist of the cell |
| `make storage` | runs the write, retention, disturb and power-up decks of the configuration cell at all 20 corners of the operating range on the extracted netlist and fails on any error, flip, invalid power-up or figure past the limits of its spec rows; part of `make check`, with the table in `build/cfgsram_storage.md` (the committed run is `runs/cfgsram_storage.md`) |
| `make pin-access` | writes the LEF and routes four of each row cell (mux stage, latch, configuration cell, switch mux, mirror adder), one in each orientation, with OpenROAD on met1 to met3, then passes only if the router reaches every signal pin with no DRC violation (`runs/pin_access.md`) |

`make views` copies freshly built LEF, Liberty and Verilog over the committed ones
after a change that moves them; sign-off compares the two in its `rebuilt` check.
`.ci/run` checks that the tools of the image are present, installs `make` and
`rsync` if they are missing, and calls `make check`.

## Sign-off

`signoff` judges everything built here: DRC in the kit's KLayout deck and Magic's
full rules, abutment, LVS, extraction, LEF, the original-drawing check, logic,
Liberty and arcs against fresh ngspice runs, the benches, and the committed views.
Its last line is the verdict.

| verdict | exit | meaning |
|---|---|---|
| `SIGNOFF PASS` | 0 | every check passed or had nothing to judge; the only verdict that is signed off |
| `SIGNOFF OPEN` | 0 | everything that failed is listed in `signoff/pending`, each row with its reason |
| `SIGNOFF FAIL` | 1 | something failed that `signoff/pending` does not list |

`signoff/pending` also holds every cell, bench, fault and corner of the design that
is not built yet, so it is empty only when all of them are. The central configuration
ends `SIGNOFF PASS`: every check passes for the four central cells, the gate-load
configuration cell and the tap and fill cells at tt_025C_1v80, ss_100C_1v60 and
ss_n40C_1v60, routed block included.
No release is cut while `signoff/pending` holds a row.

The routed block is a four-bit slice of the central cells (a LUT2 of four latches and
three mux stages, a switch mux with its two select configuration cells and a mirror
adder in each bit, on one carry chain), placed and routed by `make routed` with the
flow's fixed seed. Its core is 27.14 x 26.18 um at 60.9% utilisation with the taps, and
its worst path, from a track through a switch mux and the carry chain to `sum[3]`,
takes 1.654 ns at tt_025C_1v80 and 7.044 ns at ss_n40C_1v60 (`runs/central_routed.md`).

The latch's setup and pulse width are the worse bound of 0.5 fF and its 4 fF rating
on Q and Q_N, which signoff's arcs check (simulating at 0.5 fF) does not share. The
configuration declares them as our own definition (`models.differs`), and the
`latch_constraints` rows judge every table point at both loads instead.

The benches of the latch (retention, read disturbance, write, loaded setup and
constraints) are rows of `signoff/central.toml`, and the planted fault `latch_feedback_open`
(`tests/faults/`) must make the retention row fail, which the faults check confirms.
The switch mux margin bench is a row of the configuration at its three corners, each
at -40 C and 100 C and at 1.60 V and 1.95 V; `make margin` runs the same deck at the
skewed and fast corners, which the configuration does not hold. Both hold the rise and
fall to the limits of `benches/mux4pass_margin_limits.toml`: at ss_n40C_1v60 and
ss_100C_1v60 the configuration's own Liberty at the deck's edge and load plus the 5%
that signoff's arcs check allows, and at the other corners the committed cell's delay
plus 25%. The sizing study's variant with 0.42 um pass devices fails four corners even
on its schematic (`runs/mux4pass_margin_pass042.md`).

Six scripts in `benches/` are studies of our own, not sign-off: `latch_setup_load.py`
(setup against the load on Q, `runs/latch_setup_load.md`), `latch_setup_guard.py`
(the setup bounds under other ngspice options, `runs/latch_setup_guard.md`),
`latch_other_load.py` (the latches' delays with the other output loaded differently
from the tables, `runs/latch_other_load.md`), `mux4pass_sizing.py` (the switch mux
sizing, `runs/mux4pass_sizing.md`), `cfgsram_sizing.py` (the configuration cell sizing,
`runs/cfgsram_sizing.md`) and `famirror_sizing.py` (the adder sizing,
`runs/famirror_sizing.md`). Each runs after
`make`, from the project's root. `spec_report.py` writes one cell's sign-off rows at
every corner from the `values.csv` of a `signoff run` (`runs/latch_signoff.md`).

## Cells

| cell | sites | area (um2) | function |
|---|---|---|---|
| `umtess__tap_1` | 1 | 1.0948 | n-well to VPWR, substrate to VGND |
| `umtess__fill_1` | 1 | 1.0948 | rails, well and implants |
| `umtess__fill_2` | 2 | 2.1896 | rails, well and implants |
| `umtess__mux2tg_1` | 4 | 4.3792 | X = S ? A1 : A0, two transmission gates, S and S_N a legal pair with arcs from both, unbuffered (`dont_use`) |
| `umtess__cfglatch_1` | 9 | 9.8532 | static latch, transparent while GATE is high, Q and Q_N both nodes of the storage loop, rated for 4 fF on each output |
| `umtess__cfgsram_1` | 6 | 6.5688 | configuration cell for gate loads: two cross-coupled inverters written from D and D_N through NMOS access devices while GATE is high; D and D_N a legal pair; Q and Q_N are the storage nodes. Over 20 corners: writes within 643 ps with a 1 ns GATE ramp, holds within 4.0 mV for 50 us, keeps 571 mV to its switching point under a switch mux (`runs/cfgsram_storage.md`) |
| `umtess__mux4pass_1` | 15 | 16.4220 | X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0) through an NMOS pass tree, a level restorer with a keeper and an output inverter; S0/S0_N and S1/S1_N legal pairs |
| `umtess__famirror_1` | 19 | 20.8012 | mirror full adder, SUM and COUT through output inverters; A, B and CIN on met1 |

The mux stage is 0.389 of the area of `sky130_fd_sc_hd__mux2_1`, which also holds a
select inverter and an output buffer. The latch is 0.656 of the area of
`sky130_fd_sc_hd__dlxtp_1`, which buffers D and drives Q from an output inverter.
The configuration cell is 0.437 of `dlxtp_1` and 0.667 of the latch.
The switch mux is 0.729 of `sky130_fd_sc_hd__mux4_2` (22.52 um2). The mirror adder is
1.039 of `sky130_fd_sc_hd__fa_1` (20.02 um2): 19 sites at our 2.38 um height against
the kit's 16 at 2.72 um (`runs/area_central.md`).

The configuration cell is six sites, one more than the plan's estimate: its two
storage straps cross the one row of poly pads that fits between the diffusions, and
each inner pad keeps li1 spacing from a strap (`doc/leaf_template.rst`). Its widths
come from a sizing study of 18 variants at all 20 corners on the schematic
(`runs/cfgsram_sizing.md`): 0.42 um access devices, 0.65 um pull-downs and 0.55 um
pull-ups. Q and Q_N are rated for 8 fF each, a switch mux select pin and its wire, and
the write, retention and power-up benches load them so. On the extracted cell at all
20 corners (`make storage`, `runs/cfgsram_storage.md`):

| figure | worst of 20 corners | row |
|---|---|---|
| write time, GATE ramping from 0 to VDD in 1 ns, GATE at half supply to the later of Q and Q_N, through a 300 fF data line from an inverter with the hd inv_1's devices | 643 ps (ss_100C_1v60; 483 ps at tt_025C_1v80, `runs/cfgsram_signoff.md`) | at most 1000 ps |
| storage node excursion over 50 us with GATE low and D, D_N at the other levels | 4.0 mV (ss_n40C_1v95) | at most 100 mV |
| least margin of a storage node to its switching point, driving a switch mux whose four data inputs toggle together | 571 mV (fs_100C_1v60) | at least 300 mV |
| cells not at a valid level 1 us after a 1 us supply ramp from 0 | 0 | 0 |

A slower GATE edge lengthens the write, and with GATE at the Liberty's 1.5 ns
max_transition the write exceeds 1000 ps at ss_100C_1v60.

D and D_N each present up to 7.3 fF while a write flips the cell (its Liberty
`capacitance`) and about 0.45 fF otherwise. GATE presents about 1.7 fF.

Q and Q_N of the latch and of the configuration cell are both nodes of the storage
loop, and each cell drives Q from Q_N's node or the other way round, so the load on one
output moves the other's edges. Every delay table puts the same load on both outputs,
as signoff's arcs check does. The tables hold within signoff's 5% or 2 ps only while
the other output carries the same load: to within 0.15 fF for the latch (0.2 fF
already misses) and to within at least 0.25 fF, the widest step tried, for the
configuration cell (`benches/latch_other_load.py`, `runs/latch_other_load.md`,
`runs/latch_other_load_umtess__cfgsram_1.md`). With the other output open, a table
lies up to 76% above the simulated delay for the latch and 65% for the configuration
cell, which hides hold violations; with the other output at its max_capacitance (4 fF
and 8 fF) a table lies up to 39% and 47% below it, which hides setup violations. No
one table is safe for both, so `signoff/pending` lists this. Load Q and Q_N equally
where their timing matters; otherwise time the cells with
`set_timing_derate -early -cell_delay 0.56` and `-late -cell_delay 1.64` on
`umtess__cfglatch_1`, and 0.60 and 1.90 on `umtess__cfgsram_1`. The tile's
configuration paths carry no timing, because they are written before use.

The switch mux is slowest when it passes a 1 cold. At ss_n40C_1v60 its Liberty
(`liberty/central_ss_n40C_1v60.lib`) gives up to 5.359 ns from a data input (A0 to
X rising, 0.01 ns input transition, 32 fF) and 6.264 ns from a select (S0 or S0_N
to X rising, 1.5 ns input transition, 32 fF). At fs_n40C_1v60, which
the Liberty does not cover, the margin bench measures 9.6 ns with 5 fF on X
(`runs/mux4pass_margin.md`), and `signoff/pending` keeps that corner open. Its data
inputs present about 10 fF each on a falling edge, which also carries the keeper's
current while the restorer turns, and about 5 fF on a rising one; Liberty's
`capacitance` is the larger.

Our site `umtess_7t` is 2.38 um high and the kit's `unithd` is 2.72 um, so our cells
cannot share rows with sky130_fd_sc_hd cells. OpenROAD refuses a floorplan with both
sites (IFP-0054, `runs/mixed_rows.md`). A block built from our cells therefore uses
our own tap and fill cells, and our own inverter, buffer and tie cells once those are
drawn. Until then a flow must run with port buffering, tie insertion, timing repair
and clock tree synthesis off, as `flow/central/config.mk` does.

## Time budget

CI must end within 60 minutes on a 2-core machine. That splits into build and
characterisation 20 minutes, routed blocks 10, sign-off 20, tests 5 and a margin
of 5. Measured on 2026-12-20 on this 8-core machine from a fresh clone of commit
533132b with an empty HOME, held to cores 0 and 1 by `taskset`, while other work ran
on the other cores:

| part of `.ci/run` | 2 cores |
|---|---|
| whole run (tool checks, then `make check`) | 1355 s |
| drawing, extraction and characterisation, within `make` | 526 s |
| `make routed` (flow, report and slice bench) | 156 s |
| tests | 167 s |
| `make margin` (20 corners) | 67 s |
| `make storage` (20 corners) | 311 s |
| `signoff run signoff/central.toml` | 118 s |

Characterisation is the largest part. It runs one ngspice session per cell and
corner, each of which loads the models once and then loops over the table points, so
five cells at three corners make fifteen sessions. The switch mux, with 2008
transients a corner, and the two latches, whose setup, hold and pulse width are
bisected in 13 steps at two loads, take the longest, so more cores than sessions do
not shorten it. The routed block always runs with two threads, the count at which its
result was seen to repeat exactly, and detailed routing takes most of its time. The
slowest tests are the OpenROAD pin-access runs of the five row cells, the
loaded-setup bench on its test Liberty, the setup cross-check against a hand sweep
and the storage benches that simulate the extracted cell. Making the test venv
downloads pytest, which varied by several seconds between runs. `make pin-access`
takes about 17 s on its own.
