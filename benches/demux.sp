demux: two demultiplexers and the divider clocked as in the lane, output-register timing

.param tzero=5n

* KLU printed the same figures as Sparse in less CPU time.
.options klu

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCKS
* Each source is inverted by a kit clock inverter. ck0, ck2 and ck4 rise near 1.0, 1.4 and 1.8 ns
* plus k * 1.6 ns, so ck2 lags ck0 by 90 degrees and ck4 is the complement of ck0.
Vck0_src ck0_src 0 PULSE({vdd} 0 0.975n 50p 50p 0.75n 1.6n)
Vck2_src ck2_src 0 PULSE({vdd} 0 1.375n 50p 50p 0.75n 1.6n)
Vck4_src ck4_src 0 PULSE({vdd} 0 1.775n 50p 50p 0.75n 1.6n)
Xck0_drive ck0_src 0 0 vdd vdd ck0 sky130_fd_sc_hd__clkinv_8
Xck2_drive ck2_src 0 0 vdd vdd ck2 sky130_fd_sc_hd__clkinv_8
Xck4_drive ck4_src 0 0 vdd vdd ck4 sky130_fd_sc_hd__clkinv_8
Cl_ck0 ck0 0 80f $ samplers, det_flop, phase_mux, three demux ck_fast pins and wire estimate
Cl_ck2 ck2 0 80f $ sampler, det_flop, phase_mux and wire estimate
Cl_ck4 ck4 0 80f $ samplers, state_encoder, phase_mux, three demux ck_fast pins and wire estimate

* RESET
Vrst_src rst_src 0 PWL(0 {vdd} 3.575n {vdd} 3.625n 0)
Xrst_drive rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
Cw_rst_n rst_n 0 10f $ wire estimate

* DIVIDER
Xdiv ck2 rst_n ck_div4 ck_div8 vdd 0 divider
Cl_div4_logic ck_div4 0 30f $ logic clock pins and wire estimate
Cw_div4_near ck_div4 0 50f $ wire estimate
Rw_div4 ck_div4 div4_far sky130_fd_pr__res_generic_m3 w=0.3 l=500
Cw_div4_far div4_far 0 50f $ wire estimate
Cl_div4_pins div4_far 0 87f $ seven demux ck_div4 pins less the six probes, 22 x 2.7 fF simulated flop clock load plus 7 x 4 fF wire estimates
Cl_div8_logic ck_div8 0 30f $ logic clock pins
Cw_div8 ck_div8 0 50f $ wire estimate

* DATA
* Bit i reaches the ck0 demux 1.0 ns before ck0 edge i, and the ck4 demux 1.0 ns before ck4 edge i.
Vdata_a_src data_a_src 0 PWL(
+ 0n 0 1.575n 0 1.625n {vdd} 3.175n {vdd} 3.225n 0 6.375n 0
+ 6.425n {vdd} 7.975n {vdd} 8.025n 0 9.575n 0 9.625n {vdd} 14.375n {vdd}
+ 14.425n 0 19.175n 0 19.225n {vdd} 22.375n {vdd} 22.425n 0 27.175n 0
+ 27.225n {vdd} 28.775n {vdd} 28.825n 0 30.375n 0 30.425n {vdd} 33.575n {vdd}
+ 33.625n 0 35.175n 0 35.225n {vdd} 36.775n {vdd} 36.825n 0 39.975n 0
+ 40.025n {vdd} 41.575n {vdd} 41.625n 0 43.175n 0 43.225n {vdd} 46.375n {vdd}
+ 46.425n 0 47.975n 0 48.025n {vdd} 49.575n {vdd} 49.625n 0 52.775n 0
+ 52.825n {vdd} 54.375n {vdd} 54.425n 0 55.975n 0 56.025n {vdd} 59.175n {vdd}
+ 59.225n 0 60.775n 0 60.825n {vdd} 62.375n {vdd} 62.425n 0)
Vdata_b_src data_b_src 0 PWL(
+ 0n 0 2.375n 0 2.425n {vdd} 3.975n {vdd} 4.025n 0 5.575n 0
+ 5.625n {vdd} 7.175n {vdd} 7.225n 0 8.775n 0 8.825n {vdd} 11.975n {vdd}
+ 12.025n 0 13.575n 0 13.625n {vdd} 16.775n {vdd} 16.825n 0 18.375n 0
+ 18.425n {vdd} 21.575n {vdd} 21.625n 0 23.175n 0 23.225n {vdd} 26.375n {vdd}
+ 26.425n 0 29.575n 0 29.625n {vdd} 35.975n {vdd} 36.025n 0 42.375n 0
+ 42.425n {vdd} 48.775n {vdd} 48.825n 0 55.175n 0 55.225n {vdd} 58.375n {vdd}
+ 58.425n 0 59.975n 0 60.025n {vdd} 63.175n {vdd} 63.225n 0)
Xdata_a_drive data_a_src 0 0 vdd vdd in_a sky130_fd_sc_hd__inv_1
Xdata_b_drive data_b_src 0 0 vdd vdd in_b sky130_fd_sc_hd__inv_1
Cw_in_a in_a 0 5f $ wire estimate
Cw_in_b in_b 0 5f $ wire estimate

* DEMULTIPLEXERS
Xdemux_a in_a ck0 div4_far a_out0 a_out1 a_out2 a_out3 vdd 0 demux
Xdemux_b in_b ck4 div4_far b_out0 b_out1 b_out2 b_out3 vdd 0 demux
Cl_a_out0 a_out0 0 10f $ logic input and wire estimate
Cl_a_out1 a_out1 0 10f $ logic input and wire estimate
Cl_a_out2 a_out2 0 10f $ logic input and wire estimate
Cl_a_out3 a_out3 0 10f $ logic input and wire estimate
Cl_b_out0 b_out0 0 10f $ logic input and wire estimate
Cl_b_out1 b_out1 0 10f $ logic input and wire estimate
Cl_b_out2 b_out2 0 10f $ logic input and wire estimate
Cl_b_out3 b_out3 0 10f $ logic input and wire estimate

* SETUP AND HOLD PROBES
* Six copies of the demux output-register bit on div4_far stand for six of the lane's
* output-register clock pins, so their transistors must follow analog/demux.spice. Each probe
* sees one data edge per ck_div4 rise, at offsets stepping down from rise to rise, and the last
* offset that still passes before its first failure bounds the setup or hold time.
.subckt output_bit d ck q vdd vss
XMp1 p d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMp2 x ck p vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 y x e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3 e ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn4 z ck f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn5 f y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp5 q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn6 q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

Vsetup_src0 setup_src0 0 PWL(
+ 0 0 {tzero+6160p-25p} 0 {tzero+6160p+25p} {vdd} {tzero+12587p-25p} {vdd}
+ {tzero+12587p+25p} 0 {tzero+19014p-25p} 0 {tzero+19014p+25p} {vdd} {tzero+25441p-25p} {vdd}
+ {tzero+25441p+25p} 0 {tzero+31868p-25p} 0 {tzero+31868p+25p} {vdd} {tzero+38295p-25p} {vdd}
+ {tzero+38295p+25p} 0 {tzero+44722p-25p} 0 {tzero+44722p+25p} {vdd} {tzero+51149p-25p} {vdd}
+ {tzero+51149p+25p} 0)
Vsetup_src1 setup_src1 0 PWL(
+ 0 0 {tzero+6169p-25p} 0 {tzero+6169p+25p} {vdd} {tzero+12596p-25p} {vdd}
+ {tzero+12596p+25p} 0 {tzero+19023p-25p} 0 {tzero+19023p+25p} {vdd} {tzero+25450p-25p} {vdd}
+ {tzero+25450p+25p} 0 {tzero+31877p-25p} 0 {tzero+31877p+25p} {vdd} {tzero+38304p-25p} {vdd}
+ {tzero+38304p+25p} 0 {tzero+44731p-25p} 0 {tzero+44731p+25p} {vdd} {tzero+51158p-25p} {vdd}
+ {tzero+51158p+25p} 0)
Vsetup_src2 setup_src2 0 PWL(
+ 0 0 {tzero+6178p-25p} 0 {tzero+6178p+25p} {vdd} {tzero+12605p-25p} {vdd}
+ {tzero+12605p+25p} 0 {tzero+19032p-25p} 0 {tzero+19032p+25p} {vdd} {tzero+25459p-25p} {vdd}
+ {tzero+25459p+25p} 0 {tzero+31886p-25p} 0 {tzero+31886p+25p} {vdd} {tzero+38313p-25p} {vdd}
+ {tzero+38313p+25p} 0 {tzero+44740p-25p} 0 {tzero+44740p+25p} {vdd} {tzero+51167p-25p} {vdd}
+ {tzero+51167p+25p} 0)
Vhold_src0 hold_src0 0 PWL(
+ 0 0 {tzero+1000p-25p} 0 {tzero+1000p+25p} {vdd}
+ {tzero+6520p-25p} {vdd} {tzero+6520p+25p} 0 {tzero+12893p-25p} 0 {tzero+12893p+25p} {vdd}
+ {tzero+19266p-25p} {vdd} {tzero+19266p+25p} 0 {tzero+25639p-25p} 0 {tzero+25639p+25p} {vdd}
+ {tzero+32012p-25p} {vdd} {tzero+32012p+25p} 0 {tzero+38385p-25p} 0 {tzero+38385p+25p} {vdd}
+ {tzero+44758p-25p} {vdd} {tzero+44758p+25p} 0 {tzero+51131p-25p} 0 {tzero+51131p+25p} {vdd})
Vhold_src1 hold_src1 0 PWL(
+ 0 0 {tzero+1000p-25p} 0 {tzero+1000p+25p} {vdd}
+ {tzero+6511p-25p} {vdd} {tzero+6511p+25p} 0 {tzero+12884p-25p} 0 {tzero+12884p+25p} {vdd}
+ {tzero+19257p-25p} {vdd} {tzero+19257p+25p} 0 {tzero+25630p-25p} 0 {tzero+25630p+25p} {vdd}
+ {tzero+32003p-25p} {vdd} {tzero+32003p+25p} 0 {tzero+38376p-25p} 0 {tzero+38376p+25p} {vdd}
+ {tzero+44749p-25p} {vdd} {tzero+44749p+25p} 0 {tzero+51122p-25p} 0 {tzero+51122p+25p} {vdd})
Vhold_src2 hold_src2 0 PWL(
+ 0 0 {tzero+1000p-25p} 0 {tzero+1000p+25p} {vdd}
+ {tzero+6502p-25p} {vdd} {tzero+6502p+25p} 0 {tzero+12875p-25p} 0 {tzero+12875p+25p} {vdd}
+ {tzero+19248p-25p} {vdd} {tzero+19248p+25p} 0 {tzero+25621p-25p} 0 {tzero+25621p+25p} {vdd}
+ {tzero+31994p-25p} {vdd} {tzero+31994p+25p} 0 {tzero+38367p-25p} 0 {tzero+38367p+25p} {vdd}
+ {tzero+44740p-25p} {vdd} {tzero+44740p+25p} 0 {tzero+51113p-25p} 0 {tzero+51113p+25p} {vdd})
Xsetup_drive0 setup_src0 0 0 vdd vdd setup_d0 sky130_fd_sc_hd__buf_1
Xsetup_drive1 setup_src1 0 0 vdd vdd setup_d1 sky130_fd_sc_hd__buf_1
Xsetup_drive2 setup_src2 0 0 vdd vdd setup_d2 sky130_fd_sc_hd__buf_1
Xhold_drive0 hold_src0 0 0 vdd vdd hold_d0 sky130_fd_sc_hd__buf_1
Xhold_drive1 hold_src1 0 0 vdd vdd hold_d1 sky130_fd_sc_hd__buf_1
Xhold_drive2 hold_src2 0 0 vdd vdd hold_d2 sky130_fd_sc_hd__buf_1
Xsetup_probe0 setup_d0 div4_far setup_q0 vdd 0 output_bit
Xsetup_probe1 setup_d1 div4_far setup_q1 vdd 0 output_bit
Xsetup_probe2 setup_d2 div4_far setup_q2 vdd 0 output_bit
Xhold_probe0 hold_d0 div4_far hold_q0 vdd 0 output_bit
Xhold_probe1 hold_d1 div4_far hold_q1 vdd 0 output_bit
Xhold_probe2 hold_d2 div4_far hold_q2 vdd 0 output_bit
Cw_setup_d0 setup_d0 0 3f $ wire estimate
Cw_setup_d1 setup_d1 0 3f $ wire estimate
Cw_setup_d2 setup_d2 0 3f $ wire estimate
Cw_hold_d0 hold_d0 0 3f $ wire estimate
Cw_hold_d1 hold_d1 0 3f $ wire estimate
Cw_hold_d2 hold_d2 0 3f $ wire estimate
Cl_setup_q0 setup_q0 0 10f $ output-register load
Cl_setup_q1 setup_q1 0 10f $ output-register load
Cl_setup_q2 setup_q2 0 10f $ output-register load
Cl_hold_q0 hold_q0 0 10f $ output-register load
Cl_hold_q1 hold_q1 0 10f $ output-register load
Cl_hold_q2 hold_q2 0 10f $ output-register load

.control
set num_threads=1

* FIRST CK_DIV4 RISE
* A short run finds the first ck_div4 rise, so that the probe edges can be placed around it.
save v(vdd) v(div4_far)
tran 10p 6.5n
meas tran supply find v(vdd) at=1n
let half = supply/2
set half = "$&half"
meas tran t_first when v(div4_far)=$half rise=1
set t_first = "$&t_first"
alterparam tzero=$t_first
reset

* FULL RUN
* Only the nets that the measurements read are kept.
save v(vdd) v(div4_far) v(ck0) v(ck2) v(ck4) v(xdemux_a.s0) v(xdemux_a.s1) v(xdemux_a.s2) v(xdemux_a.s3) v(xdemux_b.s0) v(xdemux_b.s1)
save v(xdemux_b.s2) v(xdemux_b.s3) v(a_out0) v(a_out1) v(a_out2) v(a_out3) v(b_out0) v(b_out1) v(b_out2) v(b_out3) v(setup_d0)
save v(setup_d1) v(setup_d2) v(setup_q0) v(setup_q1) v(setup_q2) v(hold_d0) v(hold_d1) v(hold_d2) v(hold_q0) v(hold_q1) v(hold_q2)
tran 10p 65n
compose bits_a values 1 0 1 1 0 1 0 0 0 1 1 1 0 0 1 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1
compose bits_b values 1 0 1 0 1 0 0 1 0 0 1 0 0 1 0 0 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 1 0 0 1
meas tran tck0 when v(ck0)=$half rise=1
meas tran tck2 when v(ck2)=$half rise=1
meas tran tck4 when v(ck4)=$half rise=1
meas tran tdiv_first when v(div4_far)=$half rise=1

* DIVIDER DELAY
let t_div_min = 1
let t_div_max = 0
foreach m 1 2 3 4 5 6 7 8 9
  let tguess = tdiv_first + 6.4e-9*$m - 0.3e-9
  meas tran trise when v(div4_far)=$half rise=1 td=$&tguess
  let tedge = tck2 + 1.6e-9*floor((trise - tck2)/1.6e-9)
  let t_div_min = min(t_div_min, trise - tedge)
  let t_div_max = max(t_div_max, trise - tedge)
end

* SHIFT-REGISTER CLOCK-TO-Q
let tcq_min = 1
let tcq_max = 0
foreach clock 0 4
  foreach stage 0 1 2 3
    foreach dir rise fall
      foreach n 2 3
        if $clock = 0
          meas tran tq when v(xdemux_a.s$stage)=$half $dir=$n
          let tclock = tck0
        else
          meas tran tq when v(xdemux_b.s$stage)=$half $dir=$n
          let tclock = tck4
        end
        let tedge = tclock + 1.6e-9*floor((tq - tclock)/1.6e-9)
        let tcq_min = min(tcq_min, tq - tedge)
        let tcq_max = max(tcq_max, tq - tedge)
      end
    end
  end
end

* OUTPUT DELAY FROM CK_DIV4
let tco_min = 1
let tco_max = 0
let tco_rise_a = 1
let tco_fall_a = 1
foreach net a_out0 a_out1 a_out2 a_out3 b_out0 b_out1 b_out2 b_out3
  foreach dir rise fall
    foreach n 2 3
      meas tran tq when v($net)=$half $dir=$n
      let tedge = tdiv_first + 6.4e-9*floor((tq - tdiv_first)/6.4e-9)
      let tco_min = min(tco_min, tq - tedge)
      let tco_max = max(tco_max, tq - tedge)
    end
  end
end
foreach net a_out0 a_out1 a_out2 a_out3
  meas tran tq when v($net)=$half rise=2
  let tco_rise_a = min(tco_rise_a, tq - tdiv_first - 6.4e-9*floor((tq - tdiv_first)/6.4e-9))
  meas tran tq when v($net)=$half fall=2
  let tco_fall_a = min(tco_fall_a, tq - tdiv_first - 6.4e-9*floor((tq - tdiv_first)/6.4e-9))
end

* WORD CHECK
* Rise m of ck_div4 follows ck0 edge e = 2 + 4m, so the ck0 demux holds bits e-3..e and the
* ck4 demux, whose edge e comes just after ck_div4, holds bits e-4..e-1.
let errors = 0
let words = 0
foreach m 1 2 3 4 5 6 7 8 9
  let tcheck = tdiv_first + 6.4e-9*$m + 1.2e-9
  let e = 2 + 4*$m
  let wrong_a = 0
  let wrong_b = 0
  foreach j 0 1 2 3
    meas tran va find v(a_out$j) at=$&tcheck
    meas tran vb find v(b_out$j) at=$&tcheck
    if abs((va gt $half) - bits_a[e - 3 + $j]) gt 0.5
      let wrong_a = 1
    end
    if abs((vb gt $half) - bits_b[e - 4 + $j]) gt 0.5
      let wrong_b = 1
    end
  end
  let errors = errors + wrong_a + wrong_b
  let words = words + 2
end

* SETUP PROBES
* Data rises at odd ck_div4 rises and falls at even ones. A test passes when q settles within
* 110 % of the output register's own clock-to-q and stays.
let setup_fail = -1
foreach sweep 1 2
  if $sweep = 2
    let setup_ps = 1000
  end
  foreach p 0 1 2
    let alive = 1
    foreach m 1 2 3 4 5 6 7 8
      if alive
        let tguess = tdiv_first + 6.4e-9*$m - 0.3e-9
        meas tran tclk when v(div4_far)=$half rise=1 td=$&tguess
        let tfrom = tclk - 1e-9
        meas tran tdata when v(setup_d$p)=$half cross=1 td=$&tfrom
        let want = $m - 2*floor($m/2)
        let tref = tco_fall_a
        if want
          let tref = tco_rise_a
        end
        let tlimit = tclk + 1.1*tref
        let tend = tclk + 1.5e-9
        meas tran qlimit find v(setup_q$p) at=$&tlimit
        meas tran qend find v(setup_q$p) at=$&tend
        let ok = (abs((qlimit gt $half) - want) lt 0.5) and (abs((qend gt $half) - want) lt 0.5)
        let offset = (tclk - tdata)*1e12
        if ok
          if $sweep = 2
            if offset gt setup_fail
              let setup_ps = min(setup_ps, offset)
            end
          end
        else
          let alive = 0
          let setup_fail = max(setup_fail, offset)
        end
      end
    end
  end
end

* HOLD PROBES
* Data changes before each ck_div4 rise and changes back at the stepped offset after it.
let hold_fail = -1000
foreach sweep 1 2
  if $sweep = 2
    let hold_ps = 1000
  end
  foreach p 0 1 2
    let alive = 1
    foreach m 1 2 3 4 5 6 7 8
      if alive
        let tguess = tdiv_first + 6.4e-9*$m - 0.3e-9
        meas tran tclk when v(div4_far)=$half rise=1 td=$&tguess
        let tfrom = tclk - 0.5e-9
        meas tran tdata when v(hold_d$p)=$half cross=1 td=$&tfrom
        let want = $m - 2*floor($m/2)
        let tref = tco_fall_a
        if want
          let tref = tco_rise_a
        end
        let tlimit = tclk + 1.1*tref
        let tend = tclk + 1.5e-9
        meas tran qlimit find v(hold_q$p) at=$&tlimit
        meas tran qend find v(hold_q$p) at=$&tend
        let ok = (abs((qlimit gt $half) - want) lt 0.5) and (abs((qend gt $half) - want) lt 0.5)
        let offset = (tdata - tclk)*1e12
        if ok
          if $sweep = 2
            if offset gt hold_fail
              let hold_ps = min(hold_ps, offset)
            end
          end
        else
          let alive = 0
          let hold_fail = max(hold_fail, offset)
        end
      end
    end
  end
end

* MARGINS
let t_div_ps = 1e12*(t_div_min + t_div_max)/2
let t_div_min_ps = 1e12*t_div_min
let t_div_max_ps = 1e12*t_div_max
let tcq_min_ps = 1e12*tcq_min
let tcq_max_ps = 1e12*tcq_max
let setup_margin_ps = 400 + t_div_min_ps - tcq_max_ps - setup_ps
let hold_margin_ps = 800 + tcq_min_ps - 400 - t_div_max_ps - hold_ps
let demux_tco_min_ps = 1e12*tco_min
let demux_tco_max_ps = 1e12*tco_max
let ck2_lag_ps = 1e12*(tck2 - tck0)
let ck4_lag_ps = 1e12*(tck4 - tck0)
let setup_probe_fail_ps = setup_fail
let hold_probe_fail_ps = hold_fail
echo "errors = $&errors"
echo "words = $&words"
echo "t_div_ps = $&t_div_ps"
echo "t_div_min_ps = $&t_div_min_ps"
echo "t_div_max_ps = $&t_div_max_ps"
echo "tcq_min_ps = $&tcq_min_ps"
echo "tcq_max_ps = $&tcq_max_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "setup_probe_fail_ps = $&setup_probe_fail_ps"
echo "hold_probe_fail_ps = $&hold_probe_fail_ps"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "demux_tco_min_ps = $&demux_tco_min_ps"
echo "demux_tco_max_ps = $&demux_tco_max_ps"
echo "ck2_lag_ps = $&ck2_lag_ps"
echo "ck4_lag_ps = $&ck4_lag_ps"
.endc
.end
