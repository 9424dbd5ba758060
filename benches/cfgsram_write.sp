cfgsram_write: seven writes with 1 ns GATE edges, from a stored 1: 1 to 0, 0 to 1, 1 to 0, 0 to 0, 0 to 1, 1 to 1, 1 to 0

* 32-ROW DATA LINE, ESTIMATED IN THE ROWS OF SIGNOFF/CENTRAL.TOML
.param cline=300f

* SUPPLIES
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* ONE WRITE EVERY 30 NS: THE DRIVERS' INPUTS MOVE AT THE START, GATE RISES 10 TO 11 NS, FALLS 20 TO 21 NS
vgate gate 0 pulse(0 {vdd} 10n 1n 1n 9n 30n)
vdin din 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 120n {vdd} 120.1n 0 180n 0 180.1n {vdd})
vdnin dnin 0 pwl(0 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 120n 0 120.1n {vdd} 180n {vdd} 180.1n 0)

* DATA LINE DRIVERS, THE DEVICES OF THE KIT'S INV_1
xdp d din vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xdn d din vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xdnp d_n dnin vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xdnn d_n dnin vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cd d 0 {cline}
cdn d_n 0 {cline}

* CELL, Q AND Q_N EACH AT THE RATED 8 FF
xdut d d_n gate q q_n vgnd vgnd vpwr vpwr umtess__cfgsram_1
cq q 0 8f
cqn q_n 0 8f

* START FROM A STORED 1, SO THE FIRST WRITE IS 1 TO 0
.ic v(q)={vdd} v(q_n)=0

.control
set num_threads=1
tran 1p 210n 0 10p

let top = v(vpwr)[0]
let half = 0.5*top
set half = "$&half"

* STORED VALUES, 7 NS AFTER EACH GATE FALL
* A write that changes the value is timed only when it stored, so that every
* crossing measured exists: GATE at half supply to the later of Q and Q_N there.
compose expected values 0 1 0 0 1 1 0
compose previous values 1 0 1 0 0 1 1
let errors = 0
let timed = 0
let write_rise_ps = 0
let write_fall_ps = 0
let k = 0
while k < 7
  let start = 30e-9*k
  let at = start + 28e-9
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
  let changes = abs(expected[k] - previous[k])
  if wrong = 0
    if changes = 1
      let from = start + 5e-9
      set from = "$&from"
      meas tran gate_up when v(gate)=$half rise=1 td=$from
      meas tran q_cross when v(q)=$half cross=1 td=$from
      meas tran qn_cross when v(q_n)=$half cross=1 td=$from
      let last = q_cross
      if qn_cross > q_cross
        let last = qn_cross
      end
      let time_ps = 1e12*(last - gate_up)
      if expected[k] = 1
        if time_ps > write_rise_ps
          let write_rise_ps = time_ps
        end
      else
        if time_ps > write_fall_ps
          let write_fall_ps = time_ps
        end
      end
      let timed = timed + 1
    end
  end
  let k = k + 1
end

* FIGURES
* The times are printed only when all five writes that change the value were timed.
let write_time_ps = write_rise_ps
if write_fall_ps > write_rise_ps
  let write_time_ps = write_fall_ps
end
print errors
if timed = 5
  foreach figure write_rise_ps write_fall_ps write_time_ps
    print $figure
  end
end
.endc

.end
