* sampler input-referred offset at the CTLE's output common mode, one mismatch sample

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* Differential ramp -40 to +40 mV and back at 0.5 mV a clock cycle about the common mode.
* Vcm is set to the CTLE's output common mode below before the transient.
.param t_up = 5n
.param t_top = 261n
.param t_down = 266n
.param t_end = 522n
Vcm cm 0 1.2
Vinp sp cm pwl(0 -0.02 {t_up} -0.02 {t_top} 0.02 {t_down} 0.02 {t_end} -0.02)
Vinn sn cm pwl(0 0.02 {t_up} 0.02 {t_top} -0.02 {t_down} -0.02 {t_end} 0.02)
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
