* sampler input-referred offset, one mismatch sample

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* differential ramp -40 to +40 mV and back at 0.5 mV a clock cycle, 1.2 V common mode
.param t_up = 5n
.param t_top = 261n
.param t_down = 266n
.param t_end = 522n
Vinp sp 0 pwl(0 1.18 {t_up} 1.18 {t_top} 1.22 {t_down} 1.22 {t_end} 1.18)
Vinn sn 0 pwl(0 1.22 {t_up} 1.22 {t_top} 1.18 {t_down} 1.18 {t_end} 1.22)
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

* DEMUX LOADS
* capacitors stand for the flop D pins (1.68 fF in the kit's Liberty) to keep the run short
Cpin_q q 0 1.7f
Cpin_qb qb 0 1.7f
Cw_q q 0 10f $ wire estimate
Cw_qb qb 0 10f $ wire estimate

.control
tran 100p 522n
let half = v(vdd)[0]/2
let span = 256e-9
let up = (time ge 5e-9) and (time lt 261e-9)
let down = (time ge 266e-9) and (time lt 522e-9)
let qhigh = v(q) gt half
let high_up = integ(qhigh*up)
let high_down = integ(qhigh*down)
let last = length(time) - 1

* thresholds from the time q spends high on each ramp
* The resolve delay shifts both ramps by the same time in opposite directions, so the mean cancels it.
let threshold_up = -40 + 80*(span - high_up[last])/span
let threshold_down = 40 - 80*high_down[last]/span
let offset_mv = (threshold_up + threshold_down)/2
let hysteresis_mv = threshold_up - threshold_down
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
