latch_read_disturb: Q switched onto a four-stage transmission-gate tree precharged to the other level

.param tsel=50p cwire=1f

* SUPPLIES
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* WRITE, THEN DATA LINES TO THE OTHER LEVEL
vgate gate 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vdzero dzero 0 pwl(0 0 15n 0 15.1n {vdd})
vdone done 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)

* SELECTS: OTHER INPUTS UNTIL 20 NS, THEN THE PATH FROM Q
vsel sel 0 pwl(0 0 20n 0 {20n+tsel} {vdd})
vseln sel_n 0 pwl(0 {vdd} 20n {vdd} {20n+tsel} 0)

* The cells bring their own diffusion, so cwire is the wiring between stages only.
* The kit's buf_4, whose input is the largest of its buffers, stands in for the
* LUT output buffer until our own is drawn.

* STORED 0, TREE PRECHARGED TO 1
xzero dzero gate qzero qnzero vgnd vgnd vpwr vpwr umtess__cfglatch_1
xz1 vpwr qzero sel sel_n z1 vgnd vgnd vpwr vpwr umtess__mux2tg_1
xz2 vpwr z1 sel sel_n z2 vgnd vgnd vpwr vpwr umtess__mux2tg_1
xz3 vpwr z2 sel sel_n z3 vgnd vgnd vpwr vpwr umtess__mux2tg_1
xz4 vpwr z3 sel sel_n z4 vgnd vgnd vpwr vpwr umtess__mux2tg_1
cz1 z1 0 {cwire}
cz2 z2 0 {cwire}
cz3 z3 0 {cwire}
cz4 z4 0 {cwire}
xzbuf z4 vgnd vgnd vpwr vpwr zout sky130_fd_sc_hd__buf_4
czout zout 0 10f

* STORED 1, TREE PRECHARGED TO 0
xone done gate qone qnone vgnd vgnd vpwr vpwr umtess__cfglatch_1
xo1 vgnd qone sel sel_n o1 vgnd vgnd vpwr vpwr umtess__mux2tg_1
xo2 vgnd o1 sel sel_n o2 vgnd vgnd vpwr vpwr umtess__mux2tg_1
xo3 vgnd o2 sel sel_n o3 vgnd vgnd vpwr vpwr umtess__mux2tg_1
xo4 vgnd o3 sel sel_n o4 vgnd vgnd vpwr vpwr umtess__mux2tg_1
co1 o1 0 {cwire}
co2 o2 0 {cwire}
co3 o3 0 {cwire}
co4 o4 0 {cwire}
xobuf o4 vgnd vgnd vpwr vpwr oout sky130_fd_sc_hd__buf_4
coout oout 0 10f

* TRANSPARENT LATCH FOR THE FORWARD INVERTER'S SWITCHING POINT
vsweep dsweep 0 0
xsweep dsweep vpwr qsweep qnsweep vgnd vgnd vpwr vpwr umtess__cfglatch_1

.control
set num_threads=1

* SWITCHING POINT
op
let top = v(vpwr)
set top = "$&top"
dc vsweep 0 $top 1m
let gap = v(qnsweep) - v(xsweep.store)
meas dc switch_point when gap=0
set switch_point = "$&switch_point"

* DISTURBANCE
tran 1p 50n 0 10p
let top = $top
let half = 0.5*top
set half = "$&half"
meas tran store_zero_max max v(xzero.store) from=20n to=50n
meas tran store_one_min min v(xone.store) from=20n to=50n
meas tran q_zero_max max v(qzero) from=20n to=50n
meas tran q_one_min min v(qone) from=20n to=50n
meas tran q_zero_end find v(qzero) at=50n
meas tran q_one_end find v(qone) at=50n
meas tran out_zero_end find v(z4) at=50n
meas tran out_one_end find v(o4) at=50n

* FIGURES
let switch_point_mv = 1000*$switch_point
let excursion_zero_mv = 1000*store_zero_max
let excursion_one_mv = 1000*(top - store_one_min)
let excursion_mv = excursion_zero_mv
if excursion_one_mv > excursion_zero_mv
  let excursion_mv = excursion_one_mv
end
let q_excursion_zero_mv = 1000*q_zero_max
let q_excursion_one_mv = 1000*(top - q_one_min)
let flips = 0
if q_zero_end > $half
  let flips = flips + 1
end
if q_one_end < $half
  let flips = flips + 1
end
let misreads = 0
if out_zero_end > $half
  let misreads = misreads + 1
end
if out_one_end < $half
  let misreads = misreads + 1
end
foreach figure switch_point_mv excursion_zero_mv excursion_one_mv excursion_mv q_excursion_zero_mv q_excursion_one_mv flips misreads
  print $figure
end
.endc

.end
