read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(STA_REPORT)
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report

# clock to output, from the clock's edge at its port
foreach clock {clk ckb} {
  set worst ""
  foreach edge {rise fall} {
    set edge_time [[sta::find_clock $clock] time $edge]
    foreach path_end [find_timing_paths -${edge}_from [get_clocks $clock] -to [all_outputs] \
                        -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
      set delay [expr {[$path_end data_arrival_time] - $edge_time}]
      if {$worst eq "" || $delay > $worst} { set worst $delay }
    }
  }
  if {$worst eq ""} { error "no path from $clock to an output" }
  set channel [open $report a]
  puts $channel "clock to output $clock [format %.4f [sta::time_sta_ui $worst]]"
  close $channel
}

# setup for dec: how long before the capturing fall of ckb at its port dec must reach its port,
# for the worst register that it feeds
set fall_time [[sta::find_clock ckb] time fall]
set dec_arrival [sta::time_ui_sta $::dec_arrival_ns]
set worst ""
foreach path_end [find_timing_paths -from [get_ports dec] -path_delay max -group_path_count 1000 \
                    -endpoint_path_count 1] {
  set internal [expr {[$path_end data_arrival_time] - $dec_arrival}]
  set need [expr {$fall_time - [$path_end data_required_time] + $internal}]
  if {$worst eq "" || $need > $worst} { set worst $need }
}
if {$worst eq ""} { error "no path from dec to a register" }
set channel [open $report a]
puts $channel "dec setup [format %.4f [sta::time_sta_ui $worst]]"
close $channel

set antenna_nets [check_antennas -report_file $::env(STA_ANTENNA_REPORT)]
set channel [open $report a]
puts $channel "antenna violations $antenna_nets"
close $channel

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $::env(STA_PATHS)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $::env(STA_PATHS)
