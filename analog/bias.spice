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
XMO3 ibn_dco vgn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74  $ 50 uA at 1 V drain, where XMN1 sits at 0.76 V
XMO4 ibn_scan vgn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74  $ 50 uA at 1 V drain, where XMN1 sits at 0.76 V

Cw_vgn vgn vss 20f  $ wire estimate
Cw_vgp vgp vss 10f  $ wire estimate
.ends
