Switch mux sizing
=================

``umtess__mux4pass_1`` passes one of A0 to A3 through two series NMOS devices onto
the inner node INNER. A restorer inverter drives INNER_N from INNER, a PMOS keeper
from VPWR to INNER is gated by INNER_N, and an output inverter drives X. A passed 0
reaches ground. A passed 1 reaches only about VDD less a body-affected NMOS
threshold, so INNER has to clear the restorer's switching point on that reduced
level before the keeper takes it to the rail. At 1.60 V, -40 C and slow NMOS the two
levels lie close together, and the rising edge is slowest there.

We therefore size the restorer on the rising edge at the cold slow-NMOS corners,
and the keeper on the falling edge, where it must lose to the tree.

Method
------

Every run is on the schematic with its device sizes substituted, at the 20 corners
of the operating range (tt, ss, ff, fs and sf, at -40 C and 100 C, at 1.60 V and
1.95 V). ``benches/mux4pass_sizing.py`` made every figure below and wrote them to
``runs/mux4pass_sizing.md``.

- The delays come from the margin bench (``benches/mux4pass_margin.sp``): a 1 and a 0
  passed through each input in turn with the other inputs at the opposite level, A
  50% to X 50%, 5 fF on X, the worst of the four inputs.
- The committed sizing and its neighbours were run with one parameter changed at a
  time: pass width 0.42, 0.55 and 0.65 um, restorer PMOS length 0.15, 0.25, 0.35 and
  0.5 um, keeper length 0.3, 0.5 and 1.0 um.
- The level that INNER reaches through the two pass devices was read 2 ns and 20 ns
  after a 0.1 ns edge on A0, with the keeper left out.
- The restorer's switching point is the INNER level at which INNER_N crosses half
  supply in a DC sweep of INNER. A source on INNER overrides the keeper, so the
  sweep gives the same point with the keeper in place and left out.
- The keeper is seen through the tree instead. A0 was ramped up and down over 2 us
  each way, and the A0 level at which the tree takes INNER back from the keeper was
  recorded for each keeper length.

The schematic has no wiring and no junction areas. One further run adds 2 fF on
INNER as an estimate of the wiring.

Inner-node levels
-----------------

Margin is the INNER level less the switching point. The four 1.60 V corners with the
least margin are given here, and every corner is in ``runs/mux4pass_sizing.md``.

.. list-table::
   :header-rows: 1

   * - Corner
     - INNER at 2 ns
     - INNER at 20 ns
     - Switching point
     - Margin at 2 ns
     - Margin at 20 ns
     - A0 where the tree wins over the keeper
   * - fs_n40C_1v60
     - 0.725 V
     - 0.800 V
     - 0.706 V
     - 19 mV
     - 94 mV
     - 0.431 V
   * - fs_100C_1v60
     - 0.789 V
     - 0.941 V
     - 0.722 V
     - 67 mV
     - 220 mV
     - 0.427 V
   * - ss_n40C_1v60
     - 0.736 V
     - 0.851 V
     - 0.632 V
     - 104 mV
     - 219 mV
     - 0.485 V
   * - tt_n40C_1v60
     - 0.773 V
     - 0.893 V
     - 0.620 V
     - 154 mV
     - 273 mV
     - 0.507 V

At fs_n40C_1v60 INNER clears the switching point by only 19 mV after 2 ns and keeps
creeping up in subthreshold, which is why the rise there takes several nanoseconds.
At every corner the tree takes INNER back from the keeper while A0 is still 0.427 V
or more above ground, so the keeper does not endanger the falling edge. The fs
corners, not sf, are the worst for the keeper too, because the slow tree is what
the fast keeper fights.

Chosen sizes
------------

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Reason
   * - pass devices (6)
     - 0.65 / 0.15
     - Narrow NMOS devices have a higher threshold. At fs_n40C_1v60 the rise is
       19.1 ns with 0.42 um, 9.2 ns with 0.55 um and 6.5 ns with 0.65 um.
   * - restorer NMOS
     - 2 x 0.63 / 0.15
     - Pulls the switching point down towards the passed level; not varied in this
       study. The row holds at most 0.65 um, so it is two fingers, which have a
       higher threshold than one 1.26 um device: the same study on a single
       1.26 um device gave 4.35 ns at fs_n40C_1v60.
   * - restorer PMOS
     - 0.42 / 0.35
     - As fast a cold rise as 0.5 um (6.47 against 6.48 ns at fs_n40C_1v60) with a
       faster fall (0.459 against 0.595 ns at ss_n40C_1v60), and faster than
       0.25 um (7.40 ns). With 0.15 um X does not rise at fs_n40C_1v60 at all.
   * - keeper PMOS
     - 0.42 / 0.5
     - 0.3 um is a few percent faster on both edges but holds a 1 against the tree
       down to 0.337 V on A0 at fs_100C_1v60. 1.0 um slows the cold rise to 6.87 ns.
   * - output inverter
     - 0.42 / 0.15 and 2 x 0.42 / 0.15
     - Drives the 5 fF load; not varied.

The committed sizing switches at every corner of the operating range. On the
schematic its worst rise is 6.47 ns at fs_n40C_1v60 and its worst fall 0.459 ns at
ss_n40C_1v60, and with 2 fF on INNER the rise at fs_n40C_1v60 grows to 7.22 ns
(``runs/mux4pass_sizing.md``).

The drawn cell is slower. On the extracted netlist the margin bench gives a worst
rise of 9.63 ns at fs_n40C_1v60 and 4.75 ns at ss_n40C_1v60, and a worst fall of
0.627 ns at ss_n40C_1v60, and every corner passes, within the delay limits of
``benches/mux4pass_margin_limits.toml`` too (``runs/mux4pass_margin.md``). The
variant with 0.42 um pass devices fails those limits at ss_n40C_1v60, ss_100C_1v60,
fs_n40C_1v60 and fs_100C_1v60 even on its schematic (``runs/mux4pass_margin_pass042.md``). The
wiring and junctions of MID0, MID1 and INNER add about half to the cold rise of the
schematic, and the design review of the drawn cell found the same 9.66 ns.

Limits of the study
-------------------

- The sizes were chosen on the schematic. The extracted layout adds wiring and
  junction capacitance on MID0, MID1 and INNER, and its margin run above is the
  figure to use.
- Pass devices wider than 0.65 um and other restorer NMOS widths were not run.
- Mismatch was not run here. At fs_n40C_1v60 the 19 mV margin after 2 ns is of the
  order of the threshold mismatch of the restorer's devices. The design review of
  the drawn cell ran 500 mismatch samples there: every sample switched, with a median
  rise of 9.4 ns and a worst of 39.2 ns (``doc/design_review.rst``, switch mux and
  corner list). That run is not yet a bench of the project.
