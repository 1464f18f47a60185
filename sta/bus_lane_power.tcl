# sta -no_init -no_splash -exit sta/bus_lane_power.tcl, with FARWIRE_LANE_* set (scripts/bench-bus-lane-power)

source [file join [file dirname [info script]] power_report.tcl]

# The activity OpenSTA ended with on a pin, against the one intended
proc expect_activity {pin density duty} {
    lassign [get_property $pin activity] found_density found_duty
    if {abs($found_density - $density) > 1e-4 * $density || abs($found_duty - $duty) > 1e-3} {
        error [format "%s toggles at %.6g/s with duty %.3g, not %.6g/s with duty %.3g" [get_full_name $pin] \
                   $found_density $found_duty $density $duty]
    }
}

set liberty [power_report::setting FARWIRE_LANE_LIBERTY]
set netlist [power_report::setting FARWIRE_LANE_NETLIST]
set report [power_report::setting FARWIRE_LANE_REPORT]
set period [power_report::quantity FARWIRE_LANE_PERIOD]
set slew [power_report::quantity FARWIRE_LANE_SLEW]
set load [power_report::quantity FARWIRE_LANE_LOAD]
set level [power_report::setting FARWIRE_LANE_ENABLE_LEVEL]
if {$period == 0 || $slew == 0} {
    error "FARWIRE_LANE_PERIOD and FARWIRE_LANE_SLEW must be above zero"
}
if {$level ne "0" && $level ne "1"} {
    error "FARWIRE_LANE_ENABLE_LEVEL = '$level' is neither 0 nor 1"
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
set output [get_pins -of_objects $instances -filter "direction == tristate"]
if {[llength $output] != 1} {
    error "$liberty: $cell has [llength $output] three-state outputs, where one was expected"
}
set data [get_pins -of_objects [get_nets in] -filter "direction == input"]
set enable [get_pins -of_objects [get_nets te] -filter "direction == input"]
if {[llength $data] != 1 || [llength $enable] != 1} {
    error "$netlist: ports in and te must each drive one pin of $instance"
}

# Conditions, converted from SI to the library's units
set_input_transition [sta::time_sta_ui $slew] [get_ports {in te}]
set_load [sta::capacitance_sta_ui $load] [get_ports out]

# The data input toggles at a density in transitions per time unit, since -activity needs a
# clock. The enable is held by its activity and not by set_case_analysis, because OpenSTA
# gives a constant pin a duty of 0, which would drop every group under when "TE_B".
set density [expr {2.0 / $period}]
set per_unit [sta::time_ui_sta 1.0]
set_power_activity -input_ports [get_ports in] -density [expr {$density * $per_unit}] -duty 0.5
set_power_activity -input_ports [get_ports te] -density 0 -duty $level

# OpenSTA derives an output's activity from its function alone and never reads three_state,
# so a disabled lane's Z would still toggle with A and book switching and internal power. Z is
# given no activity while the driver is off.
if {$level} {
    set_power_activity -pins $output -density 0 -duty 0.5
}

# Activities that OpenSTA ended with. It caps a density silently at one over the pin's slew.
expect_activity $data $density 0.5
expect_activity $enable 0 $level
if {$level} {
    expect_activity $output 0 0.5
} else {
    expect_activity $output $density 0.5
}

# Power of the lane's instance, which holds the switching power of Z's net and nothing of the
# net on its inputs (scripts/bench-lane-power)
report_power -instances $instances -digits 8 > $report
set power [power_report::instance_power $report $instance]

# A missing power group reads as zero rather than as an error. While the driver is off the
# lane's internal power is the hidden power of its data input, and Z must book nothing.
if {[dict get $power leakage] == 0} {
    error "$liberty: no leakage power for $cell"
}
if {[dict get $power internal] == 0} {
    if {$level} {
        error "$liberty: no hidden power of [get_property $data lib_pin_name] for $cell while disabled"
    }
    error "$liberty: no internal power for $cell"
}
if {$level && [dict get $power switching] != 0} {
    error "$report: switching power [dict get $power switching] W on a disabled $cell"
}
puts [format "sta_power_W = %.8g" [dict get $power total]]
puts [format "sta_internal_W = %.8g" [dict get $power internal]]
puts [format "sta_switching_W = %.8g" [dict get $power switching]]
puts [format "sta_leakage_W = %.8g" [dict get $power leakage]]
