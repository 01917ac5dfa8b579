# Limits against the locked file

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set lockedPath [file join $::helpers::root signoff multiplier.limits.toml]

# Read locked rows by name
proc lockedRows {path} {
    set rows {}
    foreach {table fields} [::helpers::readTables $path] {
        if {$table ne "spec"} continue
        if {![dict exists $fields name]} {
            error "limits: [file tail $path]: a spec row has no name"
        }
        set name [dict get $fields name]
        set bounds [dict filter $fields key min max]
        if {[dict exists $rows $name]} {
            error "limits: row $name: repeated, once with {[dict get $rows $name]} and once with {$bounds}"
        }
        dict set rows $name $bounds
    }
    return $rows
}

# Compare with the locked rows
proc compareLimits {limits path} {
    set rows [lockedRows $path]
    dict for {name bounds} $limits {
        if {![dict exists $rows $name]} {
            error "limits: row $name: not in [file tail $path]"
        }
        set locked [dict get $rows $name]
        foreach bound {min max} {
            set ours [expr {[dict exists $bounds $bound] ? [dict get $bounds $bound] : "none"}]
            set theirs [expr {[dict exists $locked $bound] ? [dict get $locked $bound] : "none"}]
            if {$ours eq "none" && $theirs eq "none"} continue
            if {$ours eq "none" || $theirs eq "none" || $ours != $theirs} {
                error "limits: row $name: $bound is $ours in the specification and $theirs in [file tail $path]"
            }
        }
    }
    return equal
}

proc caseResult {name} {
    set limits {supply_current {max 400} bandwidth {min 5} offset {min -10 max 10}}
    set path [::helpers::case $name]
    catch {compareLimits $limits $path} message
    return $message
}

# Check the project rows
test limits-all-rows {every limit of the specification equals its locked row} -body {
    compareLimits [dict get [::helpers::spec] limits] $lockedPath
} -result equal

dict for {name bounds} [dict get [::helpers::spec] limits] {
    test limits-row-$name "limit row $name equals its locked row" -body {
        compareLimits [list $name $bounds] $lockedPath
    } -result equal
}

test limits-corners {the specification corners equal the locked corners} -body {
    set spec [::helpers::spec]
    set locked {}
    foreach {table fields} [::helpers::readTables $lockedPath] {
        if {$table ne "corner"} continue
        dict set locked [dict get $fields name] \
            [list [dict get $fields process] [expr {double([dict get $fields temp])}] \
                [expr {double([dict get $fields vdd])}]]
    }
    set ours {}
    dict for {name corner} [dict get $spec corners] {
        dict set ours $name [list [dict get $corner process] [expr {double([dict get $corner temp])}] \
            [expr {double([dict get $spec vdd])}]]
    }
    expr {[lsort -stride 2 $ours] eq [lsort -stride 2 $locked] ? "equal" : "specification {$ours}, locked {$locked}"}
} -result equal

# Check the comparison cases
test limits-case-match {an equal limits file passes} -body {
    caseResult limits_match.toml
} -result equal

test limits-case-min-above {a locked minimum above the repeated one fails} -body {
    caseResult limits_min_above.toml
} -result {limits: row bandwidth: min is 5 in the specification and 5.5 in limits_min_above.toml}

test limits-case-min-below {a locked minimum below the repeated one fails} -body {
    caseResult limits_min_below.toml
} -result {limits: row offset: min is -10 in the specification and -12 in limits_min_below.toml}

test limits-case-max-above {a locked maximum above the repeated one fails} -body {
    caseResult limits_max_above.toml
} -result {limits: row supply_current: max is 400 in the specification and 410 in limits_max_above.toml}

test limits-case-max-below {a locked maximum below the repeated one fails} -body {
    caseResult limits_max_below.toml
} -result {limits: row offset: max is 10 in the specification and 9.5 in limits_max_below.toml}

test limits-case-bound-missing {a bound that only the specification gives fails} -body {
    caseResult limits_bound_missing.toml
} -result {limits: row offset: min is -10 in the specification and none in limits_bound_missing.toml}

test limits-case-bound-extra {a bound that only the locked file gives fails} -body {
    caseResult limits_bound_extra.toml
} -result {limits: row bandwidth: max is none in the specification and 100 in limits_bound_extra.toml}

test limits-case-row-missing {a row missing from the locked file fails} -body {
    caseResult limits_row_missing.toml
} -result {limits: row bandwidth: not in limits_row_missing.toml}

test limits-case-repeated {a locked row repeated with another value fails} -body {
    caseResult limits_repeated.toml
} -match glob -result {limits: row offset: repeated, *max 10* *max 12*}

test limits-case-garbled-line {a limits file with a line that is no key and value fails} -body {
    caseResult limits_garbled_line.toml
} -match glob -result {limits: limits_garbled_line.toml line 14: garbled line *}

test limits-case-garbled-value {a limits file with a maximum that is no number fails} -body {
    caseResult limits_garbled_value.toml
} -match glob -result {limits: limits_garbled_value.toml line 14: garbled value *4o0*}

# The specification keeps copies of the load and full-scale inputs for the
# sizer, and each copy must equal the locked value at every corner.
set copies {rload {load r} cload {load c} vref {load vref} v1fs {fullscale v1d} v2fs {fullscale v2d}}

proc compareParams {spec path} {
    dict for {corner params} [::helpers::cornerParams $path] {
        foreach {key copy} $::copies {
            if {![dict exists $params $key]} {
                error "limits: corner $corner: no $key"
            }
            set ours [dict get $spec {*}$copy]
            if {$ours != [dict get $params $key]} {
                error "limits: corner $corner: $key is [dict get $params $key], the specification's [join $copy .] is $ours"
            }
        }
    }
    return equal
}

proc paramsResult {name} {
    catch {compareParams [::helpers::spec] [::helpers::case $name]} message
    return $message
}

# Check the corner parameters
test limits-params {the load and full-scale copies of the specification equal every locked corner} -body {
    compareParams [::helpers::spec] $lockedPath
} -result equal

test limits-params-no-corner {asking for a corner that the locked file lacks fails} -body {
    catch {::helpers::lockedParams nocorner} message
    set message
} -result {limits: multiplier.limits.toml: no corner nocorner}

test limits-params-match {an equal corner parameter file passes} -body {
    paramsResult limits_params_match.toml
} -result equal

test limits-params-v1fs-above {a locked v1fs just above the copy fails} -body {
    paramsResult limits_params_v1fs_above.toml
} -result {limits: corner ff_m40: v1fs is 0.401, the specification's fullscale.v1d is 0.4}

test limits-params-vref-below {a locked vref just below the copy fails} -body {
    paramsResult limits_params_vref_below.toml
} -result {limits: corner ff_m40: vref is 1.149, the specification's load.vref is 1.15}

test limits-params-missing {a corner without parameters fails} -body {
    paramsResult limits_params_missing.toml
} -result {limits: corner ff_m40: no params}

test limits-params-no-cload {a corner without cload fails} -body {
    paramsResult limits_params_no_cload.toml
} -result {limits: corner ff_m40: no cload}

test limits-params-garbled {a garbled corner parameter fails} -body {
    paramsResult limits_params_garbled.toml
} -result {limits: corner ff_m40: garbled parameter 'rload = 1k'}

# A deck, cell or generated include that sets one of these names would shadow
# or repeat the locked value, so none may.
set lockedNames {v1fs v2fs vref rload cload thd_freq thd_swing}

proc definitions {path} {
    set found {}
    set count 0
    foreach line [split [::helpers::readText $path] \n] {
        incr count
        set code [string trim $line]
        if {[string match {\**} $code]} continue
        foreach name $::lockedNames {
            if {[regexp -nocase "^(\\.(param|csparam)\\M.*\\m|(let|set)\\s+)$name\\s*=" $code]} {
                lappend found "[file tail $path] line $count: $name"
            }
        }
    }
    return $found
}

# Scan for local copies
test limits-no-local-copies {no bench, cell or generated include defines a locked corner parameter} -body {
    set root $::helpers::root
    set paths [concat [glob -directory [file join $root benches] *.sp] \
        [glob -directory [file join $root cells] *.spice] \
        [glob -directory [::helpers::require [file join $root build cells]] *.spice]]
    set wells [file join $root build layout wells.spice]
    if {[file exists $wells]} {
        lappend paths $wells
    }
    set found {}
    foreach path $paths {
        lappend found {*}[definitions $path]
    }
    list [llength $paths] $found
} -match regexp -result {^[0-9]+ \{\}$}

test limits-definitions-case {the scan finds each way a deck can set a locked name} -body {
    definitions [::helpers::case deck_defines_locked.sp]
} -result {{deck_defines_locked.sp line 3: vref} {deck_defines_locked.sp line 4: thd_swing} {deck_defines_locked.sp line 5: v1fs} {deck_defines_locked.sp line 9: cload} {deck_defines_locked.sp line 10: rload}}

cleanupTests
