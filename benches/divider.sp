divider: division, synchronous reset and clock-to-output at the demux pins

.param period=1.6n

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK
* The source is inverted by a kit clock inverter, so ck rises near 1.0 ns + k * period.
Vck_src ck_src 0 PULSE({vdd} 0 0.975n 50p 50p {period/2-50p} {period})
Xck_drive ck_src 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_8
Cw_ck ck 0 80f $ samplers, det_flop, phase_mux and wire estimate

* RESET
* rst_n rises at 3.6 ns, falls at 30.2 ns and rises again at 40.0 ns, always between ck edges
Vrst_src rst_src 0 PWL(0 {vdd} 3.575n {vdd} 3.625n 0 30.175n 0 30.225n {vdd} 39.975n {vdd} 40.025n 0)
Xrst_drive rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
Cw_rst_n rst_n 0 10f $ wire estimate

* DUT
Xdut ck rst_n ck_div4 ck_div8 vdd 0 divider

* CK_DIV4 LOAD
* logic clock pins at the divider end, then a met3 run to the nine demux pins, one of them drawn
Cl_div4_logic ck_div4 0 30f $ logic clock pins and wire estimate
Cw_div4_near ck_div4 0 50f $ wire estimate
Rw_div4 ck_div4 div4_far sky130_fd_pr__res_generic_m3 w=0.3 l=500
Cw_div4_far div4_far 0 50f $ wire estimate
Xload0 0 0 div4_far nc0 nc1 nc2 nc3 vdd 0 demux
Cl_div4_pins div4_far 0 118f $ other eight demux ck_div4 pins, 32 x 2.7 fF simulated flop clock load plus their 4 fF wire estimates

* CK_DIV8 LOAD
Cl_div8_logic ck_div8 0 30f $ logic clock pins
Cw_div8 ck_div8 0 50f $ wire estimate

.control
set num_threads=1
tran 10p 55n

meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran tck0 when v(ck)=$&half rise=1

* LEVEL CHECK
* After ck edge k the outputs are sampled 1.2 ns later and compared with the count
* since the last edge that sampled rst_n high (edges 2 and 25), or with zero under reset.
let k = 0
let bad4 = 0
let bad8 = 0
while k < 33
  let tsample = tck0 + k*1.6e-9 + 1.2e-9
  meas tran lvl4 find v(div4_far) at=$&tsample
  meas tran lvl8 find v(ck_div8) at=$&tsample
  let want4 = 0
  let want8 = 0
  let run = 0
  if k >= 2
    let run = 1
    let j = k - 2
  end
  if k >= 19
    let run = 0
  end
  if k >= 25
    let run = 1
    let j = k - 25
  end
  if run = 1
    if j - 4*floor(j/4) < 2
      let want4 = 1
    end
    if j - 8*floor(j/8) < 4
      let want8 = 1
    end
  end
  if want4 = 1
    if lvl4 < 0.9*supply
      let bad4 = bad4 + 1
    end
  else
    if lvl4 > 0.1*supply
      let bad4 = bad4 + 1
    end
  end
  if want8 = 1
    if lvl8 < 0.9*supply
      let bad8 = bad8 + 1
    end
  else
    if lvl8 > 0.1*supply
      let bad8 = bad8 + 1
    end
  end
  let k = k + 1
end

* HELD LOW UNDER RESET
let t_hold_start = tck0 + 19*1.6e-9 + 1.2e-9
let t_hold_end = tck0 + 25*1.6e-9
meas tran peak4 max v(div4_far) from=$&t_hold_start to=$&t_hold_end
meas tran peak8 max v(ck_div8) from=$&t_hold_start to=$&t_hold_end
if peak4 > 0.1*supply
  let bad4 = bad4 + 1
end
if peak8 > 0.1*supply
  let bad8 = bad8 + 1
end

* EDGE ALIGNMENT
meas tran r4a when v(div4_far)=$&half rise=1
meas tran r4b when v(div4_far)=$&half rise=3
meas tran r8a when v(ck_div8)=$&half rise=1
meas tran r8b when v(ck_div8)=$&half rise=2
let skew = max(abs(r8a - r4a), abs(r8b - r4b))
if skew > 150e-12
  let bad8 = bad8 + 1
end

* FIRST RISE AFTER RELEASE
* rst_n is first sampled high by ck edge 2, so ck_div4 must rise after edge 2 and before edge 3.
let t_edge2 = tck0 + 2*1.6e-9
if r4a < t_edge2
  let bad4 = bad4 + 1
end
if r4a > t_edge2 + 1.6e-9
  let bad4 = bad4 + 1
end

* DELAY AND DUTY
meas tran t_ck_r when v(ck)=$&half rise=7
meas tran t_div_r when v(div4_far)=$&half rise=2
meas tran t_div_f when v(div4_far)=$&half fall=1 td=$&t_div_r
meas tran t_div_r2 when v(div4_far)=$&half rise=3
meas tran t_div8_r when v(ck_div8)=$&half rise=2
meas tran t_div8_f when v(ck_div8)=$&half fall=1 td=$&t_div8_r
meas tran t_div8_r2 when v(ck_div8)=$&half rise=3

let div4_ok = bad4 = 0
let div8_ok = bad8 = 0
let t_div_ps = (t_div_r - t_ck_r)*1e12
let div8_skew_ps = skew*1e12
let div4_duty_pct = 100*(t_div_f - t_div_r)/(t_div_r2 - t_div_r)
let div8_duty_pct = 100*(t_div8_f - t_div8_r)/(t_div8_r2 - t_div8_r)
let div4_period_ns = (t_div_r2 - t_div_r)*1e9
let low = 0.2*supply
let high = 0.8*supply
meas tran div4_edge trig v(div4_far) val=$&low rise=2 targ v(div4_far) val=$&high rise=2
let div4_edge_ps = div4_edge*1e12
echo "div4_ok = $&div4_ok"
echo "div8_ok = $&div8_ok"
echo "t_div_ps = $&t_div_ps"
echo "div8_skew_ps = $&div8_skew_ps"
echo "div4_duty_pct = $&div4_duty_pct"
echo "div8_duty_pct = $&div8_duty_pct"
echo "div4_period_ns = $&div4_period_ns"
echo "div4_edge_ps = $&div4_edge_ps"
.endc
.end
