# Sequencer power at typical

set results $::env(RESULTS_DIR)
read_liberty $::env(TYPICAL_LIBRARY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Find the clock gate and the park gate ahead of it
set clock_gate [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
if { [llength $clock_gate] != 1 } {
  error "expected one kit clock gate, found [llength $clock_gate]"
}
set gate_clock [get_pins -of_objects $clock_gate -filter "lib_pin_name == CLK"]
set gate_output [get_pins -of_objects $clock_gate -filter "lib_pin_name == GCLK"]
set park_output [get_pins -of_objects [get_nets -of_objects $gate_clock] -filter "direction == output"]
set park_gate [get_cells -of_objects $park_output]

# Check that CLK reaches the park gate alone
# Both settled modes hold the park gate's output high, so a cell between CLK and
# that gate would toggle unseen by this report.
set clock_loads [get_pins -of_objects [get_nets CLK] -filter "direction == input"]
if { [llength $clock_loads] != 1 || [get_cells -of_objects $clock_loads] != $park_gate } {
  error "CLK drives [llength $clock_loads] pins, not the park gate [get_full_name $park_gate] alone"
}
puts "clock path: CLK -> [get_full_name $clock_loads] ([get_property $park_gate ref_name]) -> [get_full_name $clock_gate] ([get_property $clock_gate ref_name])"

set report_name $::env(REPORTS_DIR)/6_power_typical.rpt
set report [open $report_name w]
close $report

# Report one settled mode
proc report_mode { mode } {
  global report_name
  foreach pin [all_registers -clock_pins] {
    set density [lindex [get_property $pin activity] 0]
    if { $density != 0 } {
      error "$mode: register clock [get_full_name $pin] toggles at $density"
    }
  }
  set power [sta::design_power [sta::cmd_scene]]
  set channel [open $report_name a]
  puts $channel [format "%s total %.6e W" $mode [lindex $power 3]]
  close $channel
  report_power >> $report_name
  report_power -instances [get_cells *] >> $report_name
  puts [format "%s: %.3e W internal, %.3e W switching, %.3e W leakage" $mode \
    [lindex $power 0] [lindex $power 1] [lindex $power 2]]
}

# Stop every register in both modes
# Each mode has settled, so the park gate holds its output high while CLK still
# toggles at its input, and the clock gate's output and every register output
# hold. OpenSTA would otherwise give the gated clock the clock's rate and let
# data activity pass each register from D to Q.
set held_pins [concat [list $gate_output] [all_registers -output_pins]]
set_power_activity -pins $held_pins -activity 0
set_power_activity -pins $park_output -activity 0 -duty 1

# Set settled hold
# EN and RST_N are high. The comparator decides on every fourth cycle only, so
# go changes at most once in four cycles.
set_power_activity -input_ports {EN RST_N} -activity 0 -duty 1
set_power_activity -input_ports go -activity 0.25 -duty 0.5
report_mode hold

# Set settled power-down
# EN is low, RST_N high, and go low with the comparator held in reset.
set_power_activity -input_ports EN -activity 0 -duty 0
set_power_activity -input_ports RST_N -activity 0 -duty 1
set_power_activity -input_ports go -activity 0 -duty 0
report_mode powerdown
