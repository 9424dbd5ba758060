latch_retention: a stored 0 and a stored 1 held 50 us with GATE low and D at the other level

* SUPPLIES
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* GATE FALLS AT 10 NS, THEN EACH DATA LINE MOVES TO THE OTHER LEVEL
vgate gate 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vdzero dzero 0 pwl(0 0 15n 0 15.1n {vdd})
vdone done 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)

* LATCHES, Q AND Q_N EACH WITH A LUT LEAF OR SELECT GATE
xzero dzero gate qzero qnzero vgnd vgnd vpwr vpwr umtess__cfglatch_1
xone done gate qone qnone vgnd vgnd vpwr vpwr umtess__cfglatch_1
cqzero qzero 0 5f
cqnzero qnzero 0 5f
cqone qone 0 5f
cqnone qnone 0 5f

.control
set num_threads=1

* A flip is regenerative and ends at the other rail, where it stays, so the 100 ns
* step cap cannot hide it. Each edge of the sources is a breakpoint, and the error
* control takes its own short steps there.
tran 1n 50.02u 0 100n

let supply = v(vpwr)[0]
let half = 0.5*supply
set half = "$&half"
meas tran store_zero_max max v(xzero.store) from=10n to=50.02u
meas tran store_one_min min v(xone.store) from=10n to=50.02u
meas tran q_zero_max max v(qzero) from=10n to=50.02u
meas tran q_one_min min v(qone) from=10n to=50.02u

* FIGURES
let excursion_zero_mv = 1000*store_zero_max
let excursion_one_mv = 1000*(supply - store_one_min)
let excursion_mv = excursion_zero_mv
if excursion_one_mv > excursion_zero_mv
  let excursion_mv = excursion_one_mv
end
let flips = 0
if q_zero_max > $half
  let flips = flips + 1
end
if q_one_min < $half
  let flips = flips + 1
end
foreach figure excursion_zero_mv excursion_one_mv excursion_mv flips
  print $figure
end
.endc

.end
