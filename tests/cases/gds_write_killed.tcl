# GDS write killed after its first block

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

    # Keep the full size, leave one block as a killed write does, and die
    set channel [open gds_full.size w]
    puts $channel [file size $path]
    close $channel
    set channel [open $path r+]
    chan truncate $channel 4096
    close $channel
    exec kill -9 [pid]
}

source $::env(GENERATOR)
