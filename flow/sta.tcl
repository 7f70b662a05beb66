# Timing of the routed decoder at one corner, with the flow's own parasitics and a 5 % derate, and its power
# from the Liberty (the leakage is what the decoder draws in power-down, CLK stopped).
foreach name {CORNER_NAME LIBERTY RESULTS SDC} {
  if { ![info exists ::env($name)] } { puts "sta: $name is not set"; exit 1 }
}
set corner $::env(CORNER_NAME)
set results $::env(RESULTS)

read_db $results/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
if { ![file exists $results/6_final.spef] } { puts "sta: no $results/6_final.spef"; exit 1 }
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== end check_setup"
puts "liberty [file tail $::env(LIBERTY)]"
puts "clock clk period [format %.4f [get_property [get_clocks clk] period]]"

if { $corner == "slow" } {
  report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
  report_checks -path_delay max -to [all_outputs] -digits 3
  report_worst_slack -max -digits 4
  set physical 0
  set logic 0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if { [regexp {__(fill|tapvpwrvgnd|decap|diode)} $master] } { incr physical } else { incr logic }
  }
  puts "cells logic $logic physical $physical"
  report_design_area
} elseif { $corner == "fast" } {
  report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
  report_worst_slack -min -digits 4
}
puts "== report_power"
report_power -digits 9
puts "== end report_power"
