ottsar sampling network, 3.0 Vpp differential tone at 31/64 of fs

.param fs=5meg fin={31/64*fs} period={1/fs} first_edge=200n
.param amplitude=0.75 phase_deg={0.2*180/3.14159265}

* supplies: the sampling blocks on their own source, so that their power can be read
vdd vdd 0 {vdd}
vdd_aux vdd_aux 0 {vdd}

* reference and input through 100 ohm a side
vrefp_source vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 100
vrefn_source vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 100
vinp_source vinp_source 0 sin({vcmi} {amplitude} {fin} 0 0 {phase_deg})
rinp vinp_source vinp 100
vinn_source vinn_source 0 sin({vcmi} {-amplitude} {fin} 0 0 {phase_deg})
rinn vinn_source vinn 100

* clk with 1 ns edges
vclk clk_source 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2-1n} {period})
rclk clk_source clk 100
vckb ckb 0 0

* controller outputs: each sample's ideal code on up and dn, and track_req, with 0.2 ns edges
.include $ROOT/benches/sampling_codes.inc

* blocks
xbias vrefp vrefn vcm ibias_dl vdd_aux 0 bias
xboot_p vinp gate_p track vdd 0 bootstrap
xboot_n vinn gate_n track vdd 0 bootstrap
xboot_l vcm gate_l track vdd 0 bootstrap
xboot_cm vcm gate_cm track_top vdd 0 bootstrap
xphases clk track_req track_top track drive vdd 0 phases
xdriver up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drive
+ rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0
+ rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3 rn_pl2 rn_pl1 rn_pl0
+ rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0
+ rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4 rn_nl3 rn_nl2 rn_nl1 rn_nl0
+ rp_dum rn_dum vdd 0 dac_driver
xdac top_p top_n vinp vinn vcm vrefp vrefn gate_p gate_n gate_l gate_cm
+ rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0
+ rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3 rn_pl2 rn_pl1 rn_pl0
+ rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0
+ rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4 rn_nl3 rn_nl2 rn_nl1 rn_nl0
+ rp_dum rn_dum vdd 0 dac_array
* the comparator loads the top plates and stays reset
xcomp top_n top_p ckb dec vdd_aux 0 comparator
* the delay line's input mirror loads ibias_dl
xdl_mirror ibias_dl ibias_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads between blocks, estimated as at the top level
cw_clk clk 0 10f
cw_track track 0 15f
cw_track_top track_top 0 10f
cw_drive drive 0 15f

.options reltol=1e-4
.save v(vdd) v(vrefp_source) v(vrefn_source) v(top_p) v(top_n) v(clk) v(track_req) v(track_top) v(track) v(drive) v(vinp) v(vinn) v(vcm)
+ v(gate_p) v(gate_n) v(gate_l) v(gate_cm) v(vrefp) v(vrefn) i(vdd) i(vrefp_source) i(vrefn_source)
+ v(up8) v(up7) v(up6) v(up5) v(up4) v(up3) v(up2) v(up1) v(up0)
+ v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
+ v(xboot_p.track_b) v(xboot_p.track_d) v(xboot_p.track_d1) v(xboot_p.track_d2) v(xboot_p.reset_gate) v(xboot_p.enable_mid)
+ v(xboot_p.pull_enable) v(xboot_p.boost_top) v(xboot_p.boost_bottom) v(xboot_p.pass_gate) v(xboot_p.cascode_mid) v(xboot_p.cascode_low)
+ v(xboot_n.track_b) v(xboot_n.track_d) v(xboot_n.track_d1) v(xboot_n.track_d2) v(xboot_n.reset_gate) v(xboot_n.enable_mid)
+ v(xboot_n.pull_enable) v(xboot_n.boost_top) v(xboot_n.boost_bottom) v(xboot_n.pass_gate) v(xboot_n.cascode_mid) v(xboot_n.cascode_low)
+ v(xboot_l.track_b) v(xboot_l.track_d) v(xboot_l.track_d1) v(xboot_l.track_d2) v(xboot_l.reset_gate) v(xboot_l.enable_mid)
+ v(xboot_l.pull_enable) v(xboot_l.boost_top) v(xboot_l.boost_bottom) v(xboot_l.pass_gate) v(xboot_l.cascode_mid) v(xboot_l.cascode_low)
+ v(xboot_cm.track_b) v(xboot_cm.track_d) v(xboot_cm.track_d1) v(xboot_cm.track_d2) v(xboot_cm.reset_gate) v(xboot_cm.enable_mid)
+ v(xboot_cm.pull_enable) v(xboot_cm.boost_top) v(xboot_cm.boost_bottom) v(xboot_cm.pass_gate) v(xboot_cm.cascode_mid) v(xboot_cm.cascode_low)

.control
set num_threads=1
set filetype=binary
tran 0.05n 13.4u 0 5n
write sampling.raw
.endc

.end
