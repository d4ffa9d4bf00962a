limiting amplifier gain, bandwidth, duty-cycle error and tail headroom

Vsup vdd 0 {vdd}
Vss vss 0 0

* BIAS
Xbias ibn_ctle ibn_la ibn_x1 ibn_scan vdd vss bias
Vx1 vdd ibn_x1 0

* DRIVER, 50 OHM A SIDE, 100 PS EDGES, A 625 MHZ CLOCK PATTERN INTO THE FRONT END
Vdp sp 0 dc 0 ac 0.5 pulse(-0.01 0.01 0.2n 100p 100p 0.7n 1.6n)
Vdn sn 0 dc 0 ac -0.5 pulse(0.01 -0.01 0.2n 100p 100p 0.7n 1.6n)
Rsp sp cp 50
Rsn sn cn 50
XCbp cp pp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8
XCbn cn pn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8
Cpad_p pp 0 200f
Cpad_n pn 0 200f
Vtr0 tr0 0 {vdd}
Vtr1 tr1 0 {vdd}
Vtr2 tr2 0 0
Rtr0 tr0 trim0 1k
Rtr1 tr1 trim1 1k
Rtr2 tr2 trim2 1k
Xterm pp pn vcm trim0 trim1 trim2 vdd vss termination

* CTLE AT CODE 0 WITH THE SAMPLERS, AS THE SOURCE
Rpk0 vss peak0 1k
Rpk1 vss peak1 1k
Rpk2 vss peak2 1k
Xctle pp pn inp inn peak0 peak1 peak2 ibn_ctle vdd vss ctle
Vck ck_src 0 0
Rck ck_src ck 100
Xs_d0 inp inn ck d0 d0b vdd vss sampler
Xs_e90 inp inn ck e90 e90b vdd vss sampler
Xs_d180 inp inn ck d180 d180b vdd vss sampler
Xs_e270 inp inn ck e270 e270b vdd vss sampler
Xs_scan inp inn ck vss vss vss vss vss vss vss scan scanb ibn_scan vdd vss scan_sampler
Cwire_p inp 0 40f
Cwire_n inn 0 40f

Vla vdd vdd_la 0
Xla inp inn out ibn_la vdd_la vss limiting_amp

* FOUR DET FLOP CLOCK PINS AND WIRE
Vtap tap_src 0 0
Rtap tap_src tap 1k
Xdet0 tap out q0 vdd vss det_flop
Xdet45 tap out q45 vdd vss det_flop
Xdet90 tap out q90 vdd vss det_flop
Xdet135 tap out q135 vdd vss det_flop
Cwire_out out 0 20f

.control
op
let pwr = i(Vla) * v(vdd) * 1e3
let m1 = (@m.xla.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xla.xmt1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let m2 = (@m.xla.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xla.xmt2.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let m3 = (@m.xla.xmt3.msky130_fd_pr__nfet_01v8[vds] - @m.xla.xmt3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let cm_in = (v(inp) + v(inn)) / 2
echo "power_mw = $&pwr"
echo "tail1_vds_margin_mv = $&m1"
echo "tail2_vds_margin_mv = $&m2"
echo "tail3_vds_margin_mv = $&m3"
echo "cm_in_v = $&cm_in"

ac dec 40 1e6 20e9
let gd = vdb(xla.o2p, xla.o2n) - vdb(inp, inn)
meas ac gain_lf find gd at=1e6
let gref = gd - gain_lf + 3
meas ac f3db when gref=0 fall=1
let gain_db = gain_lf
let bw_mhz = f3db / 1e6
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"

tran 5p 12n
let half = v(vdd)[0] / 2
meas tran trise1 when v(out)=$&half rise=1 td=5n
meas tran tfall1 when v(out)=$&half fall=1 td=$&trise1
meas tran trise2 when v(out)=$&half rise=4 td=5n
let thigh = tfall1 - trise1
let period = (trise2 - trise1) / 3
let skew = (thigh - period / 2) * 1e12
let dcd = abs(skew)
echo "dcd_ps = $&dcd"
echo "high_skew_ps = $&skew"
.endc
.end
