<!-- written by flow/central/report.py; do not edit -->
# Routed block of the central cells

`make routed`, which runs OpenROAD-flow-scripts on `flow/central/slice.v` with OR_SEED = 1 and two threads, then OpenSTA at each corner of `signoff/central.toml` on the flow's netlist and parasitics (the kit's nominal OpenRCX rules).

| figure | value |
|---|---|
| die | 35.355 x 35.355 um |
| core | 27.140 x 26.180 um, 11 rows, 710.53 um2 |
| logic cell area | 411.6448 um2 |
| tap cell area | 20.8012 um2 |
| utilisation, logic and taps | 60.9% |
| utilisation, logic alone | 57.9% |
| violations after detailed routing | 0 |
| antenna violations (nets, pins) | 0, 0 |

| kind | cell | instances |
|---|---|---|
| fill | `umtess__fill_1` | 24 |
| fill | `umtess__fill_2` | 115 |
| logic | `umtess__cfglatch_1` | 16 |
| logic | `umtess__cfgsram_1` | 8 |
| logic | `umtess__famirror_1` | 4 |
| logic | `umtess__mux2tg_1` | 12 |
| logic | `umtess__mux4pass_1` | 4 |
| tap | `umtess__tap_1` | 19 |

Worst path at each corner (input transition 0.1 ns, 5 fF on each output):

| corner | from | to | delay (ns) |
|---|---|---|---|
| tt_025C_1v80 | track[1] | sum[3] | 1.6535 |
| ss_100C_1v60 | track[0] | sum[3] | 2.8257 |
| ss_n40C_1v60 | track[0] | sum[3] | 7.0442 |

Pins past a limit of their cell's Liberty at each corner (reported, not judged; `signoff/pending` lists them):

| corner | limit | pin | Liberty | block |
|---|---|---|---|---|
| tt_025C_1v80 | max_capacitance | slice_3__table_bit_0__latch/Q | 0.00400 | 0.00530 |
| tt_025C_1v80 | max_capacitance | slice_2__table_bit_3__latch/Q | 0.00400 | 0.00509 |
| tt_025C_1v80 | max_capacitance | slice_3__table_bit_2__latch/Q | 0.00400 | 0.00504 |
| ss_100C_1v60 | max_capacitance | slice_3__table_bit_0__latch/Q | 0.00400 | 0.00541 |
| ss_100C_1v60 | max_capacitance | slice_2__table_bit_3__latch/Q | 0.00400 | 0.00520 |
| ss_100C_1v60 | max_capacitance | slice_3__table_bit_2__latch/Q | 0.00400 | 0.00515 |
| ss_n40C_1v60 | max_capacitance | slice_3__table_bit_0__latch/Q | 0.00400 | 0.00527 |
| ss_n40C_1v60 | max_capacitance | slice_2__table_bit_3__latch/Q | 0.00400 | 0.00506 |
| ss_n40C_1v60 | max_capacitance | slice_3__table_bit_2__latch/Q | 0.00400 | 0.00500 |

Path at tt_025C_1v80:

| pin | cell | edge | slew (ns) | load (pF) | delay (ns) | time (ns) |
|---|---|---|---|---|---|---|
| track[1] | in | fall | 0.1000 | 0.0474 | 0.0000 | 0.0000 |
| slice_0__switch_mux/A1 | umtess__mux4pass_1 | fall | 0.1026 |  | 0.0013 | 0.0013 |
| slice_0__switch_mux/X | umtess__mux4pass_1 | fall | 0.0928 | 0.0086 | 0.4284 | 0.4297 |
| slice_0__first_adder/B | umtess__famirror_1 | fall | 0.0928 |  | 0.0002 | 0.4299 |
| slice_0__first_adder/COUT | umtess__famirror_1 | fall | 0.0866 | 0.0061 | 0.2869 | 0.7168 |
| slice_1__middle_adder/CIN | umtess__famirror_1 | fall | 0.0866 |  | 0.0001 | 0.7170 |
| slice_1__middle_adder/COUT | umtess__famirror_1 | fall | 0.0861 | 0.0060 | 0.2602 | 0.9771 |
| slice_2__middle_adder/CIN | umtess__famirror_1 | fall | 0.0861 |  | 0.0001 | 0.9773 |
| slice_2__middle_adder/COUT | umtess__famirror_1 | fall | 0.0974 | 0.0076 | 0.2729 | 1.2502 |
| slice_3__last_adder/CIN | umtess__famirror_1 | fall | 0.0974 |  | 0.0002 | 1.2505 |
| slice_3__last_adder/SUM | umtess__famirror_1 | fall | 0.1003 | 0.0070 | 0.4029 | 1.6533 |
| sum[3] | out | fall | 0.1003 |  | 0.0002 | 1.6535 |

Path at ss_100C_1v60:

| pin | cell | edge | slew (ns) | load (pF) | delay (ns) | time (ns) |
|---|---|---|---|---|---|---|
| track[0] | in | rise | 0.1000 | 0.0270 | 0.0000 | 0.0000 |
| slice_0__switch_mux/A0 | umtess__mux4pass_1 | rise | 0.1014 |  | 0.0007 | 0.0007 |
| slice_0__switch_mux/X | umtess__mux4pass_1 | rise | 0.2195 | 0.0084 | 1.1372 | 1.1379 |
| slice_0__first_adder/B | umtess__famirror_1 | rise | 0.2195 |  | 0.0002 | 1.1381 |
| slice_0__first_adder/COUT | umtess__famirror_1 | rise | 0.1557 | 0.0060 | 0.3752 | 1.5133 |
| slice_1__middle_adder/CIN | umtess__famirror_1 | rise | 0.1557 |  | 0.0001 | 1.5135 |
| slice_1__middle_adder/COUT | umtess__famirror_1 | rise | 0.1546 | 0.0060 | 0.3288 | 1.8423 |
| slice_2__middle_adder/CIN | umtess__famirror_1 | rise | 0.1546 |  | 0.0001 | 1.8424 |
| slice_2__middle_adder/COUT | umtess__famirror_1 | rise | 0.1836 | 0.0076 | 0.3516 | 2.1940 |
| slice_3__last_adder/CIN | umtess__famirror_1 | rise | 0.1836 |  | 0.0002 | 2.1942 |
| slice_3__last_adder/SUM | umtess__famirror_1 | fall | 0.1567 | 0.0070 | 0.6313 | 2.8255 |
| sum[3] | out | fall | 0.1567 |  | 0.0002 | 2.8257 |

Path at ss_n40C_1v60:

| pin | cell | edge | slew (ns) | load (pF) | delay (ns) | time (ns) |
|---|---|---|---|---|---|---|
| track[0] | in | rise | 0.1000 | 0.0257 | 0.0000 | 0.0000 |
| slice_0__switch_mux/A0 | umtess__mux4pass_1 | rise | 0.1013 |  | 0.0007 | 0.0007 |
| slice_0__switch_mux/X | umtess__mux4pass_1 | rise | 0.6371 | 0.0082 | 4.8969 | 4.8976 |
| slice_0__first_adder/B | umtess__famirror_1 | rise | 0.6371 |  | 0.0002 | 4.8977 |
| slice_0__first_adder/COUT | umtess__famirror_1 | rise | 0.1898 | 0.0058 | 0.5523 | 5.4500 |
| slice_1__middle_adder/CIN | umtess__famirror_1 | rise | 0.1898 |  | 0.0001 | 5.4502 |
| slice_1__middle_adder/COUT | umtess__famirror_1 | rise | 0.1880 | 0.0057 | 0.3579 | 5.8081 |
| slice_2__middle_adder/CIN | umtess__famirror_1 | rise | 0.1880 |  | 0.0001 | 5.8082 |
| slice_2__middle_adder/COUT | umtess__famirror_1 | rise | 0.2292 | 0.0073 | 0.3882 | 6.1964 |
| slice_3__last_adder/CIN | umtess__famirror_1 | rise | 0.2292 |  | 0.0002 | 6.1966 |
| slice_3__last_adder/SUM | umtess__famirror_1 | fall | 0.1480 | 0.0070 | 0.8474 | 7.0440 |
| sum[3] | out | fall | 0.1480 |  | 0.0002 | 7.0442 |
