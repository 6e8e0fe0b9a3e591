delay search on the delay line, bias and co-simulated controller

.include $ROOT/benches/sar_ctrl_cosim.inc

vsupply vdd 0 {vdd}
vref_p vrefp_source 0 {vrefp}
rref_p vrefp_source vrefp 100
vref_n vrefn_source 0 {vrefn}
rref_n vrefn_source vrefn 100

vclock clk_source 0 pulse(0 {vdd} 99.5n 1n 1n 99n 200n)
rclock clk_source clk 100
vreset rst_n 0 pwl(0 0 40n 0 41n {vdd})

* comparator decision stand-in, a fixed pattern
vdecision dec 0 pulse(0 {vdd} 7n 0.2n 0.2n 18n 37n)

xbias vrefp vrefn vcm ibias_dl vdd 0 bias
xdelay ring_en drive code3 code2 code1 code0 ckb ibias_dl vdd 0 delay_line
xload vcm vcm ckb load_dec vdd 0 comparator
cwire ckb 0 15f

* drive follows track_req through three inverters, as a stand-in for phases
xm_p1 req_1 track_req vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_n1 req_1 track_req 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_p2 req_2 req_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_n2 req_2 req_1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_p3 drive req_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_n3 drive req_2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdrive drive 0 15f

xctrl clk rst_n ckb dec up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ ring_en track_req code3 code2 code1 code0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vdd 0 sar_ctrl_cosim

.control
set num_threads=1
let level = @vsupply[dc] / 2
save v(clk) v(ckb) v(drive) v(cal_done) v(code3) v(code2) v(code1) v(code0) v(track_req)
tran 0.05n 2150n
meas tran done_at when v(cal_done)=$&level rise=1
let cal_conversions = floor((done_at - 110n) / 200n) + 1
meas tran code3_v find v(code3) at=2140n
meas tran code2_v find v(code2) at=2140n
meas tran code1_v find v(code1) at=2140n
meas tran code0_v find v(code0) at=2140n
let code = 8 * (code3_v gt level) + 4 * (code2_v gt level) + 2 * (code1_v gt level) + (code0_v gt level)
meas tran drive_at when v(drive)=$&level rise=1 td=1900n
meas tran rise_first when v(ckb)=$&level rise=1 td=1900n
meas tran fall_first when v(ckb)=$&level fall=1 td=1900n
meas tran rise_second when v(ckb)=$&level rise=2 td=1900n
meas tran rise_fourth when v(ckb)=$&level rise=4 td=1900n
meas tran tenth_fall when v(ckb)=$&level fall=10 td=1900n
let tbit_ns = (rise_fourth - rise_second) / 2 * 1e9
* the search passes a code whose twelfth falling edge of ckb comes before the next clk edge
let twelfth_fall_ns = (fall_first - 1900n) * 1e9 + 11 * tbit_ns
let last_decision_ns = (tenth_fall - 1900n) * 1e9
echo cal_conversions = $&cal_conversions
echo code = $&code
echo tbit_ns = $&tbit_ns
echo twelfth_fall_ns = $&twelfth_fall_ns
echo last_decision_ns = $&last_decision_ns
.endc
.end
