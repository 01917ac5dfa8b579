# Latch-up measure

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set measure [file join $::helpers::root tool latchup.py]
set drawer [file join $::helpers::cases latchup_cases.py]
set blockLayout [file join $::helpers::root build layout multiplier.gds]

# Draw a case into its own folder
proc drawCase {name case args} {
    return [::helpers::drawCase latchup $::drawer $name $case {*}$args]
}

# Measure a layout and give its verdict with the largest distance
proc measure {folder gds args} {
    set run [::helpers::klayoutRun $folder measure.log $::measure gds=$gds {*}$args]
    set log [dict get $run log]
    set status [dict get $run status]
    if {![regexp -line {^latchup check (PASS|FAIL)$} $log -> verdict]} {
        error "no verdict, exit status $status: $log"
    }
    if {($verdict eq "PASS") != ($status == 0)} {
        error "verdict $verdict with exit status $status: $log"
    }
    if {$verdict eq "PASS"} {
        set result pass
    } else {
        regexp -line {^(?:FAIL |latchup: )(.*)$} $log -> first
        set result "fail: $first"
    }
    set largest {}
    regexp -line {^largest distance (\S+ um at \([^)]*\))} $log -> largest
    return [list $result $largest]
}

proc caseRun {name case args} {
    set options {}
    set drawing {}
    foreach word $args {
        if {[string match limit=* $word]} {
            lappend options $word
        } else {
            lappend drawing $word
        }
    }
    return [measure [drawCase $name $case {*}$drawing] $name.gds {*}$options]
}

# Measure the drawn cases
foreach {name case options result} {
    gap_19.9         gap      {reach=19.9}
        {pass {19.900 um at (19.900, 2.000)}}
    gap_20.1         gap      {reach=20.1}
        {{fail: LU.b: N+ area 1 has a point at (20.100, 2.000) um 20.100 um from the nearest tie, over 20 um} {20.100 um at (20.100, 2.000)}}
    gap_20.1_limit   gap      {reach=20.1 limit=20.2}
        {pass {20.100 um at (20.100, 2.000)}}
    gap_near_19.9    gap      {reach=20.9}
        {{fail: LU.b: N+ area 1 has a point at (20.900, 2.000) um 20.900 um from the nearest tie, over 20 um} {20.900 um at (20.900, 2.000)}}
    between_19.9     between  {reach=19.9}
        {pass {19.900 um at (19.900, 1.000)}}
    between_20.1     between  {reach=20.1}
        {{fail: LU.b: N+ area 1 has a point at (20.100, 1.000) um 20.100 um from the nearest tie, over 20 um} {20.100 um at (20.100, 1.000)}}
    corner           corner   {}
        {pass {18.439 um at (12.000, 14.000)}}
    parts            parts    {reach=20.1}
        {{fail: LU.b: N+ area 1 has a point at (20.100, 2.000) um 20.100 um from the nearest tie, over 20 um} {20.100 um at (20.100, 2.000)}}
    parts_near_first parts    {reach=20.1 order=near}
        {{fail: LU.b: N+ area 1 has a point at (20.100, 2.000) um 20.100 um from the nearest tie, over 20 um} {20.100 um at (20.100, 2.000)}}
    parts_turned     parts    {reach=20.1 turn=1}
        {{fail: LU.b: N+ area 1 has a point at (-20.100, -2.000) um 20.100 um from the nearest tie, over 20 um} {20.100 um at (-20.100, -2.000)}}
    parts_split      parts    {reach=20.1 split=1}
        {{fail: LU.b: N+ area 1 has a point at (20.100, 2.000) um 20.100 um from the nearest tie, over 20 um} {20.100 um at (20.100, 2.000)}}
    parts_split_turned parts  {reach=20.1 split=1 turn=1}
        {{fail: LU.b: N+ area 2 has a point at (-20.100, -2.000) um 20.100 um from the nearest tie, over 20 um} {20.100 um at (-20.100, -2.000)}}
    ties             ties     {}
        {pass {15.000 um at (25.000, 0.000)}}
    ties_turned      ties     {turn=1}
        {pass {15.000 um at (-25.000, 0.000)}}
    well             well     {}
        {pass {3.000 um at (3.000, 2.000)}}
    blocked          blocked  {}
        {pass {3.000 um at (3.000, 2.000)}}
    straddle_19.9    straddle {edge=19.9}
        {pass {19.900 um at (19.900, 2.000)}}
    straddle_20.1    straddle {edge=20.1}
        {{fail: LU.b: N+ area 1 has a point at (20.100, 2.000) um 20.100 um from the nearest tie, over 20 um} {20.100 um at (20.100, 2.000)}}
    untied           untied   {}
        {{fail: no substrate tie (Activ with pSD outside an n-well) in untied.gds} {}}
    bare             bare     {}
        {{fail: no N+ area outside an n-well in bare.gds} {}}
} {
    test latchup-[string map {_ - . p} $name] "the case $name gives [lindex $result 0]" -body {
        caseRun $name $case {*}$options
    } -result $result
}

foreach case {well blocked} {
    test latchup-$case-count "the N+ areas of the case $case in an n-well or under a block are not counted" -body {
        set folder [drawCase ${case}_count $case]
        measure $folder ${case}_count.gds
        regexp -inline -line {^\d+ N\+ areas.*$} [::helpers::readText [file join $folder measure.log]]
    } -result {{1 N+ areas outside an n-well, 1 substrate ties}}
}

# Refuse bad inputs
test latchup-missing-gds {a layout file that does not exist fails} -body {
    measure [::helpers::runFolder latchup/missing] absent.gds
} -result {{fail: no layout file absent.gds} {}}

test latchup-garbled-gds {a text file named .gds fails} -body {
    lindex [measure [drawCase garbled garbled] garbled.gds] 0
} -match glob -result {fail: cannot read garbled.gds: *}

test latchup-unknown-option {an unknown option fails} -body {
    measure [drawCase option gap] option.gds colour=red
} -result {{fail: unknown option colour} {}}

test latchup-garbled-limit {a limit that is not a number fails} -body {
    measure [drawCase limit gap] limit.gds limit=20um
} -result {{fail: limit 20um is not a number} {}}

# Measure the block
test latchup-block {the built multiplier passes} -body {
    set folder [::helpers::runFolder latchup/block]
    set result [measure $folder [::helpers::require $blockLayout]]
    puts "  largest distance [lindex $result 1] um"
    lindex $result 0
} -result pass

cleanupTests
