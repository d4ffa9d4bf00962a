det_flop clock-to-q and metastability bench

Vdd vdd 0 {vdd}

* CLOCK-TO-Q INSTANCE
* ck1 edges every 1 ns from 1 ns, falling first, so the fall at 1 ns sets q to a known 0.
Vck1 ck1_src 0 PULSE({vdd} 0 0.95n 100p 100p 0.9n 2n)
Rck1 ck1_src ck1 100
Vd1 d1_src 0 PWL(0 {vdd} 1.475n {vdd} 1.525n 0 2.475n 0 2.525n {vdd} 4.475n {vdd} 4.525n 0 5.475n 0 5.525n {vdd})
Xdrv1 d1_src 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_8
Cd1 d1 0 30f
Xdut1 d1 ck1 q1 vdd 0 det_flop
Xload1 q1 0 0 0 vdd vdd x1 sky130_fd_sc_hd__xor2_1
Cq1 q1 0 10f

* INPUT CAPACITANCE INSTANCE
* ck3 is held high and d3 is driven through 100 ohm, so the charge into d3 over one edge gives its load.
Vck3 ck3 0 {vdd}
Vd3 d3_src 0 PULSE(0 {vdd} 1n 50p 50p 1n 2n)
Rd3 d3_src d3 100
Xdut3 d3 ck3 q3 vdd 0 det_flop
Xload3 q3 0 0 0 vdd vdd x3 sky130_fd_sc_hd__xor2_1
Cq3 q3 0 10f

* METASTABILITY INSTANCE
* d2 moves 2 ps later against ck2 at every edge, sweeping the d edge through the ck edge.
Vck2 ck2_src 0 PULSE(0 {vdd} 0.95n 100p 100p 0.9n 2n)
Rck2 ck2_src ck2 100
Vd2 d2_src 0 PULSE(0 {vdd} 0.88n 50p 50p 0.952n 2.004n)
Xdrv2 d2_src 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_8
Cd2 d2 0 30f
Xdut2 d2 ck2 q2 vdd 0 det_flop
Xload2 q2 0 0 0 vdd vdd x2 sky130_fd_sc_hd__xor2_1
Cq2 q2 0 10f

.control
set num_threads=1
tran 1p 63n

meas tran vsup find v(vdd) at=1n
let half = vsup/2

* CLOCK-TO-Q
meas tran t_rise_up trig v(ck1) val=$&half td=1.5n rise=1 targ v(q1) val=$&half td=1.5n rise=1
meas tran t_fall_down trig v(ck1) val=$&half td=1.5n fall=1 targ v(q1) val=$&half td=1.5n fall=1
meas tran t_fall_up trig v(ck1) val=$&half td=1.5n fall=2 targ v(q1) val=$&half td=1.5n rise=2
meas tran t_rise_down trig v(ck1) val=$&half td=1.5n rise=3 targ v(q1) val=$&half td=1.5n fall=2
let tcq = t_rise_up
if t_fall_down > tcq
  let tcq = t_fall_down
end
if t_fall_up > tcq
  let tcq = t_fall_up
end
if t_rise_down > tcq
  let tcq = t_rise_down
end
let tcq_ps = tcq * 1e12

* INPUT LOADS
meas tran charge_d integ i(Vd3) from=0.95n to=1.6n
meas tran charge_ck integ i(Vck1) from=1.9n to=2.6n
let cin_d_ff = abs(charge_d) / vsup * 1e15
let cin_ck_ff = abs(charge_ck) / vsup * 1e15

* RESOLUTION NEAR THE EDGE
let tv = time
let qv = v(q2)
let rail = 0.1 * vsup
let checked = 0
let resolve_ok = 1
let resolve_worst = 0
let k = 1
while k <= 61
  meas tran tck when v(ck2)=$&half cross=$&k
  meas tran tdd when v(d2)=$&half cross=$&k
  let offset = tdd - tck
  if abs(offset) <= 5e-12
    let checked = checked + 1
    let tend = tck + 950e-12
    meas tran qf find v(q2) at=$&tend
    if (qf gt rail) & (qf lt vsup - rail)
      let resolve_ok = 0
    end
    let moving = (tv gt tck) * (tv lt tend) * (abs(qv - qf) gt rail)
    let settle = vecmax(tv * moving) - tck
    if settle > resolve_worst
      let resolve_worst = settle
    end
    if settle > 400e-12
      let resolve_ok = 0
    end
  end
  let k = k + 1
end
if checked < 2
  let resolve_ok = 0
end
let resolve_worst_ps = resolve_worst * 1e12

echo "tcq_ps = $&tcq_ps"
echo "cin_d_ff = $&cin_d_ff"
echo "cin_ck_ff = $&cin_ck_ff"
echo "resolve_edges = $&checked"
echo "resolve_worst_ps = $&resolve_worst_ps"
echo "resolve_ok = $&resolve_ok"
.endc
.end
