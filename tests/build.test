# Build rules

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Keep the messages of make in English, because the tests read them.
set ::env(LC_ALL) C

# This stand-in for magic passes the hook script in place of the layout generator,
# and the hook sources the generator named in GENERATOR.
set wrapperText {#!/bin/sh
for arg do
    shift
    case $arg in
        *multiplier.tcl) GENERATOR=$arg; export GENERATOR; set -- "$@" '@HOOK@' ;;
        *) set -- "$@" "$arg" ;;
    esac
done
exec '@MAGIC@' "$@"
}

proc runMake {folder logName target} {
    puts "  make $target in [file tail $folder]"
    return [::helpers::run $folder $logName make $target]
}

# Copy and build the netlists. The fits and sizes of the project's own build go
# with the copy, because these cases test the netlist and layout rules, and the
# sizer alone takes about two minutes, too long for several copies in one file.
proc scratch {name} {
    set folder [::helpers::scratchCopy $name]
    set built [file join $::helpers::root build]
    ::helpers::require [file join $built fit report.md]
    ::helpers::require [file join $built sizing sizes.tcl]
    foreach {step pattern} {fit *.tcl fit report.md sizing *} {
        file mkdir [file join $folder build $step]
        foreach path [glob -types f -directory [file join $built $step] $pattern] {
            file copy -force $path [file join $folder build $step]
        }
    }
    set run [runMake $folder netlists.log netlists]
    if {[dict get $run status] != 0} {
        error "make netlists failed in a clean copy: [dict get $run log]"
    }
    return $folder
}

# Run layout with wrapped magic
proc hookedLayout {folder hook} {
    set magic [lindex [auto_execok magic] 0]
    if {$magic eq {}} {
        error "magic is not installed"
    }
    set bin [file join $folder bin]
    file mkdir $bin
    set wrapper [file join $bin magic]
    ::helpers::writeText $wrapper [string map [list @HOOK@ [::helpers::case $hook] @MAGIC@ $magic] $::wrapperText]
    file attributes $wrapper -permissions 0755

    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    puts "  magic runs [file tail $hook] first"
    try {
        return [runMake $folder hooked.log layout]
    } finally {
        set ::env(PATH) $path
    }
}

proc outcome {run} {
    if {[dict get $run status] == 0} {
        return "make passed"
    }
    return "make failed"
}

# List the GDS files left
proc views {folder} {
    set left [glob -nocomplain -tails -directory [file join $folder build layout] multiplier.gds*]
    if {![llength $left]} {
        return "no GDS"
    }
    return [lsort $left]
}

proc generatorError {folder} {
    set log [::helpers::readText [file join $folder build layout magic.log]]
    if {![regexp -line {ERROR:\s*(.*\S)} $log -> message]} {
        return "no error"
    }
    return $message
}

# Check the netlist rules
test build-cell-removed {make netlists fails on a cell file that has been removed} -body {
    set folder [scratch cell-removed]
    file delete [file join $folder cells bias.spice]
    set run [runMake $folder removed.log netlists]
    list [outcome $run] [regexp {No rule to make target 'cells/bias\.spice'} [dict get $run log]]
} -result {{make failed} 1}

test build-cell-list {the Makefile names exactly the cells that the netlist writer reads} -body {
    set text [::helpers::readText [file join $::helpers::root Makefile]]
    if {![regexp -line {^CELLS\s*:=\s*(.*)$} $text -> list]} {
        error "no CELLS line in the Makefile"
    }
    set names {}
    foreach path $list {
        lappend names [file rootname [file tail $path]]
    }
    expr {$names eq $::oursq::netlist::cells ? "equal" : "Makefile {$names}, writer {$::oursq::netlist::cells}"}
} -result equal

test build-layout-list {the Makefile names every layout library file, and the floorplan loads only those} -body {
    set text [::helpers::readText [file join $::helpers::root Makefile]]
    if {![regexp -line {^LAYOUT_LIB\s*:=\s*((?:.*\\\n)*.*)$} $text -> list]} {
        error "no LAYOUT_LIB line in the Makefile"
    }
    set named [lsort [string map [list \\ { }] $list]]
    set floorplan [::helpers::readText [file join $::helpers::root layout multiplier.tcl]]
    if {![regexp {foreach part \{([^\}]*)\}} $floorplan -> parts]} {
        error "no list of library files in layout/multiplier.tcl"
    }
    set present [lsort [glob -nocomplain -tails -directory $::helpers::root layout/lib/*.tcl]]
    set unnamed {}
    foreach part $parts {
        if {"layout/lib/$part.tcl" ni $named} { lappend unnamed $part }
    }
    if {$named ne $present} {
        return "Makefile {$named}, folder {$present}"
    }
    expr {[llength $unnamed] ? "floorplan loads unnamed {$unnamed}" : "named"}
} -result named

# Check the layout rules
test build-wells-removed {make layout draws again when wells.spice has been removed} -body {
    set folder [scratch wells-removed]
    set first [runMake $folder layout.log layout]
    if {[dict get $first status] != 0} {
        error "make layout failed in a clean copy: [dict get $first log]"
    }
    set wells [file join $folder build layout wells.spice]
    file delete $wells
    set again [runMake $folder again.log layout]
    set ran [expr {[regexp -line {^cd build/layout .*magic -dnull} [dict get $again log]] ? "ran Magic" : "skipped Magic"}]
    list [outcome $again] $ran [expr {[file exists $wells] && [file size $wells] > 0}]
} -result {{make passed} {ran Magic} 1}

test build-gds-killed {a Magic killed in its GDS write leaves no GDS, and the next make draws it whole} -body {
    set folder [scratch gds-killed]
    set layout [file join $folder build layout]
    set killed [hookedLayout $folder gds_write_killed.tcl]
    set sizeFile [file join $layout gds_full.size]
    if {![file exists $sizeFile]} {
        error "the hook did not run: [dict get $killed log]"
    }
    set fullSize [string trim [::helpers::readText $sizeFile]]
    set killedViews [views $folder]

    set again [runMake $folder again.log layout]
    set gds [file join $layout multiplier.gds]
    set ran [expr {[regexp -line {^cd build/layout .*magic -dnull} [dict get $again log]] ? "ran Magic" : "skipped Magic"}]
    set size [expr {[file exists $gds] ? [file size $gds] : 0}]
    list [outcome $killed] $killedViews [outcome $again] $ran [views $folder] \
        [expr {$size == $fullSize ? "full size" : "$size of $fullSize bytes"}]
} -result {{make failed} multiplier.gds.part {make passed} {ran Magic} multiplier.gds {full size}}

test build-gds-cut {a GDS write that returns with the file cut short stops the generator} -body {
    set folder [scratch gds-cut]
    set run [hookedLayout $folder gds_write_cut.tcl]
    list [outcome $run] [views $folder] [generatorError $folder]
} -result {{make failed} {no GDS} {multiplier.gds.part has no ENDLIB record within its 4096 bytes}}

test build-gds-lost {a GDS write that Magic could not open stops the generator} -body {
    set folder [scratch gds-lost]
    set run [hookedLayout $folder gds_write_lost.tcl]
    list [outcome $run] [views $folder] [generatorError $folder]
} -result {{make failed} {no GDS} {Magic did not write multiplier.gds.part}}

test build-quit-killed {a Magic killed after its last write leaves no GDS} -body {
    set folder [scratch quit-killed]
    set run [hookedLayout $folder quit_killed.tcl]
    list [outcome $run] [views $folder]
} -result {{make failed} {no GDS}}

# helpers.tcl sets OMP_NUM_THREADS to 1, which nproc would report as the cores.
# On a machine of one core this case can't tell the two apart.
test build-fit-workers {the fit's default worker count is the machine's cores whatever OMP_NUM_THREADS says} -body {
    set made [exec make -s --no-print-directory -C $::helpers::root \
        --eval {fit-workers: ; @echo $(FIT_WORKERS)} fit-workers]
    set cores [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    puts "  FIT_WORKERS $made, cores $cores"
    list $::env(OMP_NUM_THREADS) [expr {$made == $cores ? "all cores" : "$made of $cores cores"}]
} -result {1 {all cores}}

cleanupTests
