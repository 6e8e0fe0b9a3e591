.subckt bias vrefp vrefn vcm ibias_cmp ibias_dl vdd vss

* vcm divider, about 67 uA from the reference
* 5.6k a side keeps the droop from the bootstraps' average draw of about 4 uA near 10 mV
xr_top vrefp vcm vss sky130_fd_pr__res_high_po w=0.69 l=10.5
xr_bottom vcm vrefn vss sky130_fd_pr__res_high_po w=0.69 l=10.5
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

* reference branch, 7.2 uA from vrefp: 2 x 66 um (about 65k), 0.7 mV across the 100 ohm source
xr_ref1 vrefp ref_mid vss sky130_fd_pr__res_high_po w=0.69 l=66
xr_ref2 ref_mid ref_n vss sky130_fd_pr__res_high_po w=0.69 l=66
xm_ref ref_n ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ref_mirror sum_p ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos mirror sources the outputs, l=2 for output resistance
xm_sum sum_p sum_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_out_cmp ibias_cmp sum_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_out_dl ibias_dl sum_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
