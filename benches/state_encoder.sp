state_encoder retiming bench

* KLU printed the same figures as Sparse in less CPU time.
.options klu

Vdd vdd 0 {vdd}
Venc venc 0 {vdd}

* CLOCKS
* Each source drives a ring-like inverter and the lane's clock buffer. The path's delay runs from
* about 250 to 420 ps over the corners, so a short first run times it and the control section then
* moves every clock source to put the ck_i rises at 1.0 ns + k * 1.6 ns, ck_ib 0.8 ns later, and
* the pck_i rises at 2.0 ns + k * 1.6 ns. Each clock carries the lane's 30 fF spine estimate
* and the ck0 or ck4 pins that are not in this bench (samplers, DET flop, phase muxes, two
* demuxes), which are the 142.3 and 136.0 fF of the DCO bench less 10 fF for the old encoder and
* 16 fF for each demux taken out.
Vcki cki_src 0 PULSE({vdd} 0 0.875n 50p 50p 0.75n 1.6n)
Vckib ckib_src 0 PULSE(0 {vdd} 0.875n 50p 50p 0.75n 1.6n)
Xringi cki_src 0 0 vdd vdd ringi sky130_fd_sc_hd__inv_1
Xringib ckib_src 0 0 vdd vdd ringib sky130_fd_sc_hd__inv_1
Cw_ringi ringi 0 5f   $ ring node and wire estimate
Cw_ringib ringib 0 5f   $ ring node and wire estimate
Xcbi ringi ck_i vdd 0 clock_buffer
Xcbib ringib ck_ib vdd 0 clock_buffer
Cw_ck_i ck_i 0 30f   $ wire estimate, clock spine
Cw_ck_ib ck_ib 0 30f   $ wire estimate, clock spine
Cl_ck_i ck_i 0 100f   $ other ck0 pins
Cl_ck_ib ck_ib 0 94f   $ other ck4 pins

* DIVIDED CLOCK
* ck_div4 rises 0.4 ns after a ck_i rise, as the divider on ck2 places it.
Vdiv div_src 0 PULSE({vdd} 0 1.375n 50p 50p 1.55n 3.2n)
Xdiv div_src 0 0 vdd vdd ck_div4 sky130_fd_sc_hd__inv_4
Cw_ck_div4 ck_div4 0 60f   $ wire estimate and other demux pins

* STATE INPUTS
* Each input is driven by an inverter of the DET flop's output size. q45 and q135 toggle midway
* between retiming edges. q0 and q90 take turns to toggle midway before every other edge, and in
* between both toggle together 140 ps before to 80 ps after the edge, which swings the XOR pair
* without changing the state. Those double toggles fall on ck_ib edges in the first half of the run
* and on ck_i edges in the second.
Vq0 q0_src 0 PWL(0 {vdd} 1.635n {vdd} 1.685n 0 2.175n 0 2.225n {vdd} 3.255n {vdd} 3.305n 0 4.875n 0
+ 4.925n {vdd} 5.375n {vdd} 5.425n 0 6.495n 0 6.545n {vdd} 8.115n {vdd} 8.165n 0 8.575n 0
+ 8.625n {vdd} 9.735n {vdd} 9.785n 0 11.355n 0 11.405n {vdd} 11.775n {vdd} 11.825n 0 12.975n 0
+ 13.025n {vdd} 14.595n {vdd} 14.645n 0 14.975n 0 15.025n {vdd} 16.215n {vdd} 16.265n 0
+ 17.835n 0 17.885n {vdd} 18.175n {vdd} 18.225n 0 19.455n 0 19.505n {vdd} 20.575n {vdd}
+ 20.625n 0 21.635n 0 21.685n {vdd} 23.255n {vdd} 23.305n 0 23.775n 0 23.825n {vdd}
+ 24.875n {vdd} 24.925n 0 26.495n 0 26.545n {vdd} 26.975n {vdd} 27.025n 0 28.115n 0
+ 28.165n {vdd} 29.735n {vdd} 29.785n 0 30.175n 0 30.225n {vdd} 31.355n {vdd} 31.405n 0
+ 32.975n 0 33.025n {vdd} 33.375n {vdd} 33.425n 0 34.595n 0 34.645n {vdd} 36.215n {vdd}
+ 36.265n 0 36.575n 0 36.625n {vdd} 37.835n {vdd} 37.885n 0 39.455n 0 39.505n {vdd})
Vq90 q90_src 0 PWL(0 {vdd} 1.635n {vdd} 1.685n 0 3.255n 0 3.305n {vdd} 3.775n {vdd} 3.825n 0 4.875n 0
+ 4.925n {vdd} 6.495n {vdd} 6.545n 0 6.975n 0 7.025n {vdd} 8.115n {vdd} 8.165n 0 9.735n 0
+ 9.785n {vdd} 10.175n {vdd} 10.225n 0 11.355n 0 11.405n {vdd} 12.975n {vdd} 13.025n 0
+ 13.375n 0 13.425n {vdd} 14.595n {vdd} 14.645n 0 16.215n 0 16.265n {vdd} 16.575n {vdd}
+ 16.625n 0 17.835n 0 17.885n {vdd} 19.455n {vdd} 19.505n 0 19.775n 0 19.825n {vdd}
+ 21.635n {vdd} 21.685n 0 22.175n 0 22.225n {vdd} 23.255n {vdd} 23.305n 0 24.875n 0
+ 24.925n {vdd} 25.375n {vdd} 25.425n 0 26.495n 0 26.545n {vdd} 28.115n {vdd} 28.165n 0
+ 28.575n 0 28.625n {vdd} 29.735n {vdd} 29.785n 0 31.355n 0 31.405n {vdd} 31.775n {vdd}
+ 31.825n 0 32.975n 0 33.025n {vdd} 34.595n {vdd} 34.645n 0 34.975n 0 35.025n {vdd}
+ 36.215n {vdd} 36.265n 0 37.835n 0 37.885n {vdd} 38.175n {vdd} 38.225n 0 39.455n 0
+ 39.505n {vdd})
Vq45 q45_src 0 PULSE(0 {vdd} 1.375n 50p 50p 1.55n 3.2n)
Vq135 q135_src 0 PULSE(0 {vdd} 1.375n 50p 50p 5.55n 11.2n)
XMd0n q0 q0_src 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMd0p q0 q0_src vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMd45n q45 q45_src 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMd45p q45 q45_src vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMd90n q90 q90_src 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMd90p q90 q90_src vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMd135n q135 q135_src 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMd135p q135 q135_src vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Cw_q0 q0 0 10f   $ wire estimate
Cw_q45 q45 0 10f   $ wire estimate
Cw_q90 q90 0 10f   $ wire estimate
Cw_q135 q135 0 10f   $ wire estimate

* The encoder has a supply of its own, so its current can be read.
Xdut q0 q45 q90 q135 ck_i ck_ib s0r s1r s0f s1f venc 0 state_encoder

* DEMUX
* Wired as in the lane: the streams retimed on ck_i are taken on ck_ib and the reverse.
Xdm_s0r s0r ck_ib ck_div4 w0r0 w0r1 w0r2 w0r3 vdd 0 demux
Xdm_s1r s1r ck_ib ck_div4 w1r0 w1r1 w1r2 w1r3 vdd 0 demux
Xdm_s0f s0f ck_i ck_div4 w0f0 w0f1 w0f2 w0f3 vdd 0 demux
Xdm_s1f s1f ck_i ck_div4 w1f0 w1f1 w1f2 w1f3 vdd 0 demux
Cw_s0r s0r 0 10f   $ wire estimate
Cw_s1r s1r 0 10f   $ wire estimate
Cw_s0f s0f 0 10f   $ wire estimate
Cw_s1f s1f 0 10f   $ wire estimate

* RETIMER SETUP AND HOLD PROBES
* Four more encoders see one q0 edge each near the second pck_i rise (about 3.6 ns), with the other
* inputs low so that s0 follows q0. Setup probes move q0 to the opposite of its level at the first
* rise before the edge. Hold probes move it there well before the edge and back after it. The
* control section places those edges. The main run holds three tests at the probes, the first step
* of the search at 3.6 ns and both candidates for the second step, the lower at 6.8 ns and the
* upper at 10.0 ns, each after a rise that captures the level before the test. Their edges follow
* from the starting brackets in the control section and must move with them. The probe runs that
* follow hold one capture and one test each. The probe clocks come through clock buffers of
* their own, loaded so that pck_i carries what ck_i does with one encoder. The control section
* gives them six periods and then holds them still, which saves about a third of the main run.
Vpcki pcki_src 0 PWL(0 {vdd} 1.875n {vdd} 1.925n 0)
Vpckib pckib_src 0 PWL(0 0 1.875n 0 1.925n {vdd})
Xpringi pcki_src 0 0 vdd vdd pringi sky130_fd_sc_hd__inv_1
Xpringib pckib_src 0 0 vdd vdd pringib sky130_fd_sc_hd__inv_1
Cpw_ringi pringi 0 5f   $ ring node and wire estimate
Cpw_ringib pringib 0 5f   $ ring node and wire estimate
Xpcbi pringi pck_i vdd 0 clock_buffer
Xpcbib pringib pck_ib vdd 0 clock_buffer
Cpl_ck_i pck_i 0 124f   $ spine and other ck0 pins, less three encoder pins
Cpl_ck_ib pck_ib 0 54f   $ spine and other ck4 pins, less three encoder and two demux pins
Vsur sur_src 0 PWL(0 {vdd} 3.5n {vdd} 3.55n 0 4.575n 0 4.625n {vdd}
+ 6.8125n {vdd} 6.8625n 0 7.775n 0 7.825n {vdd} 9.7875n {vdd} 9.8375n 0)
Vsuf suf_src 0 PWL(0 0 3.5n 0 3.55n {vdd} 4.575n {vdd} 4.625n 0
+ 6.8125n 0 6.8625n {vdd} 7.775n {vdd} 7.825n 0 9.7875n 0 9.8375n {vdd})
Vhor hor_src 0 PWL(0 {vdd} 2.775n {vdd} 2.825n 0 3.575n 0 3.625n {vdd}
+ 5.975n {vdd} 6.025n 0 6.675n 0 6.725n {vdd} 9.175n {vdd} 9.225n 0 10.075n 0 10.125n {vdd})
Vhof hof_src 0 PWL(0 0 2.775n 0 2.825n {vdd} 3.575n {vdd} 3.625n 0
+ 5.975n 0 6.025n {vdd} 6.675n {vdd} 6.725n 0 9.175n 0 9.225n {vdd} 10.075n {vdd} 10.125n 0)
XMpsurn sur sur_src 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMpsurp sur sur_src vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMpsufn suf suf_src 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMpsufp suf suf_src vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMphorn hor hor_src 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMphorp hor hor_src vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMphofn hof hof_src 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMphofp hof hof_src vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Cpw_sur sur 0 10f   $ wire estimate
Cpw_suf suf 0 10f   $ wire estimate
Cpw_hor hor 0 10f   $ wire estimate
Cpw_hof hof 0 10f   $ wire estimate
Xencsur sur 0 0 0 pck_i pck_ib psur nc1 nc2 nc3 vdd 0 state_encoder
Xencsuf suf 0 0 0 pck_i pck_ib psuf nc4 nc5 nc6 vdd 0 state_encoder
Xenchor hor 0 0 0 pck_i pck_ib phor nc7 nc8 nc9 vdd 0 state_encoder
Xenchof hof 0 0 0 pck_i pck_ib phof nc10 nc11 nc12 vdd 0 state_encoder
Xdm_sur psur pck_ib ck_div4 nd1 nd2 nd3 nd4 vdd 0 demux
Xdm_suf psuf pck_ib ck_div4 nd5 nd6 nd7 nd8 vdd 0 demux
Xdm_hor phor pck_ib ck_div4 nd9 nd10 nd11 nd12 vdd 0 demux
Xdm_hof phof pck_ib ck_div4 nd13 nd14 nd15 nd16 vdd 0 demux
Cpw_sur_out psur 0 10f   $ wire estimate
Cpw_suf_out psuf 0 10f   $ wire estimate
Cpw_hor_out phor 0 10f   $ wire estimate
Cpw_hof_out phof 0 10f   $ wire estimate

.control
set num_threads=1

* SAVED VECTORS
save vdd ck_i ck_ib pck_i q0 q45 q90 q135 s0r s1r s0f s1f venc#branch
save xdm_s0r.s0 xdm_s1r.s0 xdm_s0f.s0 xdm_s1f.s0
save sur suf hor hof psur psuf phor phof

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
let tests = vector(3) * 0
let tclk = 0
let tlook = 0
let main_delay = 0
let probe_delay = 0
let level = 0
let probe_wave = vector(50) * 0
let probe_wave_b = vector(50) * 0
let probe_shift = 0
let probe_edge = 0
let probe_stop = 0
let pre_fall = 0
let pre_rise = 0
let overrun = 0

* CLOCK ALIGNMENT
tran 10p 2.6n
meas tran supply find v(vdd) at=0.2n
let vsup = supply
let level = vsup / 2
meas tran first_main when v(ck_i)=$&level rise=1
meas tran first_probe when v(pck_i)=$&level rise=1
let main_delay = 0.875e-9 - (first_main - 1.0e-9)
let probe_delay = 1.875e-9 - (first_probe - 2.0e-9)
alter @vcki[pulse] = [ $&vsup 0 $&main_delay 50p 50p 0.75n 1.6n ]
alter @vckib[pulse] = [ 0 $&vsup $&main_delay 50p 50p 0.75n 1.6n ]
let probe_wave[1] = vsup
let k = 0
while k < 6
  let n = 2 + 8 * k
  let edge = probe_delay + k * 1.6e-9
  let probe_wave[n] = edge
  let probe_wave[n + 1] = vsup
  let probe_wave[n + 2] = edge + 50e-12
  let probe_wave[n + 4] = edge + 0.8e-9
  let probe_wave[n + 6] = edge + 0.85e-9
  let probe_wave[n + 7] = vsup
  let k = k + 1
end
let probe_wave_b = vsup - probe_wave
let k = 0
while k < 25
  let probe_wave_b[2 * k] = probe_wave[2 * k]
  let k = k + 1
end
alter @vpcki[pwl] = probe_wave
alter @vpckib[pwl] = probe_wave_b

* MAIN RUN
* The step is capped at 25 ps here, which takes about half the time points of 10 ps and moved the
* timing figures by under 2 ps at ss cold. The probe runs keep 10 ps because they decide near a
* metastable point.
tran 10p 41.2n 0 25p

let half = vsup/2
let rail = 0.1 * vsup
let level20 = 0.2 * vsup
let level80 = 0.8 * vsup
let errors = 0
let checks = 0
let tcq = 0
let edge_min = 1
let edge_max = 0
let glitch_edges = 0
let glitch_early = 1
let glitch_late = -1

* CLOCK EDGES
foreach clock ck_i ck_ib
  let k = 2
  while k <= 24
    meas tran t20 when v($clock)=$&level20 rise=$&k
    meas tran t80 when v($clock)=$&level80 rise=$&k
    let edge_min = min(edge_min, t80 - t20)
    let edge_max = max(edge_max, t80 - t20)
    meas tran t80 when v($clock)=$&level80 fall=$&k
    meas tran t20 when v($clock)=$&level20 fall=$&k
    let edge_min = min(edge_min, t20 - t80)
    let edge_max = max(edge_max, t20 - t80)
    let k = k + 1
  end
end

* RETIMED STATE
* The inputs are read 250 ps ahead of each edge, where none of them moves. A double toggle nearer
* the edge leaves the XOR as it was. Each bit is read at the retimer output 0.7 ns after the edge
* and in the first stage of its demux 1.5 ns after it, which is 0.7 ns past the demux's own edge.
foreach side 0 1
  if $side = 0
    set clock = ck_i
    set out0 = s0r
    set out1 = s1r
    set first0 = xdm_s0r.s0
    set first1 = xdm_s1r.s0
    let last_edge = 25
  else
    set clock = ck_ib
    set out0 = s0f
    set out1 = s1f
    set first0 = xdm_s0f.s0
    set first1 = xdm_s1f.s0
    let last_edge = 24
  end
  let last0 = -1
  let last1 = -1
  let k = 1
  while k <= last_edge
    meas tran tk when v($clock)=$&half rise=$&k
    let tread = tk - 250e-12
    meas tran a0 find v(q0) at=$&tread
    meas tran a45 find v(q45) at=$&tread
    meas tran a90 find v(q90) at=$&tread
    meas tran a135 find v(q135) at=$&tread
    let want0 = (a0 gt half) ne (a90 gt half)
    let want1 = (a45 gt half) ne (a135 gt half)
    let quadrant = 2 * want0 + want1
    let seen[quadrant] = 1
    let tlook = tk + 0.7e-9
    meas tran got0 find v($out0) at=$&tlook
    meas tran got1 find v($out1) at=$&tlook
    let tcapture = tk + 1.5e-9
    meas tran cap0 find v($first0) at=$&tcapture
    meas tran cap1 find v($first1) at=$&tcapture
    let checks = checks + 4
    let errors = errors + (abs(got0 - want0 * vsup) gt rail) + (abs(got1 - want1 * vsup) gt rail)
    let errors = errors + (abs(cap0 - want0 * vsup) gt rail) + (abs(cap1 - want1 * vsup) gt rail)
    if (last0 ge 0) & (want0 ne last0)
      meas tran tchange when v($out0)=$&half td=$&tk cross=1
      let tcq = max(tcq, tchange - tk)
    end
    if (last1 ge 0) & (want1 ne last1)
      meas tran tchange when v($out1)=$&half td=$&tk cross=1
      let tcq = max(tcq, tchange - tk)
    end
    let tfrom = tk - 200e-12
    meas tran tq0 when v(q0)=$&half td=$&tfrom cross=1
    if tq0 lt (tk + 150e-12)
      let glitch_edges = glitch_edges + 1
      let glitch_early = min(glitch_early, tq0 - tk)
      let glitch_late = max(glitch_late, tq0 - tk)
    end
    let last0 = want0
    let last1 = want1
    let k = k + 1
  end
end

meas tran encoder_current avg i(venc) from=1n to=40n
let supply_ua = -encoder_current * 1e6
let tcq_ps = tcq * 1e12
let clock_edge_min_ps = edge_min * 1e12
let clock_edge_max_ps = edge_max * 1e12
let glitch_early_ps = glitch_early * 1e12
let glitch_late_ps = glitch_late * 1e12
let quadrants = seen[0] + seen[1] + seen[2] + seen[3]
echo "checks = $&checks"
echo "errors = $&errors"
echo "quadrants = $&quadrants"
echo "tcq_ps = $&tcq_ps"
echo "clock_edge_min_ps = $&clock_edge_min_ps"
echo "clock_edge_max_ps = $&clock_edge_max_ps"
echo "glitch_edges = $&glitch_edges"
echo "glitch_early_ps = $&glitch_early_ps"
echo "glitch_late_ps = $&glitch_late_ps"
echo "supply_ua = $&supply_ua"

* PROBE TESTS IN THE MAIN RUN
let k = 0
while k < 3
  let edge = 2 + 2 * k
  meas tran tedge when v(pck_i)=$&half rise=$&edge
  let tests[k] = tedge + 0.7e-9
  let k = k + 1
end
set half = "$&half"

* SETUP AND HOLD
* mid holds how far each probe's q0 edge sits from the test edge at the source, before it for the
* setup probes and after it for the hold probes. A setup probe passes when s0r takes the new
* level, and a hold probe when s0r takes the level held before its edge. The main encoder and the
* demux clock are held still in the probe runs, so only the probes set the time step.
alter @vcki[pulse] = [ $&vsup $&vsup $&main_delay 50p 50p 0.75n 1.6n ]
alter @vckib[pulse] = [ 0 0 $&main_delay 50p 50p 0.75n 1.6n ]
alter @vdiv[pulse] = [ $&vsup $&vsup 1.375n 50p 50p 1.55n 3.2n ]
alter @vq0[pwl] = [ 0 $&vsup 1n $&vsup ]
alter @vq90[pwl] = [ 0 $&vsup 1n $&vsup ]
alter @vq45[pulse] = [ 0 0 1.375n 50p 50p 1.55n 3.2n ]
alter @vq135[pulse] = [ 0 0 1.375n 50p 50p 5.55n 11.2n ]

* SHORT PROBE RUNS
* Every source of a probe run moves 1.4 ns earlier, because the operating point with the clocks
* still is the state that the main run's lead-in settles to. At ss cold the first probe clock edge
* then leaves its source 0.16 ns into the run, and a slower clock path gets a smaller shift. A run
* stops 50 ps after s0r is read.
let probe_shift = min(1.4e-9, probe_delay - 0.1e-9)
let k = 1
while k < 25
  let probe_wave[2 * k] = probe_wave[2 * k] - probe_shift
  let probe_wave_b[2 * k] = probe_wave[2 * k]
  let k = k + 1
end
alter @vpcki[pwl] = probe_wave
alter @vpckib[pwl] = probe_wave_b
let probe_edge = 3.6e-9 - probe_shift
let probe_stop = probe_edge + 0.75e-9
let pre_fall = 2.775e-9 - probe_shift
let pre_rise = 2.825e-9 - probe_shift

* FIRST TWO STEPS
let mid = (low + high) / 2
let tlook = tests[0]
meas tran out_sur find v(psur) at=$&tlook
meas tran out_suf find v(psuf) at=$&tlook
meas tran out_hor find v(phor) at=$&tlook
meas tran out_hof find v(phof) at=$&tlook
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
let tlook = tests[1]
meas tran out_sur find v(psur) at=$&tlook
meas tran out_suf find v(psuf) at=$&tlook
meas tran out_hor find v(phor) at=$&tlook
meas tran out_hof find v(phof) at=$&tlook
let pass_lower = vector(4) * 0
let pass_lower[0] = out_sur gt $half
let pass_lower[1] = out_suf lt $half
let pass_lower[2] = out_hor gt $half
let pass_lower[3] = out_hof lt $half
let tlook = tests[2]
meas tran out_sur find v(psur) at=$&tlook
meas tran out_suf find v(psuf) at=$&tlook
meas tran out_hor find v(phor) at=$&tlook
meas tran out_hof find v(phof) at=$&tlook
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
  let e0 = probe_edge - mid[0] - 25e-12
  let f0 = probe_edge - mid[0] + 25e-12
  let e1 = probe_edge - mid[1] - 25e-12
  let f1 = probe_edge - mid[1] + 25e-12
  let e2 = probe_edge + mid[2] - 25e-12
  let f2 = probe_edge + mid[2] + 25e-12
  let e3 = probe_edge + mid[3] - 25e-12
  let f3 = probe_edge + mid[3] + 25e-12
  alter @vsur[pwl] = [ 0 $&vsup $&e0 $&vsup $&f0 0 ]
  alter @vsuf[pwl] = [ 0 0 $&e1 0 $&f1 $&vsup ]
  alter @vhor[pwl] = [ 0 $&vsup $&pre_fall $&vsup $&pre_rise 0 $&e2 0 $&f2 $&vsup ]
  alter @vhof[pwl] = [ 0 0 $&pre_fall 0 $&pre_rise $&vsup $&e3 $&vsup $&f3 0 ]
  tran 10p $&probe_stop
  meas tran tclk when v(pck_i)=$half rise=2
  let tlook = tclk + 0.7e-9
  let overrun = overrun + (tlook gt probe_stop)
  meas tran out_sur find v(psur) at=$&tlook
  meas tran out_suf find v(psuf) at=$&tlook
  meas tran out_hor find v(phor) at=$&tlook
  meas tran out_hof find v(phof) at=$&tlook
  let pass = vector(4) * 0
  let pass[0] = out_sur gt $half
  let pass[1] = out_suf lt $half
  let pass[2] = out_hor gt $half
  let pass[3] = out_hof lt $half
  let high = pass * mid + (1 - pass) * high
  let low = pass * low + (1 - pass) * mid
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
  let e0 = probe_edge - mid[0] - 25e-12
  let f0 = probe_edge - mid[0] + 25e-12
  let e1 = probe_edge - mid[1] - 25e-12
  let f1 = probe_edge - mid[1] + 25e-12
  let e2 = probe_edge + mid[2] - 25e-12
  let f2 = probe_edge + mid[2] + 25e-12
  let e3 = probe_edge + mid[3] - 25e-12
  let f3 = probe_edge + mid[3] + 25e-12
  alter @vsur[pwl] = [ 0 $&vsup $&e0 $&vsup $&f0 0 ]
  alter @vsuf[pwl] = [ 0 0 $&e1 0 $&f1 $&vsup ]
  alter @vhor[pwl] = [ 0 $&vsup $&pre_fall $&vsup $&pre_rise 0 $&e2 0 $&f2 $&vsup ]
  alter @vhof[pwl] = [ 0 0 $&pre_fall 0 $&pre_rise $&vsup $&e3 $&vsup $&f3 0 ]
  tran 10p $&probe_stop
  meas tran tclk when v(pck_i)=$half rise=2
  let tlook = tclk + 0.7e-9
  let overrun = overrun + (tlook gt probe_stop)
  meas tran out_sur find v(psur) at=$&tlook
  meas tran out_suf find v(psuf) at=$&tlook
  meas tran out_hor find v(phor) at=$&tlook
  meas tran out_hof find v(phof) at=$&tlook
  let stuck = max(stuck, max(min(out_sur, vsup - out_sur), min(out_suf, vsup - out_suf)))
  let stuck = max(stuck, max(min(out_hor, vsup - out_hor), min(out_hof, vsup - out_hof)))
end
let bracket_ok = (low[0] gt -149e-12) * (low[1] gt -149e-12) * (high[0] lt 299e-12) * (high[1] lt 299e-12)
let bracket_ok = bracket_ok * (low[2] gt -199e-12) * (low[3] gt -199e-12) * (high[2] lt 199e-12) * (high[3] lt 199e-12)
* A read past the end of a probe run would keep the previous value, so it fails the bracket.
let bracket_ok = bracket_ok * (overrun eq 0)
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "bracket_ok = $&bracket_ok"
let unresolved_mv = stuck * 1e3
echo "unresolved_mv = $&unresolved_mv"
.endc
.end
