cfgsram_disturb: two cells on the selects of a switch mux while A0 to A3 toggle together, once with both cells holding 1 and once with both holding 0

* SUPPLIES
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* WRITE UNTIL 10 NS, THEN EACH DATA LINE TO THE OTHER LEVEL
vgate gate 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vdlow dlow 0 pwl(0 0 15n 0 15.1n {vdd})
vdhigh dhigh 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)

* A0 TO A3 TOGETHER, 50 PS EDGES, A RISE EVERY 10 NS FROM 20 NS
va a 0 pulse(0 {vdd} 20n 50p 50p 4.95n 10n)

* CELLS HOLDING 1, ON S0/S0_N AND S1/S1_N
xone0 dhigh dlow gate s0one s0none vgnd vgnd vpwr vpwr umtess__cfgsram_1
xone1 dhigh dlow gate s1one s1none vgnd vgnd vpwr vpwr umtess__cfgsram_1
xmuxone a a a a s0one s0none s1one s1none xone vgnd vgnd vpwr vpwr umtess__mux4pass_1
cxone xone 0 5f

* CELLS HOLDING 0
xzero0 dlow dhigh gate s0zero s0nzero vgnd vgnd vpwr vpwr umtess__cfgsram_1
xzero1 dlow dhigh gate s1zero s1nzero vgnd vgnd vpwr vpwr umtess__cfgsram_1
xmuxzero a a a a s0zero s0nzero s1zero s1nzero xzero vgnd vgnd vpwr vpwr umtess__mux4pass_1
cxzero xzero 0 5f

* CELLS WITH Q OR Q_N FORCED, FOR EACH INVERTER'S SWITCHING POINT
vsweep sweep 0 0
xsweepq vgnd vgnd vgnd sweep qnsweep vgnd vgnd vpwr vpwr umtess__cfgsram_1
xsweepqn vgnd vgnd vgnd qsweep sweep vgnd vgnd vpwr vpwr umtess__cfgsram_1

.control
set num_threads=1

* SWITCHING POINTS
* Q drives the inverter onto Q_N and Q_N the one onto Q; each point is where the
* inverter's output equals its input.
op
let top = v(vpwr)
set top = "$&top"
dc vsweep 0 $top 5m
let gap_q = v(qnsweep) - v(sweep)
let gap_qn = v(qsweep) - v(sweep)
meas dc switch_q when gap_q=0
meas dc switch_qn when gap_qn=0
set switch_q = "$&switch_q"
set switch_qn = "$&switch_qn"

* DISTURBANCE
tran 1p 60n 0 10p
let top = $top
let half = 0.5*top
meas tran one_q0_min min v(s0one) from=20n to=60n
meas tran one_q1_min min v(s1one) from=20n to=60n
meas tran one_qn0_max max v(s0none) from=20n to=60n
meas tran one_qn1_max max v(s1none) from=20n to=60n
meas tran zero_q0_max max v(s0zero) from=20n to=60n
meas tran zero_q1_max max v(s1zero) from=20n to=60n
meas tran zero_qn0_min min v(s0nzero) from=20n to=60n
meas tran zero_qn1_min min v(s1nzero) from=20n to=60n

* FIGURES
* Margin: the least distance of a storage node from the switching point of the
* inverter it drives; excursion: its largest move from its rail.
let switch_q_mv = 1000*$switch_q
let switch_qn_mv = 1000*$switch_qn
compose high_q values one_q0_min one_q1_min
compose high_qn values zero_qn0_min zero_qn1_min
compose low_q values zero_q0_max zero_q1_max
compose low_qn values one_qn0_max one_qn1_max
let margin_mv = 1000*(vecmin(high_q) - $switch_q)
if 1000*(vecmin(high_qn) - $switch_qn) < margin_mv
  let margin_mv = 1000*(vecmin(high_qn) - $switch_qn)
end
if 1000*($switch_q - vecmax(low_q)) < margin_mv
  let margin_mv = 1000*($switch_q - vecmax(low_q))
end
if 1000*($switch_qn - vecmax(low_qn)) < margin_mv
  let margin_mv = 1000*($switch_qn - vecmax(low_qn))
end
let excursion_mv = 1000*(top - vecmin(high_q))
if 1000*(top - vecmin(high_qn)) > excursion_mv
  let excursion_mv = 1000*(top - vecmin(high_qn))
end
if 1000*vecmax(low_q) > excursion_mv
  let excursion_mv = 1000*vecmax(low_q)
end
if 1000*vecmax(low_qn) > excursion_mv
  let excursion_mv = 1000*vecmax(low_qn)
end
let flips = 0
if vecmin(high_q) < half
  let flips = flips + 1
end
if vecmin(high_qn) < half
  let flips = flips + 1
end
if vecmax(low_q) > half
  let flips = flips + 1
end
if vecmax(low_qn) > half
  let flips = flips + 1
end
foreach figure switch_q_mv switch_qn_mv margin_mv excursion_mv flips
  print $figure
end
.endc

.end
