# Isolated straight line, extracted with the kit's own rules and split into resistors by extresist.

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "farwire: error = $name is not set"
        exit 2
    }
    return $::env($name)
}

set length [need FARWIRE_LENGTH_UM]
set width [need FARWIRE_WIDTH_UM]
set layer [need FARWIRE_LAYER]
set cell [need FARWIRE_CELL]

# draw
units microns
snap internal
cellname rename (UNNAMED) $cell
box values 0 0 ${length}um ${width}um
paint $layer
puts "farwire: drawn_length_um = [lindex [box size] 0]"
puts "farwire: drawn_width_um = [lindex [box size] 1]"

# end labels
units internal
set long [lindex [box size] 0]
set wide [lindex [box size] 1]
puts "farwire: drawn_length_internal = $long"

# Only the near end is a port, because two ports on one net crash extresist in Magic 8.3.629.
# The far label is one internal unit wide, since extresist ignores a zero-width label there.
box values 0 0 0 $wide
label near c $layer
port make 1
box values [expr {$long - 1}] 0 $long $wide
label far c $layer
save $cell

# extract
select top cell
extract all
extresist tolerance 1
extresist all
quit -noprompt
