latch_write: seven writes with 1 ns GATE edges, from a stored 1: 1 to 0, 0 to 1, 1 to 0, 0 to 0, 0 to 1, 1 to 1, 1 to 0

* SUPPLIES
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* ONE WRITE EVERY 15 NS: D MOVES AT THE START, GATE RISES 2 TO 3 NS, FALLS 6 TO 7 NS
vgate gate 0 pulse(0 {vdd} 2n 1n 1n 3n 15n)
vd d 0 pwl(0 0 15n 0 15.1n {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0)

* LATCH, Q AND Q_N EACH WITH A LUT LEAF OR SELECT GATE
xdut d gate q q_n vgnd vgnd vpwr vpwr umtess__cfglatch_1
cq q 0 5f
cqn q_n 0 5f

* START FROM A STORED 1, SO THE FIRST WRITE IS 1 TO 0
.ic v(xdut.store)={vdd}

.control
set num_threads=1
tran 1p 105n 0 10p

let top = v(vpwr)[0]
let half = 0.5*top
set half = "$&half"

* STORED VALUES, 5 NS AFTER EACH GATE FALL
compose expected values 0 1 0 0 1 1 0
let errors = 0
let k = 0
while k < 7
  let at = 12e-9 + 15e-9*k
  set at = "$&at"
  meas tran q_now find v(q) at=$at
  meas tran qn_now find v(q_n) at=$at
  let wrong = 0
  if expected[k] = 1
    if q_now < $half
      let wrong = 1
    end
    if qn_now > $half
      let wrong = 1
    end
  else
    if q_now > $half
      let wrong = 1
    end
    if qn_now < $half
      let wrong = 1
    end
  end
  let errors = errors + wrong
  let k = k + 1
end

* WRITE TIME, GATE AT HALF SUPPLY TO Q AT HALF SUPPLY
meas tran write_fall_first trig v(gate) val=$half rise=1 targ v(q) val=$half fall=1
meas tran write_rise_first trig v(gate) val=$half rise=2 targ v(q) val=$half rise=1
meas tran write_fall_second trig v(gate) val=$half rise=3 targ v(q) val=$half fall=2
meas tran write_rise_second trig v(gate) val=$half rise=5 targ v(q) val=$half rise=2
meas tran write_fall_third trig v(gate) val=$half rise=7 targ v(q) val=$half fall=3

* FIGURES
let write_rise_ps = 1e12*write_rise_first
if write_rise_second > write_rise_first
  let write_rise_ps = 1e12*write_rise_second
end
let write_fall_ps = 1e12*write_fall_first
if 1e12*write_fall_second > write_fall_ps
  let write_fall_ps = 1e12*write_fall_second
end
if 1e12*write_fall_third > write_fall_ps
  let write_fall_ps = 1e12*write_fall_third
end
let write_time_ps = write_rise_ps
if write_fall_ps > write_rise_ps
  let write_time_ps = write_fall_ps
end
foreach figure errors write_rise_ps write_fall_ps write_time_ps
  print $figure
end
.endc

.end
