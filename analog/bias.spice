.subckt bias ibn_ctle ibn_la ibn_dco ibn_scan vdd vss

* CONSTANT-GM CORE
XMP1 vgn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ long l for matching
XMP2 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ equal to XMP1
XMN1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 25 uA a branch
XMN2 vgp vgn nr vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ K = 4 against XMN1
XR1 nr vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=12.4  $ about 3.5 kohm, sets gm = 1/R
XC1 vgn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ about 1.3 pF, holds the mirror gate against kicks through the outputs

* START-UP
XMS1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA pull-up
XMS2 start vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overrides XMS1 once the core runs
XMS3 vgp start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls vgp low at power-up

* OUTPUT MIRRORS
XMO1 ibn_ctle vgn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74  $ 50 uA at 1 V drain, where XMN1 sits at 0.76 V
XMO2 ibn_la vgn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74  $ 50 uA at 1 V drain, where XMN1 sits at 0.76 V
XMO4 ibn_scan vgn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74  $ 50 uA at 1 V drain, where XMN1 sits at 0.76 V

Cw_vgn vgn vss 20f  $ wire estimate
Cw_vgp vgp vss 10f  $ wire estimate

* DCO CORE
* The first-cut ring sped up by about 12 % from -40 to 125 C at a fixed current, so the DCO gets
* I = Vgs/R, which falls with temperature, instead of the constant-gm current, which doubles.
* The drawn ring at a fixed current moved under 1 % between -40 and 125 C at ss, band 15 fine 63
* (one run at each end), so the fast corner's cold end now runs fastest and sets the lowest code.
XMD1 dco_gate dco_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ wide for a low Vsg, keeps XMD4 out of triode
XMD2 dco_pg dco_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ equal to XMD1
XMD3 dco_gate dco_res vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ its Vgs sets the current
XMD4 dco_pg dco_gate dco_res vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ wide lvt, so dco_gate stays below vdd at ss cold
XRD dco_res vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=70  $ about 16 kohm, high-res poly for its small TC (+0.05 %/K)
Cw_dco_pg dco_pg vss 10f  $ wire estimate

* DCO START-UP
XMDS1 dco_start vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA pull-down
XMDS2 dco_start dco_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overrides XMDS1 once the core runs
XMDS3 dco_gate dco_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lifts dco_gate at power-up

* DCO OUTPUT
XMD5 dco_ng dco_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ equal to XMD2
XMD6 dco_ng dco_ng vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74  $ equal to XMO3
XRDF dco_ng dco_ngf vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=40  $ about 9 kohm
XCDF dco_ngf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF, corner near 10 MHz against kicks from the ring
XMO3 ibn_dco dco_ngf vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74  $ own core, so no other block's current reaches the DCO
Cw_dco_ngf dco_ngf vss 10f  $ wire estimate
.ends
