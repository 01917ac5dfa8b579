# Magic killed on its way out

# Replace quit with a kill, after every view has been written
rename ::quit {}
proc ::quit {args} {
    exec kill -9 [pid]
}

source $::env(GENERATOR)
