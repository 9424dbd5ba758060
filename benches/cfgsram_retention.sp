cfgsram_retention: a stored 0 and a stored 1 held 50 us with GATE low and D and D_N at the other levels

* SUPPLIES
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* GATE FALLS AT 10 NS, THEN EACH DATA LINE MOVES TO THE OTHER LEVEL
vgate gate 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vdlow dlow 0 pwl(0 0 15n 0 15.1n {vdd})
vdhigh dhigh 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)

* CELLS, Q AND Q_N EACH AT THE RATED 8 FF
xzero dlow dhigh gate qzero qnzero vgnd vgnd vpwr vpwr umtess__cfgsram_1
xone dhigh dlow gate qone qnone vgnd vgnd vpwr vpwr umtess__cfgsram_1
cqzero qzero 0 8f
cqnzero qnzero 0 8f
cqone qone 0 8f
cqnone qnone 0 8f

.control
set num_threads=1

* A flip is regenerative and ends at the other rail, where it stays, so the 100 ns
* step cap cannot hide it. Each edge of the sources is a breakpoint, and the error
* control takes its own short steps there.
let hold = 50e-6
let stop = 20e-9 + hold
set stop = "$&stop"
tran 1n $stop 0 100n

let top = v(vpwr)[0]
let half = 0.5*top
set half = "$&half"
meas tran q_zero_max max v(qzero) from=12n to=$stop
meas tran qn_zero_min min v(qnzero) from=12n to=$stop
meas tran q_one_min min v(qone) from=12n to=$stop
meas tran qn_one_max max v(qnone) from=12n to=$stop

* FIGURES
* Excursion: the largest move of a storage node from its rail, either cell.
let excursion_zero_mv = 1000*q_zero_max
if 1000*(top - qn_zero_min) > excursion_zero_mv
  let excursion_zero_mv = 1000*(top - qn_zero_min)
end
let excursion_one_mv = 1000*(top - q_one_min)
if 1000*qn_one_max > excursion_one_mv
  let excursion_one_mv = 1000*qn_one_max
end
let excursion_mv = excursion_zero_mv
if excursion_one_mv > excursion_zero_mv
  let excursion_mv = excursion_one_mv
end
let flips = 0
if q_zero_max > $half
  let flips = flips + 1
end
if qn_zero_min < $half
  let flips = flips + 1
end
if q_one_min < $half
  let flips = flips + 1
end
if qn_one_max > $half
  let flips = flips + 1
end
foreach figure excursion_zero_mv excursion_one_mv excursion_mv flips
  print $figure
end
.endc

.end
