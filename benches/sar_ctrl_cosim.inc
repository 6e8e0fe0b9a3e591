* controller through d_cosim on icarus, built by
* iverilog -g2012 -o build/rtl/sar_ctrl_cosim.vvp rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
* signoff fills in $ROOT; a plain ngspice run needs it replaced by the project path

.subckt sar_ctrl_cosim clk rst_n ckb dec
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ ring_en track_req code3 code2 code1 code0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vdd vss

* one threshold at mid supply, so that no unknown state reaches icarus
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* dec reaches the controller late by the setup budget for dec (1.5 ns, which the flow bench holds
* the routed controller to), so that a decision too late in the ckb pulse is registered late here too
.model ctrl_dec adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1.5n fall_delay=1.5n)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
* 2.3 ns is the routed controller's slowest delay from ckb to an output (flow bench, ss 1.6 V 100 C).
* Its clk-launched outputs take up to 3.4 ns, which only starts each conversion later.
.model ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"] delay=2.3n)

ain [clk rst_n ckb] [d_clk d_rst_n d_ckb] ctrl_in
adec [dec] [d_dec] ctrl_dec

actrl [d_clk d_rst_n d_ckb d_dec]
+ [d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_ring_en d_track_req d_code3 d_code2 d_code1 d_code0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid d_cal_done] ctrl_logic

aout [d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_ring_en d_track_req d_code3 d_code2 d_code1 d_code0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid d_cal_done]
+ [up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ ring_en track_req code3 code2 code1 code0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done] ctrl_out

.ends sar_ctrl_cosim
