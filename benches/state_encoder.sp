state_encoder retiming bench

Vdd vdd 0 {vdd}

* CLOCKS
* Each source is inverted by its kit driver, so ck_i rises at 1.0 ns + k * 1.6 ns and ck_ib 0.8 ns later.
Vcki cki_src 0 PULSE({vdd} 0 0.975n 50p 50p 0.75n 1.6n)
Vckib ckib_src 0 PULSE(0 {vdd} 0.975n 50p 50p 0.75n 1.6n)
Xdrvi cki_src 0 0 vdd vdd ck_i sky130_fd_sc_hd__inv_4
Xdrvib ckib_src 0 0 vdd vdd ck_ib sky130_fd_sc_hd__inv_4
Cwi ck_i 0 20f
Cwib ck_ib 0 20f

* STATE INPUTS
* Each input toggles midway between sampling edges, every 3, 2, 5 and 7 slots of 0.8 ns, so both
* clocks see many combinations.
Vq0 q0_src 0 PULSE(0 {vdd} 1.375n 50p 50p 2.35n 4.8n)
Vq45 q45_src 0 PULSE(0 {vdd} 1.375n 50p 50p 1.55n 3.2n)
Vq90 q90_src 0 PULSE(0 {vdd} 1.375n 50p 50p 3.95n 8n)
Vq135 q135_src 0 PULSE(0 {vdd} 1.375n 50p 50p 5.55n 11.2n)
Xdrv0 q0_src 0 0 vdd vdd q0 sky130_fd_sc_hd__inv_2
Xdrv45 q45_src 0 0 vdd vdd q45 sky130_fd_sc_hd__inv_2
Xdrv90 q90_src 0 0 vdd vdd q90 sky130_fd_sc_hd__inv_2
Xdrv135 q135_src 0 0 vdd vdd q135 sky130_fd_sc_hd__inv_2
Cw0 q0 0 10f
Cw45 q45 0 10f
Cw90 q90 0 10f
Cw135 q135 0 10f

Xdut q0 q45 q90 q135 ck_i ck_ib s0r s1r s0f s1f vdd 0 state_encoder

* DEMUX INPUTS
* A kit inverter stands for the input stage of the demux flop (about 2 fF of gate).
Xl0r s0r 0 0 vdd vdd n0r sky130_fd_sc_hd__inv_1
Xl1r s1r 0 0 vdd vdd n1r sky130_fd_sc_hd__inv_1
Xl0f s0f 0 0 vdd vdd n0f sky130_fd_sc_hd__inv_1
Xl1f s1f 0 0 vdd vdd n1f sky130_fd_sc_hd__inv_1
Cw0r s0r 0 10f
Cw1r s1r 0 10f
Cw0f s0f 0 10f
Cw1f s1f 0 10f

.control
set num_threads=1
tran 1p 34n

meas tran vsup find v(vdd) at=1n
let half = vsup/2
let rail = 0.1 * vsup
let tv = time
let errors = 0
let checks = 0
let tcq = 0

* CK_I EDGES
let last0 = -1
let last1 = -1
let k = 1
while k <= 20
  meas tran tk when v(ck_i)=$&half rise=$&k
  meas tran a0 find v(q0) at=$&tk
  meas tran a45 find v(q45) at=$&tk
  meas tran a90 find v(q90) at=$&tk
  meas tran a135 find v(q135) at=$&tk
  let want0 = (a0 gt half) ne (a90 gt half)
  let want1 = (a45 gt half) ne (a135 gt half)
  let tlook = tk + 0.7e-9
  meas tran got0 find v(s0r) at=$&tlook
  meas tran got1 find v(s1r) at=$&tlook
  let checks = checks + 2
  if abs(got0 - want0 * vsup) gt rail
    let errors = errors + 1
  end
  if abs(got1 - want1 * vsup) gt rail
    let errors = errors + 1
  end
  let window = (tv gt tk) * (tv lt tlook)
  if (last0 ge 0) & (want0 ne last0)
    let done = window * ((v(s0r) gt half) eq want0)
    let delay = vecmin(tv * done + (1 - done)) - tk
    if delay gt tcq
      let tcq = delay
    end
  end
  if (last1 ge 0) & (want1 ne last1)
    let done = window * ((v(s1r) gt half) eq want1)
    let delay = vecmin(tv * done + (1 - done)) - tk
    if delay gt tcq
      let tcq = delay
    end
  end
  let last0 = want0
  let last1 = want1
  let k = k + 1
end

* CK_IB EDGES
let last0 = -1
let last1 = -1
let k = 1
while k <= 20
  meas tran tk when v(ck_ib)=$&half rise=$&k
  meas tran a0 find v(q0) at=$&tk
  meas tran a45 find v(q45) at=$&tk
  meas tran a90 find v(q90) at=$&tk
  meas tran a135 find v(q135) at=$&tk
  let want0 = (a0 gt half) ne (a90 gt half)
  let want1 = (a45 gt half) ne (a135 gt half)
  let tlook = tk + 0.7e-9
  meas tran got0 find v(s0f) at=$&tlook
  meas tran got1 find v(s1f) at=$&tlook
  let checks = checks + 2
  if abs(got0 - want0 * vsup) gt rail
    let errors = errors + 1
  end
  if abs(got1 - want1 * vsup) gt rail
    let errors = errors + 1
  end
  let window = (tv gt tk) * (tv lt tlook)
  if (last0 ge 0) & (want0 ne last0)
    let done = window * ((v(s0f) gt half) eq want0)
    let delay = vecmin(tv * done + (1 - done)) - tk
    if delay gt tcq
      let tcq = delay
    end
  end
  if (last1 ge 0) & (want1 ne last1)
    let done = window * ((v(s1f) gt half) eq want1)
    let delay = vecmin(tv * done + (1 - done)) - tk
    if delay gt tcq
      let tcq = delay
    end
  end
  let last0 = want0
  let last1 = want1
  let k = k + 1
end

let tcq_ps = tcq * 1e12
echo "checks = $&checks"
echo "errors = $&errors"
echo "tcq_ps = $&tcq_ps"
.endc
.end
