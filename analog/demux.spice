.subckt demux in ck_fast ck_div4 out0 out1 out2 out3 vdd vss

* Every bit is a true-single-phase-clock flop (x, precharged y, z) with an output inverter.
* z dips while ck rises and y is still falling, so y is pulled down hard and z weakly,
* which keeps the dip at the inverter outputs to a few tens of millivolts.

* SHIFT STAGE 0 (s0 holds the newest bit)
XMsh0_p1 sh0_p in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up of x has half a period
XMsh0_p2 sh0_x ck_fast sh0_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up of x has half a period
XMsh0_n1 sh0_x in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, x only has to fall
XMsh0_p3 sh0_y ck_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMsh0_n2 sh0_y sh0_x sh0_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y keeps the z glitch small
XMsh0_n3 sh0_e ck_fast vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y keeps the z glitch small
XMsh0_p4 sh0_z sh0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock-to-q
XMsh0_n4 sh0_z ck_fast sh0_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMsh0_n5 sh0_f sh0_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMsh0_p5 s0 sh0_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small on purpose, clock-to-q sets the output hold margin
XMsh0_n6 s0 sh0_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small on purpose, clock-to-q sets the output hold margin

* SHIFT STAGE 1
XMsh1_p1 sh1_p s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up of x has half a period
XMsh1_p2 sh1_x ck_fast sh1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up of x has half a period
XMsh1_n1 sh1_x s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, x only has to fall
XMsh1_p3 sh1_y ck_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMsh1_n2 sh1_y sh1_x sh1_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y keeps the z glitch small
XMsh1_n3 sh1_e ck_fast vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y keeps the z glitch small
XMsh1_p4 sh1_z sh1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock-to-q
XMsh1_n4 sh1_z ck_fast sh1_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMsh1_n5 sh1_f sh1_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMsh1_p5 s1 sh1_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small on purpose, clock-to-q sets the output hold margin
XMsh1_n6 s1 sh1_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small on purpose, clock-to-q sets the output hold margin

* SHIFT STAGE 2
XMsh2_p1 sh2_p s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up of x has half a period
XMsh2_p2 sh2_x ck_fast sh2_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up of x has half a period
XMsh2_n1 sh2_x s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, x only has to fall
XMsh2_p3 sh2_y ck_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMsh2_n2 sh2_y sh2_x sh2_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y keeps the z glitch small
XMsh2_n3 sh2_e ck_fast vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y keeps the z glitch small
XMsh2_p4 sh2_z sh2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock-to-q
XMsh2_n4 sh2_z ck_fast sh2_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMsh2_n5 sh2_f sh2_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMsh2_p5 s2 sh2_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small on purpose, clock-to-q sets the output hold margin
XMsh2_n6 s2 sh2_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small on purpose, clock-to-q sets the output hold margin

* SHIFT STAGE 3
XMsh3_p1 sh3_p s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up of x has half a period
XMsh3_p2 sh3_x ck_fast sh3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up of x has half a period
XMsh3_n1 sh3_x s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, x only has to fall
XMsh3_p3 sh3_y ck_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMsh3_n2 sh3_y sh3_x sh3_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y keeps the z glitch small
XMsh3_n3 sh3_e ck_fast vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y keeps the z glitch small
XMsh3_p4 sh3_z sh3_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock-to-q
XMsh3_n4 sh3_z ck_fast sh3_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMsh3_n5 sh3_f sh3_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMsh3_p5 s3 sh3_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small on purpose, clock-to-q sets the output hold margin
XMsh3_n6 s3 sh3_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small on purpose, clock-to-q sets the output hold margin

* OUTPUT BIT 0
XMld0_p1 ld0_p s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, x has most of a ck_fast period
XMld0_p2 ld0_x ck_div4 ld0_p vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small to keep the ck_div4 pin load low
XMld0_n1 ld0_x s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel lowers the hold time
XMld0_p3 ld0_y ck_div4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMld0_n2 ld0_y ld0_x ld0_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y lowers the hold time
XMld0_n3 ld0_e ck_div4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y lowers the hold time
XMld0_p4 ld0_z ld0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 10 fF output load
XMld0_n4 ld0_z ck_div4 ld0_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMld0_n5 ld0_f ld0_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMld0_p5 out0 ld0_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input and wire, about 10 fF
XMld0_n6 out0 ld0_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input and wire, about 10 fF

* OUTPUT BIT 1
XMld1_p1 ld1_p s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, x has most of a ck_fast period
XMld1_p2 ld1_x ck_div4 ld1_p vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small to keep the ck_div4 pin load low
XMld1_n1 ld1_x s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel lowers the hold time
XMld1_p3 ld1_y ck_div4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMld1_n2 ld1_y ld1_x ld1_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y lowers the hold time
XMld1_n3 ld1_e ck_div4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y lowers the hold time
XMld1_p4 ld1_z ld1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 10 fF output load
XMld1_n4 ld1_z ck_div4 ld1_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMld1_n5 ld1_f ld1_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMld1_p5 out1 ld1_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input and wire, about 10 fF
XMld1_n6 out1 ld1_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input and wire, about 10 fF

* OUTPUT BIT 2
XMld2_p1 ld2_p s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, x has most of a ck_fast period
XMld2_p2 ld2_x ck_div4 ld2_p vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small to keep the ck_div4 pin load low
XMld2_n1 ld2_x s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel lowers the hold time
XMld2_p3 ld2_y ck_div4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMld2_n2 ld2_y ld2_x ld2_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y lowers the hold time
XMld2_n3 ld2_e ck_div4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y lowers the hold time
XMld2_p4 ld2_z ld2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 10 fF output load
XMld2_n4 ld2_z ck_div4 ld2_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMld2_n5 ld2_f ld2_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMld2_p5 out2 ld2_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input and wire, about 10 fF
XMld2_n6 out2 ld2_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input and wire, about 10 fF

* OUTPUT BIT 3
XMld3_p1 ld3_p s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, x has most of a ck_fast period
XMld3_p2 ld3_x ck_div4 ld3_p vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small to keep the ck_div4 pin load low
XMld3_n1 ld3_x s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel lowers the hold time
XMld3_p3 ld3_y ck_div4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMld3_n2 ld3_y ld3_x ld3_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y lowers the hold time
XMld3_n3 ld3_e ck_div4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y lowers the hold time
XMld3_p4 ld3_z ld3_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 10 fF output load
XMld3_n4 ld3_z ck_div4 ld3_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMld3_n5 ld3_f ld3_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the z glitch small
XMld3_p5 out3 ld3_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input and wire, about 10 fF
XMld3_n6 out3 ld3_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input and wire, about 10 fF

* WIRES
Cw_in in vss 2f $ wire estimate
Cw_ck_fast ck_fast vss 4f $ wire estimate
Cw_ck_div4 ck_div4 vss 4f $ wire estimate
Cw_s0 s0 vss 1.5f $ wire estimate
Cw_s1 s1 vss 1.5f $ wire estimate
Cw_s2 s2 vss 1.5f $ wire estimate
Cw_s3 s3 vss 1f $ wire estimate
.ends
