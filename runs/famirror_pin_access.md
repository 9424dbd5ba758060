# Pin access of the mirror adder in OpenROAD

The mirror adder `umtess__famirror_1` runs A, B and CIN on met1 and has met1 obstructions, so we checked that OpenROAD's detailed router still reaches all five of its signal pins. The block in `flow/pin_access/` does not hold the adder yet, so this run used a copy of that folder in `build/` with two changes:

- `pin_access.v` holds two rows of 41 sites. Each row is a tap, an adder, a tap, an adder and a tap, and every adder pin has a net of its own to a block port.
- `setup.tcl` reads the LEF of the tap and the adder only, widens the die to 24.38 um by 9.52 um (core 2.76 um to 21.62 um) and places the adders R0 and MY in row 0 and MX and R180 in row 1, with the taps at sites 0, 20 and 40.

Everything else (technology LEF, tracks, met1 to met3, `detailed_route -or_seed 1`, 2 threads, the one-pin-at-a-time access step and the checks of `check.py`) is as in `runs/pin_access.md`. The command was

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

The adder is not yet in the committed pin-access block, so `make pin-access` does not cover it.
