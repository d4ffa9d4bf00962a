.subckt sampler inp inn clk q qb vdd vss

* CLOCKED TAIL
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast integration, wider than one input device

* INPUT PAIR
XMinp intp inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ area for offset, input cap under 15 fF
XMinn intn inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to XMinp

* CROSS-COUPLED LATCH
XMlatn outn outp intp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration gm
XMlatp outp outn intn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration gm
XMlapn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls the winning side to vdd
XMlapp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls the winning side to vdd

* PRECHARGE
XMpron outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets outputs within half a period
XMprop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets outputs within half a period
XMprip intp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears integrating node memory
XMprin intn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears integrating node memory

* SR LATCH
XMsp set outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, early trip
XMsn set outn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ weak pull-down, early trip
XMrp reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, early trip
XMrn reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ weak pull-down, early trip
XMqup q outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives demux pin and wire
XMqdn q reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives demux pin and wire
XMbup qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives demux pin and wire
XMbdn qb set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives demux pin and wire
XMkqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, overpowered by drivers
XMkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, overpowered by drivers
XMkbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, overpowered by drivers
XMkbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, overpowered by drivers

* WIRE ESTIMATES
Cw_tail tail vss 1f $ wire estimate
Cw_intp intp vss 0.5f $ wire estimate
Cw_intn intn vss 0.5f $ wire estimate
Cw_outn outn vss 1f $ wire estimate
Cw_outp outp vss 1f $ wire estimate
Cw_q q vss 1f $ wire estimate
Cw_qb qb vss 1f $ wire estimate
Cw_set set vss 0.5f $ wire estimate
Cw_reset reset vss 0.5f $ wire estimate
Cw_clk clk vss 1.5f $ wire estimate
.ends
