# GDS check

# Walk the records to ENDLIB
proc lay::check_gds {path} {
    if {![file exists $path]} { error "Magic did not write $path" }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set at 0
    while {$at + 4 <= $size} {
        binary scan $data @${at}SuSu length type
        if {$length < 4 || $at + $length > $size} break
        if {$type == 0x0400} return
        incr at $length
    }
    error "$path has no ENDLIB record within its $size bytes"
}
