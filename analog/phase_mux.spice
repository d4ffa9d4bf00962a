.subckt phase_mux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 out vdd vss

* SELECT INVERTERS
XMs0n sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static gate drive
XMs0p sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static gate drive
XMs1n sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static gate drive
XMs1p sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static gate drive
XMs2n sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static gate drive
XMs2p sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static gate drive

* FIRST LEVEL
* Every phase passes exactly one gate at each level and every tree node carries one on and one
* off gate, so the eight paths match by construction. The selected phase also drives the on
* gates behind it, a few fF more than the other seven inputs see.
XMt0n ph0 sel0b a0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ widest, it carries the whole tree
XMt0p ph0 sel0 a0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ widest, it carries the whole tree
XMt1n ph1 sel0 a0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ widest, it carries the whole tree
XMt1p ph1 sel0b a0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ widest, it carries the whole tree
XMt2n ph2 sel0b a1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ widest, it carries the whole tree
XMt2p ph2 sel0 a1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ widest, it carries the whole tree
XMt3n ph3 sel0 a1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ widest, it carries the whole tree
XMt3p ph3 sel0b a1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ widest, it carries the whole tree
XMt4n ph4 sel0b a2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ widest, it carries the whole tree
XMt4p ph4 sel0 a2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ widest, it carries the whole tree
XMt5n ph5 sel0 a2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ widest, it carries the whole tree
XMt5p ph5 sel0b a2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ widest, it carries the whole tree
XMt6n ph6 sel0b a3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ widest, it carries the whole tree
XMt6p ph6 sel0 a3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ widest, it carries the whole tree
XMt7n ph7 sel0 a3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ widest, it carries the whole tree
XMt7p ph7 sel0b a3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ widest, it carries the whole tree

* SECOND LEVEL
XMu0n a0 sel1b b0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ tapered toward the output
XMu0p a0 sel1 b0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ tapered toward the output
XMu1n a1 sel1 b0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ tapered toward the output
XMu1p a1 sel1b b0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ tapered toward the output
XMu2n a2 sel1b b1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ tapered toward the output
XMu2p a2 sel1 b1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ tapered toward the output
XMu3n a3 sel1 b1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ tapered toward the output
XMu3p a3 sel1b b1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ tapered toward the output

* THIRD LEVEL
XMv0n b0 sel2b node vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ tapered toward the output
XMv0p b0 sel2 node vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tapered toward the output
XMv1n b1 sel2 node vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ tapered toward the output
XMv1p b1 sel2b node vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tapered toward the output

* OUTPUT BUFFER
XMb0n stage1 node vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ low threshold meets the slow rise of the tree
XMb0p stage1 node vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ low threshold meets the slow rise of the tree
XMb1n out stage1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ sampler clock pin and 20 fF of wire
XMb1p out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ sampler clock pin and 20 fF of wire

* WIRES
Cw_ph0 ph0 vss 1f   $ wire estimate
Cw_ph1 ph1 vss 1f   $ wire estimate
Cw_ph2 ph2 vss 1f   $ wire estimate
Cw_ph3 ph3 vss 1f   $ wire estimate
Cw_ph4 ph4 vss 1f   $ wire estimate
Cw_ph5 ph5 vss 1f   $ wire estimate
Cw_ph6 ph6 vss 1f   $ wire estimate
Cw_ph7 ph7 vss 1f   $ wire estimate
Cw_a0 a0 vss 1f   $ wire estimate
Cw_a1 a1 vss 1f   $ wire estimate
Cw_a2 a2 vss 1f   $ wire estimate
Cw_a3 a3 vss 1f   $ wire estimate
Cw_b0 b0 vss 2f   $ wire estimate
Cw_b1 b1 vss 2f   $ wire estimate
Cw_node node vss 2f   $ wire estimate
.ends
