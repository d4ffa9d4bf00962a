* sampler input-referred offset at the CTLE's output common mode, one mismatch sample

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* Vcm is set to the CTLE's output common mode, and both ramps are set by the control section.
Vcm cm 0 1.2
Vinp sp cm pwl(0 -0.02 1n -0.02)
Vinn sn cm pwl(0 0.02 1n 0.02)
XRinp sp inp sky130_fd_pr__res_generic_po w=1 l=14.5
XRinn sn inn sky130_fd_pr__res_generic_po w=1 l=14.5
Cw_inp inp 0 40f $ CTLE output wire estimate
Cw_inn inn 0 40f $ CTLE output wire estimate

* CLOCK
Vck ck0 0 pulse(0 {vdd} 0.4n 50p 50p 750p 1.6n)
Xck1 ck0 vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
Xck2 ckb vss vss vdd vdd clk sky130_fd_sc_hd__inv_8
Cw_clk clk 0 10f $ clock wire estimate

* DEVICE UNDER TEST
Xdut inp inn clk q qb vdd vss sampler

* DEMUX
* As in the lane, q drives a demux through 10 fF of wire and qb is left open. The demux shifts on
* the opposite phase, and ck_div4 runs at a quarter of the rate.
Cw_q q 0 10f $ wire estimate, sampler to demux
Xck3 ck0 vss vss vdd vdd ck_fast sky130_fd_sc_hd__inv_2
Cw_ck_fast ck_fast 0 30f $ wire estimate, as ck4
Vdiv div0 0 pulse(0 {vdd} 2.0n 50p 50p 3.15n 6.4n)
Xdiv div0 vss vss vdd vdd ck_div4 sky130_fd_sc_hd__inv_2
Cw_ck_div4 ck_div4 0 100f $ wire estimate
Xdm q ck_fast ck_div4 data0 data2 data4 data6 vdd vss demux

* CTLE FOR THE COMMON MODE
* Termination, bias and CTLE at peaking code 0 with their inputs idle, placed after the sampler
* so that the sampler draws the same mismatch as it did with a fixed common mode. The trim legs
* carry no DC current, so their code does not move the common mode.
Xterm rxp rxn vcm vss vss vss vdd vss termination
Xbias ibn_ctle ibn_la ibn_dco ibn_scan vdd vss bias
XMload_la ibn_la ibn_la vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ stands for the limiting amplifier's mirror
XMload_dco ibn_dco ibn_dco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ stands for the DCO's mirror
XMload_scan ibn_scan ibn_scan vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ stands for the scan DAC's mirror
Xctle rxp rxn eqp eqn vss vss vss ibn_ctle vdd vss ctle

.control
op
let common = (v(eqp) + v(eqn))/2
echo "common_mode_v = $&common"
alter vcm dc = $&common
destroy all

* COARSE RAMPS
* -40 to +40 mV and back at 4 mV a clock cycle place the window of the fine ramps 3 mV beyond
* both coarse thresholds. The resolve delay moves the coarse thresholds outward, and over the 30
* mismatch samples at typical the fine thresholds lay 3.3 to 7.4 mV inside the window.
alter @vinp[pwl] = [ 0 -0.02 5e-9 -0.02 37e-9 0.02 42e-9 0.02 74e-9 -0.02 ]
alter @vinn[pwl] = [ 0 0.02 5e-9 0.02 37e-9 -0.02 42e-9 -0.02 74e-9 0.02 ]
tran 100p 74n
let half = v(vdd)[0]/2
let qhigh = v(q) gt half
let up = (time ge 5e-9) and (time lt 37e-9)
let down = (time ge 42e-9) and (time lt 74e-9)
let high_up = integ(qhigh*up)
let high_down = integ(qhigh*down)
let last = length(time) - 1
let coarse_up = -0.04 + 0.08*(32e-9 - high_up[last])/32e-9
let coarse_down = 0.04 - 0.08*high_down[last]/32e-9
let lower = 0.0005*floor((min(coarse_up, coarse_down) - 0.003)/0.0005)
let upper = 0.0005*ceil((max(coarse_up, coarse_down) + 0.003)/0.0005)
set lower = "$&lower"
set upper = "$&upper"
destroy all
let lower = max($lower, -0.04)
let upper = min($upper, 0.04)
set lower = "$&lower"
set upper = "$&upper"

* FINE RAMPS
* The ramps run at 0.5 mV a clock cycle from 5 ns, and their ends sit on the 0.5 mV grid of the
* full +-40 mV ramp, so the clock edges sample the levels that the full ramp would. A threshold
* within 1 mV of an end repeats the run on the full ramp.
set transients = 1
let measuring = 1
while measuring
  let span = ($upper - $lower)*3.2e-6
  let top = 5e-9 + span
  let fall = top + 5e-9
  let stop = fall + span
  let low_p = $lower/2
  let high_p = $upper/2
  let low_n = -$lower/2
  let high_n = -$upper/2
  set span = "$&span"
  set stop = "$&stop"
  alter @vinp[pwl] = [ 0 $&low_p 5e-9 $&low_p $&top $&high_p $&fall $&high_p $&stop $&low_p ]
  alter @vinn[pwl] = [ 0 $&low_n 5e-9 $&low_n $&top $&high_n $&fall $&high_n $&stop $&low_n ]
  tran 100p $stop
  let count = $transients + 1
  set transients = "$&count"

* thresholds from the time q spends high on each ramp
* The resolve delay shifts both ramps by the same time in opposite directions, so the mean cancels it.
  let half = v(vdd)[0]/2
  let qhigh = v(q) gt half
  let up = (time ge 5e-9) and (time lt 5e-9 + $span)
  let down = (time ge 1e-8 + $span) and (time lt 1e-8 + 2*$span)
  let high_up = integ(qhigh*up)
  let high_down = integ(qhigh*down)
  let last = length(time) - 1
  let threshold_up = $lower + ($upper - $lower)*($span - high_up[last])/$span
  let threshold_down = $upper - ($upper - $lower)*high_down[last]/$span
  set threshold_up = "$&threshold_up"
  set threshold_down = "$&threshold_down"
  destroy all
  let lowest = min($threshold_up, $threshold_down)
  let highest = max($threshold_up, $threshold_down)
  let inside = (lowest ge $lower + 0.001) and (highest le $upper - 0.001)
  let full = ($lower le -0.04) and ($upper ge 0.04)
  if inside or full
    let measuring = 0
  else
    set lower = -0.04
    set upper = 0.04
  end
end

let offset_mv = 500*($threshold_up + $threshold_down)
let hysteresis_mv = 1000*($threshold_up - $threshold_down)
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
let window_low_mv = 1000*$lower
let window_high_mv = 1000*$upper
echo "offset_window_low_mv = $&window_low_mv"
echo "offset_window_high_mv = $&window_high_mv"
echo "offset_transients = $transients"
.endc
.end
