# GDS write into a folder that does not exist

# Wrap the gds command through ::magic::gds
# Magic finds a command by the name it was called with, so a renamed gds fails with an empty message.
rename ::gds {}
proc ::gds {args} {
    # Send the write where Magic cannot open the file, which it only reports and then returns
    if {[lindex $args 0] eq "write"} {
        lset args 1 [file join absent [file tail [lindex $args 1]]]
    }
    ::magic::gds {*}$args
}

source $::env(GENERATOR)
