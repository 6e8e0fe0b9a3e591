.subckt comparator inp inn ckb dec vdd vss

* clock buffers
xm_clk_bn clk_b ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_clk_bp clk_b ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_clk_n clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_clk_p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reservoir, charged while ckb is low
xc_res vddr vssr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm_charge_p vddr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_charge_n vssr clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_p src_p amp_en_b vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_enable_n src_n amp_en vssr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floating inverter pair
* Both devices are lvt, of equal gate area and W/L. The gate capacitance of each side loads a
* floating supply node, so that any imbalance between the sides moves the output common
* mode, and the lvt pmos gains on the nmos from ss to ff. A pmos of three times the W/L drove
* the outputs into its triode region at ff_hot. Areas of 40 um2 hold the offset near 1.4 mV
* rms at the comparator. The pmos well sits on vdd, as the nmos body sits on vss.
xm_fia_pp out_n inp src_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm_fia_pn out_n inp src_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_fia_np out_p inn src_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm_fia_nn out_p inn src_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output reset and common mode
* While ckb is low the outputs are shorted and share charge with one capacitor a side from
* vdd and one from vss, which brings their common mode to about 0.8 V at tt over some ten
* decisions without a dc path. Each output carries its own pair, since a single pair split
* across the two outputs left 0.25 mV of offset. The share and equalizing switches are lvt,
* pmos where they can be, since regular devices barely conduct at mid-supply at ss_cold and
* left a memory of the previous decision.
xm_cm_high_p cm_high_p clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cm_low_p cm_low_p clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_share_hp out_p clk cm_high_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_share_lp out_p clk cm_low_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_cm_high_p cm_high_p vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xc_cm_low_p cm_low_p vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xm_cm_high_n cm_high_n clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cm_low_n cm_low_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_share_hn out_n clk cm_high_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_share_ln out_n clk cm_low_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_cm_high_n cm_high_n vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xc_cm_low_n cm_low_n vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xm_equalize_n out_p clk_b out_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_equalize_p out_p clk out_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch delay, about 1 ns at tt
xr_delay1 clk_b delay_r1 vss sky130_fd_pr__res_high_po w=0.35 l=42
xr_delay2 delay_r1 delay_r2 vss sky130_fd_pr__res_high_po w=0.35 l=42
xr_delay3 delay_r2 delay_rc vss sky130_fd_pr__res_high_po w=0.35 l=42
* long channels limit the crowbar current on the slow edge
xm_delay_1n delay_1 delay_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_delay_1p delay_1 delay_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_delay_2n delay_2 delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_delay_2p delay_2 delay_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_delay_3n clk_latch delay_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_delay_3p clk_latch delay_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* preamplifier enable
* The preamplifier runs until the latch has decided, not only until it fires, so that it keeps
* amplifying while the latch integrates and the latch's own offset counts for less. Two stacks
* in opposite order load set_n and reset_n alike.
xm_enable_a amp_en_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_b amp_en_b set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_c amp_en_b reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_d amp_en_b clk enable_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_enable_e enable_x set_n enable_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_f enable_s reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_g enable_x reset_n enable_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_h enable_r set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_in amp_en amp_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_ip amp_en amp_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strongarm latch
xm_latch_tail latch_tail clk_latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_latch_p int_set out_p latch_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_latch_n int_reset out_n latch_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_cross_ns set_n reset_n int_set vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm_cross_nr reset_n set_n int_reset vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm_cross_ps set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm_cross_pr reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm_reset_os set_n clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_reset_or reset_n clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_reset_is int_set clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_reset_ir int_reset clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* two inverters a side keep the load on set_n and reset_n equal whatever
* the sr latch holds, since a nand input loads more when its output is low
xm_buffer_sn set_b set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_buffer_sp set_b set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_buffer_rn reset_b reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_buffer_rp reset_b reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_drive_sn set_low set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_drive_sp set_low set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_drive_rn reset_low reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_drive_rp reset_low reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sr latch
xm_set_p1 dec set_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_set_p2 dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_set_n1 dec set_low set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_set_n2 set_mid dec_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_reset_p1 dec_b reset_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_reset_p2 dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_reset_n1 dec_b reset_low reset_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_reset_n2 reset_mid dec vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends comparator
