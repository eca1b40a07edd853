# Sign-off figures of the routed column_logic at the slow and fast corners, and the counter's power at typical
set platform $::env(PLATFORM_DIR)
set results $::env(FLOW_RESULTS)

define_corners slow fast typical
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Slack, derated
foreach corner {slow fast} {
  puts "setup_slack_$corner = [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "hold_slack_$corner = [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# Design rule checks of the final netlist
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "antenna_violations = [check_antennas]"
# The fanout violators are listed and counted, because sta::max_fanout_violation_count stopped
# OpenROAD with signal 11 on this design.
puts "check_types_begin"
set_max_fanout 8 [current_design]
report_check_types -max_fanout -violators
puts "check_types_end"

# Counter power at 10 MHz, typical
set_power_activity -input -activity 0.1
puts "counter_power_begin"
report_power -corner typical -instances [get_cells counter/*] -format json
puts "counter_power_end"
puts "design_power_begin"
report_power -corner typical -format json
puts "design_power_end"
