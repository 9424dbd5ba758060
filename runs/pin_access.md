# Pin access of the row cells in OpenROAD

The leaf template in the architecture note asks that OpenROAD's router reach every signal pin of our cells from met1. This run checks that on a small block placed on our own site, before any routed block of the tile exists. It covers the five row cells with signal pins: the mux stage `umtess__mux2tg_1`, the configuration latch `umtess__cfglatch_1`, the configuration cell `umtess__cfgsram_1`, the switch mux `umtess__mux4pass_1` and the mirror adder `umtess__famirror_1`.

## The run

The block `umtess_pin_access` (`flow/pin_access/pin_access.v`) has four rows of 57 `umtess_7t` sites. Rows 0 and 2 are R0 and rows 1 and 3 are MX, as a placer would make them. Every cell is placed by hand and abuts its neighbours. The number in parentheses is the first site of the cell:

| row | cells, left to right |
|---|---|
| 0 (R0) | tap (0), `u_mux` mux2tg R0 (1), `u_fa` famirror R0 (5), tap (24), `u_latch` cfglatch R0 (25), `u_pass` mux4pass R0 (34), tap (49), `u_sram` cfgsram R0 (50), tap (56) |
| 1 (MX) | tap (0), `u_pass_mx` mux4pass MX (1), `u_latch_mx` cfglatch MX (16), tap (25), `u_fa_mx` famirror MX (26), `u_mux_mx` mux2tg MX (45), tap (49), `u_sram_mx` cfgsram MX (50), tap (56) |
| 2 (R0) | tap (0), `u_fa_my` famirror MY (1), `u_latch_my` cfglatch MY (20), tap (29), `u_mux_my` mux2tg MY (30), `u_pass_my` mux4pass MY (34), tap (49), `u_sram_my` cfgsram MY (50), tap (56) |
| 3 (MX) | tap (0), `u_pass_r180` mux4pass R180 (1), `u_mux_r180` mux2tg R180 (16), tap (20), `u_latch_r180` cfglatch R180 (21), `u_fa_r180` famirror R180 (30), tap (49), `u_sram_r180` cfgsram R180 (50), tap (56) |

Sites 0 to 49 of each row hold one of the other four row cells in one orientation, in an order that changes from row to row, and the configuration cell `umtess__cfgsram_1` closes each row between two taps. Every cell abuts a tap on one side and another row cell or a tap on the other. Each of the five cells takes the four orientations that rows and flipping allow, and OpenROAD sees 20 unique instances with signal pins for pin access. Each of the 112 signal pins (20 of the mux stages, 16 of the latches, 20 of the configuration cells, 36 of the switch muxes and 20 of the adders) has a net of its own to a block port, so the router must reach all of them. The ports are placed by `place_pins` on met2 and met3 with its default spacing. The die is 42.78 um by 23.8 um with the core at (8.28 um, 7.14 um). A margin of one row and 6 sites, as in the earlier blocks, left `place_pins` too few positions (PPL-0024), so the margin is 18 sites and three rows.

Every row has a tap at each end and two inside, and no more than 29 sites lie between two taps. The tap cells carry no signal pins and take no part in the check. Every diffusion lies within 7 um of the tap layer of a tap in its own row. The largest horizontal distance is 6.58 um (`u_fa_my` and `u_fa_r180`). It was measured by a scratch script, not kept, that read the placement from the routed DEF and the diff and tap shapes from the cells' GDS in `build/gds`, before the configuration cells were added. They lie between the taps at sites 49 and 56, 2.76 um apart, so no diffusion of theirs can be more than 2.76 um from a tap; that was read from the placement and not measured.

- LEF: the technology LEF `platforms/sky130hd/lef/sky130_fd_sc_hd.tlef` read from `$FLOW_HOME` at run time, then our site, tap and five row cell LEF from `build/lef`. The site needs no entry in the technology LEF.
- Tracks: `platforms/sky130hd/make_tracks.tcl` of OpenROAD-flow-scripts, unchanged. The core starts on a multiple of the row height, so the cells sit on the same met1 track offsets as in the kit's rows, and on a multiple of the site width, so every site is centred on a met2 track.
- Routing layers: met1 to met3, for both the global and the detailed router. li1 is not a routing layer. The leaf template keeps li1 inside the cells and leaves met1 free for wiring, and the sky130hd platform also routes from met1. A pin on li1 is therefore reached through an mcon with a met1 landing, which is the access the template requires.
- Supplies: VPWR and VPB are joined to a special net VPWR, and VGND and VNB to a special net VGND, by `global_connect`. The rails join by abutment and only signal nets are routed, so there is no power grid.
- Seeds and threads: `detailed_route -or_seed 1`. `place_pins` and `global_route` take no seed in this version and run without randomisation. OpenROAD runs with 2 threads.

The run has two OpenROAD steps, both on the same placed block:

1. `access.tcl` runs `pin_access` once for each signal pin of every cell in the block, with every other signal pin left unconnected, and counts the access points OpenROAD stores for that pin. This is needed because `pin_access` stops at the first pin of a cell without an access point and writes nothing. When `pin_access` fails with DRT-0073 the only connected pin is the one it names, so its count is 0.
2. `route.tcl` connects everything and runs `global_route` and `detailed_route`. The DRC count is the number of markers in the router's DRC category. An unrouted net is a signal net of two or more terminals with no wire. The router's own connectivity check stops it with DRT-0206 on a partly routed net.

`flow/pin_access/check.py` starts both steps, reads their result files and passes only when every signal pin has at least one access point, both routers finish, and there are 0 DRC violations and 0 unrouted nets. A missing or garbled figure fails the run. The access file names the master of each instance, and every instance of one master must list the same pins, while different masters may list different ones. The checker has no list of cells or pins of its own. The printed table has one part for each master. Logs, the DRC report, DEF and ODB go to `build/pin_access`.

The tests run the whole check on a copy of the mux LEF used in the result before the redraw and on the same LEF with the met1 jumper of A0 taken out (the first fails on S_N, the second passes with 0 DRC violations), with the other cells as drawn, and on the LEF of the cells as drawn, which must pass with 0 DRC violations and 0 unrouted nets and list all four orientations and every signal pin of each of the five row cells.

## Command

    make pin-access

This writes the LEF (`make lef`) and then runs `FLOW_HOME=/opt/orfs/flow python3 flow/pin_access/check.py build/lef build/pin_access`. The exit status is nonzero on a failure. Tools: OpenROAD 26Q2 (its version string names no commit), OpenROAD-flow-scripts in `/opt/orfs/flow` (technology LEF sha256 `8e99b4e8...a2085e`), Python 3.11.7.

## Result

This run was made on 2026-12-20 on the block of four rows described above, with every cell as drawn in the LEF committed with this report. We ran `make pin-access` with `taskset -c 0,1` after deleting `build/pin_access`; it took 17.5 s wall time with other work on the machine (load average about 3.6 on 8 cores). An earlier run without the configuration cells took 34 to 36 s under a load of about 14. The result is PIN ACCESS PASS:

```
Access points per pin, from pin_access with one cell pin connected at a time:
umtess__famirror_1
instance      orient     A     B   CIN  COUT   SUM
u_fa          R0         5    10     8     4     5
u_fa_mx       MX         5    10     8     4     5
u_fa_my       MY         5    10     8     4     5
u_fa_r180     R180       5    10     8     4     5
umtess__cfglatch_1
instance      orient     D  GATE     Q   Q_N
u_latch       R0         3     4     8     3
u_latch_mx    MX         3     4     8     3
u_latch_my    MY         3     4     8     3
u_latch_r180  R180       3     4     8     3
umtess__mux2tg_1
instance      orient    A0    A1     S   S_N     X
u_mux         R0         6     3     5     5     4
u_mux_mx      MX         6     3     5     5     4
u_mux_my      MY         6     3     5     5     4
u_mux_r180    R180       6     3     5     5     4
umtess__mux4pass_1
instance      orient    A0    A1    A2    A3    S0  S0_N    S1  S1_N     X
u_pass        R0         5     6     5     3     5     4     4     4     7
u_pass_mx     MX         5     6     5     3     5     4     4     4     7
u_pass_my     MY         5     6     5     3     5     4     4     4     7
u_pass_r180   R180       5     6     5     3     5     4     4     4     7
umtess__cfgsram_1
instance      orient     D   D_N  GATE     Q   Q_N
u_sram        R0         4     4     4     5     5
u_sram_mx     MX         4     4     4     5     5
u_sram_my     MY         4     4     4     5     5
u_sram_r180   R180       4     4     4     5     5
global_route: ok
detailed_route: ok
drc_violations: 0
unrouted_nets: 0
PIN ACCESS PASS
```

Every one of the 112 signal pins was reached by the detailed router with all pins connected, with no DRC violation and no unrouted net. The detailed router left 25, 36 and 16 violations after its first three iterations and 0 after the fourth. The counts of the mux stage, the latch, the switch mux and the adder are the same as in the run before the configuration cells were added. The configuration cell has at least 4 access points on every pin, in every orientation.

`build/venv/bin/python -m pytest -q tests/test_pin_access.py` is run in `make test`; the three cases that run OpenROAD on the whole block take most of its time.

LVS, DRC of the cells themselves and timing are not part of this run.

## Earlier results

### Muxes only

The first two results below were made on a block of two rows of 13 sites, die area 11.5 um by 9.52 um, with four muxes and no other cell with signal pins:

| row | cells, left to right |
|---|---|
| 0 (R0) | `umtess__tap_1`, `umtess__mux2tg_1` R0 (`u_mux`), `umtess__mux2tg_1` MY (`u_mux_my`), `umtess__fill_1`, `umtess__fill_2`, `umtess__tap_1` |
| 1 (MX) | `umtess__tap_1`, `umtess__fill_2`, `umtess__mux2tg_1` MX (`u_mux_mx`), `umtess__mux2tg_1` R180 (`u_mux_r180`), `umtess__fill_1`, `umtess__tap_1` |

Only the 20 mux pins were analysed and routed, and the check printed one table for the mux.

#### Before the redraw

This run was made on 2026-12-19 on the mux layout before the redraw, in which the met1 jumper of A0 covers the li1 pad of S_N. It took 4.1 s wall time with `taskset -c 0,1`, including `make lef`. The result is PIN ACCESS FAIL.

Access points per pin found by `pin_access`:

| instance | orientation | A0 | A1 | S | S_N | X |
|---|---|---|---|---|---|---|
| `u_mux` | R0 | 5 | 7 | 5 | 0 | 4 |
| `u_mux_my` | MY | 5 | 7 | 5 | 0 | 4 |
| `u_mux_mx` | MX | 5 | 7 | 5 | 0 | 4 |
| `u_mux_r180` | R180 | 5 | 7 | 5 | 0 | 4 |

`global_route` finished. `detailed_route` stopped in its pin access with the following errors, so there is no DRC or unrouted-net count:

    [ERROR DRT-0073] No access point for u_mux/S_N (umtess__mux2tg_1).
    [ERROR DRT-0073] No access point for u_mux_my/S_N (umtess__mux2tg_1).
    [ERROR DRT-0073] No access point for u_mux_mx/S_N (umtess__mux2tg_1).
    [ERROR DRT-0073] No access point for u_mux_r180/S_N (umtess__mux2tg_1).

#### After the redraw

The same command on 2026-12-19, on the mux with A0's jumper round the right of the S pad, took 2.5 s wall time including `make lef`. The result is PIN ACCESS PASS:

```
Access points per pin of umtess__mux2tg_1, from pin_access with one mux pin connected at a time:
instance    orient    A0    A1     S   S_N     X
u_mux       R0         6     3     5     5     4
u_mux_mx    MX         6     3     5     5     4
u_mux_my    MY         6     3     5     5     4
u_mux_r180  R180       6     3     5     5     4
global_route: ok
detailed_route: ok
drc_violations: 0
unrouted_nets: 0
PIN ACCESS PASS
```

Every one of the 20 mux signal pins was reached by the detailed router with all pins connected, with no DRC violation and no unrouted net.

### Muxes and latches

This block had two rows of 31 sites, die area 19.78 um by 9.52 um, with the core at (2.76 um, 2.38 um). The taps at the two ends of each row were its only taps:

| row | cells, left to right |
|---|---|
| 0 (R0) | `umtess__tap_1`, `umtess__mux2tg_1` R0 (`u_mux`), `umtess__mux2tg_1` MY (`u_mux_my`), `umtess__fill_1`, `umtess__fill_2`, `umtess__cfglatch_1` R0 (`u_latch`), `umtess__cfglatch_1` MY (`u_latch_my`), `umtess__tap_1` |
| 1 (MX) | `umtess__tap_1`, `umtess__fill_2`, `umtess__mux2tg_1` MX (`u_mux_mx`), `umtess__mux2tg_1` R180 (`u_mux_r180`), `umtess__fill_1`, `umtess__cfglatch_1` MX (`u_latch_mx`), `umtess__cfglatch_1` R180 (`u_latch_r180`), `umtess__tap_1` |

The run was made on 2026-12-19 with the mux as after the redraw and the latch as drawn by the configuration latch layout. We ran `make pin-access` with `taskset -c 0,1` three times after deleting `build/lef` and `build/pin_access`. All three gave the same output, and they took 8.9 s, 9.3 s and 7.6 s wall time while other work loaded the machine. The result is PIN ACCESS PASS:

```
Access points per pin, from pin_access with one cell pin connected at a time:
umtess__cfglatch_1
instance      orient     D  GATE     Q   Q_N
u_latch       R0         3     4     8     3
u_latch_mx    MX         3     4     8     3
u_latch_my    MY         3     4     8     3
u_latch_r180  R180       3     4     8     3
umtess__mux2tg_1
instance      orient    A0    A1     S   S_N     X
u_mux         R0         6     3     5     5     4
u_mux_mx      MX         6     3     5     5     4
u_mux_my      MY         6     3     5     5     4
u_mux_r180    R180       6     3     5     5     4
global_route: ok
detailed_route: ok
drc_violations: 0
unrouted_nets: 0
PIN ACCESS PASS
```

All 36 signal pins were reached with no DRC violation and no unrouted net. D and Q_N of the latch are on li1 only and are reached through an mcon, while GATE and Q also have met1 in the cell.

### The adder alone

The mirror adder runs A, B and CIN on met1 and has met1 obstructions, so its pin access was checked before it joined the block, on a scratch copy of `flow/pin_access/` in `build/`. That copy had two rows of 41 sites, each a tap, an adder, a tap, an adder and a tap (taps at sites 0, 20 and 40), with the adders R0 and MY in row 0 and MX and R180 in row 1. The die was 24.38 um by 9.52 um (core 2.76 um to 21.62 um), and only the tap and adder LEF were read. Everything else was as in the block of muxes and latches. The command was

    FLOW_HOME=/opt/orfs/flow taskset -c 0,1 python3 build/pin_access_fa_flow/check.py build/lef build/pin_access_fa

on the LEF committed with the adder. It took 13.9 s wall time. The result is PIN ACCESS PASS:

```
Access points per pin, from pin_access with one cell pin connected at a time:
umtess__famirror_1
instance   orient     A     B   CIN  COUT   SUM
u_fa       R0         5    10     8     4     5
u_fa_mx    MX         5    10     8     4     5
u_fa_my    MY         5    10     8     4     5
u_fa_r180  R180       5    10     8     4     5
global_route: ok
detailed_route: ok
drc_violations: 0
unrouted_nets: 0
PIN ACCESS PASS
```
