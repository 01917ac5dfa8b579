# GDS write cut short without an error

# Wrap the gds command through ::magic::gds
# Magic finds a command by the name it was called with, so a renamed gds fails with an empty message.
rename ::gds {}
proc ::gds {args} {
    ::magic::gds {*}$args
    if {[lindex $args 0] ne "write"} {
        return
    }
    set path [lindex $args 1]
    if {[file extension $path] eq {}} {
        append path .gds
    }

    # Leave one block and return as if the write had finished
    set channel [open $path r+]
    chan truncate $channel 4096
    close $channel
}

source $::env(GENERATOR)
