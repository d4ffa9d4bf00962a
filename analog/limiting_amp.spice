.subckt limiting_amp inp inn out ibn vdd vss

* BIAS CHAIN
XMB1 ibn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ takes the 50 uA from bias
XMB2 nbias ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 100 uA into the tail diode
XMB3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ tail reference, 100 uA

* FIRST CML STAGE
XMT1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74  $ 500 uA, five reference fingers
XM11 o1n inp t1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ wide for gm at low current density
XM12 o1p inn t1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ wide for gm at low current density
XRL11 vdd o1n vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=7.6  $ 2 kohm, keeps stage two in saturation at slow
XRL12 vdd o1p vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=7.6  $ 2 kohm, keeps stage two in saturation at slow

* SECOND CML STAGE
XMT2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16  $ 300 uA
XM21 o2n o1p t2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74  $ smaller, it loads stage one
XM22 o2p o1n t2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74  $ smaller, it loads stage one
XRL21 vdd o2n vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=15  $ 3.7 kohm, light load
XRL22 vdd o2p vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=15  $ 3.7 kohm, light load

* CML TO CMOS
XMT3 t3 nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16  $ 200 uA sets the slew of cm
XM31 ma o2p t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switches fully on the stage two swing
XM32 mb o2n t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switches fully on the stage two swing
XMP1 ma ma vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal mirrors match rise and fall
XMP2 mb mb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal mirrors match rise and fall
XMP3 mc ma vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal mirrors match rise and fall
XMP4 cm mb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal mirrors match rise and fall
XMN3 mc mc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ return mirror
XMN4 cm mc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ return mirror

* OUTPUT INVERTERS
XMI1N x1 cm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ P to N ratio trims the duty cycle
XMI1P x1 cm vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ P to N ratio trims the duty cycle
XMI2N x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ taper
XMI2P x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ taper
XMI3N out x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives four flop clocks
XMI3P out x2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives four flop clocks

Cw_o1p o1p vss 5f  $ wire estimate
Cw_o1n o1n vss 5f  $ wire estimate
Cw_o2p o2p vss 5f  $ wire estimate
Cw_o2n o2n vss 5f  $ wire estimate
Cw_cm cm vss 3f  $ wire estimate
.ends
