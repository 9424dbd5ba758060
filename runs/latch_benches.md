# Configuration latch benches

The configuration latch `umtess__cfglatch_1` has four sign-off benches in `signoff/central.toml`: retention, read disturbance, write and loaded setup. The section below gives the sign-off run on the extracted layout. The sections after it are the schematic runs made while the layout was drawn, in plain ngspice on the hand-written CDL (`cdl/umtess__cfglatch_1.cdl`, and `cdl/umtess__mux2tg_1.cdl` for the LUT path). The CDL has no junction areas and no wiring, so there the storage node and the tree nodes carry less capacitance than after extraction.

## Sign-off run on the extracted layout

`signoff run signoff/central.toml` ran every row at both corners of the configuration on the netlists of `signoff extract`, with the committed Liberty for the loaded-setup bench. The figures are from `build/signoff/central/spec/values.csv` of that run.

| row | limit | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|---|
| `latch_retention_flips` | at most 0 | 0 | 0 |
| `latch_retention_excursion` | at most 100 mV | 27.0 mV | 28.1 mV |
| `latch_read_disturb_flips` | at most 0 | 0 | 0 |
| `latch_read_disturb_excursion` | at most 600 mV | 454.2 mV | 339.2 mV |
| `latch_write_errors` | at most 0 | 0 | 0 |
| `latch_loaded_setup_errors` | at most 0 | 0 of 36 | 0 of 36 |

The faults check planted `latch_feedback_open` (`tests/faults/latch_feedback_open.patch`, the feedback gate cut off from Q in the schematic and the layout script) and ran `latch_retention_flips` alone on it: 1 flip at ss_100C_1v60, so the row catches the fault. The loaded-setup row failed on the first Liberty of the extracted latch (5 writes at tt_025C_1v80 and 10 at ss_100C_1v60, then 2 and 1 after the push-out rule), because a write at the bare bisected bound turns on the simulator's options. The characteriser now adds a guard band (`runs/latch_setup_guard.md`), after which every write stores.

The skewed corners and ss_n40C_1v60 are not in the configuration, so signoff has not run these rows there.

## How the schematic decks were run

Each deck was run the way signoff runs it. A header was placed after the deck's title line, and the rest of the deck was left unchanged:

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice PROCESS
    .include cdl/umtess__cfglatch_1.cdl
    .include cdl/umtess__mux2tg_1.cdl
    .include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    .param vdd=VDD
    .temp TEMP

ngspice-45 ran in batch mode with one thread, on one core a run.

| corner | process | supply | temperature | role here |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C | configuration corner, rows must hold |
| ss_100C_1v60 | ss | 1.60 V | 100 C | configuration corner, rows must hold |
| ss_n40C_1v60 | ss | 1.60 V | -40 C | for the record |
| sf_100C_1v60, sf_n40C_1v60 | sf | 1.60 V | 100 C, -40 C | for the record |
| fs_100C_1v60, fs_n40C_1v60 | fs | 1.60 V | 100 C, -40 C | for the record |

## Benches

Every deck holds a stored 0 and a stored 1 in two latch instances, `xzero` and `xone`, and probes the storage node as `v(xzero.store)` and `v(xone.store)`.

| bench | stimulus | figures |
|---|---|---|
| `latch_retention` | GATE falls at 10 ns with a 1 ns edge, each D line moves to the other level at 15 ns, and GATE stays low to 50.02 us. Q and Q_N each carry 5 fF. | `excursion_mv` (largest move of the storage node from its rail from the start of the GATE fall to the end, worse of the two), `flips` (latches whose Q crossed half supply at any time in that window) |
| `latch_read_disturb` | After the same write, Q drives A1 of the first of four `umtess__mux2tg_1` stages in series, and each stage's A0 holds the other level. With the selects low, every tree node is precharged to the other level. At 20 ns all selects switch to the path from Q with 50 ps edges. The run ends at 50 ns. | `excursion_mv`, `flips` (Q on the wrong side of half supply at 50 ns), `misreads` (tree output on the wrong side at 50 ns), `switch_point_mv`, `q_excursion_*_mv` |
| `latch_write` | Seven writes, one every 15 ns, from a stored 1 set by `.ic`: 1 to 0, 0 to 1, 1 to 0, 0 to 0, 0 to 1, 1 to 1, 1 to 0. GATE rises and falls in 1 ns and is high for 3 ns between the edges. D moves with a 100 ps edge 2 ns before GATE rises and is held 8 ns after it falls. Q and Q_N each carry 5 fF. | `errors` (writes after which Q or Q_N is on the wrong side of half supply 5 ns after GATE falls), `write_time_ps` (GATE at half supply to Q at half supply, worst write) |

The read-disturb load is an assumption. Each tree node carries 1 fF of wiring between stages (`cwire`) on top of the cells' own devices, and the last node drives the kit's `sky130_fd_sc_hd__buf_4` with 10 fF on its output. Our own LUT output buffer is not drawn yet. The kit's buf_4 has the largest input of its buffers (2.4 fF in its tt Liberty), so it stands in for the heaviest output buffer. The other inputs are ideal sources. In the tile they are other latches and subtrees, which fight less during the select edge.

The retention deck caps the step at 100 ns. A flip of the healthy loop is regenerative: once the storage node crosses the forward inverter's switching point, Q runs to the other rail within a nanosecond and stays there, so the largest swing of Q over the window shows it whatever the step. A drift through an open feedback path takes microseconds. ngspice's error control shortens the step by itself at every source edge. Caps of 10 ns, 100 ns and 1 us gave the same figures in every printed digit at ss_100C_1v60 (5036, 539 and 92 time points). The read-disturb and write decks cap the step at 10 ps. A 2 ps cap moved the read-disturb excursion by 1 mV at tt.

Run time with models loaded from scratch was 8 to 30 s a corner in plain ngspice on this loaded machine, most of it spent loading the models (a one-resistor deck with the same models took 7 to 12 s). Under `signoff sim`, retention took 2 s, write 4 to 5 s and read disturbance 18 to 19 s a corner.

## Results

### Forward inverter switching point

Taken from `latch_read_disturb`, whose third latch is transparent (GATE high) while its D is swept, so that Q_N against the storage node is the forward inverter alone. The nearer rail is the smaller of the switching point and the supply minus the switching point.

| corner | switching point (mV) | nearer rail (mV) |
|---|---|---|
| tt_025C_1v80 | 830 | 830 (stored 0) |
| ss_100C_1v60 | 793 | 793 (stored 0) |
| ss_n40C_1v60 | 741 | 741 (stored 0) |
| sf_100C_1v60 | 658 | 658 (stored 0) |
| sf_n40C_1v60 | 606 | 606 (stored 0) |
| fs_100C_1v60 | 897 | 703 (stored 1) |
| fs_n40C_1v60 | 861 | 739 (stored 1) |

### Retention

| corner | stored 0 (mV) | stored 1 (mV) | `excursion_mv` | `flips` |
|---|---|---|---|---|
| tt_025C_1v80 | 11.2 | 31.6 | 31.6 | 0 |
| ss_100C_1v60 | 14.6 | 28.1 | 28.1 | 0 |
| ss_n40C_1v60 | 19.9 | 8.6 | 19.9 | 0 |
| sf_100C_1v60 | 10.5 | 26.1 | 26.1 | 0 |
| sf_n40C_1v60 | 8.8 | 3.2 | 8.8 | 0 |
| fs_100C_1v60 | 14.3 | 29.2 | 29.2 | 0 |
| fs_n40C_1v60 | 10.0 | 26.9 | 26.9 | 0 |

The excursion is almost all feedthrough of the GATE edge, at the end of the fall. From 12 ns to the end, after the edge, the storage node stays within 0.6 mV of its rail at ss_100C_1v60.

### Read disturbance

| corner | stored 0 (mV) | stored 1 (mV) | `excursion_mv` | Q, stored 0 (mV) | Q, stored 1 (mV) | `flips` | `misreads` |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 258 | 458 | 458 | 266 | 512 | 0 | 0 |
| ss_100C_1v60 | 226 | 339 | 339 | 237 | 373 | 0 | 0 |
| ss_n40C_1v60 | 187 | 329 | 329 | 193 | 386 | 0 | 0 |
| sf_100C_1v60 | 241 | 445 | 445 | 250 | 530 | 0 | 0 |
| sf_n40C_1v60 | 205 | 438 | 438 | 211 | 816 | 0 | 0 |
| fs_100C_1v60 | 236 | 332 | 332 | 251 | 357 | 0 | 0 |
| fs_n40C_1v60 | 191 | 308 | 308 | 199 | 338 | 0 | 0 |

A stored 1 at ss_100C_1v60 dips to 1.26 V, which agrees with the 1.2 V that the first review found.

The figure depends on the load. At tt_025C_1v80 the stored-1 excursion was 464 mV with 20 ps select edges, 410 mV with 200 ps edges, 336 mV with no wiring and 547 mV with 2 fF of wiring on each node. Two runs came closer to an extraction:

| run | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| CDL, as in the table above | 458 | 339 |
| CDL latch, mux stage from `signoff extract` (`build/extracted/umtess__mux2tg_1.spice`) | 544 | 405 |
| the same, latch with a junction area of 0.1197 um2 and perimeter of 1.41 um on every drain and source (the mux stage's outer diffusion) | 488 | 361 |

The diffusion of the tree raises the excursion, and diffusion on the latch's own nodes lowers it again.

### Write

| corner | `errors` | write 0 to 1 (ps) | write 1 to 0 (ps) | `write_time_ps` |
|---|---|---|---|---|
| tt_025C_1v80 | 0 | 244 | 236 | 244 |
| ss_100C_1v60 | 0 | 419 | 418 | 419 |
| ss_n40C_1v60 | 0 | 484 | 497 | 497 |
| sf_100C_1v60 | 0 | 260 | 244 | 260 |
| sf_n40C_1v60 | 0 | 352 | 346 | 352 |
| fs_100C_1v60 | 0 | 378 | 377 | 378 |
| fs_n40C_1v60 | 0 | 410 | 418 | 418 |

## Limits

| row | figure | limit | reason |
|---|---|---|---|
| `latch_retention_flips` | `latch_retention.flips` | at most 0 | no held value may change |
| `latch_retention_excursion` | `latch_retention.excursion_mv` | at most 100 mV | 693 mV short of the nearer rail's switching point at ss_100C_1v60. Healthy latches reach 32 mV. A feedback path that does not hold drifts past it before it flips. |
| `latch_read_disturb_flips` | `latch_read_disturb.flips` | at most 0 | no read may change the stored value |
| `latch_read_disturb_excursion` | `latch_read_disturb.excursion_mv` | at most 600 mV | 193 mV short of the switching point at ss_100C_1v60 (793 mV) and 230 mV at tt_025C_1v80 (830 mV), for mismatch, supply droop and wiring beyond 1 fF a node |
| `latch_write_errors` | `latch_write.errors` | at most 0 | every write must store its value |
| `latch_loaded_setup_errors` | `latch_loaded_setup.errors` | at most 0 | a write one Liberty setup time before GATE falls must store its value, loaded or not |

Each limit is one number for both configuration corners, taken against the smaller distance from a rail to the switching point. The skewed corners are not in the configuration yet. At sf_n40C_1v60 the stored-0 side is only 606 mV from the switching point, so 600 mV would leave nothing there, although the stored-0 excursion at that corner is 205 mV.

## Checks

**Planted fault, second simulation.** A copy of the CDL in `/tmp` had the feedback gate tied off (XN4's gate to VGND, XP4's gate to VPWR), and the retention deck was run on it unchanged:

| corner | `flips` | `excursion_mv` | stored 0 flips at |
|---|---|---|---|
| tt_025C_1v80 | 0 | 392 | not within 50 us |
| ss_100C_1v60 | 1 | 1599 | 14.7 us |
| ss_n40C_1v60 | 0 | 94 | not within 50 us |
| sf_100C_1v60 | 1 | 719 | 46.1 us |
| sf_n40C_1v60 | 0 | 92 | not within 50 us |
| fs_100C_1v60 | 1 | 1609 | 0.30 us |
| fs_n40C_1v60 | 0 | 143 | not within 50 us |

So both retention rows fail at ss_100C_1v60, and the excursion row also fails at tt_025C_1v80. With the estimated junction areas above, the faulty stored 0 flipped at 20.6 us at ss_100C_1v60, in the 20 to 30 us that the plan gives, and still within the 50 us hold.

**Estimate of that flip time from two small runs.** With the feedback gate open, the storage node is charged by the off input gate (D at 1.60 V) less the off feedback gate (Q at 0 V). A DC run of those four devices with the forward inverter's gates, at ss_100C_1v60, gave a net 124 pA into the node at 0 V, falling to 79 pA at 0.7 V and 73 pA at 0.8 V. An AC run of the same devices at 1 MHz, with Q_N held at 1.60 V, gave 1.53 fF on the node at 0 V, 1.46 fF at 0.4 V and 1.51 fF at 0.79 V. Integrating C dV / I from 0 V to the 793 mV switching point with C = 1.5 fF gives 12.6 us, against 14.7 us in the retention deck. The deck's node rose 32 mV in its first microsecond against about 80 mV that the DC current predicts, and rose 79 mV/us between 1 and 2 us, as predicted. We take the rest of the difference to be the forward inverter's gate-drain capacitance, which its gain multiplies near the switching point and which the AC run with Q_N held does not include.

**signoff.** With `umtess__cfglatch_1` added to `[library] cells` in a working copy (not committed), `signoff sim signoff/central.toml BENCH --schematic --corner CORNER` ran all three decks at tt_025C_1v80 and ss_100C_1v60. It printed the same figures as the plain runs in every digit it shows, and said that every row is met on the schematic. Without `--schematic` it stopped with "layout of umtess__cfglatch_1: there is no file build/gds/umtess__cfglatch_1.gds". `signoff run signoff/central.toml --only spec` fails all five rows. With the cell listed the reason is the missing layout. Without it, as committed, the retention and write rows fail with "bench ... instantiates none of the cells" and the read-disturb rows with "the row is about umtess__cfglatch_1, and bench latch_read_disturb holds only umtess__mux2tg_1, sky130_fd_sc_hd__buf_4".

## Loaded setup

`latch_loaded_setup` is a command bench (`benches/latch_loaded_setup.py`, cell `umtess__cfglatch_1`). At each corner it reads `liberty/central_CORNER.lib`: both setup tables of D against the falling GATE, the max_capacitance of Q, and the library's thresholds and slew derate. For every point of both tables it places one latch that starts transparent with the old value on D. D then moves to the new value with the table's D transition, and GATE falls with the table's GATE transition, its threshold crossing exactly one table setup time after D's. Each point runs with Q and Q_N both at Q's max_capacitance and both unloaded, so a 3 by 3 grid gives 36 latches in one transient (largest step 10 ps). Q is judged at half supply 10 ns after the last edge. The bench prints `errors` (the row, at most 0), `checked`, `max_capacitance_ff` and the least and greatest setup used. A Liberty file without the latch, a missing table, a garbled file or a failed simulation stops it with a non-zero exit.

It has not run on a real setup table yet. On the test case `tests/cases/loaded_setup/latch.lib` (setups of 2.0 to 2.8 ns, and 0.4 ns at the fastest edges of a 1 to 0 write) at tt_025C_1v80 on the CDL, exactly one of 36 writes failed: the 0.4 ns point with 32 fF. The same point unloaded stored its value, so the bench separates the two cases of the second review. A scan with the same setup at every point (10 ps step) gave 13 failures at 0.4 ns (12 of them at 32 fF), 3 at 1.0 ns (all with 1.5 ns D edges at 32 fF) and none at 2.0 ns. Near the edge the result depends on the step: at 0.4 ns, caps of 2, 10 and 20 ps gave 13 failures and 5 ps gave 10, because those latches go metastable and resolve either way. A setup that the characteriser bisected at max_capacitance sits on that edge by construction, so this row can fail by a step's difference between the two simulations.

As a trial, the latch characteriser that is not yet on this branch was run in a scratch folder on the schematic netlist (with a stand-in area, since the cell is not drawn), and the bench's measurement was run on the Liberty it wrote, again on the CDL. Its setups ran from 0.11 to 1.31 ns at tt_025C_1v80 and from 0.33 to 1.68 ns at ss_100C_1v60, with max_capacitance 32 fF. At those setups 7 of 36 writes failed at tt_025C_1v80 and 5 of 36 at ss_100C_1v60, all at 32 fF and most at the fastest GATE edge. With 10 ps added to every setup, none failed at either corner, nor with 30 ps or 100 ps added. The characteriser's constraint runs cap the step at 2.5% of the settling time, which is 169 ps at 32 fF, and the step was first taken for the cause. On the extracted latch at 4 fF it was not: at the failing point of tt_025C_1v80 (D falling, GATE 10 ps, D 140 ps) the characteriser's probe gave the same verdicts at steps of 43, 5 and 1 ps around the bound, and the difference came from the ngspice options (`runs/latch_setup_guard.md`).

With the latch listed in a working copy, `signoff sim ... latch_loaded_setup --schematic --corner tt_025C_1v80` ran the script, which stopped with "liberty/central_tt_025C_1v80.lib holds 0 cells named umtess__cfglatch_1, not one". The script's measurement run on signoff's own header and netlist files from that run gave the same single failure on the test case.

## Not run yet

- The skewed corners and ss_n40C_1v60 through signoff, which the configuration does not hold yet.
