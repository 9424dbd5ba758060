mux4pass_margin: a 1 and a 0 passed through each of A0 to A3 in turn, 5 fF on X, the other inputs at the opposite level

* SUPPLIES
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* SELECTS, ONE INPUT EVERY 45 NS: A0, A1, A2, A3
vs0 s0 0 pwl(0 0 45n 0 45.1n {vdd} 90n {vdd} 90.1n 0 135n 0 135.1n {vdd})
vs0n s0_n 0 pwl(0 {vdd} 45n {vdd} 45.1n 0 90n 0 90.1n {vdd} 135n {vdd} 135.1n 0)
vs1 s1 0 pwl(0 0 90n 0 90.1n {vdd})
vs1n s1_n 0 pwl(0 {vdd} 90n {vdd} 90.1n 0)

* INPUTS
* The selected input is low when the selects move, rises 5 ns later and falls
* 25 ns after that, which leaves a rise of up to about 20 ns room to finish.
* Every other input moves at the same time to the opposite level.
va0 a0 0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 165n 0 165.1n {vdd})
va1 a1 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30n 0 30.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 75n {vdd} 75.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 165n 0 165.1n {vdd})
va2 a2 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 90n {vdd} 90.1n 0 95n 0 95.1n {vdd} 120n {vdd} 120.1n 0 135n 0 135.1n {vdd} 140n {vdd} 140.1n 0 165n 0 165.1n {vdd})
va3 a3 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 120n 0 120.1n {vdd} 135n {vdd} 135.1n 0 140n 0 140.1n {vdd} 165n {vdd} 165.1n 0)

* SWITCH MUX WITH A 5 FF LOAD
xdut a0 a1 a2 a3 s0 s0_n s1 s1_n x vgnd vgnd vpwr vpwr umtess__mux4pass_1
cx x 0 5f

.control
set num_threads=1
tran 10p 180n 0 20p

let top = v(vpwr)[0]
let half = 0.5*top
set half = "$&half"

* X JUDGED AT THE END OF EACH PHASE
* Phases per input: selected with the input low, after its rise, after its fall.
* An edge is timed only when X was on the other side of half supply before it
* and ends on the right side, so every crossing that is measured exists.
let level_error_pct = 0
let errors = 0
let phases = 0
let rise_ns = 0
let fall_ns = 0
let rises = 0
let falls = 0
let k = 0
foreach input a0 a1 a2 a3
  let start = 45e-9*k
  let at = start + 4.9e-9
  set at = "$&at"
  meas tran x_selected find v(x) at=$at
  let at = start + 29.9e-9
  set at = "$&at"
  meas tran x_one find v(x) at=$at
  let at = start + 44.9e-9
  set at = "$&at"
  meas tran x_zero find v(x) at=$at

  compose judged values x_selected x_one x_zero
  compose expected values 0 1 0
  let p = 0
  while p < 3
    let error_pct = 100*abs(judged[p] - expected[p]*top)/top
    if error_pct > level_error_pct
      let level_error_pct = error_pct
    end
    if error_pct > 10
      let errors = errors + 1
    end
    let phases = phases + 1
    let p = p + 1
  end

  let from = start + 4.9e-9
  set from = "$&from"
  if x_selected < $half
    if x_one > $half
      meas tran a_up when v($input)=$half rise=1 td=$from
      meas tran x_up when v(x)=$half rise=1 td=$from
      let delay_ns = 1e9*(x_up - a_up)
      if delay_ns > rise_ns
        let rise_ns = delay_ns
      end
      let rises = rises + 1
    end
  end
  let from = start + 29.9e-9
  set from = "$&from"
  if x_one > $half
    if x_zero < $half
      meas tran a_down when v($input)=$half fall=1 td=$from
      meas tran x_down when v(x)=$half fall=1 td=$from
      let delay_ns = 1e9*(x_down - a_down)
      if delay_ns > fall_ns
        let fall_ns = delay_ns
      end
      let falls = falls + 1
    end
  end
  let k = k + 1
end

* FIGURES
* A delay is printed only when all four edges of its kind were timed.
foreach figure level_error_pct errors phases
  print $figure
end
if rises = 4
  print rise_ns
end
if falls = 4
  print fall_ns
end
.endc

.end
