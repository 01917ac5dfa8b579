# Wide-line spacing measure

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set measure [file join $::helpers::root tool wide_metal.py]
set drawer [file join $::helpers::cases wide_metal_cases.py]
set blockLayout [file join $::helpers::root build layout multiplier.gds]

# Draw a case into its own folder
proc drawCase {name case args} {
    return [::helpers::drawCase wide_metal $::drawer $name $case {*}$args]
}

# Measure a layout and give its verdict
proc measure {folder gds args} {
    set run [::helpers::klayoutRun $folder measure.log $::measure gds=$gds {*}$args]
    set log [dict get $run log]
    set status [dict get $run status]
    if {![regexp -line {^wide metal check (PASS|FAIL)$} $log -> verdict]} {
        error "no verdict, exit status $status: $log"
    }
    if {($verdict eq "PASS") != ($status == 0)} {
        error "verdict $verdict with exit status $status: $log"
    }
    set first {}
    regexp -line {^(?:  violation |wide_metal: )(.*)$} $log -> first
    return [dict create verdict $verdict first $first log $log]
}

proc verdict {result} {
    if {[dict get $result verdict] eq "PASS"} {
        return pass
    }
    return "fail: [dict get $result first]"
}

proc lines {result pattern} {
    return [regexp -all -inline -line $pattern [dict get $result log]]
}

# Shorten each rule line of a layer to its rule and least space, or none or far
proc least {result layer} {
    set words {}
    foreach {- rule text} [lines $result "^$layer (\\S+) \\(\[^)\]*\\): (.*)$"] {
        if {[regexp {least space (\S+) um} $text -> space]} {
            lappend words "$rule $space"
        } elseif {$text eq "no wide line"} {
            lappend words "$rule none"
        } else {
            lappend words "$rule far"
        }
    }
    return $words
}

# Measure a wide line beside a narrow one
foreach {name layer width run space result} {
    m1_wide_21      metal1      0.31 1.1  0.21 {{M1.e 0.210} {M1.f none} {fail: metal1 M1.e: space 0.210 um under 0.22 um over a run of 1.100 um at (0.550, 0.105) um}}
    m1_wide_22      metal1      0.31 1.1  0.22 {{M1.e 0.220} {M1.f none} pass}
    m1_narrow_21    metal1      0.30 1.1  0.21 {{M1.e none} {M1.f none} pass}
    m1_short_21     metal1      0.31 0.9  0.21 {{M1.e far} {M1.f none} pass}
    m3_wide_23      metal3      0.40 1.1  0.23 {{M3.e 0.230} {M3.f none} {fail: metal3 M3.e: space 0.230 um under 0.24 um over a run of 1.100 um at (0.550, 0.115) um}}
    m3_wide_24      metal3      0.40 1.1  0.24 {{M3.e 0.240} {M3.f none} pass}
    m3_narrow_23    metal3      0.39 1.1  0.23 {{M3.e none} {M3.f none} pass}
    m2_plate_59     metal2      10.1 10.1 0.59 {{M2.e 0.590} {M2.f 0.590} {fail: metal2 M2.f: space 0.590 um under 0.6 um over a run of 10.100 um at (5.050, 0.295) um}}
    m2_plate_60     metal2      10.1 10.1 0.60 {{M2.e 0.600} {M2.f 0.600} pass}
    m2_plate_short_59 metal2    10.1 9.9  0.59 {{M2.e 0.590} {M2.f far} pass}
    tm2_wide_49     topmetal2   5.1  51   4.9  {{TM2.bR 4.900} {fail: topmetal2 TM2.bR: space 4.900 um under 5 um over a run of 51.000 um at (25.500, 2.450) um}}
    tm2_wide_50     topmetal2   5.1  51   5.0  {{TM2.bR 5.000} pass}
} {
    test wide-metal-[string map {_ -} $name] "a $layer line $width um wide beside another at $space um over $run um gives: [lindex $result end]" -body {
        set folder [drawCase $name pair layer=$layer width=$width run=$run space=$space]
        set result [measure $folder $name.gds]
        list {*}[least $result $layer] [verdict $result]
    } -result $result
}

# Count the run along the wide part of a line only
foreach {name wide result} {
    partly_11   1.1 {{M3.e 0.230} {fail: metal3 M3.e: space 0.230 um under 0.24 um over a run of 1.100 um at (2.000, 0.115) um}}
    partly_09   0.9 {{M3.e far} pass}
} {
    test wide-metal-[string map {_ -} $name] "a metal3 line wide over $wide um of a 4 um run at 0.23 um gives: [lindex $result end]" -body {
        set result [measure [drawCase $name partly wide=$wide space=0.23] $name.gds]
        list [lindex [least $result metal3] 0] [verdict $result]
    } -result $result
}

# Pick the least of two violations in either order
foreach {name spaces place} {
    near_below  0.22,0.23 {(1.500, 0.510)}
    near_above  0.23,0.22 {(1.500, 1.140)}
} {
    test wide-metal-least-[string map {_ -} $name] "three wide metal3 lines at $spaces um give the least space 0.220 um" -body {
        set result [measure [drawCase least_$name stack spaces=$spaces] least_$name.gds]
        list {*}[lines $result {^(?:metal3 M3\.e .*|FAIL .*)$}] [verdict $result]
    } -result [list "metal3 M3.e (wider than 0.39 um, run over 1 um, space 0.24 um): 3 wide parts, least space 0.220 um at $place um" \
        {FAIL metal3 M3.e: 2 violations} "fail: metal3 M3.e: space 0.220 um under 0.24 um over a run of 3.000 um at $place um"]
}

# Refuse bad inputs
test wide-metal-missing-gds {a layout file that does not exist fails} -body {
    verdict [measure [::helpers::runFolder wide_metal/missing] absent.gds]
} -result {fail: no layout file absent.gds}

test wide-metal-garbled-gds {a text file named .gds fails} -body {
    verdict [measure [drawCase garbled garbled] garbled.gds]
} -match glob -result {fail: cannot read garbled.gds: *}

test wide-metal-unknown-option {an unknown option fails} -body {
    verdict [measure [drawCase option pair layer=metal3 width=0.4 run=1.1 space=0.24] option.gds colour=red]
} -result {fail: unknown option colour}

test wide-metal-no-metal {a layout without metal fails} -body {
    verdict [measure [drawCase no_metal no_metal] no_metal.gds]
} -result {fail: no metal in cases}

# Measure the built block
test wide-metal-block {the built multiplier passes the wide-line spacing measure} -body {
    set folder [::helpers::runFolder wide_metal/block]
    set result [measure $folder [::helpers::require $blockLayout]]
    foreach line [lines $result {^(?:\S+ \S+ \(.*|  violation .*|FAIL .*)$}] {
        puts "  $line"
    }
    verdict $result
} -result pass

cleanupTests
