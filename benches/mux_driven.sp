mux_driven: inv_1 driving A0 of umtess__mux2tg_1 with 20 fF on X, against the Liberty view

.param cload=20f tin=100p ca0=2.5f tramp_rise=100p tramp_fall=100p

* SUPPLIES AND SELECT
vpwr vpwr 0 {vdd}
vs s 0 0
vsn s_n 0 {vdd}
va1 a1 0 0

* A0 CAPACITANCE, X UNLOADED
vprobe a0p 0 pwl(0 0 1n 0 {1n+tin} {vdd} 4n {vdd} {4n+tin} 0)
xprobe a0p a1 s s_n xp 0 0 vpwr vpwr umtess__mux2tg_1

* INVERTER INTO A LUMPED A0 CAPACITANCE
vin in 0 pwl(0 0 1n 0 {1n+tin} {vdd} 4n {vdd} {4n+tin} 0)
xinvl in 0 0 vpwr vpwr al sky130_fd_sc_hd__inv_1
cal al 0 {ca0}

* STAGE FROM AN IDEAL RAMP
vramp ar 0 pwl(0 {vdd} 1n {vdd} {1n+tramp_fall} 0 4n 0 {4n+tramp_rise} {vdd})
xramp ar a1 s s_n xr 0 0 vpwr vpwr umtess__mux2tg_1
cxr xr 0 {cload}

* REAL CHAIN
xinvc in 0 0 vpwr vpwr ac sky130_fd_sc_hd__inv_1
xchain ac a1 s s_n xc 0 0 vpwr vpwr umtess__mux2tg_1
cxc xc 0 {cload}

.control
set num_threads=1

* CAPACITANCE AND CHAIN
tran 1p 7n 0 2p
let supply = v(vpwr)[0]
let half = 0.5*supply
let low = 0.2*supply
let high = 0.8*supply
set half = "$&half"
set low = "$&low"
set high = "$&high"
meas tran q_rise integ i(vprobe) from=0.9n to=3.9n
meas tran q_fall integ i(vprobe) from=3.9n to=7n
let cap = 0.5*(q_fall - q_rise)/supply
set keep_cap = "$&cap"
meas tran t_chain_fall trig v(in) val=$half rise=1 targ v(xc) val=$half fall=1
meas tran t_chain_rise trig v(in) val=$half fall=1 targ v(xc) val=$half rise=1
meas tran t_xchain_fall trig v(xc) val=$high fall=1 targ v(xc) val=$low fall=1
meas tran t_xchain_rise trig v(xc) val=$low rise=1 targ v(xc) val=$high rise=1
set keep_chain_fall = "$&t_chain_fall"
set keep_chain_rise = "$&t_chain_rise"
set keep_xchain_fall = "$&t_xchain_fall"
set keep_xchain_rise = "$&t_xchain_rise"

* INVERTER WITH THE LIBERTY LOAD
alterparam ca0 = $keep_cap
reset
tran 1p 7n 0 2p
meas tran t_inv_fall trig v(in) val=$half rise=1 targ v(al) val=$half fall=1
meas tran t_inv_rise trig v(in) val=$half fall=1 targ v(al) val=$half rise=1
meas tran t_slew_fall trig v(al) val=$high fall=1 targ v(al) val=$low fall=1
meas tran t_slew_rise trig v(al) val=$low rise=1 targ v(al) val=$high rise=1
set keep_inv_fall = "$&t_inv_fall"
set keep_inv_rise = "$&t_inv_rise"
set keep_slew_fall = "$&t_slew_fall"
set keep_slew_rise = "$&t_slew_rise"

* STAGE FROM A RAMP OF THE INVERTER SLEW
let ramp_fall = t_slew_fall/0.6
let ramp_rise = t_slew_rise/0.6
alterparam tramp_fall = $&ramp_fall
alterparam tramp_rise = $&ramp_rise
reset
tran 1p 7n 0 2p
meas tran t_stage_fall trig v(ar) val=$half fall=1 targ v(xr) val=$half fall=1
meas tran t_stage_rise trig v(ar) val=$half rise=1 targ v(xr) val=$half rise=1
meas tran t_xstage_fall trig v(xr) val=$high fall=1 targ v(xr) val=$low fall=1
meas tran t_xstage_rise trig v(xr) val=$low rise=1 targ v(xr) val=$high rise=1

* FIGURES
let a0_cap_ff = $keep_cap*1e15
let inv_delay_rise_ps = $keep_inv_rise*1e12
let inv_delay_fall_ps = $keep_inv_fall*1e12
let inv_slew_rise_ps = $keep_slew_rise*1e12
let inv_slew_fall_ps = $keep_slew_fall*1e12
let stage_delay_rise_ps = t_stage_rise*1e12
let stage_delay_fall_ps = t_stage_fall*1e12
let liberty_delay_rise_ps = inv_delay_rise_ps + stage_delay_rise_ps
let liberty_delay_fall_ps = inv_delay_fall_ps + stage_delay_fall_ps
let chain_delay_rise_ps = $keep_chain_rise*1e12
let chain_delay_fall_ps = $keep_chain_fall*1e12
let optimism_rise_ps = chain_delay_rise_ps - liberty_delay_rise_ps
let optimism_fall_ps = chain_delay_fall_ps - liberty_delay_fall_ps
let optimism_rise_pct = 100*optimism_rise_ps/chain_delay_rise_ps
let optimism_fall_pct = 100*optimism_fall_ps/chain_delay_fall_ps
let x_slew_liberty_rise_ps = t_xstage_rise*1e12
let x_slew_liberty_fall_ps = t_xstage_fall*1e12
let x_slew_chain_rise_ps = $keep_xchain_rise*1e12
let x_slew_chain_fall_ps = $keep_xchain_fall*1e12
let optimism_ps = optimism_rise_ps
let optimism_pct = optimism_rise_pct
if optimism_fall_pct > optimism_rise_pct
  let optimism_ps = optimism_fall_ps
  let optimism_pct = optimism_fall_pct
end

foreach figure a0_cap_ff inv_delay_rise_ps inv_delay_fall_ps inv_slew_rise_ps inv_slew_fall_ps stage_delay_rise_ps stage_delay_fall_ps liberty_delay_rise_ps liberty_delay_fall_ps chain_delay_rise_ps chain_delay_fall_ps optimism_rise_ps optimism_fall_ps optimism_rise_pct optimism_fall_pct x_slew_liberty_rise_ps x_slew_liberty_fall_ps x_slew_chain_rise_ps x_slew_chain_fall_ps optimism_ps optimism_pct
  print $figure
end
.endc

.end
