cfgsram_powerup: the supply ramps from 0 to vdd in 1 us with both storage nodes at 0, GATE low and D and D_N at 0

* SUPPLY RAMP, THEN 1 US TO SETTLE
vpwr vpwr 0 pwl(0 0 1u {vdd})
vgnd vgnd 0 0

* CELL, Q AND Q_N EACH AT THE RATED 8 FF
xdut vgnd vgnd vgnd q q_n vgnd vgnd vpwr vpwr umtess__cfgsram_1
cq q 0 8f
cqn q_n 0 8f

.ic v(q)=0 v(q_n)=0

.control
set num_threads=1
tran 1n 2u 0 10n

* FIGURES
* Valid: one node within 10% of VDD of the supply and the other within 10% of ground.
let top = v(vpwr)[length(v(vpwr)) - 1]
meas tran q_end find v(q) at=2u
meas tran qn_end find v(q_n) at=2u
let q_end_mv = 1000*q_end
let qn_end_mv = 1000*qn_end
let invalid = 1
if q_end > 0.9*top
  if qn_end < 0.1*top
    let invalid = 0
  end
end
if qn_end > 0.9*top
  if q_end < 0.1*top
    let invalid = 0
  end
end
foreach figure q_end_mv qn_end_mv invalid
  print $figure
end
.endc

.end
