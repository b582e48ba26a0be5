# ----------------------------------------------------------------------------
# report.tcl    Routed lulvox_seq: slack per corner and violations
# ----------------------------------------------------------------------------

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# ---------------------------------------------------------------- design
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ---------------------------------------------------------------- slack
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "slack $check $corner"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
  }
}

# ---------------------------------------------------------------- clear to RUN
# Delay of RUN falling after EN or RESET_B falls, for the datasheet. The
# clear arcs are traced for this report alone, with the exceptions lifted.
unset_path_exceptions -from [get_ports {EN RESET_B}]
set_input_delay 0 -clock clk [get_ports {EN RESET_B}]
set sta_preset_clear_arcs_enabled 1
foreach corner {slow fast} {
  foreach port {EN RESET_B} {
    puts "clear $port $corner"
    report_checks -from [get_ports $port] -to [get_ports RUN] -fall_to [get_ports RUN] -scenes $corner -format end
  }
}

# ---------------------------------------------------------------- input loads
# The pin loads of the SPICE top level come from here
foreach port {CLK RESET_B EN HOLD1 HOLD0} {
  report_net -digits 5 $port
}

# ---------------------------------------------------------------- antennas
check_antennas -report_file $reports/final_antennas.rpt
