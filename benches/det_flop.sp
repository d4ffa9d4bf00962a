det_flop clock-to-q, input loads and resolution at the balance point

* KLU printed the same figures as Sparse in less CPU time.
.options klu

Vdd vdd 0 {vdd}

* CLOCK-TO-Q INSTANCE
* ck1 edges every 1 ns from 1 ns, falling first, so the fall at 1 ns sets q to a known 0.
Vck1 ck1_src 0 PULSE({vdd} 0 0.95n 100p 100p 0.9n 2n)
Rck1 ck1_src ck1 100
Vd1 d1_src 0 PWL(0 {vdd} 1.475n {vdd} 1.525n 0 2.475n 0 2.525n {vdd} 4.475n {vdd} 4.525n 0 5.475n 0 5.525n {vdd})
Xdrv1 d1_src 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_8
Cd1 d1 0 30f
Xdut1 d1 ck1 q1 vdd 0 det_flop

* INPUT CAPACITANCE INSTANCE
* ck3 is held high and d3 is driven through 100 ohm, so the charge into d3 over one edge gives its load.
Vck3 ck3 0 {vdd}
Vd3 d3_src 0 PULSE(0 {vdd} 1n 50p 50p 1n 2n)
Rd3 d3_src d3 100
Xdut3 d3 ck3 q3 vdd 0 det_flop

* ENCODER LOAD
Xload1 q1 q3 0 0 vdd 0 s0a s1a s0b s1b vdd 0 state_encoder
Cw_q1 q1 0 10f $ wire estimate
Cw_q3 q3 0 10f $ wire estimate

* RESOLUTION INSTANCES
* One flop for each pair of data and tap directions. A data edge at 1.0 ns sets q to the level that
* the tap takes at its critical edge, and the critical data edge at 2.0 ns meets a tap edge that
* the control section moves, so q moves only when the data edge comes first. The first run tries
* the two ends of the search and its middle, a zero shift at 2.0 ns, -300 ps at 4.0 ns and -150 ps
* at 6.0 ns, which must move with the starting bracket in the control section.
Vckrr ckrr_src 0 PWL(0 {vdd} 0.95n {vdd} 1.05n 0 1.95n 0 2.05n {vdd} 2.95n {vdd} 3.05n 0 3.95n 0 4.05n {vdd} 4.95n {vdd} 5.05n 0 5.95n 0 6.05n {vdd})
Vckrf ckrf_src 0 PWL(0 {vdd} 0.95n {vdd} 1.05n 0 1.95n 0 2.05n {vdd} 2.95n {vdd} 3.05n 0 3.95n 0 4.05n {vdd} 4.95n {vdd} 5.05n 0 5.95n 0 6.05n {vdd})
Vckfr ckfr_src 0 PWL(0 0 0.95n 0 1.05n {vdd} 1.95n {vdd} 2.05n 0 2.95n 0 3.05n {vdd} 3.95n {vdd} 4.05n 0 4.95n 0 5.05n {vdd} 5.95n {vdd} 6.05n 0)
Vckff ckff_src 0 PWL(0 0 0.95n 0 1.05n {vdd} 1.95n {vdd} 2.05n 0 2.95n 0 3.05n {vdd} 3.95n {vdd} 4.05n 0 4.95n 0 5.05n {vdd} 5.95n {vdd} 6.05n 0)
Rckrr ckrr_src ckrr 100
Rckrf ckrf_src ckrf 100
Rckfr ckfr_src ckfr 100
Rckff ckff_src ckff 100
Vdrr drr_src 0 PWL(0 0 1.375n 0 1.425n {vdd} 1.975n {vdd} 2.025n 0 3.375n 0 3.425n {vdd} 3.675n {vdd} 3.725n 0 5.375n 0 5.425n {vdd} 5.825n {vdd} 5.875n 0)
Vdrf drf_src 0 PWL(0 {vdd} 1.375n {vdd} 1.425n 0 1.975n 0 2.025n {vdd} 3.375n {vdd} 3.425n 0 3.675n 0 3.725n {vdd} 5.375n {vdd} 5.425n 0 5.825n 0 5.875n {vdd})
Vdfr dfr_src 0 PWL(0 0 1.375n 0 1.425n {vdd} 1.975n {vdd} 2.025n 0 3.375n 0 3.425n {vdd} 3.675n {vdd} 3.725n 0 5.375n 0 5.425n {vdd} 5.825n {vdd} 5.875n 0)
Vdff dff_src 0 PWL(0 {vdd} 1.375n {vdd} 1.425n 0 1.975n 0 2.025n {vdd} 3.375n {vdd} 3.425n 0 3.675n 0 3.725n {vdd} 5.375n {vdd} 5.425n 0 5.825n 0 5.875n {vdd})
Xdrvrr drr_src 0 0 vdd vdd drr sky130_fd_sc_hd__inv_8
Xdrvrf drf_src 0 0 vdd vdd drf sky130_fd_sc_hd__inv_8
Xdrvfr dfr_src 0 0 vdd vdd dfr sky130_fd_sc_hd__inv_8
Xdrvff dff_src 0 0 vdd vdd dff sky130_fd_sc_hd__inv_8
Cdrr drr 0 30f $ clock tap wire estimate
Cdrf drf 0 30f $ clock tap wire estimate
Cdfr dfr 0 30f $ clock tap wire estimate
Cdff dff 0 30f $ clock tap wire estimate
Xrr drr ckrr qrr vdd 0 det_flop
Xrf drf ckrf qrf vdd 0 det_flop
Xfr dfr ckfr qfr vdd 0 det_flop
Xff dff ckff qff vdd 0 det_flop
Xload2 qrr qrf qfr qff vdd 0 s0c s1c s0d s1d vdd 0 state_encoder
Cw_qrr qrr 0 10f $ wire estimate
Cw_qrf qrf 0 10f $ wire estimate
Cw_qfr qfr 0 10f $ wire estimate
Cw_qff qff 0 10f $ wire estimate

.control
set num_threads=1

* Vectors made before the first run stay in the constant plot and outlive every later run.
let vsup = 0
let rail = 0
let low = vector(4) * 0 - 300e-12
let high = vector(4) * 0
let mid = vector(4) * 0
let shift = vector(4) * 0
let early = vector(4) * 0
let top = vector(4) * 0
let ends = vector(4) * 0
let found = 1
let step = 0
let resolve = 0
let balance_offset = 0

* CLOCK-TO-Q
tran 10p 6.7n
meas tran supply find v(vdd) at=1n
let vsup = supply
let rail = 0.1 * vsup
let half = vsup / 2
set half = "$&half"
meas tran t_rise_up trig v(ck1) val=$half td=1.5n rise=1 targ v(q1) val=$half td=1.5n rise=1
meas tran t_fall_down trig v(ck1) val=$half td=1.5n fall=1 targ v(q1) val=$half td=1.5n fall=1
meas tran t_fall_up trig v(ck1) val=$half td=1.5n fall=2 targ v(q1) val=$half td=1.5n rise=2
meas tran t_rise_down trig v(ck1) val=$half td=1.5n rise=3 targ v(q1) val=$half td=1.5n fall=2
let tcq = max(max(t_rise_up, t_fall_down), max(t_fall_up, t_rise_down))
let tcq_min = min(min(t_rise_up, t_fall_down), min(t_fall_up, t_rise_down))
let tcq_ps = tcq * 1e12
let tcq_min_ps = tcq_min * 1e12
echo "tcq_ps = $&tcq_ps"
echo "tcq_min_ps = $&tcq_min_ps"

* INPUT LOADS
meas tran charge_d integ i(Vd3) from=0.95n to=1.6n
meas tran charge_ck integ i(Vck1) from=1.9n to=2.6n
let cin_d_ff = abs(charge_d) / vsup * 1e15
let cin_ck_ff = abs(charge_ck) / vsup * 1e15
echo "cin_d_ff = $&cin_d_ff"
echo "cin_ck_ff = $&cin_ck_ff"

* FIRST RUN TESTS
* The tests at 2.0 and 4.0 ns check that the ends settle to opposite rails, and the test at
* 6.0 ns is the first halving.
meas tran q_rr find v(qrr) at=2.6n
meas tran q_rf find v(qrf) at=2.6n
meas tran q_fr find v(qfr) at=2.6n
meas tran q_ff find v(qff) at=2.6n
let top[0] = q_rr gt $half
let top[1] = q_rf gt $half
let top[2] = q_fr gt $half
let top[3] = q_ff gt $half
meas tran q_rr find v(qrr) at=4.6n
meas tran q_rf find v(qrf) at=4.6n
meas tran q_fr find v(qfr) at=4.6n
meas tran q_ff find v(qff) at=4.6n
let early[0] = q_rr gt $half
let early[1] = q_rf gt $half
let early[2] = q_fr gt $half
let early[3] = q_ff gt $half
let found = vecmin(abs(top - early)) gt 0.5
meas tran q_rr find v(qrr) at=6.6n
meas tran q_rf find v(qrf) at=6.6n
meas tran q_fr find v(qfr) at=6.6n
meas tran q_ff find v(qff) at=6.6n
let ends[0] = q_rr gt $half
let ends[1] = q_rf gt $half
let ends[2] = q_fr gt $half
let ends[3] = q_ff gt $half
let mid = (low + high) / 2
let moved = abs(ends - early) gt 0.5
let high = moved * mid + (1 - moved) * high
let low = moved * low + (1 - moved) * mid

* The clock-to-q and input load instances are held still from here on, which leaves the
* resolution flops and their load alone to set the time step.
alter @vck1[pulse] = [ $&vsup $&vsup 0.95n 100p 100p 0.9n 2n ]
alter @vd1[pwl] = [ 0 $&vsup 6.5n $&vsup ]
alter @vd3[pulse] = [ 0 0 1n 50p 50p 1n 2n ]

* The data edges of the first run's later tests would fall inside the resolution runs.
alter @vckrr[pwl] = [ 0 $&vsup 0.95n $&vsup 1.05n 0 1.95n 0 2.05n $&vsup ]
alter @vckrf[pwl] = [ 0 $&vsup 0.95n $&vsup 1.05n 0 1.95n 0 2.05n $&vsup ]
alter @vckfr[pwl] = [ 0 0 0.95n 0 1.05n $&vsup 1.95n $&vsup 2.05n 0 ]
alter @vckff[pwl] = [ 0 0 0.95n 0 1.05n $&vsup 1.95n $&vsup 2.05n 0 ]

* BALANCE POINT
* Each shift is bisected on the level that q settles to. The tap edge must lead the data edge by
* 100 to 190 ps at the pins to balance the flop, so the bracket runs from -300 to 0 ps. Its ends
* must settle to opposite rails, or the search has no balance point to find.
while step < 9
  let mid = (low + high) / 2
  let shift = mid
  let early_edge = 2e-9 + shift - 25e-12
  let late_edge = 2e-9 + shift + 25e-12
  let a0 = early_edge[0]
  let a1 = early_edge[1]
  let a2 = early_edge[2]
  let a3 = early_edge[3]
  let b0 = late_edge[0]
  let b1 = late_edge[1]
  let b2 = late_edge[2]
  let b3 = late_edge[3]
  alter @vdrr[pwl] = [ 0 0 1.375n 0 1.425n $&vsup $&a0 $&vsup $&b0 0 ]
  alter @vdrf[pwl] = [ 0 $&vsup 1.375n $&vsup 1.425n 0 $&a1 0 $&b1 $&vsup ]
  alter @vdfr[pwl] = [ 0 0 1.375n 0 1.425n $&vsup $&a2 $&vsup $&b2 0 ]
  alter @vdff[pwl] = [ 0 $&vsup 1.375n $&vsup 1.425n 0 $&a3 0 $&b3 $&vsup ]
  tran 20p 2.6n
  let last = length(time) - 1
  let ends[0] = v(qrr)[last] gt $half
  let ends[1] = v(qrf)[last] gt $half
  let ends[2] = v(qfr)[last] gt $half
  let ends[3] = v(qff)[last] gt $half
  let moved = abs(ends - early) gt 0.5
  let high = moved * mid + (1 - moved) * high
  let low = moved * low + (1 - moved) * mid
  let step = step + 1
end

* RESOLUTION
* The four flops run again with the tap edge 1 ps either side of its balance point. Settling is
* the last time that q is more than 10 % of the supply from its final level, taken from the data
* edge at ck and interpolated between time points.
foreach side -1 1
  let shift = (low + high) / 2 + $side * 1e-12
  let early_edge = 2e-9 + shift - 25e-12
  let late_edge = 2e-9 + shift + 25e-12
  let a0 = early_edge[0]
  let a1 = early_edge[1]
  let a2 = early_edge[2]
  let a3 = early_edge[3]
  let b0 = late_edge[0]
  let b1 = late_edge[1]
  let b2 = late_edge[2]
  let b3 = late_edge[3]
  alter @vdrr[pwl] = [ 0 0 1.375n 0 1.425n $&vsup $&a0 $&vsup $&b0 0 ]
  alter @vdrf[pwl] = [ 0 $&vsup 1.375n $&vsup 1.425n 0 $&a1 0 $&b1 $&vsup ]
  alter @vdfr[pwl] = [ 0 0 1.375n 0 1.425n $&vsup $&a2 $&vsup $&b2 0 ]
  alter @vdff[pwl] = [ 0 $&vsup 1.375n $&vsup 1.425n 0 $&a3 0 $&b3 $&vsup ]
  tran 20p 3.2n
  let tv = time
  let last = length(tv) - 1
  foreach case rr rf fr ff
    meas tran tdata when v(ck$case)=$half cross=2
    meas tran ttap when v(d$case)=$half cross=2
    let qv = v(q$case)
    let qend = qv[last]
    let settled = (qend lt rail) | (qend gt vsup - rail)
    let away = abs(qv - qend)
    let moving = (tv gt tdata) * (away gt rail)
    let settle = -1
    if vecmax(moving) > 0
      let index = vecmax(moving * vector(length(tv)))
      let before = away[index]
      let after = away[index + 1]
      let settle = tv[index] + (tv[index + 1] - tv[index]) * (before - rail) / (before - after) - tdata
    end
    if settled = 0
      let settle = tv[last] - tdata
    end
    let resolve = max(resolve, settle)
    let balance_offset = max(balance_offset, abs(ttap - tdata))
  end
end
if found = 0
  let resolve = 1e-6
end
let resolve_ps = resolve * 1e12
let balance_offset_ps = balance_offset * 1e12
let centre = (low + high) / 2
let balance_skew_ps = (vecmax(centre) - vecmin(centre)) * 1e12

echo "balance_found = $&found"
echo "balance_offset_ps = $&balance_offset_ps"
echo "balance_skew_ps = $&balance_skew_ps"
echo "resolve_ps = $&resolve_ps"
.endc
.end
