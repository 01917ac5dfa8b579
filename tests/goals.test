# Tests of the goal check of benches that no specification row runs

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root tests goals.tcl]

test goals-worst-max-first {the greatest value is the worst under a max, first in order} -body {
    worst {tt_125 4.4 tt_27 1.5} max
} -result {tt_125 4.4}

test goals-worst-max-last {the greatest value is the worst under a max, last in order} -body {
    worst {tt_27 1.5 tt_125 4.4} max
} -result {tt_125 4.4}

test goals-worst-min-both {the least value is the worst under a min, in either order} -body {
    list [worst {ss_125 41 ff_m40 258} min] [worst {ff_m40 258 ss_125 41} min]
} -result {{ss_125 41} {ss_125 41}}

test goals-keeps-edges {a value at its bound keeps it and one just past does not} -body {
    list [keeps 2.0 max 2] [keeps 2.001 max 2] [keeps 50 min 50] [keeps 49.99 min 50]
} -result {1 0 1 0}

test goals-values {figure values come from the lines of signoff sim, a corner without one is named} -body {
    set log "modulator tt_27: error_pct=0.81\nmodulator ss_125: error_pct=0.84, other=1\nmodulator ff_m40: ngspice: exit code 1\n"
    figureValues modulator error_pct $log
} -result {{tt_27 0.81 ss_125 0.84} ff_m40}

test goals-read {the goals of a configuration are read with their bounds} -body {
    readGoals [::helpers::case goals_config.toml]
} -result {{doubler.h2_error_pct max 15} {thd.sat_margin_mv min 50}}

test goals-read-garbled {a garbled goal line fails} -body {
    catch {readGoals [::helpers::case goals_garbled.toml]} message
    set message
} -match glob -result {*goals_garbled.toml: garbled goal line 'max = fifteen'}

cleanupTests
