.subckt rx_lane inp inn
+ band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 prop_up prop_dn enable
+ peak0 peak1 peak2 term_trim0 term_trim1 term_trim2
+ scan_sel0 scan_sel1 scan_sel2 scan_cap off0 off1 off2 off3 off4 off5 offsign
+ rst_n
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ state0 state1 state2 state3 state4 state5 state6 state7
+ state8 state9 state10 state11 state12 state13 state14 state15
+ scan0 scan1 scan2 scan3
+ ck_div4 ck_div8 vdd_dco vdd_clock vdd_sampler vdd_detector vdd_demux vdd_front vss

* FRONT END
Xterm inp inn vcm term_trim0 term_trim1 term_trim2 vdd_front vss termination
Xbias ibn_ctle ibn_la ibn_dco ibn_scan vdd_front vss bias
Xctle inp inn eqp eqn peak0 peak1 peak2 ibn_ctle vdd_front vss ctle
Cw_eqp eqp vss 40f   $ wire estimate, CTLE to five samplers and the limiting amplifier
Cw_eqn eqn vss 40f   $ wire estimate

* SAMPLERS
Xs_d0 eqp eqn ck0 d0 d0b vdd_sampler vss sampler
Xs_e90 eqp eqn ck2 e90 e90b vdd_sampler vss sampler
Xs_d180 eqp eqn ck4 d180 d180b vdd_sampler vss sampler
Xs_e270 eqp eqn ck6 e270 e270b vdd_sampler vss sampler
Xs_scan eqp eqn ck_scan off0 off1 off2 off3 off4 off5 offsign scan scanb ibn_scan vdd_sampler vss scan_sampler
Cw_d0 d0 vss 10f     $ wire estimate, sampler to demux
Cw_e90 e90 vss 10f   $ wire estimate
Cw_d180 d180 vss 10f $ wire estimate
Cw_e270 e270 vss 10f $ wire estimate
Cw_scan scan vss 10f $ wire estimate

* CLOCKS
Xdco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 prop_up prop_dn enable ibn_dco
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_dco vss dco
Xcb0 ph0 ck0 vdd_clock vss clock_buffer
Xcb1 ph1 ck1 vdd_clock vss clock_buffer
Xcb2 ph2 ck2 vdd_clock vss clock_buffer
Xcb3 ph3 ck3 vdd_clock vss clock_buffer
Xcb4 ph4 ck4 vdd_clock vss clock_buffer
Xcb5 ph5 ck5 vdd_clock vss clock_buffer
Xcb6 ph6 ck6 vdd_clock vss clock_buffer
Xcb7 ph7 ck7 vdd_clock vss clock_buffer
Cw_ck0 ck0 vss 30f   $ wire estimate, clock spine
Cw_ck1 ck1 vss 30f   $ wire estimate
Cw_ck2 ck2 vss 30f   $ wire estimate
Cw_ck3 ck3 vss 30f   $ wire estimate
Cw_ck4 ck4 vss 30f   $ wire estimate
Cw_ck5 ck5 vss 30f   $ wire estimate
Cw_ck6 ck6 vss 30f   $ wire estimate
Cw_ck7 ck7 vss 30f   $ wire estimate

* ROTATIONAL DETECTOR FRONT
Xla eqp eqn lad ibn_la vdd_front vss limiting_amp
Cw_lad lad vss 20f   $ wire estimate, to four flops
Xdet0 ck0 lad q0 vdd_detector vss det_flop
Xdet45 ck1 lad q45 vdd_detector vss det_flop
Xdet90 ck2 lad q90 vdd_detector vss det_flop
Xdet135 ck3 lad q135 vdd_detector vss det_flop
Cw_q0 q0 vss 10f     $ wire estimate
Cw_q45 q45 vss 10f   $ wire estimate
Cw_q90 q90 vss 10f   $ wire estimate
Cw_q135 q135 vss 10f $ wire estimate
Xenc q0 q45 q90 q135 ck0 ck4 s0r s1r s0f s1f vdd_detector vss state_encoder
Cw_s0r s0r vss 10f   $ wire estimate
Cw_s1r s1r vss 10f   $ wire estimate
Cw_s0f s0f vss 10f   $ wire estimate
Cw_s1f s1f vss 10f   $ wire estimate

* SCAN CLOCKS
* The capture mux picks ck0 or ck4 so the scan bit is retimed 0.4 to 1.2 ns after its sample
Xpm_scan ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 scan_sel0 scan_sel1 scan_sel2 ck_scan vdd_demux vss phase_mux
Xpm_cap ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vss vss scan_cap ck_scap vdd_demux vss phase_mux
Cw_ck_scan ck_scan vss 20f $ wire estimate
Cw_ck_scap ck_scap vss 20f $ wire estimate

* DIVIDER
* Clocked from ck2 so ck_div4 lands midway between the shift-register updates on ck0 and ck4
Xdiv ck2 rst_n ck_div4 ck_div8 vdd_demux vss divider
Cw_ck_div4 ck_div4 vss 100f $ wire estimate, nine demuxes and the logic

* DEMUX
* edge[k] is the edge sample just before data[k]; state[4i+1:4i] is taken on ck0, state[4i+3:4i+2] on ck4
Xdm_d0 d0 ck4 ck_div4 data0 data2 data4 data6 vdd_demux vss demux
Xdm_d180 d180 ck0 ck_div4 data1 data3 data5 data7 vdd_demux vss demux
Xdm_e270 e270 ck4 ck_div4 edge0 edge2 edge4 edge6 vdd_demux vss demux
Xdm_e90 e90 ck0 ck_div4 edge1 edge3 edge5 edge7 vdd_demux vss demux
Xdm_s0r s0r ck4 ck_div4 state0 state4 state8 state12 vdd_demux vss demux
Xdm_s1r s1r ck4 ck_div4 state1 state5 state9 state13 vdd_demux vss demux
Xdm_s0f s0f ck0 ck_div4 state2 state6 state10 state14 vdd_demux vss demux
Xdm_s1f s1f ck0 ck_div4 state3 state7 state11 state15 vdd_demux vss demux
Xdm_scan scan ck_scap ck_div4 scan0 scan1 scan2 scan3 vdd_demux vss demux
.ends rx_lane
