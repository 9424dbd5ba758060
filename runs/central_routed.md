<!-- written by flow/central/report.py; do not edit -->
# Routed block of the central cells

`make routed`, which runs OpenROAD-flow-scripts on `flow/central/slice.v` with OR_SEED = 1 and two threads, then OpenSTA at each corner of `signoff/central.toml` on the flow's netlist and parasitics (the kit's nominal OpenRCX rules).

| figure | value |
|---|---|
| die | 36.215 x 36.215 um |
| core | 28.060 x 26.180 um, 11 rows, 734.61 um2 |
| logic cell area | 437.9200 um2 |
| tap cell area | 28.4648 um2 |
| utilisation, logic and taps | 63.5% |
| utilisation, logic alone | 59.6% |
| violations after detailed routing | 0 |
| antenna violations (nets, pins) | 0, 0 |

| kind | cell | instances |
|---|---|---|
| fill | `umtess__fill_1` | 19 |
| fill | `umtess__fill_2` | 113 |
| logic | `umtess__cfglatch_1` | 24 |
| logic | `umtess__famirror_1` | 4 |
| logic | `umtess__mux2tg_1` | 12 |
| logic | `umtess__mux4pass_1` | 4 |
| tap | `umtess__tap_1` | 26 |

Worst path at each corner (input transition 0.1 ns, 5 fF on each output):

| corner | from | to | delay (ns) |
|---|---|---|---|
| tt_025C_1v80 | track[0] | sum[3] | 1.6558 |
| ss_100C_1v60 | track[0] | sum[3] | 2.8361 |
| ss_n40C_1v60 | track[0] | sum[3] | 7.0375 |

Path at tt_025C_1v80:

| pin | cell | edge | slew (ns) | load (pF) | delay (ns) | time (ns) |
|---|---|---|---|---|---|---|
| track[0] | in | fall | 0.1000 | 0.0471 | 0.0000 | 0.0000 |
| slice_0__switch_mux/A0 | umtess__mux4pass_1 | fall | 0.1015 |  | 0.0007 | 0.0007 |
| slice_0__switch_mux/X | umtess__mux4pass_1 | fall | 0.0877 | 0.0077 | 0.4220 | 0.4228 |
| slice_0__first_adder/B | umtess__famirror_1 | fall | 0.0877 |  | 0.0001 | 0.4229 |
| slice_0__first_adder/COUT | umtess__famirror_1 | fall | 0.0864 | 0.0061 | 0.2851 | 0.7080 |
| slice_1__middle_adder/CIN | umtess__famirror_1 | fall | 0.0864 |  | 0.0001 | 0.7081 |
| slice_1__middle_adder/COUT | umtess__famirror_1 | fall | 0.1034 | 0.0086 | 0.2797 | 0.9878 |
| slice_2__middle_adder/CIN | umtess__famirror_1 | fall | 0.1034 |  | 0.0003 | 0.9881 |
| slice_2__middle_adder/COUT | umtess__famirror_1 | fall | 0.0872 | 0.0062 | 0.2670 | 1.2551 |
| slice_3__last_adder/CIN | umtess__famirror_1 | fall | 0.0872 |  | 0.0001 | 1.2553 |
| slice_3__last_adder/SUM | umtess__famirror_1 | fall | 0.1003 | 0.0070 | 0.4003 | 1.6556 |
| sum[3] | out | fall | 0.1003 |  | 0.0003 | 1.6558 |

Path at ss_100C_1v60:

| pin | cell | edge | slew (ns) | load (pF) | delay (ns) | time (ns) |
|---|---|---|---|---|---|---|
| track[0] | in | rise | 0.1000 | 0.0263 | 0.0000 | 0.0000 |
| slice_0__switch_mux/A0 | umtess__mux4pass_1 | rise | 0.1008 |  | 0.0004 | 0.0004 |
| slice_0__switch_mux/X | umtess__mux4pass_1 | rise | 0.2128 | 0.0076 | 1.1242 | 1.1246 |
| slice_0__first_adder/B | umtess__famirror_1 | rise | 0.2128 |  | 0.0001 | 1.1247 |
| slice_0__first_adder/COUT | umtess__famirror_1 | rise | 0.1552 | 0.0060 | 0.3721 | 1.4968 |
| slice_1__middle_adder/CIN | umtess__famirror_1 | rise | 0.1552 |  | 0.0001 | 1.4969 |
| slice_1__middle_adder/COUT | umtess__famirror_1 | rise | 0.2006 | 0.0085 | 0.3649 | 1.8618 |
| slice_2__middle_adder/CIN | umtess__famirror_1 | rise | 0.2006 |  | 0.0003 | 1.8621 |
| slice_2__middle_adder/COUT | umtess__famirror_1 | rise | 0.1574 | 0.0061 | 0.3488 | 2.2109 |
| slice_3__last_adder/CIN | umtess__famirror_1 | rise | 0.1574 |  | 0.0001 | 2.2111 |
| slice_3__last_adder/SUM | umtess__famirror_1 | fall | 0.1567 | 0.0070 | 0.6247 | 2.8358 |
| sum[3] | out | fall | 0.1567 |  | 0.0003 | 2.8361 |

Path at ss_n40C_1v60:

| pin | cell | edge | slew (ns) | load (pF) | delay (ns) | time (ns) |
|---|---|---|---|---|---|---|
| track[0] | in | rise | 0.1000 | 0.0251 | 0.0000 | 0.0000 |
| slice_0__switch_mux/A0 | umtess__mux4pass_1 | rise | 0.1007 |  | 0.0004 | 0.0004 |
| slice_0__switch_mux/X | umtess__mux4pass_1 | rise | 0.6520 | 0.0073 | 4.8520 | 4.8524 |
| slice_0__first_adder/B | umtess__famirror_1 | rise | 0.6520 |  | 0.0001 | 4.8525 |
| slice_0__first_adder/COUT | umtess__famirror_1 | rise | 0.1892 | 0.0058 | 0.5575 | 5.4099 |
| slice_1__middle_adder/CIN | umtess__famirror_1 | rise | 0.1892 |  | 0.0001 | 5.4101 |
| slice_1__middle_adder/COUT | umtess__famirror_1 | rise | 0.2528 | 0.0083 | 0.4065 | 5.8166 |
| slice_2__middle_adder/CIN | umtess__famirror_1 | rise | 0.2528 |  | 0.0003 | 5.8169 |
| slice_2__middle_adder/COUT | umtess__famirror_1 | rise | 0.1919 | 0.0059 | 0.3891 | 6.2060 |
| slice_3__last_adder/CIN | umtess__famirror_1 | rise | 0.1919 |  | 0.0001 | 6.2061 |
| slice_3__last_adder/SUM | umtess__famirror_1 | fall | 0.1479 | 0.0070 | 0.8311 | 7.0372 |
| sum[3] | out | fall | 0.1479 |  | 0.0003 | 7.0375 |
