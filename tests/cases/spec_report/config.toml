# A small configuration for the tests of benches/spec_report.py.
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100

[[bench]]
name = "hold"
deck = "benches/hold.sp"

[[bench]]
name = "write"
command = "python3 benches/write.py"
cell = "latch"

[[spec]]
name = "hold_flips"
figure = "hold.flips"
max = 0
cell = "latch"

[[spec]]
name = "hold_excursion"
figure = "hold.excursion_mv"
max = 100
unit = "mV"
cell = "latch"

[[spec]]
name = "write_margin"
figure = "write.margin_mv"
min = 200
unit = "mV"
cell = "latch"

[[spec]]
name = "write_time"
figure = "write.time_ps"
unit = "ps"
stretch = true
cell = "latch"

[[spec]]
name = "other_gain"
figure = "hold.gain"
min = 1
cell = "other"

[[fault]]
name = "feedback_open"
patch = "tests/faults/feedback_open.patch"
fails = "spec:hold_flips"
