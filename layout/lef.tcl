# LEF of the multiplier

# Write the abstract from the drawn cell, with every port as a PIN on its
# labelled metal and the rest of the metal as obstructions
if {[catch {
    load multiplier
    file mkdir ../lef
    lef write ../lef/multiplier -hide
} err]} {
    puts stderr "lef.tcl: ERROR: $err"
    exit 1
}
quit -noprompt
