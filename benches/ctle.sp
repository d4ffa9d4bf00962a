ctle gain and peaking over the peak codes

.param code = 4
Vsup vdd 0 {vdd}
Vss vss 0 0

* BIAS
Xbias ibn ibn_la ibn_x1 ibn_x2 vdd vss bias
Vx1 vdd ibn_x1 0
Vx2 vdd ibn_x2 0

* DRIVER, 50 OHM A SIDE, AC-COUPLED, INTO THE TERMINATION
Vdp sp 0 dc 0 ac 0.5
Vdn sn 0 dc 0 ac -0.5
Rsp sp cp 50
Rsn sn cn 50
XCbp cp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8
XCbn cn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8
Cpad_p inp 0 200f
Cpad_n inn 0 200f
Xterm inp inn vcm vdd vss termination

* PEAK CODE
Vpk0 pk0 0 0
Vpk1 pk1 0 0
Vpk2 pk2 0 0
Rpk0 pk0 peak0 1k
Rpk1 pk1 peak1 1k
Rpk2 pk2 peak2 1k

Vctle vdd vdd_ctle 0
Xctle inp inn outp outn peak0 peak1 peak2 ibn vdd_ctle vss ctle

* LANE LOAD: FIVE SAMPLERS, THE LIMITING AMPLIFIER, WIRE
Csamp_p outp 0 75f
Csamp_n outn 0 75f
Cwire_p outp 0 40f
Cwire_n outn 0 40f
Xla outp outn la_out ibn_la vdd vss limiting_amp
Cla_out la_out 0 40f

.control
let code = 0
let default = 0
while code < 8
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4)
  let v0 = b0 * 1.8
  let v1 = b1 * 1.8
  let v2 = b2 * 1.8
  alter Vpk0 dc = $&v0
  alter Vpk1 dc = $&v1
  alter Vpk2 dc = $&v2
  set codev = $&code
  set defv = $&default
  op
  let vcm = (v(outp) + v(outn)) / 2
  let pwr = i(Vctle) * v(vdd) * 1e3
  set vcmv = $&vcm
  set pwrv = $&pwr
  ac lin 1 1e6 1e6
  let gdc = vdb(outp, outn) - vdb(inp, inn)
  set gdcv = $&gdc
  ac lin 1 625e6 625e6
  let ghf = vdb(outp, outn) - vdb(inp, inn)
  let pk = ghf - $gdcv
  echo "peaking_db_code$codev = $&pk"
  if $codev = $defv
    echo "dc_gain_db = $gdcv"
    echo "gain_625_db = $&ghf"
    echo "peaking_db = $&pk"
    echo "vcm_out_v = $vcmv"
    echo "power_mw = $pwrv"
  end
  let code = $codev + 1
  let default = $defv
end
.endc
.end
