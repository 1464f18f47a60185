namespace eval power_report {}

# A FARWIRE_* setting from the environment, and one that must be a number of zero or more
proc power_report::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc power_report::quantity {name} {
    set value [setting $name]
    if {![string is double -strict $value] || $value < 0} {
        error "$name = '$value' is not a number of zero or more"
    }
    return $value
}

# Internal, switching, leakage and total power of one instance in W, as a dict, from what
# report_power -instances wrote to file. A line of any other form is an error naming file
# and line, and so is a unit other than Watts.
proc power_report::instance_power {file instance} {
    set handle [open $file r]
    set lines [split [read $handle] "\n"]
    close $handle

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set unit ""
    set figures {}
    set line_number 0
    foreach text $lines {
        incr line_number
        set words [regexp -all -inline {\S+} $text]
        set where "$file:$line_number"

        if {[llength $words] == 0 || $words eq {Internal Switching Leakage Total}
            || [regexp {^-+$} [string trim $text]]} {
            continue
        }
        if {[llength $words] == 5 && [lrange $words 0 3] eq {Power Power Power Power}} {
            if {![regexp {^\((.*)\)$} [lindex $words 4] -> unit] || $unit ne "Watts"} {
                error "$where: power in [lindex $words 4], where Watts was expected"
            }
            continue
        }
        if {[llength $words] == 5 && [lindex $words 4] eq $instance} {
            if {$unit eq ""} {
                error "$where: figures of $instance before the unit line"
            }
            if {[llength $figures] > 0} {
                error "$where: a second row for $instance"
            }
            foreach word [lrange $words 0 3] {
                if {![regexp $number $word]} {
                    error "$where: '$word' is not a number"
                }
            }
            set figures [lrange $words 0 3]
            continue
        }
        error "$where: unexpected line '[string trim $text]'"
    }

    if {[llength $figures] == 0} {
        error "$file: no row for $instance"
    }
    lassign $figures internal switching leakage total
    if {abs($internal + $switching + $leakage - $total) > 1e-5 * abs($total)} {
        error "$file: total $total of $instance is not the sum of its parts"
    }
    return [dict create internal $internal switching $switching leakage $leakage total $total]
}
