.subckt clock_buffer in out vdd vss

* INPUT STAGE
XMp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2 fF on the ring node
XMn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 fF on the ring node

* TAPER
XMp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ fanout about 3
XMn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout about 3
XMp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fanout about 3
XMn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fanout about 3

* OUTPUT STAGE
XMp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 100 fF with edges under 60 ps
XMn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 100 fF with edges under 60 ps

Cw_n3 n3 vss 2f $ wire estimate
Cw_out out vss 2f $ wire estimate
.ends clock_buffer
