bias reference, output currents, mirror headroom and start-up

Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd} 1 {vdd})
Rsup vsup vdd 0.5
Vss vss 0 0
Xbias ibn_ctle ibn_la ibn_dco ibn_scan vdd vss bias

* CONSUMER DIODES
Vm1 vdd m1 0
Vm2 vdd m2 0
Vm3 vdd m3 0
Vm4 vdd m4 0
XP1 ibn_ctle ibn_ctle m1 m1 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XP2 ibn_la ibn_la m2 m2 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XP3 ibn_dco ibn_dco m3 m3 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XP4 ibn_scan ibn_scan m4 m4 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Cw1 ibn_ctle 0 100f
Cw2 ibn_la 0 100f
Cw3 ibn_dco 0 100f
Cw4 ibn_scan 0 100f

.control
tran 2n 4u
meas tran i1 find i(Vm1) at=4u
meas tran i2 find i(Vm2) at=4u
meas tran i3 find i(Vm3) at=4u
meas tran i4 find i(Vm4) at=4u
meas tran isup find i(Vsup) at=4u
meas tran vsupply find v(vdd) at=4u
meas tran vout find v(ibn_ctle) at=4u
let settled = 0.9 * i1
meas tran tsettle when i(Vm1)=$&settled rise=1
let settled_dco = 0.9 * i3
meas tran tsettle_dco when i(Vm3)=$&settled_dco rise=1
let ictle = i1 * 1e6
let ila = i2 * 1e6
let idco = i3 * 1e6
let iscan = i4 * 1e6
let core = (-isup - i1 - i2 - i3 - i4) * vsupply * 1e3
let total = -isup * vsupply * 1e3
let ts = tsettle * 1e9
let ts_dco = tsettle_dco * 1e9
echo "ibn_ctle_ua = $&ictle"
echo "ibn_la_ua = $&ila"
echo "ibn_dco_ua = $&idco"
echo "ibn_scan_ua = $&iscan"
echo "power_mw = $&core"
echo "power_with_loads_mw = $&total"
echo "startup_ns = $&ts"
echo "startup_dco_ns = $&ts_dco"
echo "ibn_ctle_v = $&vout"

* MIRROR HEADROOM AT THE OPERATING POINT
* The kit reports a PMOS vds and vdsat as positive magnitudes, so both margins are vds - vdsat.
op
let mo1 = @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
let mo2 = @m.xbias.xmo2.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmo2.msky130_fd_pr__nfet_01v8[vdsat]
let mo3 = @m.xbias.xmo3.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmo3.msky130_fd_pr__nfet_01v8[vdsat]
let mo4 = @m.xbias.xmo4.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmo4.msky130_fd_pr__nfet_01v8[vdsat]
let core2 = @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let core1 = @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
compose mirrors values $&mo1 $&mo2 $&mo3 $&mo4
let mirror = vecmin(mirrors) * 1e3
let core_n = core2 * 1e3
let core_p = core1 * 1e3
let dco4 = @m.xbias.xmd4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmd4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let dco1 = @m.xbias.xmd1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmd1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let dco_n = dco4 * 1e3
let dco_p = dco1 * 1e3
let c1 = i(Vm1)
let c2 = i(Vm2)
let c3 = i(Vm3)
let c4 = i(Vm4)
compose currents values $&c1 $&c2 $&c3 $&c4
let imin = vecmin(currents) * 1e6
let imax = vecmax(currents) * 1e6
echo "mirror_vds_margin_mv = $&mirror"
echo "core_n_vds_margin_mv = $&core_n"
echo "core_p_vds_margin_mv = $&core_p"
echo "dco_core_n_vds_margin_mv = $&dco_n"
echo "dco_core_p_vds_margin_mv = $&dco_p"
echo "ibn_min_ua = $&imin"
echo "ibn_max_ua = $&imax"
.endc
.end
