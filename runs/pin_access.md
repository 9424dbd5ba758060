# Pin access of the row cells in OpenROAD

The leaf template in the architecture note asks that OpenROAD's router reach every signal pin of our cells from met1. This run checks that on a small block placed on our own site, before any routed block of the tile exists.

## The run

The block `umtess_pin_access` (`flow/pin_access/pin_access.v`) has two rows of 31 `umtess_7t` sites. Row 0 is R0 and row 1 is MX, as a placer would make them. Every cell is placed by hand and abuts its neighbours:

| row | cells, left to right |
|---|---|
| 0 (R0) | `umtess__tap_1`, `umtess__mux2tg_1` R0 (`u_mux`), `umtess__mux2tg_1` MY (`u_mux_my`), `umtess__fill_1`, `umtess__fill_2`, `umtess__cfglatch_1` R0 (`u_latch`), `umtess__cfglatch_1` MY (`u_latch_my`), `umtess__tap_1` |
| 1 (MX) | `umtess__tap_1`, `umtess__fill_2`, `umtess__mux2tg_1` MX (`u_mux_mx`), `umtess__mux2tg_1` R180 (`u_mux_r180`), `umtess__fill_1`, `umtess__cfglatch_1` MX (`u_latch_mx`), `umtess__cfglatch_1` R180 (`u_latch_r180`), `umtess__tap_1` |

The four muxes and the four latches each take the four orientations that rows and flipping allow, so OpenROAD sees eight unique instances with signal pins for pin access. Each of the 36 signal pins (20 of the muxes, 16 of the latches) has a net of its own to a block port, so the router must reach all of them. The ports are placed by `place_pins` on met2 and met3. Every row has a tap at each end, and every diffusion lies within 7 um of one of them.

- LEF: the technology LEF `platforms/sky130hd/lef/sky130_fd_sc_hd.tlef` read from `$FLOW_HOME` at run time, then our site and cell LEF from `build/lef`. The site needs no entry in the technology LEF.
- Tracks: `platforms/sky130hd/make_tracks.tcl` of OpenROAD-flow-scripts, unchanged. The core starts on a multiple of the row height, so the cells sit on the same met1 track offsets as in the kit's rows.
- Routing layers: met1 to met3, for both the global and the detailed router. li1 is not a routing layer. The leaf template keeps li1 inside the cells and leaves met1 free for wiring, and the sky130hd platform also routes from met1. A pin on li1 is therefore reached through an mcon with a met1 landing, which is the access the template requires.
- Supplies: VPWR and VPB are joined to a special net VPWR, and VGND and VNB to a special net VGND, by `global_connect`. The rails join by abutment and only signal nets are routed, so there is no power grid.
- Seeds and threads: `detailed_route -or_seed 1`. `place_pins` and `global_route` take no seed in this version and run without randomisation. OpenROAD runs with 2 threads.

The run has two OpenROAD steps, both on the same placed block:

1. `access.tcl` runs `pin_access` once for each signal pin of every cell in the block, with every other signal pin left unconnected, and counts the access points OpenROAD stores for that pin. The taps and fills have no signal pins. This is needed because `pin_access` stops at the first pin of a cell without an access point and writes nothing. When `pin_access` fails with DRT-0073 the only connected pin is the one it names, so its count is 0.
2. `route.tcl` connects everything and runs `global_route` and `detailed_route`. The DRC count is the number of markers in the router's DRC category. An unrouted net is a signal net of two or more terminals with no wire. The router's own connectivity check stops it with DRT-0206 on a partly routed net.

`flow/pin_access/check.py` starts both steps, reads their result files and passes only when every signal pin has at least one access point, both routers finish, and there are 0 DRC violations and 0 unrouted nets. A missing or garbled figure fails the run. The access file names the master of each instance, and every instance of one master must list the same pins, while different masters may list different ones. The printed table has one part for each master. Logs, the DRC report, DEF and ODB go to `build/pin_access`.

The tests run the whole check on a copy of the mux LEF used in the first result below and on the same LEF with the met1 jumper of A0 taken out (the first fails on S_N, the second passes with 0 DRC violations), with the other cells as drawn, and on the LEF of the cells as drawn, which must pass with 0 DRC violations and 0 unrouted nets and list all four orientations of both the mux and the latch.

## Command

    make pin-access

This writes the LEF (`make lef`) and then runs `FLOW_HOME=/opt/orfs/flow python3 flow/pin_access/check.py build/lef build/pin_access`. The exit status is nonzero on a failure. Tools: OpenROAD 26Q2 (its version string names no commit), OpenROAD-flow-scripts in `/opt/orfs/flow` (technology LEF sha256 `8e99b4e8...a2085e`), Python 3.11.7.

## Earlier block, muxes only

The first two results below were made on the block as it was before the latch was added. It had two rows of 13 sites, die area 11.5 um by 9.52 um, and the same four muxes at the same sites:

| row | cells, left to right |
|---|---|
| 0 (R0) | `umtess__tap_1`, `umtess__mux2tg_1` R0 (`u_mux`), `umtess__mux2tg_1` MY (`u_mux_my`), `umtess__fill_1`, `umtess__fill_2`, `umtess__tap_1` |
| 1 (MX) | `umtess__tap_1`, `umtess__fill_2`, `umtess__mux2tg_1` MX (`u_mux_mx`), `umtess__mux2tg_1` R180 (`u_mux_r180`), `umtess__fill_1`, `umtess__tap_1` |

Only the 20 mux pins were analysed and routed, and the check printed one table for the mux.

## Result before the redraw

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

## Result after the redraw

The same command on 2026-12-19, on the mux with A0's jumper round the right of the S pad (the layout committed with this report), took 2.5 s wall time including `make lef`. The result is PIN ACCESS PASS:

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

Every one of the 20 mux signal pins was reached by the detailed router with all pins connected, with no DRC violation and no unrouted net. The tap and fill cells have no signal pins.

## Result with the latch

This run was made on 2026-12-19 on the block of two rows of 31 sites described above, with the mux as in the result after the redraw and the latch as drawn by the configuration latch layout. We ran `make pin-access` with `taskset -c 0,1` three times after deleting `build/lef` and `build/pin_access`, so each run included `make lef`. All three gave the same output, and they took 8.9 s, 9.3 s and 7.6 s wall time while other work loaded the machine. In alternating runs of `check.py` alone at the same time, the earlier muxes-only block took about 5 s and this block about 10.5 s. Most of the extra time goes to pin access, in both steps. The result is PIN ACCESS PASS:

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

Every one of the 36 signal pins was reached by the detailed router with all pins connected, with no DRC violation and no unrouted net. The mux counts are the same as in the result after the redraw. D and Q_N of the latch are on li1 only and are reached through an mcon, while GATE and Q also have met1 in the cell.

LVS, DRC of the cells themselves and timing are not part of this run.
