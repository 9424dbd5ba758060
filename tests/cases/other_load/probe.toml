# The issue's probe of umtess__cfglatch_1: D to Q fall against the tt Liberty between
# grid points, with only Q loaded. The issue found 0.211 ns in ngspice on the extracted
# cell where the table gives 0.553 ns, and a match with Q_N loaded as Q.
# The points are the reproduction by benches/latch_other_load.py on the netlist of
# signoff extract, rounded to 0.1 ps. 17.6 fF is above Q's max_capacitance of 4 fF.
cell = "umtess__cfglatch_1"
corner = "tt_025C_1v80"
related = "D"
output = "Q"
edge = "fall"
transition_ns = 0.0235
load_pf = 0.0176
issue_simulated_ns = 0.211
issue_table_ns = 0.553

[[point]]
other_pf = 0.0005
simulated_ns = 0.2109
table_ns = 0.5539

[[point]]
other_pf = 0.0176
simulated_ns = 0.5538
table_ns = 0.5539
