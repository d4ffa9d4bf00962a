det_flop resolution and regeneration at the balance point, behind the limiting amplifier

* KLU printed the same figures as Sparse in less CPU time. Near balance the default trapezoidal
* rule put the latch node on two branches from run to run, and gear at reltol 1e-3 still jumped by
* up to 12 mV (about 80 fs of tap shift), so the deck runs gear at reltol 1e-4.
.options klu method=gear reltol=1e-4

* VECTORS READ BY THE CONTROL SECTION
.save v(vdd) v(lad) v(q_rr) v(q_rf) v(q_fr) v(q_ff) v(tap_rr) v(tap_rf) v(tap_fr) v(tap_ff)
.save v(xrr.b) v(xrf.b) v(xfr.a) v(xff.a) vdet#branch vcap_d#branch vcap_ck#branch

Vdd vdd 0 {vdd}
Vss vss 0 0
Vdet vdd vdd_det 0 $ senses the four flops alone

* BIAS
Xbias ibn_ctle ibn_la ibn_dco ibn_scan vdd vss bias
XMload_dco ibn_dco ibn_dco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ the DCO mirror input, which the bias would otherwise pull to ground

* DRIVER, 50 OHM A SIDE, 100 PS EDGES, DC COUPLED AT 0.9 V AS IN THE LANE
* The bits are 0.8 ns long. The data falls at 0.2 ns to set every q, then makes one deciding edge
* for each flop (rr rising at 1.0 ns, rf rising at 2.6 ns, fr falling at 5.0 ns and ff falling at
* 6.6 ns) and holds for 5.6 ns, the longest PRBS7 run. Only one flop sits near its balance point at
* a data edge, and a clean edge follows every deciding edge before the next one. A metastable flop
* loads lad by its own state, so without that clean edge its decision moved the next flop's
* balance point.
Vdp sp 0 PWL(0 1.0 0.15n 1.0 0.25n 0.8 0.95n 0.8 1.05n 1.0 1.75n 1.0 1.85n 0.8 2.55n 0.8 2.65n 1.0
+ 3.35n 1.0 3.45n 0.8 4.15n 0.8 4.25n 1.0 4.95n 1.0 5.05n 0.8 5.75n 0.8 5.85n 1.0 6.55n 1.0 6.65n 0.8)
Vdn sn 0 PWL(0 0.8 0.15n 0.8 0.25n 1.0 0.95n 1.0 1.05n 0.8 1.75n 0.8 1.85n 1.0 2.55n 1.0 2.65n 0.8
+ 3.35n 0.8 3.45n 1.0 4.15n 1.0 4.25n 0.8 4.95n 0.8 5.05n 1.0 5.75n 1.0 5.85n 0.8 6.55n 0.8 6.65n 1.0)
Rsp sp pp 50
Rsn sn pn 50
Cpad_p pp 0 200f
Cpad_n pn 0 200f
Vtr0 tr0 0 {vdd}
Vtr1 tr1 0 {vdd}
Vtr2 tr2 0 0
Rtr0 tr0 trim0 1k
Rtr1 tr1 trim1 1k
Rtr2 tr2 trim2 1k
Xterm pp pn vcm trim0 trim1 trim2 vdd vss termination

* CTLE AT CODE 0 WITH ITS SAMPLERS
Rpk0 vss peak0 1k
Rpk1 vss peak1 1k
Rpk2 vss peak2 1k
Xctle pp pn eqp eqn peak0 peak1 peak2 ibn_ctle vdd vss ctle
Vsck sck_src 0 0 $ sampler clocks held low (precharge)
Rsck sck_src sck 100
Xs_d0 eqp eqn sck d0 d0b vdd vss sampler
Xs_e90 eqp eqn sck e90 e90b vdd vss sampler
Xs_d180 eqp eqn sck d180 d180b vdd vss sampler
Xs_e270 eqp eqn sck e270 e270b vdd vss sampler
Xs_scan eqp eqn sck vss vss vss vss vss vss vss scan scanb ibn_scan vdd vss scan_sampler
Cw_eqp eqp vss 40f $ wire estimate
Cw_eqn eqn vss 40f $ wire estimate

* LIMITING AMPLIFIER
Xla eqp eqn lad ibn_la vdd vss limiting_amp
Cw_lad lad vss 20f $ wire estimate

* CLOCK TAPS
* Each tap comes from a ring node through 1 kohm and its own clock buffer. The ring node makes a
* tanh edge (about 90 ps from 10 to 90 %) at the time held on its edge and fine nodes, in ps. The
* control section moves that time with alter, which unlike a PWL corner adds no breakpoint, so the
* time grid does not jump from run to run. alter takes its value as printed, to six digits, so
* whole picoseconds go on the edge node and the fraction on the fine node. In the first run every
* tap moves about 0.4 ns before its deciding data edge, and the hold sources in series toggle it
* at 625 MHz through the hold.
Vedge_rr edge_rr 0 950
Vedge_rf edge_rf 0 2550
Vedge_fr edge_fr 0 4950
Vedge_ff edge_ff 0 6550
Vfine_rr fine_rr 0 0
Vfine_rf fine_rf 0 0
Vfine_fr fine_fr 0 0
Vfine_ff fine_ff 0 0
Bring_rr ramp_rr 0 V = {vdd} * (0.5 + 0.5 * tanh((time * 1e12 - v(edge_rr) - v(fine_rr)) / 40))
Bring_rf ramp_rf 0 V = {vdd} * (0.5 - 0.5 * tanh((time * 1e12 - v(edge_rf) - v(fine_rf)) / 40))
Bring_fr ramp_fr 0 V = {vdd} * (0.5 + 0.5 * tanh((time * 1e12 - v(edge_fr) - v(fine_fr)) / 40))
Bring_ff ramp_ff 0 V = {vdd} * (0.5 - 0.5 * tanh((time * 1e12 - v(edge_ff) - v(fine_ff)) / 40))
Vhold_rr ring_rr ramp_rr PWL(0 0 6.95n 0 7.05n {-vdd} 7.75n {-vdd} 7.85n 0 8.55n 0 8.65n {-vdd}
+ 9.35n {-vdd} 9.45n 0 10.15n 0 10.25n {-vdd} 10.95n {-vdd} 11.05n 0 11.75n 0 11.85n {-vdd} 12.55n
+ {-vdd} 12.65n 0)
Vhold_rf ring_rf ramp_rf PWL(0 0 6.95n 0 7.05n {vdd} 7.75n {vdd} 7.85n 0 8.55n 0 8.65n {vdd} 9.35n
+ {vdd} 9.45n 0 10.15n 0 10.25n {vdd} 10.95n {vdd} 11.05n 0 11.75n 0 11.85n {vdd} 12.55n {vdd}
+ 12.65n 0)
Vhold_fr ring_fr ramp_fr PWL(0 0 7.15n 0 7.25n {-vdd} 7.95n {-vdd} 8.05n 0 8.75n 0 8.85n {-vdd}
+ 9.55n {-vdd} 9.65n 0 10.35n 0 10.45n {-vdd} 11.15n {-vdd} 11.25n 0 11.95n 0 12.05n {-vdd} 12.75n
+ {-vdd} 12.85n 0)
Vhold_ff ring_ff ramp_ff PWL(0 0 7.15n 0 7.25n {vdd} 7.95n {vdd} 8.05n 0 8.75n 0 8.85n {vdd} 9.55n
+ {vdd} 9.65n 0 10.35n 0 10.45n {vdd} 11.15n {vdd} 11.25n 0 11.95n 0 12.05n {vdd} 12.75n {vdd}
+ 12.85n 0)
Rtap_rr ring_rr ph_rr 1k
Rtap_rf ring_rf ph_rf 1k
Rtap_fr ring_fr ph_fr 1k
Rtap_ff ring_ff ph_ff 1k
Xcb_rr ph_rr tap_rr vdd vss clock_buffer
Xcb_rf ph_rf tap_rf vdd vss clock_buffer
Xcb_fr ph_fr tap_fr vdd vss clock_buffer
Xcb_ff ph_ff tap_ff vdd vss clock_buffer
Cw_tap_rr tap_rr vss 30f $ wire estimate, clock spine
Cw_tap_rf tap_rf vss 30f $ wire estimate, clock spine
Cw_tap_fr tap_fr vss 30f $ wire estimate, clock spine
Cw_tap_ff tap_ff vss 30f $ wire estimate, clock spine

* DETECTOR FLOPS
* One flop for each pair of data and tap directions, all four on lad as in the lane.
Xrr tap_rr lad q_rr vdd_det vss det_flop
Xrf tap_rf lad q_rf vdd_det vss det_flop
Xfr tap_fr lad q_fr vdd_det vss det_flop
Xff tap_ff lad q_ff vdd_det vss det_flop
Cw_q_rr q_rr vss 10f $ wire estimate
Cw_q_rf q_rf vss 10f $ wire estimate
Cw_q_fr q_fr vss 10f $ wire estimate
Cw_q_ff q_ff vss 10f $ wire estimate

* STATE ENCODER
* Its retiming clocks are held, so the flops see the XOR inputs alone.
Xenc q_rr q_rf q_fr q_ff vdd vss s0r s1r s0f s1f vdd vss state_encoder
Cw_s0r s0r vss 10f $ wire estimate
Cw_s1r s1r vss 10f $ wire estimate
Cw_s0f s0f vss 10f $ wire estimate
Cw_s1f s1f vss 10f $ wire estimate

* INPUT LOAD INSTANCE
* d steps at 0.5 ns while ck sits high, and ck falls at 1.5 ns while d sits high. The charge that
* each source delivers over its step gives that pin's load.
Vcap_d cap_d_src 0 PWL(0 0 0.45n 0 0.55n {vdd})
Vcap_ck cap_ck_src 0 PWL(0 {vdd} 1.45n {vdd} 1.55n 0)
Rcap_d cap_d_src cap_d 100
Rcap_ck cap_ck_src cap_ck 100
Xcap cap_d cap_ck cap_q vdd vss det_flop
Cw_cap_q cap_q vss 10f $ wire estimate

.control
* Vectors made before the first run stay in the constant plot and outlive every later run. Vectors
* of four hold the pairs in the order rr, rf, fr, ff.
let vsup = 0
let rail = 0
let t_stop = 0
let early = vector(4) * 0
let moved = vector(4) * 0
let centre = vector(4) * 0
let data_edge = vector(4) * 0
let window_end = vector(4) * 0
let droop = vector(4) * 0
let tcq = vector(4) * 0
let lead = vector(4) * 0
let settle = 0
let found = 1
let unsettled = 0
let resolve = 0
let step = 0
let k = 0
let j = 0
let low_end = 0
let mid = 0
let high_end = 0
let tdata = 0
let tend = 0
let t_end = 0
let shift = vector(4) * 0
let sense = vector(4) * 0
let distances = vector(4) * 0
let smallest = 0
let femtoseconds = 0
let n = 0

* FIRST RUN
tran 10p 12.85n
meas tran supply find v(vdd) at=0.1n
let vsup = supply
let rail = 0.1 * vsup
let half = vsup / 2
set half = "$&half"
meas tran t_rr when v(lad)=$half rise=1
meas tran t_rf when v(lad)=$half rise=2
meas tran t_fr when v(lad)=$half fall=4
meas tran t_ff when v(lad)=$half fall=5
meas tran t_rr_next when v(lad)=$half fall=2
meas tran t_rf_next when v(lad)=$half fall=3
meas tran t_fr_next when v(lad)=$half rise=4
let data_edge[0] = t_rr
let data_edge[1] = t_rf
let data_edge[2] = t_fr
let data_edge[3] = t_ff
let window_end[0] = t_rr_next
let window_end[1] = t_rf_next
let window_end[2] = t_fr_next
let window_end[3] = t_ff + 0.8e-9
let t_stop = window_end[3] + 20e-12
let lad_delay_ps = (t_rr - 1e-9) * 1e12
echo "lad_delay_ps = $&lad_delay_ps"

* CLOCK-TO-Q
meas tran tcq_rr trig v(lad) val=$half rise=1 targ v(q_rr) val=$half rise=1
meas tran tcq_rf trig v(lad) val=$half rise=2 targ v(q_rf) val=$half fall=1
meas tran tcq_fr trig v(lad) val=$half fall=4 targ v(q_fr) val=$half rise=1
meas tran tcq_ff trig v(lad) val=$half fall=5 targ v(q_ff) val=$half fall=1
let tcq[0] = tcq_rr
let tcq[1] = tcq_rf
let tcq[2] = tcq_fr
let tcq[3] = tcq_ff
let tcq_ps = vecmax(tcq) * 1e12
let tcq_min_ps = vecmin(tcq) * 1e12
echo "tcq_ps = $&tcq_ps"
echo "tcq_min_ps = $&tcq_min_ps"

* INPUT LOADS
meas tran charge_d integ i(Vcap_d) from=0.4n to=1.1n
meas tran charge_ck integ i(Vcap_ck) from=1.4n to=2.1n
let cin_d_ff = abs(charge_d) / vsup * 1e15
let cin_ck_ff = abs(charge_ck) / vsup * 1e15
echo "cin_d_ff = $&cin_d_ff"
echo "cin_ck_ff = $&cin_ck_ff"

* HOLD
* The data holds low for 5.6 ns after its last edge while the taps toggle. Every q must stay where
* it settled. The four flops draw their supply through Vdet.
let k = 0
foreach case rr rf fr ff
  meas tran q_top max v(q_$case) from=7.8n to=12.8n
  meas tran q_bottom min v(q_$case) from=7.8n to=12.8n
  let droop[k] = q_top - q_bottom
  let k = k + 1
end
let hold_droop_mv = vecmax(droop) * 1e3
meas tran supply_charge integ i(Vdet) from=7.8n to=12.8n
let hold_supply_ua = abs(supply_charge) / 5e-9 * 1e6

* The operating point can leave a latch at its metastable level, so the static current is taken as
* the least draw between tap edges in the hold.
let draw = abs(i(Vdet))
let quiet = (time ge 7.8e-9) * (time le 12.8e-9)
let leakage_ua = vecmin(draw + (1 - quiet)) * 1e6
echo "hold_droop_mv = $&hold_droop_mv"
echo "hold_supply_ua = $&hold_supply_ua"
echo "leakage_ua = $&leakage_ua"

* Levels with every tap ahead of its deciding edge
let k = 0
foreach case rr rf fr ff
  let tend = window_end[k]
  meas tran q_end find v(q_$case) at=$&tend
  let early[k] = q_end gt $half
  let k = k + 1
end

* The input load instance and the hold sources stay still from here on.
alter @vcap_d[pwl] = [ 0 $&vsup 1n $&vsup ]
alter @vcap_ck[pwl] = [ 0 0 1n 0 ]
alter @vhold_rr[pwl] = [ 0 0 1n 0 ]
alter @vhold_rf[pwl] = [ 0 0 1n 0 ]
alter @vhold_fr[pwl] = [ 0 0 1n 0 ]
alter @vhold_ff[pwl] = [ 0 0 1n 0 ]

* SEARCH, ONE PAIR AT A TIME
* Each pair is searched on a 2.6 ns pattern with its own deciding edge 1.0 ns in, after the same
* lone bit that precedes it in the first run, and a clean edge 0.8 ns later. Pattern rise serves rr
* and rf, pattern fall serves fr and ff. The data source is altered once a pair, so the tap moves of
* the search still add no breakpoint.
* The search runs go straight to source stepping. Gmin stepping failed before it in most starts at
* ss and typical, -40 C, and skipping it saves about 0.8 s a transient there.
option gminsteps=0

let shift[1] = 1.6e-9
let shift[2] = 4.0e-9
let shift[3] = 5.6e-9
let k = 0
foreach case rr rf fr ff
  if k < 2
    alter @vdp[pwl] = [ 0 1.0 0.15n 1.0 0.25n 0.8 0.95n 0.8 1.05n 1.0 1.75n 1.0 1.85n 0.8 2.6n 0.8 ]
    alter @vdn[pwl] = [ 0 0.8 0.15n 0.8 0.25n 1.0 0.95n 1.0 1.05n 0.8 1.75n 0.8 1.85n 1.0 2.6n 1.0 ]
    set forward = rise
    set backward = fall
  else
    alter @vdp[pwl] = [ 0 0.8 0.15n 0.8 0.25n 1.0 0.95n 1.0 1.05n 0.8 1.75n 0.8 1.85n 1.0 2.6n 1.0 ]
    alter @vdn[pwl] = [ 0 1.0 0.15n 1.0 0.25n 0.8 0.95n 0.8 1.05n 1.0 1.75n 1.0 1.85n 0.8 2.6n 0.8 ]
    set forward = fall
    set backward = rise
  end

  * Bracket ends
  * All four taps move together, to 700 ps ahead of the pair's data edge and then to the edge itself.
  * The edge comes from the first run until this pattern's own lad edges are measured. The ends must
  * settle to opposite rails, or there is no balance point to find.
  let tdata = data_edge[k] - shift[k]
  let tend = window_end[k] - shift[k]
  let j = 0
  foreach end_shift -700e-12 0
    let tap_ps = (tdata + $end_shift) * 1e12
    let whole = floor(tap_ps)
    let fraction = tap_ps - whole
    foreach other rr rf fr ff
      alter vedge_$other dc = $&whole
      alter vfine_$other dc = $&fraction
    end
    tran 10p 2.6n
    if j = 0
      meas tran t_data when v(lad)=$half $forward=1
      meas tran t_next when v(lad)=$half $backward=2
      let tdata = t_data
      let tend = t_next
    end
    meas tran q_end find v(q_$case) at=$&tend
    let moved[j] = abs((q_end gt $half) - early[k])
    let j = j + 1
  end
  let found = found * (moved[0] lt 0.5) * (moved[1] gt 0.5)
  let data_edge[k] = tdata
  let window_end[k] = tend
  let t_end = tend + 20e-12

  * Balance point
  * The other three taps go back 700 ps ahead of the data edge. With all four near balance in one
  * run, a femtosecond move of one tap flipped the decision of another, so the search converged on
  * noise. 24 halvings leave the bracket 0.04 fs wide.
  let tap_ps = (tdata - 700e-12) * 1e12
  let whole = floor(tap_ps)
  let fraction = tap_ps - whole
  foreach other rr rf fr ff
    alter vedge_$other dc = $&whole
    alter vfine_$other dc = $&fraction
  end
  let low_end = -700e-12
  let high_end = 0
  let step = 0
  while step < 24
    let mid = (low_end + high_end) / 2
    let tap_ps = (tdata + mid) * 1e12
    let whole = floor(tap_ps)
    let fraction = tap_ps - whole
    alter vedge_$case dc = $&whole
    alter vfine_$case dc = $&fraction
    tran 10p $&t_end
    meas tran q_end find v(q_$case) at=$&tend
    if abs((q_end gt $half) - early[k]) gt 0.5
      let high_end = mid
    else
      let low_end = mid
    end
    let step = step + 1
  end
  let centre[k] = (low_end + high_end) / 2

  * Distances
  * A tap moved by a distance from balance leaves the closing latch node off its metastable level by
  * that distance times the node's slew as it closes. The slew is the steepest slope of the latch
  * node within 100 ps of the tap edge in the last step, which sits 0.04 fs from balance and so
  * regenerates far later. The smallest distance puts about 4 mV on the node and the others are 3
  * and 10 times as far. The smallest is kept between 10 fs, above the step noise of the search, and
  * 1 ps.
  meas tran t_tap when v(tap_$case)=$half cross=1
  if k < 2
    let lv = v(x{$case}.b)
  else
    let lv = v(x{$case}.a)
  end
  let near_tap = (time ge t_tap - 100e-12) * (time le t_tap + 100e-12)
  let sense[k] = vecmax(abs(deriv(lv)) * near_tap)
  let smallest = 1000
  if sense[k] > 0
    let smallest = min(1000, max(10, floor(4e-3 / sense[k] * 1e15 + 0.5)))
  end
  let sense_mv_per_fs = sense[k] * 1e-12
  let smallest_fs = smallest
  echo "sense_{$case}_mv_per_fs = $&sense_mv_per_fs"
  echo "distance_{$case}_fs = $&smallest_fs"

  * Resolution
  * The runs 1 ps either side of balance give the resolution figure and the balance lead. The fit
  * runs follow at the pair's own three distances. Settling is the last time that a node is more
  * than 10 % of the supply from its final level, taken from the data edge and interpolated between
  * time points, and each flop is judged before the next data edge, where it samples again. The 1 ps
  * runs print settle_PAIR_SIDE_1ps for q. The fit runs print settle_PAIR_SIDE_FS for q and
  * latch_PAIR_SIDE_FS for the latch node that closed, in ps, with the distance FS in femtoseconds.
  * The 1 ps run also serves as the farthest fit run when the distances are 100, 300 and 1000 fs.
  foreach sign -1 1
    let distances[0] = 1000
    let distances[1] = 10 * smallest
    let distances[2] = 3 * smallest
    let distances[3] = smallest
    let n = 0
    while n < 4
      if (n = 1) & (distances[1] = 1000)
        let n = 2
      end
      let femtoseconds = distances[n]
      let tap_ps = (tdata + centre[k] + $sign * femtoseconds * 1e-15) * 1e12
      let whole = floor(tap_ps)
      let fraction = tap_ps - whole
      alter vedge_$case dc = $&whole
      alter vfine_$case dc = $&fraction
      tran 10p $&t_end
      let tv = time
      let inside = tv le tend
      let last = mean(inside) * length(tv) - 1

      * q
      let qv = v(q_$case)
      let qend = qv[last]
      let away = abs(qv - qend)
      let moving = (tv gt tdata) * inside * (away gt rail)
      let settle = 0
      if vecmax(moving) > 0
        let index = vecmax(moving * vector(length(tv)))
        let before = away[index]
        let after = away[index + 1]
        let settle = tv[index] + (tv[index + 1] - tv[index]) * (before - rail) / (before - after) - tdata
      end
      if (qend gt rail) & (qend lt vsup - rail)
        let settle = tend - tdata
        let unsettled = unsettled + 1
      end
      if n = 0
        let resolve = max(resolve, settle)
        meas tran t_tap when v(tap_$case)=$half cross=1
        let lead[k] = tdata - t_tap
      end
      let settle_ps = settle * 1e12

      * Closing latch node, which regenerates on both sides where q may not
      if k < 2
        let lv = v(x{$case}.b)
      else
        let lv = v(x{$case}.a)
      end
      let lend = lv[last]
      let away = abs(lv - lend)
      let moving = (tv gt tdata) * inside * (away gt rail)
      let latched = 0
      if vecmax(moving) > 0
        let index = vecmax(moving * vector(length(tv)))
        let before = away[index]
        let after = away[index + 1]
        let latched = tv[index] + (tv[index + 1] - tv[index]) * (before - rail) / (before - after) - tdata
      end
      let latched_ps = latched * 1e12
      if $sign < 0
        set side = early
      else
        set side = late
      end
      if n = 0
        echo "settle_{$case}_{$side}_1ps = $&settle_ps"
      end
      if (n > 0) | (distances[1] = 1000)
        echo "settle_{$case}_{$side}_$&femtoseconds = $&settle_ps"
        echo "latch_{$case}_{$side}_$&femtoseconds = $&latched_ps"
      end
      let n = n + 1
    end
  end
  let k = k + 1
end

if found = 0
  let resolve = 1e-6
end
let resolve_ps = resolve * 1e12
let balance_offset_ps = vecmax(abs(lead)) * 1e12
let balance_skew_ps = (vecmax(lead) - vecmin(lead)) * 1e12
echo "balance_found = $&found"
echo "unsettled = $&unsettled"
echo "balance_offset_ps = $&balance_offset_ps"
echo "balance_skew_ps = $&balance_skew_ps"
echo "resolve_ps = $&resolve_ps"
.endc
.end
