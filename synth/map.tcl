# yosys -c synth/map.tcl -- LIBERTY...   (run by scripts/bench-map)

set design [file join [file dirname [info script]] bus4.v]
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
    puts stderr "bus4 map: $line"
}
set techmap [file join [file dirname $figures] cellmap.v]
cellmap::write_techmap $techmap $choices

# Synthesis and mapping
yosys read_verilog $design
yosys synth -flatten -top bus4
yosys dfflibmap {*}$liberty_options
yosys techmap -map $techmap
yosys opt_clean

# Cells used
set unmapped [selected t:\$*]
set mapped [selected t:* t:\$* %d]
if {$mapped == 0} {
    error "bus4 holds no library cell after mapping onto $libraries"
}

set used {}
foreach name [lsort -unique $library_cells] {
    set number [selected t:$name]
    if {$number > 0} {
        lappend used "$name $number"
    }
}
puts stderr "bus4 cells: [join $used {, }]"

foreach name $dont_use_cells {
    if {[selected t:$name] > 0} {
        error "bus4 maps onto $name, which its library marks dont_use"
    }
}

set handle [open $figures w]
puts $handle "unmapped_cells = $unmapped"
puts $handle "mapped_cells = $mapped"
close $handle
