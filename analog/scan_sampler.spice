.subckt scan_sampler inp inn clk off0 off1 off2 off3 off4 off5 offsign q qb ibn vdd vss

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

* OFFSET DAC BIAS
XMbias ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 50 uA diode, wide to keep the sink drain high
XCibn ibn vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, keeps the clocked DAC's kicks off the shared bias

* OFFSET DAC
* offsign=0 steers the current into intp, which slows its discharge and raises the threshold (more inp is needed).
* The switched source and switch junctions load the same node and add to the offset in the same direction.
* Each side carries its own switches, so the junctions on intp and intn match at code 0.
XMsrc0 src0 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit finger, binary weight
XMsrc1 src1 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 unit fingers, binary weight
XMsrc2 src2 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 unit fingers, binary weight
XMsrc3 src3 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 unit fingers, binary weight
XMsrc4 src4 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 unit fingers, binary weight
XMsrc5 src5 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 unit fingers, binary weight
XMsp0 src0 offsign stp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sign steering, scaled with the bit
XMsn0 src0 signb stn0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sign steering, scaled with the bit
XMbp0 stp0 offb0 intp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit switch, scaled with the bit
XMbn0 stn0 offb0 intn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit switch, scaled with the bit
XMsp1 src1 offsign stp1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sign steering, scaled with the bit
XMsn1 src1 signb stn1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sign steering, scaled with the bit
XMbp1 stp1 offb1 intp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit switch, scaled with the bit
XMbn1 stn1 offb1 intn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit switch, scaled with the bit
XMsp2 src2 offsign stp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sign steering, scaled with the bit
XMsn2 src2 signb stn2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sign steering, scaled with the bit
XMbp2 stp2 offb2 intp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit switch, scaled with the bit
XMbn2 stn2 offb2 intn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit switch, scaled with the bit
XMsp3 src3 offsign stp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ sign steering, scaled with the bit
XMsn3 src3 signb stn3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ sign steering, scaled with the bit
XMbp3 stp3 offb3 intp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ bit switch, scaled with the bit
XMbn3 stn3 offb3 intn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ bit switch, scaled with the bit
XMsp4 src4 offsign stp4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ sign steering, scaled with the bit
XMsn4 src4 signb stn4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ sign steering, scaled with the bit
XMbp4 stp4 offb4 intp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ bit switch, scaled with the bit
XMbn4 stn4 offb4 intn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ bit switch, scaled with the bit
XMsp5 src5 offsign stp5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ sign steering, scaled with the bit
XMsn5 src5 signb stn5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ sign steering, scaled with the bit
XMbp5 stp5 offb5 intp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ bit switch, scaled with the bit
XMbn5 stn5 offb5 intn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ bit switch, scaled with the bit

* CODE INVERTERS
XMip0 offb0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin0 offb0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMip1 offb1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin1 offb1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMip2 offb2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin2 offb2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMip3 offb3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin3 offb3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMip4 offb4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin4 offb4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMip5 offb5 off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin5 offb5 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMisp signb offsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMisn signb offsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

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
Cw_ibn ibn vss 3f $ wire estimate
.ends
