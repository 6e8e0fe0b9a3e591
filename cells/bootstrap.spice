.subckt bootstrap vin gate track vdd vss

* boost capacitor
* 1.6 pF is over 10x the worst gate load (gate_p: 41 um of input switches plus 30 fF of wire, about 110 fF)
xcb boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* track inverters
* track_b rises over about 0.3 ns, so that the gate can follow the bottom plate down through xpass
xinv1_n track_b track vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_p track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_n track_d track_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p track_d track_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* delay for the bottom plate hold, released after the boost has started
xinv3_n track_slow track_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p track_slow track_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay_cap track_slow vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xinv4_n track_slow_b track_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_p track_slow_b track_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5_n track_late track_slow_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv5_p track_late track_slow_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down enable, off at once when tracking starts and on only after track_d when it ends
xenable_na pull_enable track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_nb pull_enable track_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_pa enable_mid track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_pb pull_enable track_d enable_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* recharge during hold
* wells on boost_top, which rises above vdd while tracking
xcharge boost_top gate vdd boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 um pulls the bottom plate down against xinput, so that the gate first falls towards vdd, and slowly enough for xpass to follow
xbottom_reset boost_bottom track_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* holds the bottom plate at vss until the gate has turned xinput on, which would otherwise supply the gate charge from a floating node
xbottom_hold boost_bottom track_late vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* boost path
* 4 um: it charges the gate load within about 1 ns, and the pull-down must still overcome it when tracking ends
xpass gate pass_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak, because it fights xpass_on across the boost capacitor when tracking starts
xpass_off pass_gate gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_on pass_gate track_d boost_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds pass_gate on the input so that xpass sees no more than the boost voltage
xpass_hold pass_gate gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um keeps the input drop small against the 100 ohm source
xinput vin gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate pull-down, two cascodes
* 12 um each turns the switches off within about 0.5 ns, against xpass
* the upper cascode sits in its own p-well in deep n-well, with its body on its source
* its p-well to deep n-well diode (pw2dn) is left out, because ngspice stops on the kit's model in transient
xcascode_top gate vdd cascode_mid cascode_mid sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcascode_low cascode_mid vdd cascode_low vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpull_down cascode_low pull_enable vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ties cascode_mid to vdd while tracking, so that neither cascode sees more than the boosted gate less vdd
xmid_tie cascode_mid track_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bootstrap
