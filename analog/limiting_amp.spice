.subckt limiting_amp inp inn out ibn vdd vss

* BIAS CHAIN
XMB1 ibn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ takes the 50 uA from bias
XMB2 nbias ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 100 uA into the tail diode
XMB3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.3 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16  $ tail reference at 2.2 uA/um and l = 0.3, so every tail keeps 100 mV above Vdsat

* FIRST CML STAGE
XMT1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=315 l=0.3 nf=21 ad=47.85 as=47.85 pd=336.38 ps=336.38  $ 700 uA, seven reference widths
XM11 o1n inp t1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ wide for gm, l = 0.25 so ro does not halve the gain at fast
XM12 o1p inn t1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ wide for gm, l = 0.25 so ro does not halve the gain at fast
XRL11 vdd o1n vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=5.9  $ 1.55 kohm at 700 uA, stage two is lvt so its tail keeps headroom
XRL12 vdd o1p vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=5.9  $ 1.55 kohm at 700 uA, stage two is lvt so its tail keeps headroom

* SECOND CML STAGE
XMT2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.3 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06  $ 400 uA, four reference widths
XM21 o2n o1p t2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.2 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74  $ small, it loads stage one, lvt for tail headroom
XM22 o2p o1n t2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.2 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74  $ small, it loads stage one, lvt for tail headroom
XRL21 vdd o2n vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=11.8  $ 2.9 kohm at 400 uA
XRL22 vdd o2p vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=11.8  $ 2.9 kohm at 400 uA

* CML TO CMOS
XMT3 t3 nbias vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.3 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32  $ 200 uA sets the slew of cm and cmb
XM31 ma o2p t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ lvt, switches fully on the stage two swing
XM32 mb o2n t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ lvt, switches fully on the stage two swing
XMP1 ma ma vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal mirrors match rise and fall
XMP2 mb mb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal mirrors match rise and fall

* Two converters of opposite sense give cm and cmb, and a weak cross-coupled pair ties x1 to the
* crossing of the two. The duty cycle then does not rest on matching one node's rise and fall,
* which drift apart with the bias current over temperature.
XMP3 mc ma vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 cm mb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 mc mc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ return mirror
XMN4 cm mc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ return mirror
XMP5 md mb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XMP3 on the other branch
XMP6 cmb ma vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 md md vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 cmb md vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT INVERTERS
XMI1N x1 cm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1P x1 cm vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMB1N x1b cmb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ mirror image of XMI1N
XMB1P x1b cmb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMX1N x1 x1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so it aligns and does not latch
XMX1P x1 x1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMX2N x1b x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2P x1b x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMI2N x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ taper
XMI2P x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ P three times N, equal edges at ss and -40 C
XMD2N x2b x1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ dummy, equal load on x1b
XMD2P x2b x1b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ dummy, equal load on x1b
XMI3N out x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ drives four flop clocks
XMI3P out x2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74  $ four flop clocks, P three times N

Cw_o1p o1p vss 5f  $ wire estimate
Cw_o1n o1n vss 5f  $ wire estimate
Cw_o2p o2p vss 5f  $ wire estimate
Cw_o2n o2n vss 5f  $ wire estimate
Cw_cm cm vss 3f  $ wire estimate
Cw_cmb cmb vss 3f  $ wire estimate
Cw_x1 x1 vss 2f  $ wire estimate
Cw_x1b x1b vss 2f  $ wire estimate
.ends
