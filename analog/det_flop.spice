.subckt det_flop d ck q vdd vss

* CLOCK
XMckn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2/4 um, the keeper and mux clock devices load ckb
XMckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2/4 um, the keeper and mux clock devices load ckb

* INPUT
XMin dn d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ sharp dn edge shortens resolution at ss cold
XMip dn d vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ sharp dn edge shortens resolution at ss cold

* LATCH OPEN WHILE CK HIGH
* The latch loops are low-threshold devices because regular ones regenerate with a time constant
* near 100 ps at ss, -40 C, where Vtn plus Vtp is about vdd and upsizing scales gm and C together.
* The mux inverters hang off the latch nodes on their own, so the loop carries little extra load.
XMhtn dn ck a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pass gate, regular Vt so the held node leaks little at ff hot
XMhtp dn ckb a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ pass gate, regular Vt so the held node leaks little at ff hot
XMhin ab a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, gm at mid-rail where Vtn plus Vtp of regular devices is about vdd at ss cold
XMhip ab a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt needs l = 0.35, wide so the fixed pass gate and wire load matter less
XMhmn am a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lvt, follows the latch node near its metastable level
XMhmp am a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, follows the latch node near its metastable level
XMhkp1 hkp ab vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ lvt keeper half of the regenerating loop
XMhkp2 a ck hkp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ clock switch with full gate drive, regular Vt is enough
XMhkn2 a ckb hkn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ clock switch with full gate drive, regular Vt is enough
XMhkn1 hkn ab vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ lvt keeper half of the regenerating loop

* LATCH OPEN WHILE CK LOW
XMltn dn ckb b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pass gate, regular Vt so the held node leaks little at ff hot
XMltp dn ck b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ pass gate, regular Vt so the held node leaks little at ff hot
XMlin bb b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, gm at mid-rail where Vtn plus Vtp of regular devices is about vdd at ss cold
XMlip bb b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt needs l = 0.35, wide so the fixed pass gate and wire load matter less
XMlmn bm b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lvt, follows the latch node near its metastable level
XMlmp bm b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, follows the latch node near its metastable level
XMlkp1 lkp bb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ lvt keeper half of the regenerating loop
XMlkp2 b ckb lkp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ clock switch with full gate drive, regular Vt is enough
XMlkn2 b ck lkn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ clock switch with full gate drive, regular Vt is enough
XMlkn1 lkn bb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ lvt keeper half of the regenerating loop

* OUTPUT MUX
* Clocked inverters with the clock devices next to m, so the ck edge switches m without first charging the stack.
XMmhp1 mhp am vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ stacked pull-up for clock-to-q
XMmhp2 m ck mhp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ stacked pull-up for clock-to-q
XMmhn2 m ckb mhn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ stacked pull-down for clock-to-q
XMmhn1 mhn am vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ stacked pull-down for clock-to-q
XMmlp1 mlp bm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ stacked pull-up for clock-to-q
XMmlp2 m ckb mlp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ stacked pull-up for clock-to-q
XMmln2 m ck mln vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ stacked pull-down for clock-to-q
XMmln1 mln bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ stacked pull-down for clock-to-q

* OUTPUT
XMon q m vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ one XOR input and 10 fF of wire
XMop q m vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ one XOR input and 10 fF of wire

* WIRES
Cw_d d vss 1f   $ wire estimate
Cw_ck ck vss 3f   $ wire estimate
Cw_ckb ckb vss 2f   $ wire estimate
Cw_a a vss 1f   $ wire estimate
Cw_b b vss 1f   $ wire estimate
Cw_ab ab vss 1.5f   $ wire estimate
Cw_bb bb vss 1.5f   $ wire estimate
Cw_am am vss 1f   $ wire estimate
Cw_bm bm vss 1f   $ wire estimate
Cw_m m vss 1f   $ wire estimate
.ends
