# Sourced by synth/map.tcl

namespace eval cellmap {
    # simplemap's gates, ports and function
    variable gates {
        $_BUF_    {A}     {A}
        $_NOT_    {A}     {!A}
        $_AND_    {A B}   {A&B}
        $_NAND_   {A B}   {!(A&B)}
        $_OR_     {A B}   {A|B}
        $_NOR_    {A B}   {!(A|B)}
        $_XOR_    {A B}   {A^B}
        $_XNOR_   {A B}   {!(A^B)}
        $_ANDNOT_ {A B}   {A&!B}
        $_ORNOT_  {A B}   {A|!B}
        $_MUX_    {A B S} {(A&!S)|(B&S)}
    }

    # Sequential or bused cells
    variable unusable_groups {ff latch ff_bank latch_bank statetable bus bundle}

    variable close
    variable children
    variable tokens
    variable position
}

# Text and groups

# Comments are blanked rather than cut so that offsets still give the right line.
proc cellmap::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set plain ""
    set from 0
    foreach range [regexp -all -indices -inline {/\*.*?\*/} $text] {
        lassign $range start end
        append plain [string range $text $from [expr {$start - 1}]]
        append plain [regsub -all {[^\n]} [string range $text $start $end] " "]
        set from [expr {$end + 1}]
    }
    append plain [string range $text $from end]
    return $plain
}

proc cellmap::line_of {text offset} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

# Brace pairs by offset of the opening brace; the file itself is group -1.
proc cellmap::index_groups {path text} {
    variable close
    variable children
    array unset close
    array unset children

    set stack {-1}
    set children(-1) {}
    foreach range [regexp -all -indices -inline {[{}]} $text] {
        set at [lindex $range 0]
        if {[string index $text $at] eq "\{"} {
            lappend children([lindex $stack end]) $at
            set children($at) {}
            lappend stack $at
        } elseif {[llength $stack] == 1} {
            error "$path:[line_of $text $at]: closing brace without a group"
        } else {
            set close([lindex $stack end]) $at
            set stack [lrange $stack 0 end-1]
        }
    }
    if {[llength $stack] > 1} {
        error "$path:[line_of $text [lindex $stack end]]: group is never closed"
    }
}

proc cellmap::header {path text open} {
    set from [expr {max(0, $open - 400)}]
    set head [string range $text $from [expr {$open - 1}]]
    if {![regexp {([A-Za-z_]\w*)\s*\(([^()]*)\)\s*$} $head -> kind arguments]} {
        error "$path:[line_of $text $open]: group has no name ( ... ) before its brace"
    }
    return [list $kind [string trim [lindex [split $arguments ,] 0] " \t\r\n\""]]
}

# Own attributes: name -> {value offset}
proc cellmap::attributes {text open} {
    variable close
    variable children

    set segments {}
    set from [expr {$open + 1}]
    foreach child $children($open) {
        lappend segments $from [expr {$child - 1}]
        set from [expr {$close($child) + 1}]
    }
    lappend segments $from [expr {$close($open) - 1}]

    set found [dict create]
    set pattern {\m([A-Za-z_]\w*)\s*:\s*("(?:[^"\\]|\\.)*"|[^;"{}]*?)\s*;}
    foreach {from to} $segments {
        set segment [string range $text $from $to]
        foreach {whole key value} [regexp -all -indices -inline $pattern $segment] {
            set name [string range $segment {*}$key]
            set value [string trim [string range $segment {*}$value]]
            regsub -all {\\\n} $value " " value
            if {[string index $value 0] eq "\""} {
                set value [string range $value 1 end-1]
            }
            dict set found $name [list $value [expr {$from + [lindex $whole 0]}]]
        }
    }
    return $found
}

proc cellmap::attribute {found name} {
    if {[dict exists $found $name]} {
        return [lindex [dict get $found $name] 0]
    }
    return ""
}

# Liberty functions

# Compiles a function or three_state into a Tcl expression over value(pin). Inversion binds
# first, then xor, then and, then or; operands side by side are an and.
proc cellmap::compile {function pins} {
    variable tokens
    variable position
    set tokens [regexp -all -inline {[A-Za-z_]\w*|[0-9]+|[()!'&*|+^]|\S} $function]
    set position 0
    if {[llength $tokens] == 0} {
        error "expression is empty"
    }

    set expression [parse_or $pins]
    if {$position < [llength $tokens]} {
        error "unexpected \"[lindex $tokens $position]\""
    }
    return $expression
}

proc cellmap::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc cellmap::advance {} {
    variable tokens
    variable position
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc cellmap::parse_or {pins} {
    set left [parse_and $pins]
    while {[peek] in {| +}} {
        advance
        set left "($left || [parse_and $pins])"
    }
    return $left
}

proc cellmap::parse_and {pins} {
    set left [parse_xor $pins]
    while {1} {
        set token [peek]
        if {$token in {& *}} {
            advance
        } elseif {$token eq "" || ![regexp {^([A-Za-z_0-9]|\(|!)} $token]} {
            break
        }
        set left "($left && [parse_xor $pins])"
    }
    return $left
}

proc cellmap::parse_xor {pins} {
    set left [parse_unary $pins]
    while {[peek] eq "^"} {
        advance
        set left "($left ^ [parse_unary $pins])"
    }
    return $left
}

proc cellmap::parse_unary {pins} {
    if {[peek] eq "!"} {
        advance
        return "(![parse_unary $pins])"
    }
    set operand [parse_primary $pins]
    while {[peek] eq "'"} {
        advance
        set operand "(!$operand)"
    }
    return $operand
}

proc cellmap::parse_primary {pins} {
    set token [advance]
    if {$token eq "("} {
        set inner [parse_or $pins]
        if {[advance] ne ")"} {
            error "missing \")\""
        }
        return $inner
    }
    if {$token in {0 1}} {
        return $token
    }
    if {[regexp {^[A-Za-z_]\w*$} $token]} {
        if {$token ni $pins} {
            error "\"$token\" is not an input pin"
        }
        return "\$value($token)"
    }
    if {$token eq ""} {
        error "expression ends early"
    }
    error "unexpected \"$token\""
}

# Truth table, pin i on bit i
proc cellmap::truth_table {expression pins} {
    set table ""
    for {set vector 0} {$vector < (1 << [llength $pins])} {incr vector} {
        set i 0
        foreach pin $pins {
            set value($pin) [expr {($vector >> $i) & 1}]
            incr i
        }
        append table [expr $expression]
    }
    return $table
}

proc cellmap::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    for {set i 0} {$i < [llength $items]} {incr i} {
        set rest [lreplace $items $i $i]
        foreach tail [permutations $rest] {
            lappend result [list [lindex $items $i] {*}$tail]
        }
    }
    return $result
}

# Cell pin for each gate port
proc cellmap::match {gate_table cell_pins cell_table} {
    set count [llength $cell_pins]
    if {[string length $gate_table] != (1 << $count)} {
        return {}
    }
    foreach order [permutations $cell_pins] {
        set shifts {}
        foreach pin $order {
            lappend shifts [lsearch -exact $cell_pins $pin]
        }
        set table ""
        for {set vector 0} {$vector < (1 << $count)} {incr vector} {
            set index 0
            set j 0
            foreach shift $shifts {
                set index [expr {$index | ((($vector >> $j) & 1) << $shift)}]
                incr j
            }
            append table [string index $cell_table $index]
        }
        if {$table eq $gate_table} {
            return $order
        }
    }
    return {}
}

# Library cells

# One dict per cell
proc cellmap::library_cells {path} {
    variable children
    variable unusable_groups

    set text [read_text $path]
    index_groups $path $text

    set library ""
    foreach open $children(-1) {
        if {[lindex [header $path $text $open] 0] eq "library"} {
            set library $open
        }
    }
    if {$library eq ""} {
        error "$path: no library group"
    }

    set cells {}
    foreach open $children($library) {
        lassign [header $path $text $open] kind name
        if {$kind ne "cell"} {
            continue
        }
        set found [attributes $text $open]
        set cell [dict create name $name \
            dont_use [string is true -strict [attribute $found dont_use]]]

        # Pins and groups
        set inputs {}
        set outputs {}
        set eligible 1
        foreach child $children($open) {
            lassign [header $path $text $child] child_kind pin
            if {$child_kind in $unusable_groups} {
                set eligible 0
            }
            if {$child_kind ne "pin"} {
                continue
            }
            set pin_attributes [attributes $text $child]
            switch -- [attribute $pin_attributes direction] {
                input   { lappend inputs $pin }
                output  { lappend outputs [list $pin $pin_attributes] }
                default { set eligible 0 }
            }
        }
        set three_state 0
        if {[llength $outputs] != 1} {
            set eligible 0
        } else {
            lassign [lindex $outputs 0] output output_attributes
            if {![dict exists $output_attributes function]} {
                set eligible 0
            } elseif {[dict exists $output_attributes three_state]} {
                set three_state 1
            }
        }
        set usable [expr {$eligible && ![dict get $cell dont_use]}]

        # Three-state driver
        # The expressions of dont_use cells are read as well, because every lane of a bus
        # library is dont_use and nothing else reads them.
        if {$three_state} {
            if {$eligible} {
                set driver [three_state_driver $path $text $name $inputs $output $output_attributes]
                if {$usable && [llength $driver] > 0} {
                    dict set cell area [cell_area $path $text $name $open $found]
                    dict set cell output $output
                    dict set cell three_state $driver
                }
            }
            lappend cells $cell
            continue
        }

        # Function and area
        if {$usable} {
            lassign [dict get $output_attributes function] function offset
            try {
                set expression [compile $function $inputs]
            } on error message {
                error "$path:[line_of $text $offset]: cell $name, pin $output, function \"$function\": $message"
            }
            dict set cell area [cell_area $path $text $name $open $found]
            dict set cell inputs $inputs
            dict set cell output $output
            if {[llength $inputs] <= 3} {
                dict set cell table [truth_table $expression $inputs]
            }
        }
        lappend cells $cell
    }
    return $cells
}

proc cellmap::cell_area {path text name open found} {
    if {![dict exists $found area]} {
        error "$path:[line_of $text $open]: cell $name has no area"
    }
    lassign [dict get $found area] area offset
    if {![string is double -strict $area] || $area < 0} {
        error "$path:[line_of $text $offset]: cell $name: area \"$area\" is not a number"
    }
    return $area
}

# A buffer whose three_state is one input or its inverse and whose function is the other
# input: {data enable enable_low}, or empty for any other three-state cell.
proc cellmap::three_state_driver {path text name inputs output output_attributes} {
    set expressions {}
    foreach attribute {function three_state} {
        lassign [dict get $output_attributes $attribute] expression offset
        try {
            lappend expressions [compile $expression $inputs]
        } on error message {
            error "$path:[line_of $text $offset]: cell $name, pin $output, $attribute \"$expression\": $message"
        }
    }
    if {[llength $inputs] != 2} {
        return {}
    }
    set function_table [truth_table [lindex $expressions 0] $inputs]
    set off_table [truth_table [lindex $expressions 1] $inputs]

    set data ""
    set enable ""
    foreach pin $inputs {
        set table [truth_table "\$value($pin)" $inputs]
        if {$function_table eq $table} {
            set data $pin
        }
        if {$off_table eq $table} {
            set enable $pin
            set enable_low 1
        } elseif {$off_table eq [string map {0 1 1 0} $table]} {
            set enable $pin
            set enable_low 0
        }
    }
    if {$data eq "" || $enable eq "" || $data eq $enable} {
        return {}
    }
    return [list $data $enable $enable_low]
}

# Choice and map

# Least area, then first name
proc cellmap::choose {cells} {
    variable gates
    set choices [dict create]
    foreach {gate ports function} $gates {
        set gate_table [truth_table [compile $function $ports] $ports]
        set best ""
        foreach cell $cells {
            if {![dict exists $cell table]} {
                continue
            }
            set order [match $gate_table [dict get $cell inputs] [dict get $cell table]]
            if {[llength $order] == 0} {
                continue
            }
            set area [dict get $cell area]
            set name [dict get $cell name]
            if {$best eq "" || $area < $best_area
                    || ($area == $best_area && [string compare $name $best_name] < 0)} {
                set best [list $name $order [dict get $cell output]]
                set best_area $area
                set best_name $name
            }
        }
        if {$best ne ""} {
            dict set choices $gate $best
        }
    }

    # Three-state buffer
    set best ""
    foreach cell $cells {
        if {![dict exists $cell three_state]} {
            continue
        }
        set area [dict get $cell area]
        set name [dict get $cell name]
        if {$best eq "" || $area < $best_area
                || ($area == $best_area && [string compare $name $best_name] < 0)} {
            set best [list $name {*}[dict get $cell three_state] [dict get $cell output]]
            set best_area $area
            set best_name $name
        }
    }
    if {$best ne ""} {
        dict set choices \$_TBUF_ $best
    }
    return $choices
}

proc cellmap::verilog_name {name} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} {
        return $name
    }
    return "\\$name "
}

proc cellmap::write_techmap {path choices} {
    variable gates
    set handle [open $path w]
    foreach {gate ports function} $gates {
        if {![dict exists $choices $gate]} {
            continue
        }
        lassign [dict get $choices $gate] cell order output
        set connections {}
        foreach port $ports pin $order {
            lappend connections ".[verilog_name $pin]($port)"
        }
        lappend connections ".[verilog_name $output](Y)"

        puts $handle "module \\$gate ([join [concat $ports Y] {, }]);"
        foreach port $ports {
            puts $handle "    input $port;"
        }
        puts $handle "    output Y;"
        puts $handle "    [verilog_name $cell] _TECHMAP_REPLACE_ ([join $connections {, }]);"
        puts $handle "endmodule"
        puts $handle ""
    }
    close $handle
}

# $_TBUF_ drives its output while E is high. A cell whose output is off while its enable
# pin is high gets E through an inverter, which opt_expr cancels against the one that
# tribuf puts in front of an active-low enable of the design.
proc cellmap::write_three_state_map {path choices} {
    set handle [open $path w]
    if {[dict exists $choices \$_TBUF_]} {
        lassign [dict get $choices \$_TBUF_] cell data enable enable_low output
        puts $handle "module \\\$_TBUF_ (A, E, Y);"
        puts $handle "    input A;"
        puts $handle "    input E;"
        puts $handle "    output Y;"
        if {$enable_low} {
            puts $handle "    wire E_n;"
            puts $handle "    \\\$_NOT_ invert (.A(E), .Y(E_n));"
            set driven E_n
        } else {
            set driven E
        }
        set connections [list ".[verilog_name $data](A)" ".[verilog_name $enable]($driven)" \
            ".[verilog_name $output](Y)"]
        puts $handle "    [verilog_name $cell] _TECHMAP_REPLACE_ ([join $connections {, }]);"
        puts $handle "endmodule"
    }
    close $handle
}

proc cellmap::describe {choices} {
    variable gates
    set lines {}
    foreach {gate ports function} $gates {
        if {![dict exists $choices $gate]} {
            lappend lines "$gate -> no cell"
            continue
        }
        lassign [dict get $choices $gate] cell order output
        set pins {}
        foreach port $ports pin $order {
            lappend pins "$port=$pin"
        }
        lappend lines "$gate -> $cell ([join [concat $pins Y=$output] {, }])"
    }

    if {![dict exists $choices \$_TBUF_]} {
        lappend lines "\$_TBUF_ -> no cell"
    } else {
        lassign [dict get $choices \$_TBUF_] cell data enable enable_low output
        set sense [expr {$enable_low ? "!" : ""}]
        lappend lines "\$_TBUF_ -> $cell (A=$data, E=$sense$enable, Y=$output)"
    }
    return $lines
}
