termination differential resistance and centre tap

Vsup vdd 0 {vdd}
Vss vss 0 0

* DRIVER, 50 OHM A SIDE, AC-COUPLED
Vdp sp 0 dc 0 ac 0.5
Vdn sn 0 dc 0 ac -0.5
Rsp sp cp 50
Rsn sn cn 50
XCbp cp pp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8
XCbn cn pn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8

* PADS, SENSE AND THE CTLE AS LOAD
Cpad_p pp 0 200f
Cpad_n pn 0 200f
Vip pp inp 0
Vin pn inn 0
Xterm inp inn vcm vdd vss termination
Xbias ibn ibn_x1 ibn_x2 ibn_x3 vdd vss bias
Vx1 vdd ibn_x1 0
Vx2 vdd ibn_x2 0
Vx3 vdd ibn_x3 0
Xctle pp pn outp outn vss vss vss ibn vdd vss ctle
Cout_p outp 0 150f
Cout_n outn 0 150f

.control
op
let vcm_v = v(vcm)
let ratio = v(vcm) / v(vdd)
echo "vcm_v = $&vcm_v"
echo "vcm_ratio = $&ratio"
ac lin 1 1e3 1e3
let zd = (v(inp) - v(inn)) / i(Vip)
let rdc = real(zd)
echo "rdiff_ohm = $&rdc"
ac lin 1 625e6 625e6
let zh = (v(inp) - v(inn)) / i(Vip)
let rhf = real(zh)
echo "rdiff_ohm = $&rhf"
.endc
.end
