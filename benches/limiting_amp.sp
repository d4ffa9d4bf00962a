limiting amplifier gain, bandwidth and duty-cycle error

.param cm_in = {0.72 * vdd}
Vsup vdd 0 {vdd}
Vss vss 0 0

* BIAS
Xbias ibn ibn_x1 ibn_x2 ibn_x3 vdd vss bias
Vx1 vdd ibn_x1 0
Vx2 vdd ibn_x2 0
Vx3 vdd ibn_x3 0

* SOURCE AT THE CTLE OUTPUT IMPEDANCE
Vinp sp 0 dc {cm_in} ac 0.5 pulse({cm_in - 0.0125} {cm_in + 0.0125} 0.2n 100p 100p 0.7n 1.6n)
Vinn sn 0 dc {cm_in} ac -0.5 pulse({cm_in + 0.0125} {cm_in - 0.0125} 0.2n 100p 100p 0.7n 1.6n)
Rsp sp inp 550
Rsn sn inn 550
Cin_p inp 0 100f
Cin_n inn 0 100f

Vla vdd vdd_la 0
Xla inp inn out ibn vdd_la vss limiting_amp

* FOUR FLOP CLOCK PINS AND WIRE
Cload out 0 40f

.control
op
let pwr = i(Vla) * v(vdd) * 1e3
echo "power_mw = $&pwr"
ac dec 40 1e6 20e9
let gd = vdb(xla.o2p, xla.o2n) - vdb(inp, inn)
meas ac gain_lf find gd at=1e6
let gref = gd - gain_lf + 3
meas ac f3db when gref=0 fall=1
let gain_db = gain_lf
let bw_mhz = f3db / 1e6
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
tran 2p 20n
let half = v(vdd)[0] / 2
meas tran trise1 when v(out)=$&half rise=6
meas tran tfall1 when v(out)=$&half fall=6
meas tran trise2 when v(out)=$&half rise=10
let thigh = tfall1 - trise1
let period = (trise2 - trise1) / 4
let skew = (thigh - period / 2) * 1e12
let dcd = abs(skew)
echo "dcd_ps = $&dcd"
echo "high_skew_ps = $&skew"
.endc
.end
