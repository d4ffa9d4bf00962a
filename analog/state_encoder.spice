.subckt state_encoder q0 q45 q90 q135 ck_i ck_ib s0r s1r s0f s1f vdd vss

* STATE BIT S0
* The retimers compare the XOR with its own XNOR instead of a reference level. The pair swings
* rail to rail with no bias to build, and when both inputs move at once the two outputs glitch
* toward each other but do not cross. The true inputs pass through always-on transmission gates
* (x0_at, x0_bt) so that they reach the pass gates with the inverted ones. Taken straight from
* the pins, they led by an inverter delay and the retimer decided 77 ps later for a falling q0
* than for a rising one at ss cold.
XMx0an x0_ab q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, drives four pass gates
XMx0ap x0_ab q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, drives four pass gates
XMx0bn x0_bb q90 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pass gate control only
XMx0bp x0_bb q90 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ pass gate control only
XMx0gan q0 vdd x0_at vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches the inverter delay
XMx0gap q0 vss x0_at vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matches the inverter delay
XMx0gbn q90 vdd x0_bt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches the inverter delay
XMx0gbp q90 vss x0_bt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matches the inverter delay
XMx0tn0 x0_at x0_bb s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ two retimer inputs and wire
XMx0tp0 x0_at x0_bt s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ two retimer inputs and wire
XMx0tn1 x0_ab x0_bt s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ two retimer inputs and wire
XMx0tp1 x0_ab x0_bb s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ two retimer inputs and wire
XMx0un0 x0_at x0_bt s0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ XNOR, matched to the XOR
XMx0up0 x0_at x0_bb s0b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ XNOR, matched to the XOR
XMx0un1 x0_ab x0_bb s0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ XNOR, matched to the XOR
XMx0up1 x0_ab x0_bt s0b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ XNOR, matched to the XOR

* STATE BIT S1
XMx1an x1_ab q45 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, drives four pass gates
XMx1ap x1_ab q45 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, drives four pass gates
XMx1bn x1_bb q135 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pass gate control only
XMx1bp x1_bb q135 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ pass gate control only
XMx1gan q45 vdd x1_at vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches the inverter delay
XMx1gap q45 vss x1_at vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matches the inverter delay
XMx1gbn q135 vdd x1_bt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches the inverter delay
XMx1gbp q135 vss x1_bt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matches the inverter delay
XMx1tn0 x1_at x1_bb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ two retimer inputs and wire
XMx1tp0 x1_at x1_bt s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ two retimer inputs and wire
XMx1tn1 x1_ab x1_bt s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ two retimer inputs and wire
XMx1tp1 x1_ab x1_bb s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ two retimer inputs and wire
XMx1un0 x1_at x1_bt s1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ XNOR, matched to the XOR
XMx1up0 x1_at x1_bb s1b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ XNOR, matched to the XOR
XMx1un1 x1_ab x1_bb s1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ XNOR, matched to the XOR
XMx1up1 x1_ab x1_bt s1b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ XNOR, matched to the XOR

* RETIMING ON CK_I RISING
* StrongARM latches with an SR latch behind them, as in the sampler. The SR latch holds the
* decision while the StrongARM precharges, so every output is full rail for a whole period.

* S0R
XMr0t r0_tail ck_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail, twice an input device
XMr0ip r0_ip s0 r0_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ rail-to-rail input needs no area for offset
XMr0in r0_in s0b r0_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to the other input
XMr0ln r0_on r0_op r0_ip vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ low threshold keeps gm at ss cold, small to cut self-load
XMr0lp r0_op r0_on r0_in vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ low threshold keeps gm at ss cold, small to cut self-load
XMr0un r0_on r0_op vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ restores the losing side to vdd
XMr0up r0_op r0_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ restores the losing side to vdd
XMr0pon r0_on ck_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ precharge has half a period
XMr0pop r0_op ck_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ precharge has half a period
XMr0pip r0_ip ck_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the integrating nodes
XMr0pin r0_in ck_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the integrating nodes
* The bridge keeps both integrating nodes on the tail. Without it the side whose input is
* off floats, its latch device carries no current, and a capture that the input reverses
* half-way sat near mid-rail for over 0.5 ns at ss cold.
XMr0br r0_ip vdd r0_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, so the input difference still steers
XMr0sp r0_set r0_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong pull-up, early trip
XMr0sn r0_set r0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-down, early trip
XMr0rp r0_rst r0_op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong pull-up, early trip
XMr0rn r0_rst r0_op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-down, early trip
XMr0qp s0r r0_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ demux input and 10 fF wire
XMr0qn s0r r0_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ demux input and 10 fF wire
XMr0bp r0_qb r0_op vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matched to the output side
XMr0bn r0_qb r0_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to the output side
XMr0kqp s0r r0_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMr0kqn s0r r0_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMr0kbp r0_qb s0r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMr0kbn r0_qb s0r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers

* S1R
XMr1t r1_tail ck_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail, twice an input device
XMr1ip r1_ip s1 r1_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ rail-to-rail input needs no area for offset
XMr1in r1_in s1b r1_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to the other input
XMr1ln r1_on r1_op r1_ip vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ low threshold keeps gm at ss cold, small to cut self-load
XMr1lp r1_op r1_on r1_in vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ low threshold keeps gm at ss cold, small to cut self-load
XMr1un r1_on r1_op vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ restores the losing side to vdd
XMr1up r1_op r1_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ restores the losing side to vdd
XMr1pon r1_on ck_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ precharge has half a period
XMr1pop r1_op ck_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ precharge has half a period
XMr1pip r1_ip ck_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the integrating nodes
XMr1pin r1_in ck_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the integrating nodes
XMr1br r1_ip vdd r1_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, so the input difference still steers
XMr1sp r1_set r1_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong pull-up, early trip
XMr1sn r1_set r1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-down, early trip
XMr1rp r1_rst r1_op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong pull-up, early trip
XMr1rn r1_rst r1_op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-down, early trip
XMr1qp s1r r1_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ demux input and 10 fF wire
XMr1qn s1r r1_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ demux input and 10 fF wire
XMr1bp r1_qb r1_op vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matched to the output side
XMr1bn r1_qb r1_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to the output side
XMr1kqp s1r r1_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMr1kqn s1r r1_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMr1kbp r1_qb s1r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMr1kbn r1_qb s1r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers

* RETIMING ON CK_IB RISING

* S0F
XMf0t f0_tail ck_ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail, twice an input device
XMf0ip f0_ip s0 f0_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ rail-to-rail input needs no area for offset
XMf0in f0_in s0b f0_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to the other input
XMf0ln f0_on f0_op f0_ip vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ low threshold keeps gm at ss cold, small to cut self-load
XMf0lp f0_op f0_on f0_in vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ low threshold keeps gm at ss cold, small to cut self-load
XMf0un f0_on f0_op vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ restores the losing side to vdd
XMf0up f0_op f0_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ restores the losing side to vdd
XMf0pon f0_on ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ precharge has half a period
XMf0pop f0_op ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ precharge has half a period
XMf0pip f0_ip ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the integrating nodes
XMf0pin f0_in ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the integrating nodes
XMf0br f0_ip vdd f0_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, so the input difference still steers
XMf0sp f0_set f0_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong pull-up, early trip
XMf0sn f0_set f0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-down, early trip
XMf0rp f0_rst f0_op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong pull-up, early trip
XMf0rn f0_rst f0_op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-down, early trip
XMf0qp s0f f0_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ demux input and 10 fF wire
XMf0qn s0f f0_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ demux input and 10 fF wire
XMf0bp f0_qb f0_op vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matched to the output side
XMf0bn f0_qb f0_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to the output side
XMf0kqp s0f f0_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMf0kqn s0f f0_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMf0kbp f0_qb s0f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMf0kbn f0_qb s0f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers

* S1F
XMf1t f1_tail ck_ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail, twice an input device
XMf1ip f1_ip s1 f1_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ rail-to-rail input needs no area for offset
XMf1in f1_in s1b f1_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to the other input
XMf1ln f1_on f1_op f1_ip vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ low threshold keeps gm at ss cold, small to cut self-load
XMf1lp f1_op f1_on f1_in vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ low threshold keeps gm at ss cold, small to cut self-load
XMf1un f1_on f1_op vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ restores the losing side to vdd
XMf1up f1_op f1_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   $ restores the losing side to vdd
XMf1pon f1_on ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ precharge has half a period
XMf1pop f1_op ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ precharge has half a period
XMf1pip f1_ip ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the integrating nodes
XMf1pin f1_in ck_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears the integrating nodes
XMf1br f1_ip vdd f1_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, so the input difference still steers
XMf1sp f1_set f1_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong pull-up, early trip
XMf1sn f1_set f1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-down, early trip
XMf1rp f1_rst f1_op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong pull-up, early trip
XMf1rn f1_rst f1_op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-down, early trip
XMf1qp s1f f1_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ demux input and 10 fF wire
XMf1qn s1f f1_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ demux input and 10 fF wire
XMf1bp f1_qb f1_op vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matched to the output side
XMf1bn f1_qb f1_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to the output side
XMf1kqp s1f f1_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMf1kqn s1f f1_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMf1kbp f1_qb s1f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers
XMf1kbn f1_qb s1f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, overpowered by the drivers

* WIRES
Cw_s0 s0 vss 3f   $ wire estimate
Cw_s0b s0b vss 3f   $ wire estimate
Cw_s1 s1 vss 3f   $ wire estimate
Cw_s1b s1b vss 3f   $ wire estimate
Cw_r0_on r0_on vss 1f   $ wire estimate
Cw_r0_op r0_op vss 1f   $ wire estimate
Cw_r0_qb r0_qb vss 1f   $ wire estimate
Cw_r1_on r1_on vss 1f   $ wire estimate
Cw_r1_op r1_op vss 1f   $ wire estimate
Cw_r1_qb r1_qb vss 1f   $ wire estimate
Cw_f0_on f0_on vss 1f   $ wire estimate
Cw_f0_op f0_op vss 1f   $ wire estimate
Cw_f0_qb f0_qb vss 1f   $ wire estimate
Cw_f1_on f1_on vss 1f   $ wire estimate
Cw_f1_op f1_op vss 1f   $ wire estimate
Cw_f1_qb f1_qb vss 1f   $ wire estimate
Cw_ck_i ck_i vss 3f   $ wire estimate
Cw_ck_ib ck_ib vss 3f   $ wire estimate
.ends
