.subckt ottsar vinp vinn vrefp vrefn clk ckb dec up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ ring_en track_req code3 code2 code1 code0 vdd vss

xbias vrefp vrefn vcm ibias_dl vdd vss bias

* input and vcm bootstraps
xboot_p vinp gate_p track vdd vss bootstrap
xboot_n vinn gate_n track vdd vss bootstrap
xboot_l vcm gate_l track vdd vss bootstrap
xboot_cm vcm gate_cm track_top vdd vss bootstrap

xphases clk track_req track_top track drive vdd vss phases

xdriver up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drive
+ rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0
+ rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3 rn_pl2 rn_pl1 rn_pl0
+ rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0
+ rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4 rn_nl3 rn_nl2 rn_nl1 rn_nl0
+ rp_dum rn_dum
+ vdd vss dac_driver

xdac top_p top_n vinp vinn vcm vrefp vrefn gate_p gate_n gate_l gate_cm
+ rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0
+ rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3 rn_pl2 rn_pl1 rn_pl0
+ rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6 rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0
+ rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4 rn_nl3 rn_nl2 rn_nl1 rn_nl0
+ rp_dum rn_dum
+ vdd vss dac_array

* inp on top_n, because the top plates move against the input
xcomp top_n top_p ckb dec vdd vss comparator

xdelay ring_en drive code3 code2 code1 code0 ckb ibias_dl vdd vss delay_line

* timing nets between blocks, estimated wire loads
cw_clk clk vss 10f
cw_track track vss 15f
cw_track_top track_top vss 10f
cw_drive drive vss 15f
cw_ckb ckb vss 15f
cw_dec dec vss 5f
.ends ottsar
