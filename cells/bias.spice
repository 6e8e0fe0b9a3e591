.subckt bias vrefp vrefn vcm ibias_dl vdd vss

* vcm divider from the supply, 45 uA at tt
* Range scaling needs only one vcm shared by the L halves and the top plates, so it may follow vdd/2.
* A divider on the reference would draw its current through the 100 ohm sources and shrink the full scale.
* 20k a side: the residual charge of the L halves and top plates (about 1.5 uA) moves vcm by about 15 mV
xr_top vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=37.5
xr_bottom vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=37.5
* 10 pF of mim and about 40 pF of gate oxide, inverted at 0.9 V, hold vcm when the bootstraps start tracking
xc_vcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xc_vcm_gate vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias current, about 10 uA at tt, the sum of a supply branch and a reference branch
* The supply branch alone gives (vdd - vgs)/r, which rises faster than vdd and shortens
* T_bit by about 9 % from 1.7 V to 1.9 V. The reference branch adds (vrefp - vgs)/r, which
* does not move with the supply, so the sum stays close to proportional to vdd.
* Diodes of w/l = 1 run near their zero-temperature-coefficient point.

* supply branch, 3.1 uA: 2 x 352 um of res_high_po (about 350k)
xr_supply1 vdd supply_mid vss sky130_fd_pr__res_high_po w=0.69 l=352
xr_supply2 supply_mid supply_n vss sky130_fd_pr__res_high_po w=0.69 l=352
xm_supply supply_n supply_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_supply_mirror sum_p supply_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference branch, about 7 uA set by vrefp on a gate, so the reference delivers no current
* a follower with its source resistor gives (vrefp - vgs)/r as the old diode branch did
xm_ref sum_p vrefp ref_s vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_ref1 ref_s ref_mid vss sky130_fd_pr__res_high_po w=0.69 l=50
xr_ref2 ref_mid vss vss sky130_fd_pr__res_high_po w=0.69 l=50

* pmos mirror sources the outputs, l=2 for output resistance
* w=16 keeps sum_p above 0.4 V at ss_cold, where the follower of the reference branch needs its vds
xm_sum sum_p sum_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_out_dl ibias_dl sum_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bias
