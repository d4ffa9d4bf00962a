phase_mux delay spread bench

* KLU printed the same figures as Sparse in less CPU time.
.options klu

Vdd vdd 0 {vdd}

* PHASES
* Sources are inverted by their kit drivers, so ph_k rises near 0.8 ns + k * 200 ps.
Vp0 p0 0 PULSE({vdd} 0 0.775n 50p 50p 0.75n 1.6n)
Vp1 p1 0 PULSE({vdd} 0 0.975n 50p 50p 0.75n 1.6n)
Vp2 p2 0 PULSE({vdd} 0 1.175n 50p 50p 0.75n 1.6n)
Vp3 p3 0 PULSE({vdd} 0 1.375n 50p 50p 0.75n 1.6n)
Vp4 p4 0 PULSE({vdd} 0 1.575n 50p 50p 0.75n 1.6n)
Vp5 p5 0 PULSE({vdd} 0 1.775n 50p 50p 0.75n 1.6n)
Vp6 p6 0 PULSE({vdd} 0 1.975n 50p 50p 0.75n 1.6n)
Vp7 p7 0 PULSE({vdd} 0 2.175n 50p 50p 0.75n 1.6n)
Xd0 p0 0 0 vdd vdd ph0 sky130_fd_sc_hd__inv_4
Xd1 p1 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_4
Xd2 p2 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_4
Xd3 p3 0 0 vdd vdd ph3 sky130_fd_sc_hd__inv_4
Xd4 p4 0 0 vdd vdd ph4 sky130_fd_sc_hd__inv_4
Xd5 p5 0 0 vdd vdd ph5 sky130_fd_sc_hd__inv_4
Xd6 p6 0 0 vdd vdd ph6 sky130_fd_sc_hd__inv_4
Xd7 p7 0 0 vdd vdd ph7 sky130_fd_sc_hd__inv_4
Cw0 ph0 0 30f
Cw1 ph1 0 30f
Cw2 ph2 0 30f
Cw3 ph3 0 30f
Cw4 ph4 0 30f
Cw5 ph5 0 30f
Cw6 ph6 0 30f
Cw7 ph7 0 30f

* SELECT
* The select sources feed kit inverters, so each carries the complement of its bit. One run steps
* through the eight paths, and path k is timed on the rise of ph_k near 2.4 ns + k * 3.4 ns and on
* the fall after it. The bits move 0.45 ns after the fall timed on path k-1, a full period ahead
* of the timed rise, because with only 0.55 ns between them the delays read 0.8 ps long.
Vs0 s0 0 PWL(0 {vdd}
+ 3.625n {vdd} 3.675n 0 7.025n 0 7.075n {vdd} 10.425n {vdd} 10.475n 0 13.825n 0 13.875n {vdd}
+ 17.225n {vdd} 17.275n 0 20.625n 0 20.675n {vdd} 24.025n {vdd} 24.075n 0)
Vs1 s1 0 PWL(0 {vdd} 7.025n {vdd} 7.075n 0 13.825n 0 13.875n {vdd} 20.625n {vdd} 20.675n 0)
Vs2 s2 0 PWL(0 {vdd} 13.825n {vdd} 13.875n 0)
Xs0 s0 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
Xs1 s1 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_1
Xs2 s2 0 0 vdd vdd sel2 sky130_fd_sc_hd__inv_1

Xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 out vdd 0 phase_mux

* SCAN SAMPLER CLOCK PIN AND WIRE
* A sampler stands for the scan sampler, whose clock pin is the same. Its inputs sit 20 mV apart at
* 1.2 V behind poly resistors standing for the CTLE output.
Vinp sp 0 1.21
Vinn sn 0 1.19
XRinp sp inp sky130_fd_pr__res_generic_po w=1 l=14.5
XRinn sn inn sky130_fd_pr__res_generic_po w=1 l=14.5
Cw_inp inp 0 40f $ CTLE output wire estimate
Cw_inn inn 0 40f $ CTLE output wire estimate
Xsampler inp inn out q qb vdd 0 sampler
Cw_q q 0 10f $ wire estimate
Cw_qb qb 0 10f $ wire estimate
Cwire out 0 20f $ wire estimate

.control
set num_threads=1
let rise = vector(8)
let fall = vector(8)
let edge = vector(8)
tran 10p 28n

* PATH DELAYS
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
let lo = 0.2 * vsup
let hi = 0.8 * vsup
let k = 0
while k < 8
  let n = 2 + 2*k
  meas tran tin when v(ph$&k)=$&half rise=$&n
  meas tran tout when v(out)=$&half rise=1 td=$&tin
  meas tran tinf when v(ph$&k)=$&half fall=$&n
  meas tran toutf when v(out)=$&half fall=1 td=$&tinf
  meas tran t20 when v(out)=$&lo rise=1 td=$&tin
  meas tran t80 when v(out)=$&hi rise=1 td=$&tin
  let rise[k] = (tout - tin) * 1e12
  let fall[k] = (toutf - tinf) * 1e12
  let edge[k] = (t80 - t20) * 1e12
  let k = k + 1
end

let spread_rise = vecmax(rise) - vecmin(rise)
let spread_fall = vecmax(fall) - vecmin(fall)
let spread_ps = spread_rise
if spread_fall gt spread_ps
  let spread_ps = spread_fall
end
let delay0_ps = rise[0]
let delay1_ps = rise[1]
let delay2_ps = rise[2]
let delay3_ps = rise[3]
let delay4_ps = rise[4]
let delay5_ps = rise[5]
let delay6_ps = rise[6]
let delay7_ps = rise[7]
let delay_fall_max_ps = vecmax(fall)
let out_rise_ps = vecmax(edge)
echo "delay0_ps = $&delay0_ps"
echo "delay1_ps = $&delay1_ps"
echo "delay2_ps = $&delay2_ps"
echo "delay3_ps = $&delay3_ps"
echo "delay4_ps = $&delay4_ps"
echo "delay5_ps = $&delay5_ps"
echo "delay6_ps = $&delay6_ps"
echo "delay7_ps = $&delay7_ps"
echo "delay_fall_max_ps = $&delay_fall_max_ps"
echo "spread_rise_ps = $&spread_rise"
echo "spread_fall_ps = $&spread_fall"
echo "spread_ps = $&spread_ps"
echo "out_rise_ps = $&out_rise_ps"
.endc
.end
