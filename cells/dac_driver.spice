.subckt dac_driver_pair drive drive_b select rn_first rp_first rp_second rn_second vdd vss
+ wn_rn=0.42 wp_rn=0.84 wn_rp=0.42 wp_rp=0.84 wn_stack=0.42

* rn_first falls as soon as select rises
* select sits at the vdd end of the pull-up so that, should select fall with drive high,
* rn_first rises after rp_second
xrn_first_n1 rn_first drive_b vss vss sky130_fd_pr__nfet_01v8 w={wn_rn} l=0.15 ad={0.29*wn_rn} as={0.29*wn_rn} pd={2*(wn_rn+0.29)} ps={2*(wn_rn+0.29)}
xrn_first_n2 rn_first select vss vss sky130_fd_pr__nfet_01v8 w={wn_rn} l=0.15 ad={0.29*wn_rn} as={0.29*wn_rn} pd={2*(wn_rn+0.29)} ps={2*(wn_rn+0.29)}
xrn_first_p1 rn_first_mid select vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp_rn} l=0.15 ad={0.29*2*wp_rn} as={0.29*2*wp_rn} pd={2*(2*wp_rn+0.29)} ps={2*(2*wp_rn+0.29)}
xrn_first_p2 rn_first drive_b rn_first_mid vdd sky130_fd_pr__pfet_01v8 w={2*wp_rn} l=0.15 ad={0.29*2*wp_rn} as={0.29*2*wp_rn} pd={2*(2*wp_rn+0.29)} ps={2*(2*wp_rn+0.29)}

* rp_first follows rn_first
xrp_first_n rp_first rn_first vss vss sky130_fd_pr__nfet_01v8 w={wn_rp} l=0.15 ad={0.29*wn_rp} as={0.29*wn_rp} pd={2*(wn_rp+0.29)} ps={2*(wn_rp+0.29)}
xrp_first_p rp_first rn_first vdd vdd sky130_fd_pr__pfet_01v8 w={wp_rp} l=0.15 ad={0.29*wp_rp} as={0.29*wp_rp} pd={2*(wp_rp+0.29)} ps={2*(wp_rp+0.29)}

* rp_second falls only after rp_first has risen
* rp_first arrives last on a select rise, so its device is next to the output
* the stack is 2.5 times the rp inverter at bits 6 to 8 and minimum below, where the slower fall
* widens the break-before-make gap
xrp_second_n1 rp_second rp_first rp_second_mid1 vss sky130_fd_pr__nfet_01v8 w={wn_stack} l=0.15 ad={0.29*wn_stack} as={0.29*wn_stack} pd={2*(wn_stack+0.29)} ps={2*(wn_stack+0.29)}
xrp_second_n2 rp_second_mid1 select rp_second_mid2 vss sky130_fd_pr__nfet_01v8 w={wn_stack} l=0.15 ad={0.29*wn_stack} as={0.29*wn_stack} pd={2*(wn_stack+0.29)} ps={2*(wn_stack+0.29)}
xrp_second_n3 rp_second_mid2 drive vss vss sky130_fd_pr__nfet_01v8 w={wn_stack} l=0.15 ad={0.29*wn_stack} as={0.29*wn_stack} pd={2*(wn_stack+0.29)} ps={2*(wn_stack+0.29)}
xrp_second_p1 rp_second rp_first vdd vdd sky130_fd_pr__pfet_01v8 w={wp_rp} l=0.15 ad={0.29*wp_rp} as={0.29*wp_rp} pd={2*(wp_rp+0.29)} ps={2*(wp_rp+0.29)}
xrp_second_p2 rp_second select vdd vdd sky130_fd_pr__pfet_01v8 w={wp_rp} l=0.15 ad={0.29*wp_rp} as={0.29*wp_rp} pd={2*(wp_rp+0.29)} ps={2*(wp_rp+0.29)}
xrp_second_p3 rp_second drive vdd vdd sky130_fd_pr__pfet_01v8 w={wp_rp} l=0.15 ad={0.29*wp_rp} as={0.29*wp_rp} pd={2*(wp_rp+0.29)} ps={2*(wp_rp+0.29)}

* rn_second follows rp_second
xrn_second_n rn_second rp_second vss vss sky130_fd_pr__nfet_01v8 w={wn_rn} l=0.15 ad={0.29*wn_rn} as={0.29*wn_rn} pd={2*(wn_rn+0.29)} ps={2*(wn_rn+0.29)}
xrn_second_p rn_second rp_second vdd vdd sky130_fd_pr__pfet_01v8 w={wp_rn} l=0.15 ad={0.29*wp_rn} as={0.29*wp_rn} pd={2*(wp_rn+0.29)} ps={2*(wp_rn+0.29)}
.ends dac_driver_pair

.subckt dac_driver up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drive rp_ph8 rp_ph7
+ rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1
+ rn_ph0 rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4
+ rn_pl3 rn_pl2 rn_pl1 rn_pl0 rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7
+ rn_nh6 rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0 rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1
+ rp_nl0 rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4 rn_nl3 rn_nl2 rn_nl1 rn_nl0 rp_dum rn_dum vdd vss

* drive buffers
* rn_dum is the buffered drive for 18 nand inputs and the L dummies, about 65 um of gate
* rp_dum is its complement for 18 nor inputs and the H dummies, about 55 um of gate
xdrive_in_n drive_in_b drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_in_p drive_in_b drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_buf_n rn_dum drive_in_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive_buf_p rn_dum drive_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrive_b_n rp_dum rn_dum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_b_p rp_dum rn_dum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one pair per bit and select
* dn turns rn_nl and rp_ph off, then rp_nl and rn_ph on, and up does the same with pl and nh
* rp stages are sized for the vrefp PMOS and rn stages for the vrefn NMOS, about 1/10 of the switch
* width at bits 8 and 7 so that the switch gates swing within about 0.2 ns, 1/16 at bit 6, minimum below

xdn8 rn_dum rp_dum dn8 rn_nl8 rp_ph8 rp_nl8 rn_ph8 vdd vss dac_driver_pair wn_rn=1.5 wp_rn=3 wn_rp=3 wp_rp=6 wn_stack=7.5
xdn7 rn_dum rp_dum dn7 rn_nl7 rp_ph7 rp_nl7 rn_ph7 vdd vss dac_driver_pair wn_rn=0.75 wp_rn=1.5 wn_rp=1.5 wp_rp=3 wn_stack=3.75
xdn6 rn_dum rp_dum dn6 rn_nl6 rp_ph6 rp_nl6 rn_ph6 vdd vss dac_driver_pair wn_rp=0.5 wp_rp=1 wn_stack=1.25
xdn5 rn_dum rp_dum dn5 rn_nl5 rp_ph5 rp_nl5 rn_ph5 vdd vss dac_driver_pair
xdn4 rn_dum rp_dum dn4 rn_nl4 rp_ph4 rp_nl4 rn_ph4 vdd vss dac_driver_pair
xdn3 rn_dum rp_dum dn3 rn_nl3 rp_ph3 rp_nl3 rn_ph3 vdd vss dac_driver_pair
xdn2 rn_dum rp_dum dn2 rn_nl2 rp_ph2 rp_nl2 rn_ph2 vdd vss dac_driver_pair
xdn1 rn_dum rp_dum dn1 rn_nl1 rp_ph1 rp_nl1 rn_ph1 vdd vss dac_driver_pair
xdn0 rn_dum rp_dum dn0 rn_nl0 rp_ph0 rp_nl0 rn_ph0 vdd vss dac_driver_pair

xup8 rn_dum rp_dum up8 rn_pl8 rp_nh8 rp_pl8 rn_nh8 vdd vss dac_driver_pair wn_rn=1.5 wp_rn=3 wn_rp=3 wp_rp=6 wn_stack=7.5
xup7 rn_dum rp_dum up7 rn_pl7 rp_nh7 rp_pl7 rn_nh7 vdd vss dac_driver_pair wn_rn=0.75 wp_rn=1.5 wn_rp=1.5 wp_rp=3 wn_stack=3.75
xup6 rn_dum rp_dum up6 rn_pl6 rp_nh6 rp_pl6 rn_nh6 vdd vss dac_driver_pair wn_rp=0.5 wp_rp=1 wn_stack=1.25
xup5 rn_dum rp_dum up5 rn_pl5 rp_nh5 rp_pl5 rn_nh5 vdd vss dac_driver_pair
xup4 rn_dum rp_dum up4 rn_pl4 rp_nh4 rp_pl4 rn_nh4 vdd vss dac_driver_pair
xup3 rn_dum rp_dum up3 rn_pl3 rp_nh3 rp_pl3 rn_nh3 vdd vss dac_driver_pair
xup2 rn_dum rp_dum up2 rn_pl2 rp_nh2 rp_pl2 rn_nh2 vdd vss dac_driver_pair
xup1 rn_dum rp_dum up1 rn_pl1 rp_nh1 rp_pl1 rn_nh1 vdd vss dac_driver_pair
xup0 rn_dum rp_dum up0 rn_pl0 rp_nh0 rp_pl0 rn_nh0 vdd vss dac_driver_pair
.ends dac_driver
