.subckt divider ck rst_n ck_div4 ck_div8 vdd vss

* Every flop is a true-single-phase-clock stage whose dynamic node (a, b, c_n) takes the value of
* its input gate at the rising edge of ck. Inputs that glitch high right after the edge feed only
* gates that evaluate later than the glitch, so the glitch is never sampled.

* RESET
XMrst_p rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two gate loads
XMrst_n rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* FLOP A
* a takes nor(b, rst)
XMa_p1 a_p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up has half a period
XMa_p2 a_p2 rst a_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up has half a period
XMa_p3 a_x ck a_p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up has half a period
XMa_n1 a_x b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMa_n2 a_x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMa_p4 a_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMa_n3 a_y a_x a_e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall of a_y keeps the glitch on a small
XMa_n4 a_e ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall of a_y keeps the glitch on a small
XMa_p5 a a_y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the ck_div4 delay
XMa_n5 a ck a_f vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets the ck_div4 delay
XMa_n6 a_f a_y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets the ck_div4 delay

* FLOP B
* b takes nor(a_n, rst)
XMb_p1 b_p1 a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up has half a period
XMb_p2 b_p2 rst b_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up has half a period
XMb_p3 b_x ck b_p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up has half a period
XMb_n1 b_x a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMb_n2 b_x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMb_p4 b_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMb_n3 b_y b_x b_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of b_y keeps the glitch on b small
XMb_n4 b_e ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of b_y keeps the glitch on b small
XMb_p5 b b_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three gate loads
XMb_n5 b ck b_f vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weaker than the b_y pull-down
XMb_n6 b_f b_y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weaker than the b_y pull-down
XMb_inv_p b_n b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate load
XMb_inv_n b_n b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* FLOP C
* c_n takes nand(rst_n, xor(ck_div8, nor(a, b))), so ck_div8 toggles as the counter leaves state 00
XMc_p1 c_x ck c_top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high pull-up has half a period
XMc_p2 c_top rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset pull-up
XMc_p3 c_top ck_div8 c_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high pull-up has half a period
XMc_p4 c_top a c_ab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high pull-up has half a period
XMc_p5 c_ab b c_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high pull-up has half a period
XMc_p6 c_mid c_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high pull-up has half a period
XMc_p7 c_mid a_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high pull-up has half a period
XMc_p8 c_mid b_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four-high pull-up has half a period
XMc_n1 c_x rst_n c_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four-high pull-down
XMc_n2 c_s ck_div8 c_h vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ hold branch
XMc_n3 c_h a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ hold branch
XMc_n4 c_h b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ hold branch
XMc_n5 c_s c_n c_t1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ toggle branch
XMc_n6 c_t1 a_n c_t2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ toggle branch
XMc_n7 c_t2 b_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ toggle branch
XMc_p9 c_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has half a period
XMc_n8 c_y c_x c_e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall of c_y keeps the glitch on c_n small
XMc_n9 c_e ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall of c_y keeps the glitch on c_n small
XMc_p10 c_n c_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets the ck_div8 delay
XMc_n10 c_n ck c_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the glitch on c_n stays small
XMc_n11 c_f c_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the glitch on c_n stays small

* CK_DIV4 DRIVER
XMdiv4_pre_p a_n a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of four into the final stage
XMdiv4_pre_n a_n a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of four into the final stage
XMdiv4_p ck_div4 a_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 230 fF of pins and wire
XMdiv4_n ck_div4 a_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 230 fF of pins and wire

* CK_DIV8 DRIVER
XMdiv8_p ck_div8 c_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 80 fF of pins and wire
XMdiv8_n ck_div8 c_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 80 fF of pins and wire

* WIRES
Cw_ck ck vss 4f $ wire estimate
Cw_rst_n rst_n vss 2f $ wire estimate
Cw_rst rst vss 1f $ wire estimate
Cw_a a vss 2f $ wire estimate
Cw_a_n a_n vss 2f $ wire estimate
Cw_b b vss 2f $ wire estimate
Cw_b_n b_n vss 1f $ wire estimate
Cw_c_n c_n vss 1.5f $ wire estimate
Cw_ck_div4 ck_div4 vss 3f $ wire estimate
Cw_ck_div8 ck_div8 vss 2f $ wire estimate
.ends
