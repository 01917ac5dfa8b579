# Specification reader tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set specPath [file join $::helpers::root spec multiplier.tcl]

# Parse a specification variant
proc outcome {spec} {
    if {[catch {::oursq::spec::parse $spec} message]} {
        return $message
    }
    return ok
}

# Change the real specification
proc variant {changes} {
    set spec [::oursq::spec::read $::specPath]
    foreach {path value} $changes {
        dict set spec {*}$path $value
    }
    return $spec
}

# Read a specification case
proc caseOutcome {name} {
    if {[catch {::oursq::spec::read [::helpers::case $name]} message]} {
        return $message
    }
    return ok
}

proc without {path} {
    set spec [::oursq::spec::read $::specPath]
    dict unset spec {*}$path
    return $spec
}

# Read the real file
test spec-real-file {the project specification reads} -body {
    set spec [::oursq::spec::read $specPath]
    list [dict get $spec kit] [dict get $spec cell] [dict size [dict get $spec corners]]
} -result {ihp-sg13g2 multiplier 15}

test spec-comments {whole-line comments are dropped, also inside a block} -body {
    set text [::helpers::readText $specPath]
    set text [string map [list "load \{" "load \{\n    # return level\n"] $text]
    dict get [::oursq::spec::parse $text] load vref
} -result 1.15

test spec-errorcode {an error carries the key in its error code} -body {
    catch {::oursq::spec::parse [variant {vdd abc}]} message options
    dict get $options -errorcode
} -result {OURSQ SPEC vdd}

# Refuse missing keys
set topKeys {kit cell vdd corners load fullscale margins limits fit thd sizing}
foreach key $topKeys {
    test spec-missing-$key "a specification without $key fails" -body {
        outcome [without $key]
    } -result "spec: key $key: missing"
}

test spec-missing-every-key {the missing-key tests name every required key of the reader} -body {
    list [lsort $topKeys] [lsort $::oursq::spec::required]
} -result [list [lsort $topKeys] [lsort $topKeys]]

foreach {block names} {
    load {r c vref}
    fullscale {v1d v2d}
    margins {inversion saturation on}
    corners.tt_27 {process temp}
    fit {well_bias}
    thd {swing freq}
    sizing {reference core bias mirror budgets length_step area_factor guard aims bandwidth_error overdrives}
    sizing.core {fingers}
    sizing.bias {l finger diode replica resistor}
    sizing.bias.resistor {share width segments}
    sizing.mirror {share area_min}
    sizing.budgets {supply offset drain_error}
    sizing.aims {offset bandwidth area thd}
} {
    foreach name $names {
        test spec-missing-$block.$name "a specification without $block.$name fails" -body {
            outcome [without [concat [split $block .] $name]]
        } -result "spec: key $block.$name: missing"
    }
}

# Unknown keys and garbled values
test spec-unknown-key {an unknown top-level key fails} -body {
    outcome [variant {extra 1}]
} -result {spec: key extra: unknown key}

test spec-unknown-kit {an unknown kit fails} -body {
    outcome [variant {kit nokit}]
} -match glob -result {spec: key kit: *nokit*}

test spec-garbled-vdd {a garbled supply fails} -body {
    outcome [variant {vdd abc}]
} -match glob -result {spec: key vdd: *abc*}

test spec-garbled-freq {a value with a unit suffix fails} -body {
    outcome [variant {{thd freq} 1k}]
} -match glob -result {spec: key thd.freq: *1k*}

test spec-garbled-fingers {a fractional finger count fails} -body {
    outcome [variant {{sizing core fingers} 2.5}]
} -result {spec: key sizing.core.fingers: expected a whole number of at least 2, got '2.5'}

test spec-garbled-limit {a garbled limit fails} -body {
    outcome [variant {{limits thd max} one}]
} -match glob -result {spec: key limits.thd.max: *}

test spec-unknown-bound {a limit bound other than min and max fails} -body {
    outcome [variant {{limits thd typ} 0.5}]
} -match glob -result {spec: key limits.thd.typ: *}

test spec-empty-limit {a limit row without a bound fails} -body {
    outcome [variant {{limits thd} {}}]
} -match glob -result {spec: key limits.thd: *}

test spec-cell-name {a cell name that is no identifier fails} -body {
    outcome [variant {cell 9cell}]
} -match glob -result {spec: key cell: *}

test spec-no-corner {an empty corner table fails} -body {
    outcome [variant {corners {}}]
} -match glob -result {spec: key corners: *}

test spec-unknown-process {an unknown process corner fails} -body {
    outcome [variant {{corners tt_27 process} xx}]
} -match glob -result {spec: key corners.tt_27.process: *}

# Text and file errors
test spec-not-dict {a text that is not a dict fails} -body {
    outcome "kit ihp-sg13g2 cell"
} -match glob -result {spec: key (file): *}

test spec-unbalanced {a text with an open brace fails} -body {
    outcome "kit ihp-sg13g2\nsizing \{reference tt_27\n"
} -result {spec: line 2: brace opened here is never closed}

# Locate brace faults by line
test spec-brace-entry {a corner entry without its closing brace is named, not its block} -body {
    caseOutcome spec_brace_entry.tcl
} -result {spec: line 6: brace opened here is never closed}

test spec-brace-corners {the corners block without its closing brace is named} -body {
    caseOutcome spec_brace_corners.tcl
} -result {spec: line 5: brace opened here is never closed}

test spec-brace-start {the last block without its closing brace is named} -body {
    caseOutcome spec_brace_start.tcl
} -result {spec: line 14: brace opened here is never closed}

test spec-brace-extra {a second closing brace on a corner entry is named, not the block end} -body {
    caseOutcome spec_brace_extra.tcl
} -result {spec: line 7: closing brace has no opening brace}

test spec-brace-case-missing {a brace case that is missing fails} -body {
    caseOutcome spec_brace_absent.tcl
} -result {missing test case tests/cases/spec_brace_absent.tcl}

test spec-brace-comment-lines {comment lines count in the line number} -body {
    outcome "# one\n\n# three\nkit ihp-sg13g2\nload \{r 1000\n"
} -result {spec: line 5: brace opened here is never closed}

test spec-brace-other-layout {a balanced file without indents that closes blocks at line ends reads} -body {
    set text [string map [list "\n    " "\n" "\n\}" "\}"] [::helpers::readText $specPath]]
    set spec [::oursq::spec::parse $text]
    list [regexp -line {^tt_27 } $text] [dict size [dict get $spec corners]] [dict get $spec sizing reference]
} -result {1 15 tt_27}

test spec-odd-file {a whole file with an odd number of words is not quoted} -body {
    outcome "[::helpers::readText $specPath]\nvdd\n"
} -match glob -result {spec: key (file): expected a dict, got an odd number of words (*)}

test spec-not-list {a balanced text that is no Tcl list fails} -body {
    outcome "kit \{ihp-sg13g2\}x\ncell multiplier\n"
} -result {spec: key (file): expected a dict, got a text that is no Tcl list (list element in braces followed by "x" instead of space)}

test spec-missing-file {a missing file fails} -body {
    set path [file join [::helpers::runFolder spec] absent.tcl]
    catch {::oursq::spec::read $path} message
    set message
} -match glob -result {spec: key (file): cannot read *absent.tcl*}

# The last column holds the other changes that keep the variant consistent.
set bounds {
    vdd                 0.1     0.099   {{load vref} 0.05 {fullscale v1d} 0.05 {fullscale v2d} 0.05
                                         {fit vds} 0.1 {fit window} {min 0.05 max 0.1} {fit poly} {min 0.05 max 0.1}
                                         {fit lambda} {overdrive 0.05 min 0.05 max 0.1} {fit well_bias} 0.05}
    vdd                 5.0     5.01    {}
    corners.tt_27.temp  -55     -55.1   {}
    corners.tt_27.temp  175     175.1   {}
    load.r              1e-3    0.99e-3 {}
    load.c              0       -1e-15  {}
    load.vref           0       -0.001  {}
    load.vref           3.3     3.301   {}
    fullscale.v1d       1e-3    0.9e-3  {}
    fullscale.v1d       3.3     3.301   {}
    fullscale.v2d       1e-3    0.9e-3  {}
    fullscale.v2d       3.3     3.301   {}
    margins.inversion   0       -0.001  {}
    margins.inversion   1.0     1.001   {}
    margins.saturation  0       -0.001  {}
    margins.saturation  1.0     1.001   {}
    margins.on          0       -0.001  {}
    margins.on          1.0     1.001   {}
    fit.vds             0.1     0.099   {}
    fit.vds             3.3     3.301   {}
    fit.step            0.001   0.0009  {{fit gmid step} 0.025}
    fit.step            0.05    0.051   {{fit gmid step} 0.05}
    fit.window.min      0       -0.001  {}
    fit.window.max      3.3     3.301   {}
    fit.poly.min        0       -0.001  {}
    fit.poly.max        3.3     3.301   {}
    fit.lambda.overdrive 0.01   0.009   {}
    fit.lambda.overdrive 3.3    3.301   {}
    fit.lambda.min      0       -0.001  {}
    fit.lambda.max      3.3     3.301   {}
    fit.gmid.step       0.005   0.004   {}
    fit.gmid.step       1.0     1.005   {}
    fit.gmid.floor      1e-9    0.9e-9  {}
    fit.gmid.floor      1.0     1.01    {}
    fit.well_bias       0       -0.001  {}
    fit.well_bias       3.3     3.301   {}
    fit.pmos.l          0.64    0.635   {}
    fit.pmos.l          10      10.01   {}
    fit.nmos.l          0.64    0.635   {}
    fit.nmos.l          10      10.01   {}
    fit.pmos.ng         64      65      {{fit pmos w} 64}
    fit.nmos.ng         64      65      {{fit nmos w} 64}
    fit.pmos.w          40      40.04   {}
    fit.nmos.w          2.4     2.32    {}
    thd.swing           0.01    0.009   {}
    thd.swing           1.0     1.001   {}
    thd.freq            1       0.99    {}
    thd.freq            1e9     1.01e9  {}
    sizing.core.fingers 2       0       {}
    sizing.core.fingers 64      66      {}
    sizing.bias.l       0.64    0.635   {}
    sizing.bias.l       10      10.01   {}
    sizing.bias.finger  0.3     0.29    {}
    sizing.bias.finger  10      10.01   {}
    sizing.bias.diode   1       0       {}
    sizing.bias.diode   12      13      {}
    sizing.bias.replica 1       0       {}
    sizing.bias.replica 4       5       {}
    sizing.bias.replica 6       7       {{sizing core fingers} 6}
    sizing.bias.resistor.share 0 -0.01  {}
    sizing.bias.resistor.share 0.8 0.81 {}
    sizing.bias.resistor.width 0.5 0.49 {}
    sizing.bias.resistor.width 10 10.01 {}
    sizing.bias.resistor.segments 1 0   {}
    sizing.bias.resistor.segments 16 17 {}
    sizing.bandwidth_error 0    -0.01   {}
    sizing.bandwidth_error 0.5  0.51    {}
    sizing.mirror.share 0.05    0.049   {}
    sizing.mirror.share 0.95    0.951   {}
    sizing.mirror.area_min 1    0.99    {}
    sizing.mirror.area_min 10000 10001  {}
    sizing.budgets.supply 1e-3  0.9e-3  {}
    sizing.budgets.supply 400   400.1   {}
    sizing.budgets.supply 300   300.1   {{limits supply_current} {max 300}}
    sizing.budgets.offset 1e-3  0.9e-3  {}
    sizing.budgets.offset 10    10.01   {}
    sizing.budgets.offset 5     5.01    {{limits offset} {min -5 max 5} {sizing aims offset} 5}
    sizing.budgets.drain_error 1e-3 0.9e-3 {}
    sizing.budgets.drain_error 100 100.1 {}
    sizing.length_step  0.005   0.004   {}
    sizing.length_step  1.0     1.005   {}
    sizing.area_factor  1.0     0.99    {}
    sizing.area_factor  10.0    10.01   {}
    sizing.guard        0       -0.001  {}
    sizing.guard        0.5     0.501   {}
    sizing.aims.offset  1e-3    0.9e-3  {}
    sizing.aims.offset  10      10.01   {}
    sizing.aims.offset  5       5.01    {{limits offset} {min -5 max 10}}
    sizing.aims.bandwidth 5     4.99    {}
    sizing.aims.bandwidth 8     7.99    {{limits bandwidth} {min 8}}
    sizing.aims.area    1e-3    0.9e-3  {}
    sizing.aims.area    20000   20000.1 {}
    sizing.aims.thd     1e-3    0.9e-3  {}
    sizing.aims.thd     1.0     1.01    {}
}

# Check each bound both ways
foreach {key inside past others} $bounds {
    set path [split $key .]
    test spec-bound-$key=$inside "$key = $inside passes" -body {
        outcome [variant [concat $others [list $path $inside]]]
    } -result ok
    test spec-bound-$key=$past "$key = $past fails" -body {
        outcome [variant [concat $others [list $path $past]]]
    } -match glob -result "spec: key $key: *"
}

# Refuse non-decimal numbers
foreach {name value} {nan NaN inf Inf huge 1e400 hex 0x3} {
    test spec-number-$name "a supply written as $value fails" -body {
        outcome [variant [list vdd $value]]
    } -match glob -result {spec: key vdd: expected a decimal number*}
}

test spec-count-octal {a finger count with a leading zero fails} -body {
    outcome [variant {{sizing core fingers} 04}]
} -result {spec: key sizing.core.fingers: expected a whole number of at least 2, got '04'}

# Refuse repeated and unknown keys
test spec-repeated-top {a repeated top-level key fails} -body {
    outcome "[::helpers::readText $specPath]\nvdd 3.0\n"
} -result {spec: key vdd: repeated key}

test spec-repeated-load {a repeated key inside the load fails} -body {
    outcome [variant {load {r 1000 c 1e-12 vref 1.15 r 2000}}]
} -result {spec: key load.r: repeated key}

foreach {block key} {load rr fullscale v3d margins headroom corners.tt_27 vdd} {
    test spec-unknown-$block-$key "an unknown key $key in $block fails" -body {
        outcome [variant [list [concat [split $block .] $key] 1]]
    } -result "spec: key $block.$key: unknown key"
}

# Check the fit settings
test spec-fit-lengths-three {three lambda lengths fail} -body {
    outcome [variant {{fit lengths} {1 4 10}}]
} -result {spec: key fit.lengths: expected at least four lengths, got '1 4 10'}

test spec-fit-lengths-span {lambda lengths that stop short of 10 um fail} -body {
    outcome [variant {{fit lengths} {1 2 4 9.99}}]
} -result {spec: key fit.lengths: lengths must span 1 um to 10 um, got 1 2 4 9.99}

test spec-fit-lengths-start {lambda lengths that start above 1 um fail} -body {
    outcome [variant {{fit lengths} {1.01 2 4 10}}]
} -result {spec: key fit.lengths: lengths must span 1 um to 10 um, got 1.01 2 4 10}

test spec-fit-lengths-order {lambda lengths out of order fail} -body {
    outcome [variant {{fit lengths} {1 4 2 10}}]
} -result {spec: key fit.lengths: lengths must rise, 2 follows 4}

test spec-fit-window-equal {a fit window with min equal to max fails} -body {
    outcome [variant {{fit window} {min 0.3 max 0.3}}]
} -result {spec: key fit.window: min 0.3 is not below max 0.3}

test spec-fit-lambda-crossed {a lambda window with min above max fails} -body {
    outcome [variant {{fit lambda} {overdrive 0.4 min 2.5 max 2.4}}]
} -result {spec: key fit.lambda: min 2.5 is not below max 2.4}

test spec-fit-gmid-step {a gm/ID step that is no whole number of sweep steps fails} -body {
    outcome [variant {{fit gmid step} 0.0275}]
} -result {spec: key fit.gmid.step: 0.0275 V is no whole number of sweep steps}

test spec-fit-step-whole {a sweep step that divides vdd passes} -body {
    outcome [variant {{fit step} 0.011 {fit gmid step} 0.022}]
} -result ok

test spec-fit-step-part {a sweep step that leaves a part of a step below vdd fails} -body {
    outcome [variant {{fit step} 0.007 {fit gmid step} 0.028}]
} -result {spec: key fit.step: vdd 3.3 V is no whole number of 0.007 V steps}

test spec-fit-model {a device name that is no identifier fails} -body {
    outcome [variant {{fit pmos model} sg13-hv-pmos}]
} -result {spec: key fit.pmos.model: not a device name: 'sg13-hv-pmos'}

foreach {block key} {fit wl fit.pmos m fit.lambda step fit.gmid rows} {
    test spec-unknown-$block-$key "an unknown key $key in $block fails" -body {
        outcome [variant [list [concat [split $block .] $key] 1]]
    } -result "spec: key $block.$key: unknown key"
}

# Check the sizer settings
test spec-sizing-reference-other {a reference at another corner passes} -body {
    outcome [variant {{sizing reference} ss_m40}]
} -result ok

test spec-sizing-reference-unknown {a reference that is not a corner fails} -body {
    outcome [variant {{sizing reference} xx_27}]
} -result {spec: key sizing.reference: 'xx_27' is not a corner}

test spec-sizing-reference-dropped {a reference whose corner was removed fails} -body {
    set spec [without {corners tt_27}]
    outcome $spec
} -result {spec: key sizing.reference: 'tt_27' is not a corner}

test spec-sizing-fingers-odd {an odd core finger count fails} -body {
    outcome [variant {{sizing core fingers} 3}]
} -result {spec: key sizing.core.fingers: 3 is odd, but each core device is drawn as two halves}

test spec-sizing-fingers-one {a single core finger fails} -body {
    outcome [variant {{sizing core fingers} 1}]
} -result {spec: key sizing.core.fingers: expected a whole number of at least 2, got '1'}

test spec-sizing-diode-fraction {a fractional diode finger count fails} -body {
    outcome [variant {{sizing bias diode} 4.5}]
} -result {spec: key sizing.bias.diode: expected a whole number of at least 1, got '4.5'}

test spec-sizing-step-grid {a length step on the 5 nm grid passes} -body {
    outcome [variant {{sizing length_step} 0.055}]
} -result ok

test spec-sizing-step-off-grid {a length step off the 5 nm grid fails} -body {
    outcome [variant {{sizing length_step} 0.0525}]
} -result {spec: key sizing.length_step: 0.0525 um is off the 5 nm grid}

test spec-sizing-not-dict {a sizer block with an odd number of words fails} -body {
    outcome [variant {{sizing budgets} {supply 380 offset}}]
} -result {spec: key sizing.budgets: expected a dict, got 'supply 380 offset'}

test spec-thd-garbled {a garbled THD swing fails} -body {
    outcome [variant {{thd swing} 30%}]
} -result {spec: key thd.swing: expected a decimal number, got '30%'}

foreach {block key} {
    thd amplitude sizing corner sizing.core width sizing.bias w
    sizing.mirror ratio sizing.budgets area sizing.aims supply
} {
    test spec-unknown-$block-$key "an unknown key $key in $block fails" -body {
        outcome [variant [list [concat [split $block .] $key] 1]]
    } -result "spec: key $block.$key: unknown key"
}

# Bias resistor and overdrive rule
foreach rule {least largest} {
    test spec-overdrives-$rule "the overdrive rule $rule passes" -body {
        outcome [variant [list {sizing overdrives} $rule]]
    } -result ok
}

foreach {name value} {capital Least other smallest empty {} two {least largest}} {
    test spec-overdrives-$name "an overdrive rule written as '$value' fails" -body {
        outcome [variant [list {sizing overdrives} $value]]
    } -result "spec: key sizing.overdrives: expected least or largest, got '$value'"
}

foreach {key value expected} {
    share     half {expected a decimal number, got 'half'}
    width     0.5u {expected a decimal number, got '0.5u'}
    segments  8.0  {expected a whole number of at least 1, got '8.0'}
} {
    test spec-resistor-garbled-$key "a garbled resistor $key fails" -body {
        outcome [variant [list [list sizing bias resistor $key] $value]]
    } -result "spec: key sizing.bias.resistor.$key: $expected"
}

test spec-replica-fraction {a fractional replica finger count fails} -body {
    outcome [variant {{sizing bias replica} 1.5}]
} -result {spec: key sizing.bias.replica: expected a whole number of at least 1, got '1.5'}

test spec-resistor-not-dict {a resistor block with an odd number of words fails} -body {
    outcome [variant {{sizing bias resistor} {share 0.5 width}}]
} -result {spec: key sizing.bias.resistor: expected a dict, got 'share 0.5 width'}

test spec-unknown-resistor-length {an unknown key length in the resistor block fails} -body {
    outcome [variant {{sizing bias resistor length} 100}]
} -result {spec: key sizing.bias.resistor.length: unknown key}

test spec-bandwidth-error-garbled {a bandwidth error written in percent fails} -body {
    outcome [variant {{sizing bandwidth_error} 10%}]
} -result {spec: key sizing.bandwidth_error: expected a decimal number, got '10%'}

# Check the sizer aims
foreach {key value} {offset 7.5mV bandwidth six area {} thd 0.5%} {
    test spec-aims-garbled-$key "a garbled $key aim fails" -body {
        outcome [variant [list [list sizing aims $key] $value]]
    } -result "spec: key sizing.aims.$key: expected a decimal number, got '$value'"
}

test spec-aims-not-dict {an aims block with an odd number of words fails} -body {
    outcome [variant {{sizing aims} {offset 7.5 bandwidth}}]
} -result {spec: key sizing.aims: expected a dict, got 'offset 7.5 bandwidth'}

test spec-aims-no-row-min {a bandwidth aim without a min in its row fails} -body {
    outcome [variant {{limits bandwidth} {max 100}}]
} -result {spec: key sizing.aims.bandwidth: the bandwidth row has no min to hold the aim over}

test spec-aims-no-row {an area aim without an area row fails} -body {
    outcome [without {limits area}]
} -result {spec: key sizing.aims.area: the area row has no max to hold the aim under}

# Check limit bound order
test spec-limit-order-equal {a limit row with min equal to max passes} -body {
    outcome [variant {{limits offset} {min 10 max 10}}]
} -result ok

test spec-limit-order-crossed {a limit row with min just above max fails} -body {
    outcome [variant {{limits offset} {min 10.01 max 10}}]
} -result {spec: key limits.offset: min 10.01 is above max 10}

cleanupTests
