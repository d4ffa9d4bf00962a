.subckt ctle inp inn outp outn peak0 peak1 peak2 ibn vdd vss

* BIAS CHAIN
XMB1 ibn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ takes the 50 uA from bias
XMB2 nbias ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 100 uA into the tail diode
XMB3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ tail reference, 100 uA at 6.7 uA/um
XMT1 sp nbias vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.5 nf=9 ad=21.75 as=21.75 pd=152.9 ps=152.9  $ 900 uA, wide for low Vdsat
XMT2 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=135 l=0.5 nf=9 ad=21.75 as=21.75 pd=152.9 ps=152.9  $ 900 uA, wide for low Vdsat

* INPUT PAIR AND LOADS
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ lvt lifts the tail above Vdsat at slow
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ lvt lifts the tail above Vdsat at slow
XRL1 vdd outn vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=7.3  $ 480 ohm holds the output above 1.1 V at slow
XRL2 vdd outp vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=7.3  $ 480 ohm holds the output above 1.1 V at slow

* DEGENERATION
XRS sp sn vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=6.3  $ about 1.65 kohm, most peaking with every branch off
XCS sp sn sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ 1.5 pF, zero near 65 MHz at the top code
XRA0 sp ra0 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=52  $ branch of weight 1
XMS0 ra0 en0 rb0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small against its branch
XRB0 rb0 sn vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=52  $ branch of weight 1
XRA1 sp ra1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=25.5  $ branch of weight 2
XMS1 ra1 en1 rb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small against its branch
XRB1 rb1 sn vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=25.5  $ branch of weight 2
XRA2 sp ra2 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=11  $ branch of weight 4
XMS2 ra2 en2 rb2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ small against its branch
XRB2 rb2 sn vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=11  $ branch of weight 4

* CODE INVERTERS
XINV0 peak0 vss vss vdd vdd en0 sky130_fd_sc_hd__inv_1  $ a set bit opens its branch
XINV1 peak1 vss vss vdd vdd en1 sky130_fd_sc_hd__inv_1  $ a set bit opens its branch
XINV2 peak2 vss vss vdd vdd en2 sky130_fd_sc_hd__inv_1  $ a set bit opens its branch

Cw_outp outp vss 10f  $ wire estimate
Cw_outn outn vss 10f  $ wire estimate
Cw_sp sp vss 5f  $ wire estimate
Cw_sn sn vss 5f  $ wire estimate
.ends
