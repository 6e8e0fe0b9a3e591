.subckt dac_unit1 top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends dac_unit1

* units nest in pairs, so that each stays its own instance (copies made with m share one mismatch draw)
.subckt dac_unit2 top bottom
xa top bottom dac_unit1
xb top bottom dac_unit1
.ends dac_unit2

.subckt dac_unit4 top bottom
xa top bottom dac_unit2
xb top bottom dac_unit2
.ends dac_unit4

.subckt dac_unit8 top bottom
xa top bottom dac_unit4
xb top bottom dac_unit4
.ends dac_unit8

.subckt dac_unit16 top bottom
xa top bottom dac_unit8
xb top bottom dac_unit8
.ends dac_unit16

.subckt dac_unit32 top bottom
xa top bottom dac_unit16
xb top bottom dac_unit16
.ends dac_unit32

.subckt dac_unit64 top bottom
xa top bottom dac_unit32
xb top bottom dac_unit32
.ends dac_unit64

.subckt dac_unit128 top bottom
xa top bottom dac_unit64
xb top bottom dac_unit64
.ends dac_unit128

.subckt dac_unit256 top bottom
xa top bottom dac_unit128
xb top bottom dac_unit128
.ends dac_unit256

* switch widths scale with the weight down to the 0.42 um minimum
* input switch: 20 um on 256 units keeps its ron near 45 ohm and nearly flat, so the boosted switch adds little distortion to the 100 ohm source
* vrefp switch: 32 um on 256 units, because its vgs is only vrefp
* vrefn switch: 12 um on 256 units, for a bit step settled through the 100 ohm reference within 2.5 ns

.subckt dac_half_h top vin gate_in vcm gate_l rp8 rp7 rp6 rp5 rp4 rp3 rp2 rp1 rp0 rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0 rp_dummy vrefp vrefn vdd vss
* weight 256
x8 top bottom8 dac_unit256
xp8 bottom8 rp8 vrefp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn8 bottom8 rn8 vrefn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* weight 128
x7 top bottom7 dac_unit128
xp7 bottom7 rp7 vrefp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn7 bottom7 rn7 vrefn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* weight 64
x6 top bottom6 dac_unit64
xp6 bottom6 rp6 vrefp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn6 bottom6 rn6 vrefn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* weight 32
x5 top bottom5 dac_unit32
xp5 bottom5 rp5 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5 bottom5 rn5 vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* weight 16
x4 top bottom4 dac_unit16
xp4 bottom4 rp4 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 bottom4 rn4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* weight 8
x3 top bottom3 dac_unit8
xp3 bottom3 rp3 vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 bottom3 rn3 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weight 4
x2 top bottom2 dac_unit4
xp2 bottom2 rp2 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 bottom2 rn2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weight 2
x1 top bottom1 dac_unit2
xp1 bottom1 rp1 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 bottom1 rn1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weight 1
x0 top bottom0 dac_unit1
xp0 bottom0 rp0 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0 bottom0 rn0 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy
xdum top bottom_dummy dac_unit1
xp_dummy bottom_dummy rp_dummy vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input switches on the input
xin8 vin gate_in bottom8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin7 vin gate_in bottom7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin6 vin gate_in bottom6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin5 vin gate_in bottom5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin4 vin gate_in bottom4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xin3 vin gate_in bottom3 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xin2 vin gate_in bottom2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input switches on vcm
* Groups 1 and 0 and the dummy sample vcm, so the input sees 508 of the 512 units that the DAC
* steps span and the full scale is 3.0 x 512/508 = 3.024 Vpp, about 12 mV beyond 1.5 V at each
* end for the comparator's offset. Group 2 is the next to move here (3.0 x 512/504 Vpp). The
* model (VCM_GROUPS), the layout (vcm_groups) and scripts/model_parameters.py hold the same set.
xin1 vcm gate_l bottom1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin0 vcm gate_l bottom0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_dummy vcm gate_l bottom_dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_half_h


* vcm switch: a quarter of the input switch, since vcm does not move while tracking

.subckt dac_half_l top vcm gate_l rp8 rp7 rp6 rp5 rp4 rp3 rp2 rp1 rp0 rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0 rn_dummy vrefp vrefn vdd vss
* weight 256
x8 top bottom8 dac_unit256
xin8 vcm gate_l bottom8 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp8 bottom8 rp8 vrefp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn8 bottom8 rn8 vrefn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* weight 128
x7 top bottom7 dac_unit128
xin7 vcm gate_l bottom7 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp7 bottom7 rp7 vrefp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn7 bottom7 rn7 vrefn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* weight 64
x6 top bottom6 dac_unit64
xin6 vcm gate_l bottom6 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xp6 bottom6 rp6 vrefp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn6 bottom6 rn6 vrefn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* weight 32
x5 top bottom5 dac_unit32
xin5 vcm gate_l bottom5 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xp5 bottom5 rp5 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5 bottom5 rn5 vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* weight 16
x4 top bottom4 dac_unit16
xin4 vcm gate_l bottom4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 bottom4 rp4 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 bottom4 rn4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* weight 8
x3 top bottom3 dac_unit8
xin3 vcm gate_l bottom3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 bottom3 rp3 vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 bottom3 rn3 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weight 4
x2 top bottom2 dac_unit4
xin2 vcm gate_l bottom2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 bottom2 rp2 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 bottom2 rn2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weight 2
x1 top bottom1 dac_unit2
xin1 vcm gate_l bottom1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 bottom1 rp1 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 bottom1 rn1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weight 1
x0 top bottom0 dac_unit1
xin0 vcm gate_l bottom0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0 bottom0 rp0 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0 bottom0 rn0 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy
xdum top bottom_dummy dac_unit1
xin_dummy vcm gate_l bottom_dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_dummy bottom_dummy rn_dummy vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_half_l


.subckt dac_array top_p top_n vinp vinn vcm vrefp vrefn gate_p gate_n gate_l gate_cm rp_ph8 rp_ph7 rp_ph6
+ rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6 rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0
+ rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6 rn_pl5 rn_pl4 rn_pl3
+ rn_pl2 rn_pl1 rn_pl0 rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6
+ rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0 rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0
+ rn_nl8 rn_nl7 rn_nl6 rn_nl5 rn_nl4 rn_nl3 rn_nl2 rn_nl1 rn_nl0 rp_dum rn_dum vdd vss

* p side
xph top_p vinp gate_p vcm gate_l rp_ph8 rp_ph7 rp_ph6 rp_ph5 rp_ph4 rp_ph3 rp_ph2 rp_ph1 rp_ph0 rn_ph8 rn_ph7 rn_ph6
+ rn_ph5 rn_ph4 rn_ph3 rn_ph2 rn_ph1 rn_ph0 rp_dum vrefp vrefn vdd vss dac_half_h
xpl top_p vcm gate_l rp_pl8 rp_pl7 rp_pl6 rp_pl5 rp_pl4 rp_pl3 rp_pl2 rp_pl1 rp_pl0 rn_pl8 rn_pl7 rn_pl6
+ rn_pl5 rn_pl4 rn_pl3 rn_pl2 rn_pl1 rn_pl0 rn_dum vrefp vrefn vdd vss dac_half_l

* n side
xnh top_n vinn gate_n vcm gate_l rp_nh8 rp_nh7 rp_nh6 rp_nh5 rp_nh4 rp_nh3 rp_nh2 rp_nh1 rp_nh0 rn_nh8 rn_nh7 rn_nh6
+ rn_nh5 rn_nh4 rn_nh3 rn_nh2 rn_nh1 rn_nh0 rp_dum vrefp vrefn vdd vss dac_half_h
xnl top_n vcm gate_l rp_nl8 rp_nl7 rp_nl6 rp_nl5 rp_nl4 rp_nl3 rp_nl2 rp_nl1 rp_nl0 rn_nl8 rn_nl7 rn_nl6
+ rn_nl5 rn_nl4 rn_nl3 rn_nl2 rn_nl1 rn_nl0 rn_dum vrefp vrefn vdd vss dac_half_l

* top plates
* the short carries the whole differential tracking current, so it matches the largest input switch
xshort top_p gate_cm top_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtop_p top_p gate_cm vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop_n top_n gate_cm vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends dac_array
