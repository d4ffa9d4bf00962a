ctle gain, peaking over the peak codes and tail headroom

Vsup vdd 0 {vdd}
Vss vss 0 0

* BIAS
Xbias ibn ibn_la ibn_x1 ibn_scan vdd vss bias
Vx1 vdd ibn_x1 0

* DRIVER, 50 OHM A SIDE, 100 PS EDGES, AC-COUPLED INTO THE TERMINATION AT CODE 3
Vdp sp 0 dc 0 ac 0.5 pulse(0 0.1 1n 100p 100p 4n 10n)
Vdn sn 0 dc 0 ac -0.5 pulse(0 -0.1 1n 100p 100p 4n 10n)
Rsp sp cp 50
Rsn sn cn 50
XCbp cp pp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8
XCbn cn pn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8
Cpad_p pp 0 200f
Cpad_n pn 0 200f
Vip pp inp 0
Vin pn inn 0
Vtr0 tr0 0 {vdd}
Vtr1 tr1 0 {vdd}
Vtr2 tr2 0 0
Rtr0 tr0 trim0 1k
Rtr1 tr1 trim1 1k
Rtr2 tr2 trim2 1k
Xterm inp inn vcm trim0 trim1 trim2 vdd vss termination

* PEAK CODE
Vpk0 pk0 0 0
Vpk1 pk1 0 0
Vpk2 pk2 0 0
Rpk0 pk0 peak0 1k
Rpk1 pk1 peak1 1k
Rpk2 pk2 peak2 1k

Vctle vdd vdd_ctle 0
Xctle inp inn outp outn peak0 peak1 peak2 ibn vdd_ctle vss ctle

* LANE LOAD: FOUR SAMPLERS, THE SCAN SAMPLER, THE LIMITING AMPLIFIER, WIRE
Vck ck_src 0 0
Rck ck_src ck 100
Xs_d0 outp outn ck d0 d0b vdd vss sampler
Xs_e90 outp outn ck e90 e90b vdd vss sampler
Xs_d180 outp outn ck d180 d180b vdd vss sampler
Xs_e270 outp outn ck e270 e270b vdd vss sampler
Xs_scan outp outn ck vss vss vss vss vss vss vss scan scanb ibn_scan vdd vss scan_sampler
Cwire_p outp 0 40f
Cwire_n outn 0 40f
Xla outp outn la_out ibn_la vdd vss limiting_amp
Cla_out la_out 0 40f

.control
op
let vlevel = v(vdd)
set vlev = $&vlevel
let code = 0
while code < 8
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4)
  let v0 = b0 * $vlev
  let v1 = b1 * $vlev
  let v2 = b2 * $vlev
  set codev = $&code
  alter Vpk0 dc = $&v0
  alter Vpk1 dc = $&v1
  alter Vpk2 dc = $&v2
  op
  let vcm = (v(outp) + v(outn)) / 2
  let pwr = i(Vctle) * v(vdd) * 1e3
  let tail = (@m.xctle.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xctle.xmt1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let pair = (@m.xctle.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xctle.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  set vcmv = $&vcm
  set pwrv = $&pwr
  set tailv = $&tail
  set pairv = $&pair
  ac lin 1 1e6 1e6
  let gdc = vdb(outp, outn) - vdb(inp, inn)
  set gdcv = $&gdc
  ac lin 1 625e6 625e6
  let ghf = vdb(outp, outn) - vdb(inp, inn)
  let pk = ghf - $gdcv
  set pkv = $&pk
  echo "peaking_db_code$codev = $pkv"
  if $codev = 0
    echo "dc_gain_db = $gdcv"
    echo "gain_625_db = $&ghf"
    echo "vcm_out_v = $vcmv"
    echo "power_mw = $pwrv"
    echo "tail_vds_margin_mv = $tailv"
    echo "pair_vds_margin_mv = $pairv"
    echo "peaking_low_db = $pkv"
  end
  if $codev = 7
    echo "peaking_high_db = $pkv"
  end
  let code = $codev + 1
end

* STEP THROUGH THE DRIVER AT CODE 0
alter Vpk0 dc = 0
alter Vpk1 dc = 0
alter Vpk2 dc = 0
tran 5p 3n
let vdiff = v(outp) - v(outn)
meas tran step_peak max vdiff from=1n to=3n
let half = step_peak / 2
meas tran step_half when vdiff=half rise=1
let step_mv = step_peak * 1e3
let delay_ps = (step_half - 1.05e-9) * 1e12
echo "step_out_mv = $&step_mv"
echo "step_delay_ps = $&delay_ps"
.endc
.end
