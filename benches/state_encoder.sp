state_encoder retiming bench

* KLU printed the same figures as Sparse in less CPU time.
.options klu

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

* RETIMER SETUP AND HOLD PROBES
* Four more encoders see one q0 edge each near the second ck_i rise (about 2.0 ns), with the other
* inputs low so that s0 follows q0. Setup probes move q0 to the opposite of its level at the first
* rise before the edge. Hold probes move it there well before the edge and back after it. The
* control section places those edges. The main run holds three tests at the probes, the first step
* of the search at 2.0 ns and both candidates for the second step, the lower at 5.2 ns and the
* upper at 8.4 ns, each after a rise that captures the level before the test. Their edges follow
* from the starting brackets in the control section and must move with them. The probe runs that
* follow stop at 2.8 ns, after the first test.
Vpcki pcki_src 0 PWL(0 {vdd} 0.375n {vdd} 0.425n 0 1.175n 0 1.225n {vdd} 1.975n {vdd} 2.025n 0 2.775n 0 2.825n {vdd}
+ 3.575n {vdd} 3.625n 0 4.375n 0 4.425n {vdd} 5.175n {vdd} 5.225n 0 5.975n 0 6.025n {vdd}
+ 6.775n {vdd} 6.825n 0 7.575n 0 7.625n {vdd} 8.375n {vdd} 8.425n 0 9.175n 0 9.225n {vdd})
Vpckib pckib_src 0 PWL(0 0 0.375n 0 0.425n {vdd} 1.175n {vdd} 1.225n 0 1.975n 0 2.025n {vdd} 2.775n {vdd} 2.825n 0
+ 3.575n 0 3.625n {vdd} 4.375n {vdd} 4.425n 0 5.175n 0 5.225n {vdd} 5.975n {vdd} 6.025n 0
+ 6.775n 0 6.825n {vdd} 7.575n {vdd} 7.625n 0 8.375n 0 8.425n {vdd} 9.175n {vdd} 9.225n 0)
Xpdrvi pcki_src 0 0 vdd vdd pck_i sky130_fd_sc_hd__inv_4
Xpdrvib pckib_src 0 0 vdd vdd pck_ib sky130_fd_sc_hd__inv_4
Cpwi pck_i 0 20f
Cpwib pck_ib 0 20f
Vsur sur_src 0 PWL(0 {vdd} 1.9n {vdd} 1.95n 0 2.975n 0 3.025n {vdd}
+ 5.2125n {vdd} 5.2625n 0 6.175n 0 6.225n {vdd} 8.1875n {vdd} 8.2375n 0)
Vsuf suf_src 0 PWL(0 0 1.9n 0 1.95n {vdd} 2.975n {vdd} 3.025n 0
+ 5.2125n 0 5.2625n {vdd} 6.175n {vdd} 6.225n 0 8.1875n 0 8.2375n {vdd})
Vhor hor_src 0 PWL(0 {vdd} 1.175n {vdd} 1.225n 0 1.975n 0 2.025n {vdd}
+ 4.375n {vdd} 4.425n 0 5.075n 0 5.125n {vdd} 7.575n {vdd} 7.625n 0 8.475n 0 8.525n {vdd})
Vhof hof_src 0 PWL(0 0 1.175n 0 1.225n {vdd} 1.975n {vdd} 2.025n 0
+ 4.375n 0 4.425n {vdd} 5.075n {vdd} 5.125n 0 7.575n 0 7.625n {vdd} 8.475n {vdd} 8.525n 0)
Xpsur sur_src 0 0 vdd vdd sur sky130_fd_sc_hd__inv_2
Xpsuf suf_src 0 0 vdd vdd suf sky130_fd_sc_hd__inv_2
Xphor hor_src 0 0 vdd vdd hor sky130_fd_sc_hd__inv_2
Xphof hof_src 0 0 vdd vdd hof sky130_fd_sc_hd__inv_2
Cpsur sur 0 10f
Cpsuf suf 0 10f
Cphor hor 0 10f
Cphof hof 0 10f
Xencsur sur 0 0 0 pck_i pck_ib psur nc1 nc2 nc3 vdd 0 state_encoder
Xencsuf suf 0 0 0 pck_i pck_ib psuf nc4 nc5 nc6 vdd 0 state_encoder
Xenchor hor 0 0 0 pck_i pck_ib phor nc7 nc8 nc9 vdd 0 state_encoder
Xenchof hof 0 0 0 pck_i pck_ib phof nc10 nc11 nc12 vdd 0 state_encoder
Xlsur psur 0 0 vdd vdd npsur sky130_fd_sc_hd__inv_1
Xlsuf psuf 0 0 vdd vdd npsuf sky130_fd_sc_hd__inv_1
Xlhor phor 0 0 vdd vdd nphor sky130_fd_sc_hd__inv_1
Xlhof phof 0 0 vdd vdd nphof sky130_fd_sc_hd__inv_1
Cpl1 psur 0 10f
Cpl2 psuf 0 10f
Cpl3 phor 0 10f
Cpl4 phof 0 10f

.control
set num_threads=1

* Vectors made before the first run stay in the constant plot and outlive every later run.
let vsup = 0
let low = vector(4) * 0 - 150e-12
let low[2] = -200e-12
let low[3] = -200e-12
let high = vector(4) * 0 + 300e-12
let high[2] = 200e-12
let high[3] = 200e-12
let mid = vector(4) * 0
let step = 0
let stuck = 0
let gap = vector(4) * 0
let setup_ps = 0
let hold_ps = 0
let seen = vector(4) * 0

tran 10p 17.2n

meas tran supply find v(vdd) at=1n
let vsup = supply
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
while k <= 10
  meas tran tk when v(ck_i)=$&half rise=$&k
  meas tran a0 find v(q0) at=$&tk
  meas tran a45 find v(q45) at=$&tk
  meas tran a90 find v(q90) at=$&tk
  meas tran a135 find v(q135) at=$&tk
  let want0 = (a0 gt half) ne (a90 gt half)
  let want1 = (a45 gt half) ne (a135 gt half)
  let quadrant = 2 * want0 + want1
  let seen[quadrant] = 1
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
while k <= 10
  meas tran tk when v(ck_ib)=$&half rise=$&k
  meas tran a0 find v(q0) at=$&tk
  meas tran a45 find v(q45) at=$&tk
  meas tran a90 find v(q90) at=$&tk
  meas tran a135 find v(q135) at=$&tk
  let want0 = (a0 gt half) ne (a90 gt half)
  let want1 = (a45 gt half) ne (a135 gt half)
  let quadrant = 2 * want0 + want1
  let seen[quadrant] = 1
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
let quadrants = seen[0] + seen[1] + seen[2] + seen[3]
echo "quadrants = $&quadrants"
echo "tcq_ps = $&tcq_ps"
set half = "$&half"

* SETUP AND HOLD
* mid holds how far each probe's q0 edge sits from 2.0 ns at the source, before the edge for the
* setup probes and after it for the hold probes. A setup probe passes when s0r takes the new
* level, and a hold probe when s0r takes the level held before its edge. The main encoder is held
* still in the probe runs, so only the probes set the time step.
alter @vcki[pulse] = [ $&vsup $&vsup 0.975n 50p 50p 0.75n 1.6n ]
alter @vckib[pulse] = [ 0 0 0.975n 50p 50p 0.75n 1.6n ]
alter @vq0[pulse] = [ 0 0 1.375n 50p 50p 2.35n 4.8n ]
alter @vq45[pulse] = [ 0 0 1.375n 50p 50p 1.55n 3.2n ]
alter @vq90[pulse] = [ 0 0 1.375n 50p 50p 3.95n 8n ]
alter @vq135[pulse] = [ 0 0 1.375n 50p 50p 5.55n 11.2n ]

* FIRST TWO STEPS
let mid = (low + high) / 2
meas tran out_sur find v(psur) at=2.7n
meas tran out_suf find v(psuf) at=2.7n
meas tran out_hor find v(phor) at=2.7n
meas tran out_hof find v(phof) at=2.7n
let pass = vector(4) * 0
let pass[0] = out_sur gt $half
let pass[1] = out_suf lt $half
let pass[2] = out_hor gt $half
let pass[3] = out_hof lt $half
let lower = (low + mid) / 2
let upper = (mid + high) / 2
let high = pass * mid + (1 - pass) * high
let low = pass * low + (1 - pass) * mid
let mid = pass * lower + (1 - pass) * upper
meas tran out_sur find v(psur) at=5.9n
meas tran out_suf find v(psuf) at=5.9n
meas tran out_hor find v(phor) at=5.9n
meas tran out_hof find v(phof) at=5.9n
let pass_lower = vector(4) * 0
let pass_lower[0] = out_sur gt $half
let pass_lower[1] = out_suf lt $half
let pass_lower[2] = out_hor gt $half
let pass_lower[3] = out_hof lt $half
meas tran out_sur find v(psur) at=9.1n
meas tran out_suf find v(psuf) at=9.1n
meas tran out_hor find v(phor) at=9.1n
meas tran out_hof find v(phof) at=9.1n
let pass_upper = vector(4) * 0
let pass_upper[0] = out_sur gt $half
let pass_upper[1] = out_suf lt $half
let pass_upper[2] = out_hor gt $half
let pass_upper[3] = out_hof lt $half
let pass = pass * pass_lower + (1 - pass) * pass_upper
let high = pass * mid + (1 - pass) * high
let low = pass * low + (1 - pass) * mid
let step = 2

while step < 10
  let mid = (low + high) / 2
  let e0 = 2.0e-9 - mid[0] - 25e-12
  let f0 = 2.0e-9 - mid[0] + 25e-12
  let e1 = 2.0e-9 - mid[1] - 25e-12
  let f1 = 2.0e-9 - mid[1] + 25e-12
  let e2 = 2.0e-9 + mid[2] - 25e-12
  let f2 = 2.0e-9 + mid[2] + 25e-12
  let e3 = 2.0e-9 + mid[3] - 25e-12
  let f3 = 2.0e-9 + mid[3] + 25e-12
  alter @vsur[pwl] = [ 0 $&vsup $&e0 $&vsup $&f0 0 ]
  alter @vsuf[pwl] = [ 0 0 $&e1 0 $&f1 $&vsup ]
  alter @vhor[pwl] = [ 0 $&vsup 1.175n $&vsup 1.225n 0 $&e2 0 $&f2 $&vsup ]
  alter @vhof[pwl] = [ 0 0 1.175n 0 1.225n $&vsup $&e3 $&vsup $&f3 0 ]
  tran 10p 2.8n
  meas tran out_sur find v(psur) at=2.7n
  meas tran out_suf find v(psuf) at=2.7n
  meas tran out_hor find v(phor) at=2.7n
  meas tran out_hof find v(phof) at=2.7n
  let pass = vector(4) * 0
  let pass[0] = out_sur gt $half
  let pass[1] = out_suf lt $half
  let pass[2] = out_hor gt $half
  let pass[3] = out_hof lt $half
  let high = pass * mid + (1 - pass) * high
  let low = pass * low + (1 - pass) * mid
  meas tran tclk when v(pck_i)=$half rise=2
  meas tran t_sur when v(sur)=$half cross=1
  meas tran t_suf when v(suf)=$half cross=1
  meas tran t_hor when v(hor)=$half cross=2
  meas tran t_hof when v(hof)=$half cross=2
  let gap[0] = tclk - t_sur
  let gap[1] = tclk - t_suf
  let gap[2] = t_hor - tclk
  let gap[3] = t_hof - tclk
  let step = step + 1
end

* Pin offsets come from the last run, which sits within 0.4 ps of each probe's boundary.
let setup_ps = max(gap[0], gap[1]) * 1e12
let hold_ps = max(gap[2], gap[3]) * 1e12

* RESOLUTION
* Every probe runs again 1 ps either side of its boundary, and s0r is read 0.7 ns after the edge.
foreach side -1 1
  let mid = (low + high) / 2 + $side * 1e-12
  let e0 = 2.0e-9 - mid[0] - 25e-12
  let f0 = 2.0e-9 - mid[0] + 25e-12
  let e1 = 2.0e-9 - mid[1] - 25e-12
  let f1 = 2.0e-9 - mid[1] + 25e-12
  let e2 = 2.0e-9 + mid[2] - 25e-12
  let f2 = 2.0e-9 + mid[2] + 25e-12
  let e3 = 2.0e-9 + mid[3] - 25e-12
  let f3 = 2.0e-9 + mid[3] + 25e-12
  alter @vsur[pwl] = [ 0 $&vsup $&e0 $&vsup $&f0 0 ]
  alter @vsuf[pwl] = [ 0 0 $&e1 0 $&f1 $&vsup ]
  alter @vhor[pwl] = [ 0 $&vsup 1.175n $&vsup 1.225n 0 $&e2 0 $&f2 $&vsup ]
  alter @vhof[pwl] = [ 0 0 1.175n 0 1.225n $&vsup $&e3 $&vsup $&f3 0 ]
  tran 10p 2.8n
  meas tran out_sur find v(psur) at=2.7n
  meas tran out_suf find v(psuf) at=2.7n
  meas tran out_hor find v(phor) at=2.7n
  meas tran out_hof find v(phof) at=2.7n
  let stuck = max(stuck, max(min(out_sur, vsup - out_sur), min(out_suf, vsup - out_suf)))
  let stuck = max(stuck, max(min(out_hor, vsup - out_hor), min(out_hof, vsup - out_hof)))
end
let bracket_ok = (low[0] gt -149e-12) * (low[1] gt -149e-12) * (high[0] lt 299e-12) * (high[1] lt 299e-12)
let bracket_ok = bracket_ok * (low[2] gt -199e-12) * (low[3] gt -199e-12) * (high[2] lt 199e-12) * (high[3] lt 199e-12)
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "bracket_ok = $&bracket_ok"
let unresolved_mv = stuck * 1e3
echo "unresolved_mv = $&unresolved_mv"
.endc
.end
