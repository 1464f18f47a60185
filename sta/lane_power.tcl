# sta -no_init -no_splash -exit sta/lane_power.tcl, with FARWIRE_LANE_* set (scripts/bench-lane-power)

source [file join [file dirname [info script]] power_report.tcl]

set liberty [power_report::setting FARWIRE_LANE_LIBERTY]
set netlist [power_report::setting FARWIRE_LANE_NETLIST]
set report [power_report::setting FARWIRE_LANE_REPORT]
set period [power_report::quantity FARWIRE_LANE_PERIOD]
set slew [power_report::quantity FARWIRE_LANE_SLEW]
set load [power_report::quantity FARWIRE_LANE_LOAD]
if {$period == 0 || $slew == 0} {
    error "FARWIRE_LANE_PERIOD and FARWIRE_LANE_SLEW must be above zero"
}
foreach file [list $liberty $netlist] {
    if {![file readable $file]} {
        error "$file: cannot be read"
    }
}

# Design
read_liberty $liberty
read_verilog $netlist
link_design top
set instances [get_cells *]
if {[llength $instances] != 1} {
    error "$netlist: top holds [llength $instances] instances, where one was expected"
}
set instance [get_full_name $instances]
set cell [get_property $instances ref_name]
if {[get_lib_cells -quiet */$cell] eq ""} {
    error "$liberty: no cell $cell, which $netlist instantiates"
}

# Conditions, converted from SI to the library's units
set_input_transition [sta::time_sta_ui $slew] [get_ports in]
set_load [sta::capacitance_sta_ui $load] [get_ports out]

# Without a clock, -activity is refused (it is relative to the clock period), so the input
# gets -density, transitions per time unit. OpenSTA caps a density silently at one over the
# pin's slew, so the density that reached the output is checked as well.
set density [expr {2.0 / $period}]
set_power_activity -input_ports [get_ports in] -density [expr {$density * [sta::time_ui_sta 1.0]}] -duty 0.5
set output [get_pins -of_objects $instances -filter "direction == output"]
if {[llength $output] != 1} {
    error "$liberty: $cell has [llength $output] outputs, where one was expected"
}
lassign [get_property $output activity] output_density output_duty
if {abs($output_density - $density) > 1e-4 * $density || abs($output_duty - 0.5) > 1e-3} {
    error "[get_full_name $output] toggles at $output_density/s with duty $output_duty, not $density/s with duty 0.5"
}

# Power of the lane's instance. Switching power is booked to the instance that drives a net:
# the lane's output net is in it, and the net on its input pin, which the stage before
# charges from its own supply, is in neither this row nor the design total, since a
# top-level port drives it. The instance row is taken all the same so that nothing but the
# lane enters the comparison.
report_power -instances $instances -digits 8 > $report
set power [power_report::instance_power $report $instance]

# A library without power groups reads as zero power rather than as an error, so a lane
# without internal or leakage power is taken to be missing them.
foreach part {internal leakage} {
    if {[dict get $power $part] == 0} {
        error "$liberty: no $part power for $cell"
    }
}
puts [format "sta_power_W = %.8g" [dict get $power total]]
puts [format "sta_internal_W = %.8g" [dict get $power internal]]
puts [format "sta_switching_W = %.8g" [dict get $power switching]]
puts [format "sta_leakage_W = %.8g" [dict get $power leakage]]
