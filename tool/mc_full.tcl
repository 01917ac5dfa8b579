# Offset Monte Carlo

package require Tcl 8.6
package require csv

namespace eval ::oursq::mc {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable config signoff/multiplier.toml
}

proc ::oursq::mc::fail {message} {
    return -code error -errorcode {OURSQ MC} "mc-full: $message"
}

proc ::oursq::mc::readText {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Read corner and value pairs
proc ::oursq::mc::offsetFigures {path} {
    variable number
    set name [file tail $path]
    set lines [split [string trim [readText $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$name: unexpected header '[lindex $lines 0]'"
    }
    set pairs {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            fail "$name line $count: garbled line '$line'"
        }
        lassign $fields row where value
        if {$row ne "offset"} continue
        if {![regexp {^(\w+), 3sigma of \d+ samples$} $where -> corner] || ![regexp $number $value]} {
            fail "$name line $count: garbled offset line '$line'"
        }
        lappend pairs $corner $value
    }
    if {![llength $pairs]} {
        fail "$name holds no offset figure"
    }
    return $pairs
}

# Pick the worst corner
proc ::oursq::mc::worstCorner {pairs} {
    set worst {}
    foreach {corner value} $pairs {
        if {$worst eq {} || abs($value) > abs([lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    return $worst
}

# Read the summary line
proc ::oursq::mc::summary {log corner} {
    set pattern "^offset $corner mismatch: vos_mv=(\\S+)\\.\\.(\\S+)\\(sigma (\\S+)\\)"
    if {![regexp -line $pattern $log -> least greatest sigma]} {
        fail "no offset figures for $corner in the output of signoff sim"
    }
    return [dict create least $least greatest $greatest sigma $sigma]
}

# Run one corner
proc ::oursq::mc::simulate {corner samples outDir} {
    variable config
    puts "mc-full: signoff sim $config offset --corner $corner --samples $samples"
    # signoff sim exits 1 on a missed row too, so only a run without its row line fails
    catch {exec signoff sim $config offset --corner $corner --samples $samples 2>@1} log
    regsub {\nchild process exited abnormally$} $log {} log
    puts $log
    if {![regexp -line {^row offset, (met|missed)} $log]} {
        fail "signoff sim judged no offset row at $corner: [lindex [split [string trim $log] \n] end]"
    }
    set figures [summary $log $corner]
    set spec build/signoff/multiplier.sim.offset/spec
    set products [productFigures [file join $spec offset] $corner $samples]
    set folder [file join $outDir $corner]
    file delete -force $folder
    file mkdir $folder
    foreach name {table.md values.csv} {
        file copy [file join $spec $name] $folder
    }
    lassign [bounds [offsetFigures [file join $folder values.csv]] $corner] low high
    return [dict merge $figures [dict create low $low high $high] [spread $products]]
}

# Read every sample's product term
proc ::oursq::mc::productFigures {folder corner samples} {
    variable number
    set values {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set name ${corner}_sample_$sample
        set log [readText [file join $folder $name run.log]]
        if {[regexp -line {^\s*vos_product_mv\s*=(.*)$} $log -> value]} {
            set value [string trim $value]
            if {![regexp $number $value]} {
                fail "$name: garbled vos_product_mv '$value'"
            }
            lappend values $value
            continue
        }

        # Name the search's reason
        if {[regexp -line {^offset: product-term search stopped.*$} $log reason]} {
            fail "$name printed no vos_product_mv ($reason)"
        }
        fail "$name printed no vos_product_mv"
    }
    return $values
}

# Spread with the sample sigma
proc ::oursq::mc::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "$count product-term figures, two or more expected"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [dict create productLow [expr {$mean - 3 * $sigma}] productHigh [expr {$mean + 3 * $sigma}]]
}

# Bounds of one corner
proc ::oursq::mc::bounds {pairs corner} {
    set values {}
    foreach {name value} $pairs {
        if {$name eq $corner} {
            lappend values $value
        }
    }
    if {[llength $values] != 2} {
        fail "[llength $values] offset figures for $corner, two expected"
    }
    return [lsort -real $values]
}

proc ::oursq::mc::report {samples from rows} {
    set text "# Offset Monte Carlo\n\n"
    append text "Each corner ran the offset row with $samples samples on the extracted netlist. "
    append text "The worst corner of the 30-sample figure was read from $from.\n\n"
    append text "The product-term columns come from the vos_product_mv line of every sample log.\n\n"
    append text "| Corner | Samples | Least (mV) | Greatest (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Product term, mean - 3 sigma (mV) | Product term, mean + 3 sigma (mV) |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach {corner figures} $rows {
        dict with figures {
            append text "| $corner | $samples | $least | $greatest | $sigma | [format %.3f $low] | [format %.3f $high] | [format %.3f $productLow] | [format %.3f $productHigh] |\n"
        }
    }
    return $text
}

proc ::oursq::mc::main {argv} {
    if {[llength $argv] != 3} {
        puts stderr "usage: mc_full.tcl VALUES_CSV SAMPLES OUTDIR"
        exit 2
    }
    lassign $argv from samples outDir
    fconfigure stdout -buffering line
    if {[catch {
        lassign [worstCorner [offsetFigures $from]] worst value
        puts "mc-full: worst 30-sample figure $value mV at $worst"
        set rows {}
        foreach corner [lsort -unique [list tt_27 $worst]] {
            lappend rows $corner [simulate $corner $samples $outDir]
        }
        set text [report $samples $from $rows]
        set channel [open [file join $outDir report.md] w]
        puts -nonewline $channel $text
        close $channel
        puts "mc-full: wrote [file join $outDir report.md]"
    } message]} {
        puts stderr $message
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::oursq::mc::main $::argv
}
