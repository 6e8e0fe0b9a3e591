.subckt comparator inp inn ckb dec ibias vdd vss

* bias mirror, 10 uA in
xm_bias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail at 6x ibias, 60 uA sets the gm for recovery within 3 ns at ss_cold
xm_tail amp_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* preamplifier
* input pair near weak inversion for gm/id, l=0.5 for matching
xm_in_p amp_n inp amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_in_n amp_p inn amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 16k loads give a gain of 7 to 8 at 30 uA a side
xr_load_p vdd amp_p vss sky130_fd_pr__res_high_po w=0.35 l=16.2
xr_load_n vdd amp_n vss sky130_fd_pr__res_high_po w=0.35 l=16.2
* about 6 fF across the outputs limits the noise bandwidth, sized against recovery at 85 C with high passives
* two halves in opposite sense keep the bottom-plate parasitic equal on both outputs
xc_band_p amp_p amp_n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc_band_n amp_n amp_p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* strongarm latch, small devices since the preamp gain divides its offset and noise
xm_latch_tail latch_tail ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_latch_p int_set amp_p latch_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_latch_n int_reset amp_n latch_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cross_ns set_n reset_n int_set vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_cross_nr reset_n set_n int_reset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_cross_ps set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_cross_pr reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset switches only need to restore vdd within the 7.7 ns low phase
xm_reset_os set_n ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_reset_or reset_n ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_reset_is int_set ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_reset_ir int_reset ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffers
* two inverters a side keep the load on set_n and reset_n equal whatever
* the sr latch holds, since a nand input loads more when its output is low
xm_buffer_sn set_b set_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buffer_sp set_b set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buffer_rn reset_b reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buffer_rp reset_b reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drive_sn set_low set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drive_sp set_low set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_drive_rn reset_low reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drive_rp reset_low reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sr latch
xm_set_p1 dec set_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_set_p2 dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_set_n1 dec set_low set_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_set_n2 set_mid dec_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_reset_p1 dec_b reset_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_reset_p2 dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_reset_n1 dec_b reset_low reset_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_reset_n2 reset_mid dec vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
