.subckt bootstrap vin gate track vdd vss

* boost capacitor
* 1.6 pF is over 10x the worst gate load (gate_p: 41 um of input switches plus 30 fF of wire, about 110 fF)
xcb boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* track inverters
* the mim loads slow the edges, so that their feedthrough bumps stay within 50 mV of the rails at ff
xinv1_n track_b track vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_p track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_b track_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xinv2_n track_d track_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p track_d track_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_d track_d vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* pull-down enable, off at once when tracking starts and on only after track_d when it ends
* small, so that its edges couple little into the gate and enable_mid
xenable_na pull_enable track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_nb pull_enable track_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_pa enable_mid track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_pb pull_enable track_d enable_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plate reset, about 0.3 ns after track_d on both edges
* It holds the bottom plate while the gate starts to rise, because a floating plate would be dragged below
* vss. When tracking ends it waits until the gate is low, so that xinput never conducts into it.
xdelay1_n track_d1 track_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1_p track_d1 track_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay_cap track_d1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdelay2_n track_d2 track_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_p track_d2 track_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_n reset_gate track_d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_p reset_gate track_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 14 um holds the plate within about 45 mV of vss against the first rise of the gate, with the
* drawn array's 116 fF of wiring on gate_l
xbottom_reset boost_bottom reset_gate vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* recharge during hold
* wells on boost_top, which rises above vdd while tracking
* 12 um also holds boost_top near vdd while the gate starts to rise, which keeps the bottom plate from dipping
xcharge boost_top gate vdd boost_top sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* boost path
* 4 um: it charges the gate load within about 1 ns
xpass gate pass_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak, because it fights xpass_on across the boost capacitor when tracking starts
* xpass_on is 1 um, so that the rise of track_d lifts pass_gate little above boost_top
xpass_off pass_gate gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_on pass_gate track_d boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds pass_gate on the input so that xpass sees no more than the boost voltage
xpass_hold pass_gate gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8 um lifts the bottom plate as fast as the gate rises
xinput vin gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate pull-down, two cascodes
* The upper cascode takes its gate from boost_top, so that it follows the gate and keeps its own Vds near
* Vt. xpass stays on while the gate falls, and the whole boost capacitor comes down with it.
* Both cascodes sit in their own p-wells in deep n-well, with the body on the source, because cascode_mid
* follows the gate up to about 3 V while tracking.
xcascode_top gate boost_top cascode_mid cascode_mid sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcascode_low cascode_mid vdd cascode_low cascode_low sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 4 um sets the fall of the gate to about 0.5 ns
xpull_down cascode_low pull_enable vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode_low floats while tracking, and the deep n-well on boost_top lifts it through the p-well junction.
* 34 fF keeps it near 1.55 V at 1.9 V, where it reached 1.97 V and overstressed xpull_down.
xlow_cap cascode_low vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* well junctions
* The deep n-well is tied to boost_top, which stays above both p-wells. On vdd it would be
* forward-biased by about 1 V while cascode_mid follows the gate up.
* areas estimated for two p-wells of about 6 x 5 um side by side in one deep n-well of about 17.5 x 8 um
* The kit's pw2dn and ps2dn subcircuits are copied below without rs. ngspice reads their area in um2 but
* rs per m2, so rs comes out near 30 pohm and every transient stops with a time step too small, even
* for one reverse-biased junction. The other parameters, and their corner switches, are the kit's.
dwell_top cascode_mid boost_top pw2dn_junction area=30 pj=22
dwell_low cascode_low boost_top pw2dn_junction area=30 pj=22
ddeep_nwell vss boost_top ps2dn_junction area=140 pj=51
.model pw2dn_junction d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3.0 tref=30
.model ps2dn_junction d level=3 tlevc=1 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 eg=1.17 xti=1.0 tref=30

.ends bootstrap
