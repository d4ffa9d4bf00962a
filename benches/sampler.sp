* sampler resolve time, 20 mV decisions of alternating sign

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* 1.2 V common mode behind a poly resistor standing for the CTLE output, one decision a clock period
Vinp sp 0 pwl(0 1.19 1.4n 1.19 1.45n 1.21 3.0n 1.21 3.05n 1.19 4.6n 1.19 4.65n 1.21)
Vinn sn 0 pwl(0 1.21 1.4n 1.21 1.45n 1.19 3.0n 1.19 3.05n 1.21 4.6n 1.21 4.65n 1.19)
XRinp sp inp sky130_fd_pr__res_generic_po w=1 l=14.5
XRinn sn inn sky130_fd_pr__res_generic_po w=1 l=14.5
Cw_inp inp 0 40f $ CTLE output wire estimate
Cw_inn inn 0 40f $ CTLE output wire estimate

* CLOCK
* rising edges at the PWL near 0.4, 2.0, 3.6 and 5.2 ns, 625 MHz
Vck ck0 0 pwl(0 0 0.4n 0 0.45n {vdd} 1.2n {vdd} 1.25n 0 2.0n 0 2.05n {vdd} 2.8n {vdd} 2.85n 0 3.6n 0 3.65n {vdd} 4.4n {vdd} 4.45n 0 5.2n 0 5.25n {vdd} 6.0n {vdd} 6.05n 0)
Xck1 ck0 vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
Xck2 ckb vss vss vdd vdd clk sky130_fd_sc_hd__inv_8
Cw_clk clk 0 10f $ clock wire estimate

* DEVICE UNDER TEST
Xdut inp inn clk q qb vdd vss sampler

* DEMUX LOADS
Xloadq vss q vss vss vdd vdd nq sky130_fd_sc_hd__dfxtp_1
Xloadqb vss qb vss vss vdd vdd nqb sky130_fd_sc_hd__dfxtp_1
Cw_q q 0 10f $ wire estimate
Cw_qb qb 0 10f $ wire estimate

.control
tran 1p 6.4n
let half = v(vdd)[0]/2

* clock pin edges
meas tran rise20 when v(clk)='0.2*v(vdd)[0]' rise=2
meas tran rise80 when v(clk)='0.8*v(vdd)[0]' rise=2
let clk_edge_ps = (rise80 - rise20)*1e12
echo "clk_edge_ps = $&clk_edge_ps"

* resolve time as the time spent in the old state within one period
meas tran tplus when v(clk)=$&half rise=2
meas tran tminus when v(clk)=$&half rise=3
let window = 1.6e-9
let inplus = (time ge tplus) and (time lt tplus + window)
let inminus = (time ge tminus) and (time lt tminus + window)
let qlow = v(q) lt half
let qhigh = v(q) gt half
let qblow = v(qb) lt half
let qbhigh = v(qb) gt half
let q_plus = integ(qlow*inplus)
let qb_plus = integ(qbhigh*inplus)
let q_minus = integ(qhigh*inminus)
let qb_minus = integ(qblow*inminus)
let last = length(time) - 1
let plus_ps = max(q_plus[last], qb_plus[last])*1e12
let minus_ps = max(q_minus[last], qb_minus[last])*1e12
echo "resolve_plus_ps = $&plus_ps"
echo "resolve_minus_ps = $&minus_ps"
let resolve_ps = max(plus_ps, minus_ps)
echo "resolve_ps = $&resolve_ps"
.endc
.end
