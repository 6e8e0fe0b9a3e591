.subckt delay_line ring_en drive code3 code2 code1 code0 ckb ibias vdd vss

* starving bias
* l=1 keeps the tails and heads in saturation near 0.2 V and matched to their diodes
xm_bias_n ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_bias_mirror bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_bias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable nand, rests high so that the ring output rests low
* series nmos doubled to match the pmos pull-up
xm_nand_p1 ring0 ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_nand_p2 ring0 drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_nand_p3 ring0 ring6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_nand_n1 ring0 ring_en nand_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_nand_n2 nand_a drive nand_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_nand_n3 nand_b ring6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* starved inverters
* tails 4.9/1 and heads 9.8/1 carry 2.45 x ibias (about 25 uA), which sets T_bit(0) near 10 ns at tt
* lvt switches close the dead band between vth_n and vdd - vth_p at ss_cold, which otherwise
* slows code 0 by 1.8x from ff_hot to ss_cold; the lvt pmos minimum length is 0.35
xm_head1 head1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 l=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xm_up1 ring1 ring0 head1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_down1 ring1 ring0 tail1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tail1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.9 l=1 ad=1.421 as=1.421 pd=10.38 ps=10.38
xm_head2 head2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 l=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xm_up2 ring2 ring1 head2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_down2 ring2 ring1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tail2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.9 l=1 ad=1.421 as=1.421 pd=10.38 ps=10.38
xm_head3 head3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 l=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xm_up3 ring3 ring2 head3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_down3 ring3 ring2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tail3 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.9 l=1 ad=1.421 as=1.421 pd=10.38 ps=10.38
xm_head4 head4 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 l=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xm_up4 ring4 ring3 head4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_down4 ring4 ring3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tail4 tail4 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.9 l=1 ad=1.421 as=1.421 pd=10.38 ps=10.38
xm_head5 head5 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 l=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xm_up5 ring5 ring4 head5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_down5 ring5 ring4 tail5 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tail5 tail5 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.9 l=1 ad=1.421 as=1.421 pd=10.38 ps=10.38
xm_head6 head6 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 l=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xm_up6 ring6 ring5 head6 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm_down6 ring6 ring5 tail6 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tail6 tail6 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.9 l=1 ad=1.421 as=1.421 pd=10.38 ps=10.38

* binary trim, one nmos capacitor per code bit on every ring node
* 0.85/0.5 per unit gives about 1 ns per code step at tt; w is scaled, so each bit keeps one device
* switches grow with their capacitor to keep the rc below 50 ps
xm_cap1_0 plate1_0 ring1 plate1_0 vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.5 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xm_switch1_0 plate1_0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap1_1 plate1_1 ring1 plate1_1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_switch1_1 plate1_1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap1_2 plate1_2 ring1 plate1_2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm_switch1_2 plate1_2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_cap1_3 plate1_3 ring1 plate1_3 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18
xm_switch1_3 plate1_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_cap2_0 plate2_0 ring2 plate2_0 vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.5 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xm_switch2_0 plate2_0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap2_1 plate2_1 ring2 plate2_1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_switch2_1 plate2_1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap2_2 plate2_2 ring2 plate2_2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm_switch2_2 plate2_2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_cap2_3 plate2_3 ring2 plate2_3 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18
xm_switch2_3 plate2_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_cap3_0 plate3_0 ring3 plate3_0 vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.5 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xm_switch3_0 plate3_0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap3_1 plate3_1 ring3 plate3_1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_switch3_1 plate3_1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap3_2 plate3_2 ring3 plate3_2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm_switch3_2 plate3_2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_cap3_3 plate3_3 ring3 plate3_3 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18
xm_switch3_3 plate3_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_cap4_0 plate4_0 ring4 plate4_0 vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.5 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xm_switch4_0 plate4_0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap4_1 plate4_1 ring4 plate4_1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_switch4_1 plate4_1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap4_2 plate4_2 ring4 plate4_2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm_switch4_2 plate4_2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_cap4_3 plate4_3 ring4 plate4_3 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18
xm_switch4_3 plate4_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_cap5_0 plate5_0 ring5 plate5_0 vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.5 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xm_switch5_0 plate5_0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap5_1 plate5_1 ring5 plate5_1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_switch5_1 plate5_1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap5_2 plate5_2 ring5 plate5_2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm_switch5_2 plate5_2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_cap5_3 plate5_3 ring5 plate5_3 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18
xm_switch5_3 plate5_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_cap6_0 plate6_0 ring6 plate6_0 vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.5 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xm_switch6_0 plate6_0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap6_1 plate6_1 ring6 plate6_1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_switch6_1 plate6_1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cap6_2 plate6_2 ring6 plate6_2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm_switch6_2 plate6_2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_cap6_3 plate6_3 ring6 plate6_3 vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18
xm_switch6_3 plate6_3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* pulse from two taps
* raw is high from the fall of ring6 until ring4 rises five stages later, about 5/14 of the bit
xm_raw_p1 raw_a ring6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_raw_p2 raw ring4 raw_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_raw_n1 raw ring6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_raw_n2 raw ring4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output gate
* hold stays high until a pulse in progress has ended, so a stop by ring_en or drive
* either finishes the current ckb pulse or blocks the next one whole
xm_enable_p1 enable_n ring_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_p2 enable_n drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_enable_n1 enable_n ring_en enable_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_enable_n2 enable_a drive vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_hold_p1 hold enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_hold_p2 hold gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_hold_n1 hold enable_n hold_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_hold_n2 hold_a gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* doubled to drive the output stage in about 100 ps
xm_gate_p1 gate_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_gate_p2 gate_n raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_gate_n1 gate_n hold gate_a vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_gate_n2 gate_a raw vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 4/2 drives about 30 fF (comparator clock, wire, bridge) with 0.2 ns edges
xm_out_p ckb gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_out_n ckb gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends delay_line
