* A hand-written flat extraction in Magic's form, for the finger merge's tests.
* Three fingers of one pfet between a and b (the middle one with drain and source swapped,
* the shared diffusion given to the first), a finger of another gate, a finger of another
* width, a varactor whose drain and source are one net, a MIM and two capacitors (one with
* Magic's inline comment).

.subckt top_flat out in vdd vss
+ a
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=2.0 ps=10 w=1 l=0.15
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0.3 ps=2 w=1 l=0.15
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0 ps=0 w=1 l=0.15
X3 a h b vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X4 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X5 out in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=1
X6 out in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4 as=0 ps=0 w=1 l=1
X7 a#1 vdd sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 out vss 1.5f
C1 a#1 vss 0.25p $ **FLOATING
.ends
