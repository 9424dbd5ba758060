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
     - 0.715 V
     - 0.809 V
     - 0.686 V
     - 29 mV
     - 123 mV
     - 0.430 V
   * - fs_100C_1v60
     - 0.802 V
     - 0.942 V
     - 0.700 V
     - 102 mV
     - 241 mV
     - 0.425 V
   * - ss_n40C_1v60
     - 0.734 V
     - 0.851 V
     - 0.627 V
     - 106 mV
     - 224 mV
     - 0.485 V
   * - tt_n40C_1v60
     - 0.782 V
     - 0.893 V
     - 0.615 V
     - 167 mV
     - 278 mV
     - 0.506 V

At fs_n40C_1v60 INNER clears the switching point by only 29 mV after 2 ns and keeps
creeping up in subthreshold, which is why the rise there takes several nanoseconds.
At every corner the tree takes INNER back from the keeper while A0 is still 0.425 V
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
       11.7 ns with 0.42 um, 6.0 ns with 0.55 um and 4.35 ns with 0.65 um.
   * - restorer NMOS
     - 1.26 / 0.15
     - Pulls the switching point down towards the passed level; not varied in this
       study.
   * - restorer PMOS
     - 0.42 / 0.35
     - The fastest cold rise of the lengths run (4.35 ns at fs_n40C_1v60, against
       14.4 ns at 0.15 um, 4.80 ns at 0.25 um and 4.41 ns at 0.5 um). A longer
       PMOS also slows every fall (0.595 ns at ss_n40C_1v60 with 0.5 um).
   * - keeper PMOS
     - 0.42 / 0.5
     - 0.3 um is a few percent faster on both edges but holds a 1 against the tree
       down to 0.333 V on A0 at fs_100C_1v60. 1.0 um slows the cold rise to 4.62 ns.
   * - output inverter
     - 0.42 / 0.15 and 0.84 / 0.15
     - Drives the 5 fF load; not varied.

The committed sizing switches at every corner of the operating range. On the
schematic its worst rise is 4.35 ns at fs_n40C_1v60 and its worst fall 0.459 ns at
ss_n40C_1v60, and with 2 fF on INNER the rise at fs_n40C_1v60 grows to 4.84 ns
(``runs/mux4pass_sizing.md``).

The drawn cell is slower. On the extracted netlist the margin bench gives a worst
rise of 9.63 ns at fs_n40C_1v60 and 4.75 ns at ss_n40C_1v60, and a worst fall of
0.627 ns at ss_n40C_1v60, and every corner passes (``runs/mux4pass_margin.md``). The
wiring and junctions of MID0, MID1 and INNER roughly double the cold rise of the
schematic, and the design review of the drawn cell found the same 9.66 ns.

Limits of the study
-------------------

- The sizes were chosen on the schematic. The extracted layout adds wiring and
  junction capacitance on MID0, MID1 and INNER, and its margin run above is the
  figure to use.
- Pass devices wider than 0.65 um and other restorer NMOS widths were not run.
- Mismatch was not run here. At fs_n40C_1v60 the 29 mV margin after 2 ns is of the
  order of the threshold mismatch of the restorer's devices. The design review of
  the drawn cell ran 500 mismatch samples there: every sample switched, with a median
  rise of 9.4 ns and a worst of 39.2 ns (``doc/design_review.rst``, switch mux and
  corner list). That run is not yet a bench of the project.
