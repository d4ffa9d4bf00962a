.subckt dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 prop_up prop_dn enable ibn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* REFERENCE MIRRORS
* Every current-setting device past the reference diode is a w=1 l=1 unit, so the fine step keeps
* its share of the control current over the corners. The first drawing put 54 fF of wire on each phase against an
* estimate of 20 fF, so the ring, its bias and its current are 2.25 to 2.5 times that first cut;
* drawn at these sizes a phase carries about 65 fF. The extraction carries every wire load.
XMref ibn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.88 l=1 nf=1 m=4 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ diode for the 50 uA sink, 4 units of w=0.88 so each mirror unit takes about 14.2 uA; the narrower diode centres the drawn DCO's range between fast and slow without raising the bias block's output
XMrefm vbn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 114 uA to the coarse reference
XMreff vbf ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 14.2 uA to the fine reference
XMnref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ coarse reference diode
XMnreff vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine reference diode, one unit carries the fine step

* CONTROL CURRENT
XMbase vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed, about 710 uA, about 100 fine steps
* At ff, -40 C the control current reaches about 1.3 mA at fine 63. The ring's stop devices must
* overpower a stage's header or footer at that current (see STOP).
XMfine0 fd0 vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine weight 1
XMfsw0 vcp fine0 fd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine switch
XMfine1 fd1 vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine weight 2
XMfsw1 vcp fine1 fd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine switch
XMfine2 fd2 vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine weight 4
XMfsw2 vcp fine2 fd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine switch
XMfine3 fd3 vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine weight 8
XMfsw3 vcp fine3 fd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fine switch
XMfine4 fd4 vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine weight 16
XMfsw4 vcp fine4 fd4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fine switch
XMfine5 fd5 vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine weight 32
XMfsw5 vcp fine5 fd5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fine switch

* PROPORTIONAL PATH
XMup upd vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under half a fine step: a wider step widened the limit cycle past the phase-error row at fast
XMupsw vcp prop_up upd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on with prop_up
* The step removed by prop_dn flows while prop_dn is low. Its switch is an nfet behind a local
* inverter because a pfet from vcp barely conducted at ss, -40 C, 1.71 V.
XMdnip prop_dnb prop_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ prop_dn inverter
XMdnin prop_dnb prop_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ prop_dn inverter
XMdn dnd vbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMup, so the two steps match
XMdnsw vcp prop_dnb dnd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off with prop_dn

* STAGE BIAS
XMvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ header diode, low overdrive for headroom
XMvcnm vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ control current to the footer diode
XMvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 nf=2 ad=3.262 as=6.525 pd=23.08 ps=46.16 $ footer diode

* RING
* ph_k is the inverse of ph_(k+3), and each stage holds its pair complementary with a
* starved cross-coupled inverter pair.
* stage ph0, ph4
XMhp_ph0 sp_ph0 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110.2 l=0.5 nf=7 ad=18.27 as=18.27 pd=128.3 ps=128.3 $ header, 2.45 x control current
XMip_ph0 ph0 ph3 sp_ph0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMin_ph0 ph0 ph3 sn_ph0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMhn_ph0 sn_ph0 vcn vss vss sky130_fd_pr__nfet_01v8 w=55.35 l=0.5 nf=4 ad=8.026 as=12.04 pd=56.51 ps=84.77 $ footer, 2.46 x control current
XMhp_ph4 sp_ph4 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110.2 l=0.5 nf=7 ad=18.27 as=18.27 pd=128.3 ps=128.3 $ header, 2.45 x control current
XMip_ph4 ph4 ph7 sp_ph4 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMin_ph4 ph4 ph7 sn_ph4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMhn_ph4 sn_ph4 vcn vss vss sky130_fd_pr__nfet_01v8 w=55.35 l=0.5 nf=4 ad=8.026 as=12.04 pd=56.51 ps=84.77 $ footer, 2.46 x control current
XMlp_ph0 lsp_ph0 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.5 nf=2 ad=4.567 as=9.135 pd=32.08 ps=64.16 $ latch header, 0.29 of the stage
XMcp_ph0 ph0 ph4 lsp_ph0 vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ cross-coupled, scaled with the core
XMcn_ph0 ph0 ph4 lsn_ph0 vss sky130_fd_pr__nfet_01v8 w=1.375 l=0.15 nf=1 ad=0.3987 as=0.3987 pd=3.33 ps=3.33 $ cross-coupled, scaled with the core
XMln_ph0 lsn_ph0 vcn vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.5 nf=1 ad=4.567 as=4.567 pd=32.08 ps=32.08 $ latch footer, 0.29 of the stage
XMlp_ph4 lsp_ph4 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.5 nf=2 ad=4.567 as=9.135 pd=32.08 ps=64.16 $ latch header, 0.29 of the stage
XMcp_ph4 ph4 ph0 lsp_ph4 vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ cross-coupled, scaled with the core
XMcn_ph4 ph4 ph0 lsn_ph4 vss sky130_fd_pr__nfet_01v8 w=1.375 l=0.15 nf=1 ad=0.3987 as=0.3987 pd=3.33 ps=3.33 $ cross-coupled, scaled with the core
XMln_ph4 lsn_ph4 vcn vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.5 nf=1 ad=4.567 as=4.567 pd=32.08 ps=32.08 $ latch footer, 0.29 of the stage
* stage ph5, ph1
XMhp_ph5 sp_ph5 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110.2 l=0.5 nf=7 ad=18.27 as=18.27 pd=128.3 ps=128.3 $ header, 2.45 x control current
XMip_ph5 ph5 ph0 sp_ph5 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMin_ph5 ph5 ph0 sn_ph5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMhn_ph5 sn_ph5 vcn vss vss sky130_fd_pr__nfet_01v8 w=55.35 l=0.5 nf=4 ad=8.026 as=12.04 pd=56.51 ps=84.77 $ footer, 2.46 x control current
XMhp_ph1 sp_ph1 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110.2 l=0.5 nf=7 ad=18.27 as=18.27 pd=128.3 ps=128.3 $ header, 2.45 x control current
XMip_ph1 ph1 ph4 sp_ph1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMin_ph1 ph1 ph4 sn_ph1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMhn_ph1 sn_ph1 vcn vss vss sky130_fd_pr__nfet_01v8 w=55.35 l=0.5 nf=4 ad=8.026 as=12.04 pd=56.51 ps=84.77 $ footer, 2.46 x control current
XMlp_ph5 lsp_ph5 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.5 nf=2 ad=4.567 as=9.135 pd=32.08 ps=64.16 $ latch header, 0.29 of the stage
XMcp_ph5 ph5 ph1 lsp_ph5 vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ cross-coupled, scaled with the core
XMcn_ph5 ph5 ph1 lsn_ph5 vss sky130_fd_pr__nfet_01v8 w=1.375 l=0.15 nf=1 ad=0.3987 as=0.3987 pd=3.33 ps=3.33 $ cross-coupled, scaled with the core
XMln_ph5 lsn_ph5 vcn vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.5 nf=1 ad=4.567 as=4.567 pd=32.08 ps=32.08 $ latch footer, 0.29 of the stage
XMlp_ph1 lsp_ph1 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.5 nf=2 ad=4.567 as=9.135 pd=32.08 ps=64.16 $ latch header, 0.29 of the stage
XMcp_ph1 ph1 ph5 lsp_ph1 vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ cross-coupled, scaled with the core
XMcn_ph1 ph1 ph5 lsn_ph1 vss sky130_fd_pr__nfet_01v8 w=1.375 l=0.15 nf=1 ad=0.3987 as=0.3987 pd=3.33 ps=3.33 $ cross-coupled, scaled with the core
XMln_ph1 lsn_ph1 vcn vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.5 nf=1 ad=4.567 as=4.567 pd=32.08 ps=32.08 $ latch footer, 0.29 of the stage
* stage ph2, ph6
XMhp_ph2 sp_ph2 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110.2 l=0.5 nf=7 ad=18.27 as=18.27 pd=128.3 ps=128.3 $ header, 2.45 x control current
XMip_ph2 ph2 ph5 sp_ph2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMin_ph2 ph2 ph5 sn_ph2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMhn_ph2 sn_ph2 vcn vss vss sky130_fd_pr__nfet_01v8 w=55.35 l=0.5 nf=4 ad=8.026 as=12.04 pd=56.51 ps=84.77 $ footer, 2.46 x control current
XMhp_ph6 sp_ph6 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110.2 l=0.5 nf=7 ad=18.27 as=18.27 pd=128.3 ps=128.3 $ header, 2.45 x control current
XMip_ph6 ph6 ph1 sp_ph6 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMin_ph6 ph6 ph1 sn_ph6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMhn_ph6 sn_ph6 vcn vss vss sky130_fd_pr__nfet_01v8 w=55.35 l=0.5 nf=4 ad=8.026 as=12.04 pd=56.51 ps=84.77 $ footer, 2.46 x control current
XMlp_ph2 lsp_ph2 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.5 nf=2 ad=4.567 as=9.135 pd=32.08 ps=64.16 $ latch header, 0.29 of the stage
XMcp_ph2 ph2 ph6 lsp_ph2 vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ cross-coupled, scaled with the core
XMcn_ph2 ph2 ph6 lsn_ph2 vss sky130_fd_pr__nfet_01v8 w=1.375 l=0.15 nf=1 ad=0.3987 as=0.3987 pd=3.33 ps=3.33 $ cross-coupled, scaled with the core
XMln_ph2 lsn_ph2 vcn vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.5 nf=1 ad=4.567 as=4.567 pd=32.08 ps=32.08 $ latch footer, 0.29 of the stage
XMlp_ph6 lsp_ph6 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.5 nf=2 ad=4.567 as=9.135 pd=32.08 ps=64.16 $ latch header, 0.29 of the stage
XMcp_ph6 ph6 ph2 lsp_ph6 vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ cross-coupled, scaled with the core
XMcn_ph6 ph6 ph2 lsn_ph6 vss sky130_fd_pr__nfet_01v8 w=1.375 l=0.15 nf=1 ad=0.3987 as=0.3987 pd=3.33 ps=3.33 $ cross-coupled, scaled with the core
XMln_ph6 lsn_ph6 vcn vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.5 nf=1 ad=4.567 as=4.567 pd=32.08 ps=32.08 $ latch footer, 0.29 of the stage
* stage ph7, ph3
XMhp_ph7 sp_ph7 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110.2 l=0.5 nf=7 ad=18.27 as=18.27 pd=128.3 ps=128.3 $ header, 2.45 x control current
XMip_ph7 ph7 ph2 sp_ph7 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMin_ph7 ph7 ph2 sn_ph7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMhn_ph7 sn_ph7 vcn vss vss sky130_fd_pr__nfet_01v8 w=55.35 l=0.5 nf=4 ad=8.026 as=12.04 pd=56.51 ps=84.77 $ footer, 2.46 x control current
XMhp_ph3 sp_ph3 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=110.2 l=0.5 nf=7 ad=18.27 as=18.27 pd=128.3 ps=128.3 $ header, 2.45 x control current
XMip_ph3 ph3 ph6 sp_ph3 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMin_ph3 ph3 ph6 sn_ph3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 times the first cut, so the drawn phase wire is a smaller share of the node
XMhn_ph3 sn_ph3 vcn vss vss sky130_fd_pr__nfet_01v8 w=55.35 l=0.5 nf=4 ad=8.026 as=12.04 pd=56.51 ps=84.77 $ footer, 2.46 x control current
XMlp_ph7 lsp_ph7 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.5 nf=2 ad=4.567 as=9.135 pd=32.08 ps=64.16 $ latch header, 0.29 of the stage
XMcp_ph7 ph7 ph3 lsp_ph7 vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ cross-coupled, scaled with the core
XMcn_ph7 ph7 ph3 lsn_ph7 vss sky130_fd_pr__nfet_01v8 w=1.375 l=0.15 nf=1 ad=0.3987 as=0.3987 pd=3.33 ps=3.33 $ cross-coupled, scaled with the core
XMln_ph7 lsn_ph7 vcn vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.5 nf=1 ad=4.567 as=4.567 pd=32.08 ps=32.08 $ latch footer, 0.29 of the stage
XMlp_ph3 lsp_ph3 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=0.5 nf=2 ad=4.567 as=9.135 pd=32.08 ps=64.16 $ latch header, 0.29 of the stage
XMcp_ph3 ph3 ph7 lsp_ph3 vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ cross-coupled, scaled with the core
XMcn_ph3 ph3 ph7 lsn_ph3 vss sky130_fd_pr__nfet_01v8 w=1.375 l=0.15 nf=1 ad=0.3987 as=0.3987 pd=3.33 ps=3.33 $ cross-coupled, scaled with the core
XMln_ph3 lsn_ph3 vcn vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=0.5 nf=1 ad=4.567 as=4.567 pd=32.08 ps=32.08 $ latch footer, 0.29 of the stage

* BAND CAPACITORS
* Channel capacitors with source and drain on the ring node. A band bit at 0 drives the shared
* gate to vdd and adds the channel, a bit at 1 drives it to vss so only the overlap remains.
* A floating gate here pumped charge from the ring and drifted the frequency by 0.3 % over 200 ns.
* l = 1 keeps the overlap and junction capacitance that a band left off still puts on the node
* small, which sets the fastest band at ss cold. Multi-finger banks of this device at l = 0.5, or
* at l = 1 under 2.4 um a finger, hit a kit bin that stops ngspice (Pclm not positive).
* The bank is 1.6 times the first cut because the drawn wire, fixed on every node, narrows
* each band's share of the node: at 1.25 times the extracted band 0 fine 0 ran at 584 MHz at
* fast, above 560 MHz.
XMgp0 bg0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive, weight 1 bank
XMgn0 bg0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate drive, weight 1 bank
XMgp1 bg1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive, weight 2 bank
XMgn1 bg1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate drive, weight 2 bank
XMgp2 bg2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive, weight 4 bank
XMgn2 bg2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate drive, weight 4 bank
XMgp3 bg3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive, weight 8 bank
XMgn3 bg3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate drive, weight 8 bank
XMbc0_ph0 ph0 bg0 ph0 vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=1 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ weight 1
XMbc1_ph0 ph0 bg1 ph0 vss sky130_fd_pr__nfet_01v8_lvt w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 $ weight 2
XMbc2_ph0 ph0 bg2 ph0 vss sky130_fd_pr__nfet_01v8_lvt w=7.68 l=1 nf=1 ad=2.227 as=2.227 pd=15.94 ps=15.94 $ weight 4
XMbc3_ph0 ph0 bg3 ph0 vss sky130_fd_pr__nfet_01v8_lvt w=15.36 l=1 nf=4 ad=2.227 as=3.341 pd=16.52 ps=24.78 $ weight 8
XMbc0_ph1 ph1 bg0 ph1 vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=1 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ weight 1
XMbc1_ph1 ph1 bg1 ph1 vss sky130_fd_pr__nfet_01v8_lvt w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 $ weight 2
XMbc2_ph1 ph1 bg2 ph1 vss sky130_fd_pr__nfet_01v8_lvt w=7.68 l=1 nf=1 ad=2.227 as=2.227 pd=15.94 ps=15.94 $ weight 4
XMbc3_ph1 ph1 bg3 ph1 vss sky130_fd_pr__nfet_01v8_lvt w=15.36 l=1 nf=4 ad=2.227 as=3.341 pd=16.52 ps=24.78 $ weight 8
XMbc0_ph2 ph2 bg0 ph2 vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=1 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ weight 1
XMbc1_ph2 ph2 bg1 ph2 vss sky130_fd_pr__nfet_01v8_lvt w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 $ weight 2
XMbc2_ph2 ph2 bg2 ph2 vss sky130_fd_pr__nfet_01v8_lvt w=7.68 l=1 nf=1 ad=2.227 as=2.227 pd=15.94 ps=15.94 $ weight 4
XMbc3_ph2 ph2 bg3 ph2 vss sky130_fd_pr__nfet_01v8_lvt w=15.36 l=1 nf=4 ad=2.227 as=3.341 pd=16.52 ps=24.78 $ weight 8
XMbc0_ph3 ph3 bg0 ph3 vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=1 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ weight 1
XMbc1_ph3 ph3 bg1 ph3 vss sky130_fd_pr__nfet_01v8_lvt w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 $ weight 2
XMbc2_ph3 ph3 bg2 ph3 vss sky130_fd_pr__nfet_01v8_lvt w=7.68 l=1 nf=1 ad=2.227 as=2.227 pd=15.94 ps=15.94 $ weight 4
XMbc3_ph3 ph3 bg3 ph3 vss sky130_fd_pr__nfet_01v8_lvt w=15.36 l=1 nf=4 ad=2.227 as=3.341 pd=16.52 ps=24.78 $ weight 8
XMbc0_ph4 ph4 bg0 ph4 vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=1 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ weight 1
XMbc1_ph4 ph4 bg1 ph4 vss sky130_fd_pr__nfet_01v8_lvt w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 $ weight 2
XMbc2_ph4 ph4 bg2 ph4 vss sky130_fd_pr__nfet_01v8_lvt w=7.68 l=1 nf=1 ad=2.227 as=2.227 pd=15.94 ps=15.94 $ weight 4
XMbc3_ph4 ph4 bg3 ph4 vss sky130_fd_pr__nfet_01v8_lvt w=15.36 l=1 nf=4 ad=2.227 as=3.341 pd=16.52 ps=24.78 $ weight 8
XMbc0_ph5 ph5 bg0 ph5 vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=1 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ weight 1
XMbc1_ph5 ph5 bg1 ph5 vss sky130_fd_pr__nfet_01v8_lvt w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 $ weight 2
XMbc2_ph5 ph5 bg2 ph5 vss sky130_fd_pr__nfet_01v8_lvt w=7.68 l=1 nf=1 ad=2.227 as=2.227 pd=15.94 ps=15.94 $ weight 4
XMbc3_ph5 ph5 bg3 ph5 vss sky130_fd_pr__nfet_01v8_lvt w=15.36 l=1 nf=4 ad=2.227 as=3.341 pd=16.52 ps=24.78 $ weight 8
XMbc0_ph6 ph6 bg0 ph6 vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=1 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ weight 1
XMbc1_ph6 ph6 bg1 ph6 vss sky130_fd_pr__nfet_01v8_lvt w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 $ weight 2
XMbc2_ph6 ph6 bg2 ph6 vss sky130_fd_pr__nfet_01v8_lvt w=7.68 l=1 nf=1 ad=2.227 as=2.227 pd=15.94 ps=15.94 $ weight 4
XMbc3_ph6 ph6 bg3 ph6 vss sky130_fd_pr__nfet_01v8_lvt w=15.36 l=1 nf=4 ad=2.227 as=3.341 pd=16.52 ps=24.78 $ weight 8
XMbc0_ph7 ph7 bg0 ph7 vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=1 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ weight 1
XMbc1_ph7 ph7 bg1 ph7 vss sky130_fd_pr__nfet_01v8_lvt w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26 $ weight 2
XMbc2_ph7 ph7 bg2 ph7 vss sky130_fd_pr__nfet_01v8_lvt w=7.68 l=1 nf=1 ad=2.227 as=2.227 pd=15.94 ps=15.94 $ weight 4
XMbc3_ph7 ph7 bg3 ph7 vss sky130_fd_pr__nfet_01v8_lvt w=15.36 l=1 nf=4 ad=2.227 as=3.341 pd=16.52 ps=24.78 $ weight 8

* STOP
* While enable is low, ph0 is held low and ph4 high against the starved first stage, so the ring
* waits in its differential state. The same two devices pull the ring out of the latched state
* where ph_k = ph_(k+4), which the starved cross-coupled pairs cannot leave on their own.
* Every other ring node carries the same two devices, switched off, for equal phase loads.
XMstn_ph0 ph0 stop0 vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ holds ph0 low, beats the header at ff; scaled with the header
XMstp_ph0 ph0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ equal load
XMstn_ph1 ph1 vss vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ equal load
XMstp_ph1 ph1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ equal load
XMstn_ph2 ph2 vss vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ equal load
XMstp_ph2 ph2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ equal load
XMstn_ph3 ph3 vss vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ equal load
XMstp_ph3 ph3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ equal load
XMstn_ph4 ph4 vss vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ equal load
XMstp_ph4 ph4 stop4 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ holds ph4 high, beats the footer; w=6 lost to a 1.5 times footer at ss, -40 C, and the ring stayed latched
XMstn_ph5 ph5 vss vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ equal load
XMstp_ph5 ph5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ equal load
XMstn_ph6 ph6 vss vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ equal load
XMstp_ph6 ph6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ equal load
XMstn_ph7 ph7 vss vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ equal load
XMstp_ph7 ph7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ equal load

* LATCH DETECT
* All four even phases, or all four odd ones, are high together only in the latched state. In
* oscillation ph_k and ph_(k+4) agree only near their crossing, while ph_(k+2) and ph_(k+6) sit
* at opposite rails, so neither NAND4 ever pulls low. Each phase drives one small nfet and pfet
* gate placed beside its own stage, because every femtofarad on a ring node slows the ring.
* The stop must let go in well under one lap of the ring (eight stage delays): held longer, the
* single edge it launched runs all the way round and the ring lands in the opposite latched
* state, which it did at ff with minimum gates here.
XMevn0 all_even_b ph0 even_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 asserts the stop within a few ns; at 0.42 the four-high stack took about 5 ns at ff, 125 C
XMevn1 even_n1 ph4 even_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 asserts the stop within a few ns; at 0.42 the four-high stack took about 5 ns at ff, 125 C
XMevn2 even_n2 ph2 even_n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 asserts the stop within a few ns; at 0.42 the four-high stack took about 5 ns at ff, 125 C
XMevn3 even_n3 ph6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 asserts the stop within a few ns; at 0.42 the four-high stack took about 5 ns at ff, 125 C
XMevp0 all_even_b ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=2 releases the stop fast: at 0.42 the stop held ph0 for a whole lap at ff and the ring fell into the opposite latched state
XMevp1 all_even_b ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=2 releases the stop fast: at 0.42 the stop held ph0 for a whole lap at ff and the ring fell into the opposite latched state
XMevp2 all_even_b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=2 releases the stop fast: at 0.42 the stop held ph0 for a whole lap at ff and the ring fell into the opposite latched state
XMevp3 all_even_b ph6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=2 releases the stop fast: at 0.42 the stop held ph0 for a whole lap at ff and the ring fell into the opposite latched state
XModn0 all_odd_b ph5 odd_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 asserts the stop within a few ns; at 0.42 the four-high stack took about 5 ns at ff, 125 C
XModn1 odd_n1 ph1 odd_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 asserts the stop within a few ns; at 0.42 the four-high stack took about 5 ns at ff, 125 C
XModn2 odd_n2 ph7 odd_n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 asserts the stop within a few ns; at 0.42 the four-high stack took about 5 ns at ff, 125 C
XModn3 odd_n3 ph3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 asserts the stop within a few ns; at 0.42 the four-high stack took about 5 ns at ff, 125 C
XModp0 all_odd_b ph5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=2 releases the stop fast: at 0.42 the stop held ph0 for a whole lap at ff and the ring fell into the opposite latched state
XModp1 all_odd_b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=2 releases the stop fast: at 0.42 the stop held ph0 for a whole lap at ff and the ring fell into the opposite latched state
XModp2 all_odd_b ph7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=2 releases the stop fast: at 0.42 the stop held ph0 for a whole lap at ff and the ring fell into the opposite latched state
XModp3 all_odd_b ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w=2 releases the stop fast: at 0.42 the stop held ph0 for a whole lap at ff and the ring fell into the opposite latched state
* stop0 = NAND(enable, all_even_b): ph0 is pulled low while enable is low or the even phases are all high
XMs0n1 stop0 enable stop0_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ releases the stop within a few stage delays
XMs0n2 stop0_n all_even_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ releases the stop within a few stage delays
XMs0p1 stop0 enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate
XMs0p2 stop0 all_even_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate
* stop4 = AND(enable, all_odd_b): ph4 is pulled high while enable is low or the odd phases are all high
XMs4n1 stop4_b enable stop4_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ releases the stop within a few stage delays
XMs4n2 stop4_n all_odd_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ releases the stop within a few stage delays
XMs4p1 stop4_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate
XMs4p2 stop4_b all_odd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate
XMs4p stop4 stop4_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ turns the w=15 stop pfet off within a few stage delays
XMs4n stop4 stop4_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the w=15 stop gate

* BIAS DECOUPLING
* The stage bias lines and the reference take kicks from the ring and, through the shared
* bias block, from the clocked samplers; unfiltered they moved the period by 0.3 % from one
* 10 ns window to the next.
XCibn ibn vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, ibn diode pole near 50 MHz
XCvcp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF on the header line
XCvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF on the footer line
.ends dco
