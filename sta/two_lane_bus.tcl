# Times lane0 of the two-lane bus net for scripts/bench-two-lane-bus

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

set bus_liberty [setting FARWIRE_BUS_LIBERTY]
set plain_liberty [setting FARWIRE_BUS_PLAIN_LIBERTY]
set netlist [setting FARWIRE_BUS_NETLIST]
set slew [setting FARWIRE_BUS_SLEW]
if {![string is double -strict $slew] || $slew <= 0} {
    error "FARWIRE_BUS_SLEW = '$slew' is not a number above zero"
}
foreach file [list $bus_liberty $plain_liberty $netlist] {
    if {![file readable $file]} {
        error "$file: cannot be read"
    }
}

# Design. Each instance's cell must come from its own library, and from one library only:
# given a cell twice, OpenSTA names one library in its reports and times with the other.
read_liberty $bus_liberty
read_liberty $plain_liberty
read_verilog $netlist
link_design top

proc library_of {instance_name liberty} {
    set instance [get_cells -quiet $instance_name]
    if {$instance eq ""} {
        error "$::netlist: no instance $instance_name"
    }
    set cell [get_property $instance ref_name]
    set found [get_lib_cells -quiet */$cell]
    if {[llength $found] != 1} {
        error "$cell is in [llength $found] of the libraries read, where one was expected"
    }
    set library [get_property [get_property $instance liberty_cell] library]
    if {[file normalize [get_property $library filename]] ne [file normalize $liberty]} {
        error "$instance_name: $cell comes from [get_property $library filename], not from $liberty"
    }
    return $cell
}
set lane [library_of lane0 $bus_liberty]
if {[library_of lane1 $bus_liberty] ne $lane} {
    error "$netlist: lane0 and lane1 are not one cell"
}
library_of receiver $plain_liberty
if {[llength [get_cells *]] != 3} {
    error "$netlist: top holds [llength [get_cells *]] instances, where lane0, lane1 and receiver were expected"
}

# Conditions, converted from SI to the user units (those of the first library read)
set_case_analysis 0 [get_ports te0]
set_case_analysis 1 [get_ports te1]
set_case_analysis 0 [get_ports a1]
set_input_transition [sta::time_sta_ui $slew] [get_ports a]

# lane0's A to Z arc, by Z's edge
set edges [get_timing_edges -from [get_pins lane0/A] -to [get_pins lane0/Z]]
if {[llength $edges] != 1} {
    error "$bus_liberty: $lane has [llength $edges] timing arcs from A to Z, where one was expected"
}
foreach edge {rise fall} {
    set value [get_property $edges delay_max_$edge]
    if {![string is double -strict $value] || $value <= 0} {
        error "lane0 A to Z: $edge delay '$value' is not a positive number"
    }
    set delay($edge) [sta::time_ui_sta $value]
}

# Load on the net, as the delay calculator looks it up
set net [get_nets bus]
if {$net eq ""} {
    error "$netlist: no net bus"
}
if {[llength [get_pins -of_objects $net]] != 3} {
    error "$netlist: net bus holds [llength [get_pins -of_objects $net]] pins, where lane0/Z, lane1/Z and receiver's input were expected"
}
set load [$net capacitance [sta::cmd_scene] max]

# Figures in SI units. Nothing else is printed, so farwire fails on any OpenSTA warning.
puts [format "sta_rise_s = %.8g" $delay(rise)]
puts [format "sta_fall_s = %.8g" $delay(fall)]
puts [format "sta_net_load_F = %.8g" $load]
puts [format "sta_max_cap_violations = %d" [sta::max_capacitance_violation_count]]
