* sampler resolve time and sampling instant at the CTLE's output common mode

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* Differential steps about the common mode behind a poly resistor standing for the CTLE output.
* Vcm is set to the CTLE's output common mode below before any transient.
Vcm cm 0 1.2
Vinp sp cm pwl(0 -0.01 1.4n -0.01 1.45n 0.01 3.0n 0.01 3.05n -0.01 4.6n -0.01 4.65n 0.01)
Vinn sn cm pwl(0 0.01 1.4n 0.01 1.45n -0.01 3.0n -0.01 3.05n 0.01 4.6n 0.01 4.65n -0.01)
XRinp sp inp sky130_fd_pr__res_generic_po w=1 l=14.5
XRinn sn inn sky130_fd_pr__res_generic_po w=1 l=14.5
Cw_inp inp 0 40f $ CTLE output wire estimate
Cw_inn inn 0 40f $ CTLE output wire estimate

* CLOCK
* rising edges at the PWL near 0.4, 2.0, 3.6 and 5.2 ns, 625 MHz
Vck ck0 0 pwl(0 0 0.4n 0 0.45n {vdd} 1.2n {vdd} 1.25n 0 2.0n 0 2.05n {vdd} 2.8n {vdd} 2.85n 0 3.6n 0 3.65n {vdd} 4.4n {vdd} 4.45n 0 5.2n 0 5.25n {vdd} 6.0n {vdd} 6.05n 0)
Xck1 ck0 vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
Xck2 ckb vss vss vdd vdd clk sky130_fd_sc_hd__inv_8
Cw_clk clk 0 10f $ clock wire estimate

* DEVICE UNDER TEST
Xdut inp inn clk q qb vdd vss sampler

* DEMUX LOADS
Xloadq vss q vss vss vdd vdd nq sky130_fd_sc_hd__dfxtp_1
Xloadqb vss qb vss vss vdd vdd nqb sky130_fd_sc_hd__dfxtp_1
Cw_q q 0 10f $ wire estimate
Cw_qb qb 0 10f $ wire estimate

* CTLE FOR THE COMMON MODE
* Termination, bias and CTLE at peaking code 0 with their inputs idle. The trim legs carry no DC
* current, so their code does not move the common mode.
Xterm rxp rxn vcm vss vss vss vdd vss termination
Xbias ibn_ctle ibn_la ibn_dco ibn_scan vdd vss bias
XMload_la ibn_la ibn_la vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ stands for the limiting amplifier's mirror
XMload_dco ibn_dco ibn_dco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ stands for the DCO's mirror
XMload_scan ibn_scan ibn_scan vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ stands for the scan DAC's mirror
Xctle rxp rxn eqp eqn vss vss vss ibn_ctle vdd vss ctle

.control
op
let supply = v(vdd)
set vsup = "$&supply"
let common = (v(eqp) + v(eqn))/2
echo "common_mode_v = $&common"
alter vcm dc = $&common
destroy all

tran 1p 6.4n
let half = v(vdd)[0]/2

* clock pin edges
meas tran rise20 when v(clk)='0.2*v(vdd)[0]' rise=2
meas tran rise80 when v(clk)='0.8*v(vdd)[0]' rise=2
let clk_edge_ps = (rise80 - rise20)*1e12
echo "clk_edge_ps = $&clk_edge_ps"

* resolve time as the time spent in the old state within one period
meas tran tplus when v(clk)=$&half rise=2
meas tran tminus when v(clk)=$&half rise=3
let window = 1.6e-9
let inplus = (time ge tplus) and (time lt tplus + window)
let inminus = (time ge tminus) and (time lt tminus + window)
let qlow = v(q) lt half
let qhigh = v(q) gt half
let qblow = v(qb) lt half
let qbhigh = v(qb) gt half
let q_plus = integ(qlow*inplus)
let qb_plus = integ(qbhigh*inplus)
let q_minus = integ(qhigh*inminus)
let qb_minus = integ(qblow*inminus)
let last = length(time) - 1
let plus_ps = max(q_plus[last], qb_plus[last])*1e12
let minus_ps = max(q_minus[last], qb_minus[last])*1e12
echo "resolve_plus_ps = $&plus_ps"
echo "resolve_minus_ps = $&minus_ps"
let resolve_ps = max(plus_ps, minus_ps)
echo "resolve_ps = $&resolve_ps"
destroy all

* SAMPLING INSTANT
* A 400 mVppd transition with a 500 ps ramp (the slicer's eye and the CTLE's edges) crosses zero at
* 4 ns. Three clock edges 1.6 ns apart end near it, and the bisection moves them until the last
* decision flips. The figure is the data crossing minus the clock pin's mid-rail crossing there,
* the mean of a rising and a falling transition. A sampler whose decision never flips prints no
* instant, so that resolve_ps is still judged.
set instant_sum = 0
set flips = 0
foreach direction 1 -1
  let swing = 0.2*$direction
  let before = -swing/2
  let after = swing/2
  alter @vinp[pwl] = [ 0 $&before 3.75n $&before 4.25n $&after ]
  alter @vinn[pwl] = [ 0 $&after 3.75n $&after 4.25n $&before ]
  set low = -0.25e-9
  set high = 0.25e-9
  set measured_low = 0
  set measured_high = 0
  set seen_low = 0
  set seen_high = 0
  repeat 9
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let r3 = 4e-9 + $middle
    let r1 = r3 - 3.2e-9
    let r2 = r3 - 1.6e-9
    let a1 = r1 - 25p
    let b1 = r1 + 25p
    let c1 = r1 + 775p
    let d1 = r1 + 825p
    let a2 = r2 - 25p
    let b2 = r2 + 25p
    let c2 = r2 + 775p
    let d2 = r2 + 825p
    let a3 = r3 - 25p
    let b3 = r3 + 25p
    let c3 = r3 + 775p
    let d3 = r3 + 825p
    alter @vck[pwl] = [ 0 0 $&a1 0 $&b1 $vsup $&c1 $vsup $&d1 0 $&a2 0 $&b2 $vsup $&c2 $vsup $&d2 0 $&a3 0 $&b3 $vsup $&c3 $vsup $&d3 0 ]
    tran 2p 5.1n 0 20p
    let half = $vsup/2
    meas tran tpin when v(clk)=$&half rise=3
    let data = v(inp) - v(inn)
    meas tran tdata when data=0 cross=1
    let tread = tpin + 650p
    meas tran qread find v(q) at=$&tread
    let measured = tdata - tpin
    let late = (qread gt half) eq ($direction gt 0)
    if late
      set high = $middle
      set measured_high = "$&measured"
      set seen_high = 1
    else
      set low = $middle
      set measured_low = "$&measured"
      set seen_low = 1
    end
    destroy all
  end
  let flipped = $seen_low*$seen_high
  if flipped
    let instant = ($measured_low + $measured_high)/2*1e12
    let sum = $instant_sum + instant
    set instant_sum = "$&sum"
    let count = $flips + 1
    set flips = "$&count"
    if $direction gt 0
      echo "instant_rise_ps = $&instant"
    else
      echo "instant_fall_ps = $&instant"
    end
  else
    echo "no flip of the decision within 250 ps of the data crossing"
  end
end
let both = $flips eq 2
if both
  let instant_ps = $instant_sum/2
  echo "instant_ps = $&instant_ps"
end
.endc
.end
