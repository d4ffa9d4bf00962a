.subckt termination inp inn vcm vdd vss

* 50 OHM LEGS
Rhead1 inp ap mrcp1 m=88  $ 88 licons across the 30 um head
XRleg1 ap bp sky130_fd_pr__res_generic_po w=30 l=29  $ body of the leg
Rhead2 bp vcm mrcp1 m=88  $ far head
Rhead3 inn an mrcp1 m=88  $ 88 licons across the 30 um head
XRleg2 an bn sky130_fd_pr__res_generic_po w=30 l=29  $ body of the leg
Rhead4 bn vcm mrcp1 m=88  $ far head

* CENTRE TAP BIAS
XRtop vdd vcm vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=18.35  $ 21 kohm with its head
XRbot vcm vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=34.54  $ 39 kohm, 0.65 vdd at vcm
XCdec vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=4  $ about 7 pF holds vcm against common-mode steps

Cw_inp inp vss 20f  $ wire estimate
Cw_inn inn vss 20f  $ wire estimate
Cw_vcm vcm vss 10f  $ wire estimate
.ends
