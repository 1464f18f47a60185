# yosys -c synth/map.tcl -- LIBERTY...   (run by scripts/bench-map)

set top $::env(FARWIRE_MAP_DESIGN)
set design [file join [file dirname [info script]] $top.v]
set figures $::env(FARWIRE_MAP_FIGURES)
set libraries $argv
if {[llength $libraries] == 0} {
    error "no Liberty file given"
}

# Yosys's read_liberty -lib drops dont_use and the pin functions, so the cells are read from
# the Liberty text as well.
source [file join [file dirname [info script]] cellmap.tcl]

proc selected {args} {
    set answer [string trim [yosys tee -q -s result.string select -count {*}$args]]
    if {![regexp {^(\d+) objects?\.$} $answer -> number]} {
        error "cannot read Yosys's count of $args: $answer"
    }
    return $number
}

# Libraries
set liberty_options {}
set library_cells {}
set dont_use_cells {}
set cells {}
foreach library $libraries {
    yosys read_liberty -lib $library
    set found [cellmap::library_cells $library]
    if {[llength $found] == 0} {
        error "$library: no cell found"
    }
    foreach cell $found {
        lappend library_cells [dict get $cell name]
        if {[dict get $cell dont_use]} {
            lappend dont_use_cells [dict get $cell name]
        }
    }
    lappend cells {*}$found
    lappend liberty_options -liberty $library
}

# Gate map
set choices [cellmap::choose $cells]
foreach line [cellmap::describe $choices] {
    puts stderr "$top map: $line"
}
set techmap [file join [file dirname $figures] cellmap.v]
cellmap::write_techmap $techmap $choices
set three_state_map [file join [file dirname $figures] three_state.v]
cellmap::write_three_state_map $three_state_map $choices

# Synthesis
# A shared bus has several drivers by design, so Yosys's warnings about it are dropped.
yosys logger -nowarn "multiple conflicting drivers" -nowarn "limited support for tri-state"
yosys read_verilog $design
yosys hierarchy -top $top
yosys proc
yosys tribuf
yosys synth -flatten -top $top
set drivers [selected t:\$_TBUF_]
set enables [selected w:* a:bus_enable %i]

# Mapping
# Three-state drivers go first, so that an inverter added in front of an active-low enable
# pin can cancel before any inverter becomes a library cell.
yosys dfflibmap {*}$liberty_options
yosys techmap -map $three_state_map
yosys opt_expr
yosys opt_clean
yosys techmap -map $techmap
yosys opt_clean

# Cells used
set unmapped [selected t:\$*]
set mapped [selected t:* t:\$* %d]
if {$mapped == 0} {
    error "$top holds no library cell after mapping onto $libraries"
}

set used {}
foreach name [lsort -unique $library_cells] {
    set number [selected t:$name]
    if {$number > 0} {
        lappend used "$name $number"
    }
}
puts stderr "$top cells: [join $used {, }]"

foreach name $dont_use_cells {
    if {[selected t:$name] > 0} {
        error "$top maps onto $name, which its library marks dont_use"
    }
}

# Enables on the three-state pin
# A design with a bus_enable input counts the mapped drivers whose enable pin that input
# drives with no cell between.
if {$enables > 0} {
    if {$drivers == 0} {
        error "$top holds no three-state driver after synthesis"
    }
    set on_pin 0
    if {[dict exists $choices \$_TBUF_]} {
        lassign [dict get $choices \$_TBUF_] cell data enable
        set on_pin [selected w:* a:bus_enable %i %co1:+\[$enable\] t:$cell %i]
    }
}

set handle [open $figures w]
puts $handle "unmapped_cells = $unmapped"
puts $handle "mapped_cells = $mapped"
if {$enables > 0} {
    puts $handle "three_state_drivers = $drivers"
    puts $handle "enables_on_three_state_pin = $on_pin"
}
close $handle
