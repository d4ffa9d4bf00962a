.subckt termination inp inn vcm trim0 trim1 trim2 vdd vss

* BASE LEGS
Rhead1 inp ap mrcp1 m=88  $ 88 licons across the 30 um head
XRleg1 ap bp sky130_fd_pr__res_generic_po w=30 l=38  $ 65 ohm with heads, so code 0 stays above 100 ohm at every corner
Rhead2 bp vcm mrcp1 m=88  $ far head
Rhead3 inn an mrcp1 m=88  $ 88 licons across the 30 um head
XRleg2 an bn sky130_fd_pr__res_generic_po w=30 l=38  $ 65 ohm with heads
Rhead4 bn vcm mrcp1 m=88  $ far head

* TRIM LEGS
* Each leg runs from inp to inn with its switch in the middle, where the differential signal has
* its null, so the switch capacitance loads only the common mode. Legs of weight 2 and 4 are
* copies of weight 1 in width, switch included, so the code steps stay even as the parts spread.
Rh0a inp t0a mrcp1 m=5  $ five licons across the 2 um head
XR0a t0a t0b sky130_fd_pr__res_generic_po w=2 l=17  $ weight 1, about 1.35 kohm across the leg with its switch
Rh0b t0b s0p mrcp1 m=5
XMS0 s0p g0 s0n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ lvt, the drains sit near 0.65 vdd
Rh0c s0n t0c mrcp1 m=5
XR0c t0c t0d sky130_fd_pr__res_generic_po w=2 l=17
Rh0d t0d inn mrcp1 m=5

Rh1a inp t1a mrcp1 m=10  $ weight 2
XR1a t1a t1b sky130_fd_pr__res_generic_po w=4 l=17
Rh1b t1b s1p mrcp1 m=10
XMS1 s1p g1 s1n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ twice weight 1
Rh1c s1n t1c mrcp1 m=10
XR1c t1c t1d sky130_fd_pr__res_generic_po w=4 l=17
Rh1d t1d inn mrcp1 m=10

Rh2a inp t2a mrcp1 m=20  $ weight 4
XR2a t2a t2b sky130_fd_pr__res_generic_po w=8 l=17
Rh2b t2b s2p mrcp1 m=20
XMS2 s2p g2 s2n vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ four times weight 1
Rh2c s2n t2c mrcp1 m=20
XR2c t2c t2d sky130_fd_pr__res_generic_po w=8 l=17
Rh2d t2d inn mrcp1 m=20

* TRIM DECODE
XINV0 trim0 vss vss vdd vdd g0 sky130_fd_sc_hd__inv_1  $ a set bit closes its leg
XINV1 trim1 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_1
XINV2 trim2 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_1

* CENTRE TAP BIAS
XRtop vdd vcm vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=18.35  $ 21 kohm with its head
XRbot vcm vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=34.54  $ 39 kohm, 0.65 vdd at vcm
XCdec vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=4  $ about 7 pF holds vcm against common-mode steps

Cw_inp inp vss 30f  $ wire estimate, pad to legs
Cw_inn inn vss 30f  $ wire estimate
Cw_vcm vcm vss 10f  $ wire estimate
Cw_s0p s0p vss 3f  $ wire estimate, leg middles
Cw_s0n s0n vss 3f
Cw_s1p s1p vss 3f
Cw_s1n s1n vss 3f
Cw_s2p s2p vss 3f
Cw_s2n s2n vss 3f
.ends
