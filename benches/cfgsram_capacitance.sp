cfgsram_capacitance: charge drawn by D with GATE low and by GATE with D and D_N at the stored levels, over 1 ns ramps, for a stored 0 and a stored 1

* SUPPLIES
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* RAMPS: UP AT 5 NS, DOWN AT 15 NS
vdzero dzero 0 pwl(0 0 5n 0 6n {vdd} 15n {vdd} 16n 0)
vdone done 0 pwl(0 0 5n 0 6n {vdd} 15n {vdd} 16n 0)
vgzero gzero 0 pwl(0 0 5n 0 6n {vdd} 15n {vdd} 16n 0)
vgone gone 0 pwl(0 0 5n 0 6n {vdd} 15n {vdd} 16n 0)

* D OF A CELL HOLDING 0 AND OF ONE HOLDING 1, GATE LOW
xdzero dzero vgnd vgnd dzq dzqn vgnd vgnd vpwr vpwr umtess__cfgsram_1
xdone done vgnd vgnd doq doqn vgnd vgnd vpwr vpwr umtess__cfgsram_1

* GATE OF A CELL HOLDING 0 AND OF ONE HOLDING 1, D AND D_N AT THE STORED LEVELS
xgzero vgnd vpwr gzero gzq gzqn vgnd vgnd vpwr vpwr umtess__cfgsram_1
xgone vpwr vgnd gone goq goqn vgnd vgnd vpwr vpwr umtess__cfgsram_1

.ic v(dzq)=0 v(dzqn)={vdd} v(doq)={vdd} v(doqn)=0 v(gzq)=0 v(gzqn)={vdd} v(goq)={vdd} v(goqn)=0

.control
set num_threads=1
tran 1p 20n 0 10p
let top = v(vpwr)[0]

* Each capacitance is the charge drawn over a ramp and its settling, over the swing.
meas tran d_zero_up integ i(vdzero) from=4n to=12n
meas tran d_zero_down integ i(vdzero) from=14n to=20n
meas tran d_one_up integ i(vdone) from=4n to=12n
meas tran d_one_down integ i(vdone) from=14n to=20n
meas tran gate_zero_up integ i(vgzero) from=4n to=12n
meas tran gate_zero_down integ i(vgzero) from=14n to=20n
meas tran gate_one_up integ i(vgone) from=4n to=12n
meas tran gate_one_down integ i(vgone) from=14n to=20n

* FIGURES
let d_ff = 0
foreach charge -d_zero_up d_zero_down -d_one_up d_one_down
  if 1e15*$charge/top > d_ff
    let d_ff = 1e15*$charge/top
  end
end
let gate_ff = 0
foreach charge -gate_zero_up gate_zero_down -gate_one_up gate_one_down
  if 1e15*$charge/top > gate_ff
    let gate_ff = 1e15*$charge/top
  end
end
foreach figure d_ff gate_ff
  print $figure
end
.endc

.end
