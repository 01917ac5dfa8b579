# Layout check

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set checker [file join $::helpers::root tool layout_check.py]
set drawer [file join $::helpers::cases layout_check_cases.py]
set blockLayout [file join $::helpers::root build layout multiplier.gds]
set convertors convertors=v1:v2,v1b:v2,v1:v2b,v1b:v2b
set blockOptions [list inputs=v1,v1b,v2,v2b shield=vss well=vdd substrate=vss $convertors bound=0.05]

# Draw a case into its own folder
proc drawCase {name case args} {
    return [::helpers::drawCase layout_check $::drawer $name $case {*}$args]
}

# Check a layout and give its verdict
proc check {folder gds args} {
    set run [::helpers::klayoutRun $folder check.log $::checker gds=$gds {*}$args]
    set log [dict get $run log]
    set status [dict get $run status]
    if {![regexp -line {^layout check (PASS|FAIL)$} $log -> verdict]} {
        error "no verdict, exit status $status: $log"
    }
    if {($verdict eq "PASS") != ($status == 0)} {
        error "verdict $verdict with exit status $status: $log"
    }
    set first {}
    regexp -line {^(?:FAIL |layout_check: )(.*)$} $log -> first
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

# Check the rings
foreach {name options result} {
    well_closed     {checks=well well=vdd}  pass
    well_gap        {checks=well well=vdd}  {fail: n-tap ring: device at (0.000, 0.000) um is outside every closed ring at vdd}
    well_other      {checks=well well=vdd}  {fail: n-tap ring: device at (0.000, 0.000) um is outside every closed ring at vdd}
    well_none       {checks=well well=vdd}  {fail: n-tap ring: device at (0.000, 0.000) um is outside every closed ring at vdd}
    substrate_closed {checks=substrate substrate=vss} pass
    substrate_gap   {checks=substrate substrate=vss} {fail: p-tap ring: device at (0.000, 0.000) um is outside every closed ring at vss}
} {
    test layout-check-[string map {_ -} $name] "the ring case $name gives: $result" -body {
        verdict [check [drawCase $name $name] $name.gds {*}$options]
    } -result $result
}

test layout-check-well-other-net {the ring of the other label is printed with its net} -body {
    lines [check [drawCase well_other_net well_other] well_other_net.gds checks=well well=vdd] {^  ring 1 on [^,]+}
} -result {{  ring 1 on vx}}

# Check the centroids
set centroidOptions [list checks=centroid $convertors bound=0.05]
foreach {name shift result} {
    even        {}                          {pass 0.0000 0.0000 0.0000}
    a_up_40     M3:A:0.04                   {pass 0.0400 0.0000 0.0000}
    a_up_60     M3:A:0.06                   {{fail: centroid: quad M3 centroids of v1:v2 and v1b:v2 are 0.0600 um apart, over 0.05 um} 0.0600 0.0000 0.0000}
    a_down_40   M3:A:-0.04                  {pass 0.0400 0.0000 0.0000}
    a_down_60   M3:A:-0.06                  {{fail: centroid: quad M3 centroids of v1:v2 and v1b:v2 are 0.0600 um apart, over 0.05 um} 0.0600 0.0000 0.0000}
    d_up_60     M1:D:0.06                   {{fail: centroid: quad M1 centroids of v1:v2 and v1b:v2b are 0.0600 um apart, over 0.05 um} 0.0000 0.0000 0.0600}
    pair_40     M3:A:0.01,M3:D:-0.03        {pass 0.0400 0.0000 0.0000}
    pair_60     M3:A:0.02,M3:D:-0.04        {{fail: centroid: quad M3 centroids of v1:v2 and v1b:v2b are 0.0600 um apart, over 0.05 um} 0.0600 0.0000 0.0000}
    pair_60_swapped M3:A:-0.04,M3:D:0.02    {{fail: centroid: quad M3 centroids of v1:v2 and v1b:v2b are 0.0600 um apart, over 0.05 um} 0.0600 0.0000 0.0000}
    b_y_40      M2:B:0:-0.04                {pass 0.0000 0.0400 0.0000}
    b_y_60      M2:B:0:0.06                 {{fail: centroid: quad M2 centroids of v1:v2 and v1b:v2 are 0.0600 um apart, over 0.05 um} 0.0000 0.0600 0.0000}
} {
    test layout-check-quad-[string map {_ -} $name] "quads with [expr {$shift eq {} ? {no device moved} : "$shift um"}] give: [lindex $result 0]" -body {
        set result [check [drawCase quad_$name quad shift=$shift] quad_$name.gds {*}$centroidOptions]
        set distances {}
        foreach {- distance} [lines $result {^  largest distance (\S+) um}] {
            lappend distances $distance
        }
        list [verdict $result] {*}$distances
    } -result $result
}

test layout-check-quad-centroid {the M3 of convertor v1:v2 has its centroid midway between its two units} -body {
    set result [check [drawCase quad_centroid quad] quad_centroid.gds {*}$centroidOptions]
    lindex [lines $result {^  v1:v2 .*$}] 0
} -result {  v1:v2      2 gates 1.000 um2 centroid (10.5000, 0.0000) um spread 10.500 um}

test layout-check-quad-missing {a convertor without its M1 fails} -body {
    verdict [check [drawCase quad_missing quad_missing] quad_missing.gds {*}$centroidOptions]
} -result {fail: centroid: v1:v2b M1 not found}

test layout-check-quad-twice {a second M3 of convertor v1:v2 with its own drain fails} -body {
    verdict [check [drawCase quad_twice quad_twice] quad_twice.gds {*}$centroidOptions]
} -result {fail: centroid: v1:v2 M3 found 2 times}

# Refuse bad inputs
test layout-check-missing-gds {a layout file that does not exist fails} -body {
    set folder [::helpers::runFolder layout_check/missing]
    verdict [check $folder absent.gds {*}$blockOptions]
} -result {fail: no layout file absent.gds}

test layout-check-garbled-gds {a text file named .gds fails} -body {
    verdict [check [drawCase garbled garbled] garbled.gds {*}$blockOptions]
} -match glob -result {fail: cannot read garbled.gds: *}

test layout-check-missing-label {a layout without the label of input v2b fails} -body {
    verdict [check [drawCase quad_no_label quad_no_label] quad_no_label.gds {*}$centroidOptions]
} -result {fail: no net is labelled v2b}

test layout-check-unknown-option {an unknown option fails} -body {
    verdict [check [drawCase quad_option quad] quad_option.gds {*}$centroidOptions colour=red]
} -result {fail: unknown option colour}

test layout-check-missing-option {a check without its options fails} -body {
    verdict [check [drawCase quad_no_bound quad] quad_no_bound.gds checks=centroid $convertors]
} -result {fail: the centroid check needs the option bound}

# Check the shields
foreach {name case space result} {
    covered     shield_covered  0.3     {{shield v1: 0.000 um unshielded (none), 3.200 um more within 1 um of its 1 gates, 0.000 um at the block edge} {  0 crossings, 0 overlaps with no vss between, 0 crossings of its own units' well ties} pass}
    reach_59    shield_covered  0.59    {{shield v1: 0.000 um unshielded (none), 3.200 um more within 1 um of its 1 gates, 0.000 um at the block edge} {  0 crossings, 0 overlaps with no vss between, 0 crossings of its own units' well ties} pass}
    reach_61    shield_covered  0.61    {{shield v1: 35.400 um unshielded (metal3 35.400 um), 8.200 um more within 1 um of its 1 gates, 0.000 um at the block edge} {  0 crossings, 0 overlaps with no vss between, 0 crossings of its own units' well ties} {fail: shield: v1 has 35.400 um of unshielded edge}}
    bare        shield_bare     0.3     {{shield v1: 1.000 um unshielded (metal3 1.000 um), 4.200 um more within 1 um of its 1 gates, 0.000 um at the block edge} {  1 crossings, 1 overlaps with no vss between, 0 crossings of its own units' well ties} {  crossing metal3 over metal2 of n1 at (15.000, 0.100) um, 0.040 um2} {  overlap metal3 over metal1 of n2 at (5.000, 0.100) um, 0.040 um2} {fail: shield: v1 has 1.000 um of unshielded edge}}
    port        shield_port     0.3     {{shield v1: 0.000 um unshielded (none), 3.200 um more within 1 um of its 1 gates, 0.200 um at the block edge} {  0 crossings, 0 overlaps with no vss between, 0 crossings of its own units' well ties} pass}
    port_inside shield_port_inside 0.3  {{shield v1: 0.200 um unshielded (metal3 0.200 um), 3.200 um more within 1 um of its 1 gates, 0.000 um at the block edge} {  0 crossings, 0 overlaps with no vss between, 0 crossings of its own units' well ties} {fail: shield: v1 has 0.200 um of unshielded edge}}
} {
    test layout-check-shield-[string map {_ -} $name] "the shield case $name with vss $space um from the input gives: [lindex $result end]" -body {
        set result [check [drawCase shield_$name $case space=$space] shield_$name.gds checks=shield inputs=v1 shield=vss]
        list {*}[lines $result {^(?:shield v1:|  \d+ crossings,|  crossing|  overlap) .*$}] [verdict $result]
    } -result $result
}

# A gate stub may leave over the well tie of its own unit only
foreach {name result} {
    tie         {{  0 crossings, 0 overlaps with no vss between, 1 crossings of its own units' well ties} pass}
    tie_other   {{  1 crossings, 0 overlaps with no vss between, 0 crossings of its own units' well ties} {fail: shield: v1 crossing metal2 over metal1 of xa at (0.000, 3.800) um, 0.120 um2}}
} {
    test layout-check-shield-[string map {_ -} $name] "the gate stub over the n-tap ring in case $name gives: [lindex $result end]" -body {
        set result [check [drawCase shield_$name $name] shield_$name.gds checks=shield inputs=v1 shield=vss]
        list {*}[lines $result {^  \d+ crossings,.*$}] [verdict $result]
    } -result $result
}

# Check the built block
test layout-check-block {the built multiplier passes the layout check} -body {
    set folder [::helpers::runFolder layout_check/block]
    set result [check $folder [::helpers::require $blockLayout] {*}$blockOptions]
    foreach line [lines $result {^(?:quad |  largest distance |shield |  \d+ crossings|FAIL ).*$}] {
        puts "  $line"
    }
    verdict $result
} -result pass

# Render the block
set renderer [file join $::helpers::root layout render.py]
test layout-render-block {the render of the built multiplier is a PNG image} -body {
    set folder [::helpers::runFolder layout_check/render]
    set run [::helpers::klayoutRun $folder render.log $renderer gds=[::helpers::require $blockLayout] png=block.png]
    set channel [open [file join $folder block.png] rb]
    set head [read $channel 8]
    close $channel
    list [dict get $run status] [expr {$head eq "\x89PNG\r\n\x1a\n"}]
} -result {0 1}

test layout-render-missing {the render of a missing layout fails} -body {
    set folder [::helpers::runFolder layout_check/render_missing]
    set run [::helpers::klayoutRun $folder render.log $renderer gds=absent.gds png=absent.png]
    list [dict get $run status] [string trim [dict get $run log]] [file exists [file join $folder absent.png]]
} -result {1 {render: no layout file absent.gds} 0}

cleanupTests
