.subckt scan_sampler inp inn clk off0 off1 off2 off3 off4 off5 offsign q qb ibn vdd vss

* CLOCKED TAIL
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast integration, wider than one input device

* INPUT PAIR
XMinp intp inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ area for offset, input cap under 15 fF
XMinn intn inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to XMinp

* OFFSET PAIR
* The DAC moves the gates of a second input pair on the clocked tail rather than injecting current
* into intp and intn. Injected current must be several hundred microamps during evaluation, and
* its cells' drain nodes follow the integrating nodes to ground and load them while they precharge.
XMoffp intp ga tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to XMinp, so its threshold tracks the input pair's
XMoffn intn gb tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to XMoffp
XCintp intp vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ about 4 fF, lengthens integration to hold hysteresis at code 0
XCintn intn vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ matched to XCintp

* CROSS-COUPLED LATCH
XMlatn outn outp intp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration gm
XMlatp outp outn intn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration gm
XMlapn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls the winning side to vdd
XMlapp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls the winning side to vdd

* PRECHARGE
XMpron outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets outputs within half a period, wider for the offset pair's load
XMprop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets outputs within half a period, wider for the offset pair's load
XMprip intp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears integrating node memory, wider for the offset pair's load
XMprin intn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears integrating node memory, wider for the offset pair's load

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
XCibn ibn vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, shared bias kept quiet
XMcm vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ replica Vgs, so the offset pair's overdrive follows the process
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF

* OFFSET PAIR GATES
* Every unit cell always sends its current into ga or gb, so vcm carries 126 units at every code
* and the gates move by equal and opposite steps.
XRa ga vcm vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=31 $ about 9 kohm, code 63 puts about 470 mV between the gates at typical
XRb gb vcm vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=31 $ matched to XRa
XCga ga vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, filters the kick through XMoffp
XCgb gb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ matched to XCga

* OFFSET DAC
* Bit k drives 2^k unit cells in each of the sets x and y (m=2^k). At code 0 set x feeds ga and
* set y feeds gb. A positive code (offsign low) moves the selected x cells to gb, which lowers ga,
* raises gb and raises the threshold. A negative code moves the selected y cells to ga.
XMux0 srcx0 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMxa0 ga gn0 srcx0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMxb0 gb yb0 srcx0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMuy0 srcy0 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMyb0 gb gp0 srcy0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMya0 ga xa0 srcy0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMux1 srcx1 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMxa1 ga gn1 srcx1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMxb1 gb yb1 srcx1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMuy1 srcy1 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMyb1 gb gp1 srcy1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMya1 ga xa1 srcy1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMux2 srcx2 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMxa2 ga gn2 srcx2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMxb2 gb yb2 srcx2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMuy2 srcy2 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMyb2 gb gp2 srcy2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMya2 ga xa2 srcy2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMux3 srcx3 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMxa3 ga gn3 srcx3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMxb3 gb yb3 srcx3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMuy3 srcy3 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMyb3 gb gp3 srcy3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMya3 ga xa3 srcy3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMux4 srcx4 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMxa4 ga gn4 srcx4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMxb4 gb yb4 srcx4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMuy4 srcy4 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMyb4 gb gp4 srcy4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMya4 ga xa4 srcy4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMux5 srcx5 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMxa5 ga gn5 srcx5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMxb5 gb yb5 srcx5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMuy5 srcy5 ibn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit source, long for matching and output resistance
XMyb5 gb gp5 srcy5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum
XMya5 ga xa5 srcy5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, minimum

* CODE DECODE
* gn = off and not offsign, gp = off and offsign, and xa, yb are their complements.
XMip0 offb0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin0 offb0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMna0 na0 offb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnb0 gn0 offsign na0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnc0 gn0 offb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMnd0 gn0 offsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpa0 pa0 offb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpb0 gp0 signb pa0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpc0 gp0 offb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpd0 gp0 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMxp0 xa0 gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMxn0 xa0 gp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMyp0 yb0 gn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMyn0 yb0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMip1 offb1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin1 offb1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMna1 na1 offb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnb1 gn1 offsign na1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnc1 gn1 offb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMnd1 gn1 offsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpa1 pa1 offb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpb1 gp1 signb pa1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpc1 gp1 offb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpd1 gp1 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMxp1 xa1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMxn1 xa1 gp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMyp1 yb1 gn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMyn1 yb1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMip2 offb2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin2 offb2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMna2 na2 offb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnb2 gn2 offsign na2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnc2 gn2 offb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMnd2 gn2 offsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpa2 pa2 offb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpb2 gp2 signb pa2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpc2 gp2 offb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpd2 gp2 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMxp2 xa2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMxn2 xa2 gp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMyp2 yb2 gn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMyn2 yb2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMip3 offb3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin3 offb3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMna3 na3 offb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnb3 gn3 offsign na3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnc3 gn3 offb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMnd3 gn3 offsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpa3 pa3 offb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpb3 gp3 signb pa3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpc3 gp3 offb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpd3 gp3 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMxp3 xa3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMxn3 xa3 gp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMyp3 yb3 gn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMyn3 yb3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMip4 offb4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin4 offb4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMna4 na4 offb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnb4 gn4 offsign na4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnc4 gn4 offb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMnd4 gn4 offsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpa4 pa4 offb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpb4 gp4 signb pa4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpc4 gp4 offb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpd4 gp4 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMxp4 xa4 gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMxn4 xa4 gp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMyp4 yb4 gn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMyn4 yb4 gn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMip5 offb5 off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMin5 offb5 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMna5 na5 offb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnb5 gn5 offsign na5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMnc5 gn5 offb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMnd5 gn5 offsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpa5 pa5 offb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpb5 gp5 signb pa5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMpc5 gp5 offb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMpd5 gp5 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMxp5 xa5 gp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMxn5 xa5 gp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMyp5 yb5 gn5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMyn5 yb5 gn5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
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
Cw_ga ga vss 3f $ wire estimate, across the unit cell array
Cw_gb gb vss 3f $ wire estimate, across the unit cell array
Cw_vcm vcm vss 1f $ wire estimate
.ends
