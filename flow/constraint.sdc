current_design sar_ctrl

# Time through the clear arcs of the registers. The clk edge in READ that samples pass
# also clears it through start_token and count_clear, and OpenSTA checks that hold path
# at code only with these arcs enabled.
set ::sta_preset_clear_arcs_enabled 1

# clocks
set clk_period 200.0
create_clock -name clk -period $clk_period [get_ports clk]

# ckb is described by its shortest high and low times at the chosen code over the three corners
# (conversion bench, ff_hot and ss_cold), and dec by the comparator's slowest decision at a small
# input (comparator bench, ss_cold) and its fastest at 100 mV (ff_hot). The warm-up conversion and
# the search's trials run faster codes, whose decisions are never flagged valid.
set ckb_high 5.85
set ckb_low 10.15
set ::dec_arrival_ns 3.15
set dec_earliest 1.2
set ckb_period [expr {$ckb_high + $ckb_low}]
create_clock -name ckb -period $ckb_period -waveform [list 0.0 $ckb_high] [get_ports ckb]

# the ring first rises half a bit after drive, and the shortest bit is 8.49 ns (code 0, ff_hot)
set ckb_first_rise 4.1
# outputs launched by ckb settle within the 2.3 ns that the co-simulation and the model give them,
# with the 0.1 ns clock uncertainty on top
set ckb_output_budget 2.4

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set mixed_outputs [get_ports {up[*] dn[*] ring_en track_req}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Outputs launched by clk settle within the first rise of ckb, and those launched by a falling
# edge of ckb within the output budget. up, dn, ring_en and track_req change on both clocks
# (count_clear clears the SAR on a clk edge). dec moves only after a rising edge of ckb.
set clk_output_delay [expr {$clk_period - $ckb_first_rise}]
set ckb_output_delay [expr {$ckb_period - $ckb_output_budget}]
set_output_delay -clock clk -max $clk_output_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock ckb -clock_fall -add_delay -max $ckb_output_delay $mixed_outputs
set_output_delay -clock ckb -clock_fall -add_delay -min 0.0 $mixed_outputs

set_input_delay -clock ckb -max $::dec_arrival_ns [get_ports dec]
set_input_delay -clock ckb -min $dec_earliest [get_ports dec]
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

# exceptions
set ckb_rise_data [all_registers -rise_clock ckb -data_pins]
set ckb_fall_data [all_registers -fall_clock ckb -data_pins]
set ckb_clears [all_registers -clock ckb -async_pins]
set clk_endpoints [concat [all_registers -clock clk -data_pins] [all_registers -clock clk -async_pins]]

# start_token toggles while the ring is stopped. ckb first rises at least half a bit after
# that clk edge, when armed_token samples it, and first falls a high time later.
set_max_delay $ckb_first_rise -ignore_clock_latency -from [get_clocks clk] -to [concat $ckb_rise_data $ckb_clears]
set_max_delay [expr {$ckb_first_rise + $ckb_high}] -ignore_clock_latency -from [get_clocks clk] -to $ckb_fall_data
set_false_path -hold -from [get_clocks clk] -to [concat $ckb_rise_data $ckb_fall_data $ckb_clears]

# rst_n is released while the ring is stopped, and ckb starts one clk edge later at the earliest
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n] -to [concat $ckb_rise_data $ckb_fall_data $ckb_clears]

# The last decision is registered at least 10 ns before the clk edge that reads it, which is
# the specification's end margin, so a ckb to clk path is bounded by 10 ns.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks ckb] -to $clk_endpoints
set_false_path -hold -from [get_clocks ckb] -to $clk_endpoints

# each output edge is judged against the clock that launched it
set_false_path -from [get_clocks clk] -to [get_clocks ckb] -through $mixed_outputs
set_false_path -from [get_clocks ckb] -to [get_clocks clk] -through [all_outputs]

# Reset assertion through a clear arc is asynchronous, and every register is held in reset then.
set_false_path -from [get_ports rst_n] -through [all_registers -output_pins]

# armed_token only ever releases count_clear, so no path runs from it through a clear arc.
set_false_path -from [get_cells armed_token*] -through [all_registers -fall_clock ckb -output_pins]
