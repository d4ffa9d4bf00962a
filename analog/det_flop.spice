.subckt det_flop d ck q vdd vss

* CLOCK
XMckn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ ckb must trail ck by little
XMckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ ckb must trail ck by little

* INPUT
XMin dn d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ sharp dn edge shortens resolution at ss cold
XMip dn d vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ sharp dn edge shortens resolution at ss cold

* LATCH OPEN WHILE CK HIGH
* The mux stacks hang on their own inverter (am, bm), so the keeper loop carries little load and a
* metastable latch regenerates faster.
XMhtn dn ck a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pass gate
XMhtp dn ckb a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ pass gate
XMhin ab a vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ drives the keeper alone
XMhip ab a vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78   $ drives the keeper alone
XMhmn am a vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ mux gates off the latch loop
XMhmp am a vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78   $ mux gates off the latch loop
XMhkp1 hkp ab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clocked keeper, strong enough to regenerate quickly
XMhkp2 a ck hkp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clocked keeper, strong enough to regenerate quickly
XMhkn2 a ckb hkn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clocked keeper, strong enough to regenerate quickly
XMhkn1 hkn ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clocked keeper, strong enough to regenerate quickly

* LATCH OPEN WHILE CK LOW
XMltn dn ckb b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pass gate
XMltp dn ck b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ pass gate
XMlin bb b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ drives the keeper alone
XMlip bb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78   $ drives the keeper alone
XMlmn bm b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ mux gates off the latch loop
XMlmp bm b vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78   $ mux gates off the latch loop
XMlkp1 lkp bb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clocked keeper, strong enough to regenerate quickly
XMlkp2 b ckb lkp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clocked keeper, strong enough to regenerate quickly
XMlkn2 b ck lkn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clocked keeper, strong enough to regenerate quickly
XMlkn1 lkn bb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clocked keeper, strong enough to regenerate quickly

* OUTPUT MUX
* Clocked inverters with the clock devices next to m, so the ck edge switches m without first charging the stack.
XMmhp1 mhp am vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ stacked pull-up for clock-to-q
XMmhp2 m ck mhp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ stacked pull-up for clock-to-q
XMmhn2 m ckb mhn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stacked pull-down for clock-to-q
XMmhn1 mhn am vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stacked pull-down for clock-to-q
XMmlp1 mlp bm vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ stacked pull-up for clock-to-q
XMmlp2 m ckb mlp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ stacked pull-up for clock-to-q
XMmln2 m ck mln vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stacked pull-down for clock-to-q
XMmln1 mln bm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stacked pull-down for clock-to-q

* OUTPUT
XMon q m vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ one XOR input and 10 fF of wire
XMop q m vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ one XOR input and 10 fF of wire

* WIRES
Cw_d d vss 1f   $ wire estimate
Cw_ck ck vss 3f   $ wire estimate
Cw_ckb ckb vss 2f   $ wire estimate
Cw_a a vss 0.5f   $ wire estimate
Cw_b b vss 0.5f   $ wire estimate
Cw_ab ab vss 1f   $ wire estimate
Cw_bb bb vss 1f   $ wire estimate
Cw_am am vss 1f   $ wire estimate
Cw_bm bm vss 1f   $ wire estimate
Cw_m m vss 1f   $ wire estimate
.ends
