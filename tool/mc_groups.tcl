# Offset Monte Carlo by group

package require Tcl 8.6
package require csv

namespace eval ::oursq::groups {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable config signoff/multiplier.toml
    variable corners {tt_27 ss_125}
    variable workers 2
    variable models {sg13_hv_pmos sg13_hv_nmos rppd}
    # Required kit device sizes
    variable sizeParameters {w l}
    variable sizePattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?:[fpnumkg]|meg)?$}

    # Devices are named CELL/INSTANCE. The convertor cell is instanced four
    # times, so one entry covers all four.
    variable groups {
        m1     {vi_convertor/XM1}
        m2     {vi_convertor/XM2}
        m3     {vi_convertor/XM3}
        bias   {
            bias/XR1 bias/XR2 bias/XR3 bias/XND bias/XN1 bias/XN2
            bias/XRES1_1 bias/XRES1_2 bias/XRES1_3 bias/XRES1_4
            bias/XRES1_5 bias/XRES1_6 bias/XRES1_7 bias/XRES1_8
            bias/XRES2_1 bias/XRES2_2 bias/XRES2_3 bias/XRES2_4
            bias/XRES2_5 bias/XRES2_6 bias/XRES2_7 bias/XRES2_8
        }
        mirror {mirror/XMD mirror/XMO}
    }

    # Report label, then prediction key
    variable labels {
        m1     {M1 offset_m1_mv}
        m2     {M2 offset_m2_mv}
        m3     {M3 offset_m3_mv}
        bias   {"Replicas and bias" offset_bias_mv}
        mirror {Mirror offset_mirror_mv}
        all    {"Every device" {}}
    }
}

proc ::oursq::groups::fail {message} {
    return -code error -errorcode {OURSQ GROUPS} "mc-groups: $message"
}

proc ::oursq::groups::readText {path} {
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

proc ::oursq::groups::writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Netlist devices

# Return CELL/INSTANCE and the index of the last line of every kit device. Only
# X instances of sg13_hv_pmos, sg13_hv_nmos and rppd take mm_ok, so any other
# element, an instance of an unknown cell or a device outside a cell is refused,
# because its mismatch could not be switched. So is a device without a numeric
# w and l.
proc ::oursq::groups::devices {text} {
    variable models
    variable sizeParameters
    variable sizePattern
    set lines [split $text \n]

    # Join continuation lines
    set statements {}
    set index -1
    foreach line $lines {
        incr index
        set trimmed [string trim $line]
        if {$trimmed eq {} || [string index $trimmed 0] eq "*"} continue
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $statements]} {
                fail "netlist line [expr {$index + 1}]: continuation without a statement"
            }
            lassign [lindex $statements end] start body
            lset statements end [list $start "$body [string range $trimmed 1 end]" $index]
            continue
        }
        lappend statements [list $index $trimmed $index]
    }

    # Collect the defined cells
    set cells {}
    foreach statement $statements {
        set words [regexp -all -inline {\S+} [lindex $statement 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            if {[llength $words] < 2} {
                fail "netlist line [expr {[lindex $statement 0] + 1}]: .subckt without a name"
            }
            lappend cells [lindex $words 1]
        }
    }

    # Find the kit devices
    set found {}
    set cell {}
    foreach statement $statements {
        lassign $statement start body last
        set place "netlist line [expr {$start + 1}]"
        set words [regexp -all -inline {\S+} $body]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {$cell ne {}} {
                    fail "$place: .subckt [lindex $words 1] inside $cell"
                }
                set cell [lindex $words 1]
            }
            .ends {
                if {$cell eq {}} {
                    fail "$place: .ends without .subckt"
                }
                set cell {}
            }
            .* { fail "$place: unexpected statement '[lindex $words 0]'" }
            x* {
                if {$cell eq {}} {
                    fail "$place: instance [lindex $words 0] outside a cell"
                }
                set positional [lmap word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
                set parameters [lrange $words [expr {[llength $positional] + 1}] end]
                foreach parameter $parameters {
                    if {![regexp {^\w+=\S+$} $parameter]} {
                        fail "$place: garbled parameter '$parameter' of [lindex $words 0]"
                    }
                }
                set target [lindex $positional end]
                if {[llength $positional] < 2} {
                    fail "$place: instance [lindex $words 0] names no cell"
                }
                if {$target in $models} {
                    if {[regexp -nocase {(^|\s)mm_ok=} $body]} {
                        fail "$place: [lindex $words 0] already sets mm_ok"
                    }
                    set given {}
                    foreach parameter $parameters {
                        regexp {^(\w+)=(\S+)$} $parameter -> key number
                        dict set given [string tolower $key] $number
                    }
                    foreach key $sizeParameters {
                        if {![dict exists $given $key]} {
                            fail "$place: [lindex $words 0] has no $key"
                        }
                        if {![regexp -nocase $sizePattern [dict get $given $key]]} {
                            fail "$place: garbled $key '[dict get $given $key]' of [lindex $words 0]"
                        }
                    }
                    set name $cell/[lindex $words 0]
                    if {[dict exists $found $name]} {
                        fail "$place: device $name is repeated"
                    }
                    dict set found $name $last
                } elseif {$target ni $cells} {
                    fail "$place: instance [lindex $words 0] of unknown cell '$target'"
                }
            }
            default { fail "$place: element [lindex $words 0] is no instance of a kit device" }
        }
    }
    if {$cell ne {}} {
        fail "netlist: cell $cell has no .ends"
    }
    if {![llength $found]} {
        fail "netlist holds no kit device"
    }
    return $found
}

# Map devices to groups
proc ::oursq::groups::assign {found groups} {
    set owner {}
    dict for {group members} $groups {
        foreach member $members {
            if {![dict exists $found $member]} {
                fail "group $group names $member, which is not in the netlist"
            }
            if {[dict exists $owner $member]} {
                fail "$member is in groups [dict get $owner $member] and $group"
            }
            dict set owner $member $group
        }
    }
    dict for {name -} $found {
        if {![dict exists $owner $name]} {
            fail "device $name is in no group"
        }
    }
    return $owner
}

# Disable mismatch outside one group
proc ::oursq::groups::patch {text group} {
    variable groups
    set found [devices $text]
    set owner [assign $found $groups]
    if {$group ne "all" && ![dict exists $groups $group]} {
        fail "unknown group $group"
    }
    set lines [split $text \n]
    dict for {name last} $found {
        if {$group eq "all" || [dict get $owner $name] eq $group} continue
        lset lines $last "[lindex $lines $last] mm_ok=0"
    }
    return [join $lines \n]
}

# Stage a scratch signoff folder
proc ::oursq::groups::scratch {group folder} {
    variable config
    file delete -force $folder
    file mkdir [file join $folder signoff] [file join $folder build cells]
    foreach path [list $config signoff/multiplier.limits.toml] {
        file copy $path [file join $folder signoff]
    }
    file copy benches [file join $folder benches]
    file copy build/cells/bench_params.spice [file join $folder build cells]
    writeText [file join $folder build cells multiplier.spice] \
        [patch [readText build/cells/multiplier.spice] $group]
}

# Output of signoff sim

# One run's figures in mV
proc ::oursq::groups::figures {log values corner samples} {
    variable number
    set pattern "^offset $corner mismatch: vos_mv=(\\S+)\\.\\.(\\S+)\\(sigma (\\S+)\\)"
    if {![regexp -line $pattern $log -> least greatest sigma]} {
        fail "no offset figures for $corner in the output of signoff sim"
    }
    foreach value [list $least $greatest $sigma] {
        if {![regexp $number $value]} {
            fail "garbled offset line for $corner in the output of signoff sim"
        }
    }

    # Read both offset bounds
    set lines [split [string trim $values] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "values.csv: unexpected header '[lindex $lines 0]'"
    }
    set bounds {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            fail "values.csv line $count: garbled line '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row ne "offset"} continue
        if {![regexp {^(\w+), 3sigma of (\d+) samples$} $where -> name drawn] || ![regexp $number $value]} {
            fail "values.csv line $count: garbled offset line '$line'"
        }
        if {$name ne $corner || $drawn != $samples || $netlist ne "schematic"} {
            fail "values.csv line $count: $where on the $netlist, $samples samples at $corner on the schematic expected"
        }
        lappend bounds $value
    }
    if {[llength $bounds] != 2} {
        fail "values.csv holds [llength $bounds] offset figures for $corner, two expected"
    }
    lassign [lsort -real $bounds] low high
    set mean [expr {($low + $high) / 2.0}]
    set three [expr {($high - $low) / 2.0}]

    # Allow 1 %, because the printed sigma has three digits.
    if {abs($three - 3.0 * $sigma) > 0.01 * $three + 1e-6} {
        fail "$corner: the 3 sigma of [format %.4g $three] mV in values.csv disagrees with the printed sigma of $sigma mV"
    }
    return [dict create mean $mean three $three least $least greatest $greatest]
}

# Sizer's prediction in mV
proc ::oursq::groups::predicted {predictions corner group} {
    variable labels
    variable number
    if {![dict exists $predictions $corner]} {
        fail "the sizer's predictions hold no corner $corner"
    }
    set entry [dict get $predictions $corner]
    set keys [expr {$group eq "all" ? [lmap {name pair} $labels {lindex $pair 1}] : [list [lindex [dict get $labels $group] 1]]}]
    set sum 0.0
    foreach key [concat [lsearch -all -inline -not $keys {}] offset_mean_mv] {
        if {![dict exists $entry $key] || ![regexp $number [dict get $entry $key]]} {
            fail "$corner: no usable $key in the sizer's predictions"
        }
    }
    foreach key [lsearch -all -inline -not $keys {}] {
        set sum [expr {$sum + [dict get $entry $key]**2}]
    }
    return [dict create three [expr {sqrt($sum)}] mean [dict get $entry offset_mean_mv]]
}

proc ::oursq::groups::readPredictions {path} {
    set text {}
    foreach line [split [readText $path] \n] {
        if {[string index [string trim $line] 0] ne "#"} {
            append text $line\n
        }
    }
    if {[catch {dict size $text}]} {
        fail "[file tail $path] is no dict"
    }
    return $text
}

# Parallel runs

proc ::oursq::groups::start {job} {
    variable config
    variable running
    lassign $job group corner samples folder
    puts "mc-groups: $group: signoff sim $config offset --schematic --corner $corner --samples $samples"
    set command [list signoff sim $config offset --schematic --corner $corner --samples $samples]
    set channel [open "|[list sh -c {cd "$1" && shift && exec "$@" 2>&1} sh $folder {*}$command]" r]
    fconfigure $channel -blocking 0 -buffering line
    dict set running $channel [dict create job $job log {} start [clock milliseconds]]
    fileevent $channel readable [list ::oursq::groups::collect $channel]
}

proc ::oursq::groups::collect {channel} {
    variable running
    variable results
    variable queue
    variable pending
    variable failure
    dict set running $channel log "[dict get $running $channel log][read $channel]"
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    # signoff sim exits 1 on a missed row too, so only a run without its row line
    # fails.
    catch {close $channel}
    set state [dict get $running $channel]
    dict unset running $channel
    lassign [dict get $state job] group corner samples folder
    set seconds [expr {([clock milliseconds] - [dict get $state start]) / 1000.0}]
    set log [dict get $state log]
    writeText [file join $folder $corner.log] $log
    if {[catch {
        if {![regexp -line {^row offset, (met|missed)} $log]} {
            fail "$group: signoff sim judged no offset row at $corner: [lindex [split [string trim $log] \n] end]"
        }
        set spec [file join $folder build signoff multiplier.sim.offset spec]
        set kept [file join $folder $corner]
        file delete -force $kept
        file mkdir $kept
        foreach name {table.md values.csv} {
            file copy [file join $spec $name] $kept
        }
        set figures [figures $log [readText [file join $kept values.csv]] $corner $samples]
        dict set figures seconds $seconds
        dict set results $group $corner $figures
        puts [format "mc-groups: %s at %s: mean %.3f mV, 3 sigma %.3f mV, %.0f s" \
            $group $corner [dict get $figures mean] [dict get $figures three] $seconds]
    } message]} {
        set failure $message
        set queue {}
        set pending {}
    }
    next $folder $group
}

# The corners of a group share its folder, so they run one after another.
proc ::oursq::groups::next {folder group} {
    variable queue
    variable running
    variable done
    variable pending
    if {[dict exists $pending $group] && [llength [dict get $pending $group]]} {
        set job [lindex [dict get $pending $group] 0]
        dict set pending $group [lrange [dict get $pending $group] 1 end]
        start $job
        return
    }
    if {[llength $queue]} {
        set group [lindex $queue 0]
        set queue [lrange $queue 1 end]
        next {} $group
        return
    }
    if {![dict size $running]} {
        set done 1
    }
}

proc ::oursq::groups::runAll {samples outDir} {
    variable groups
    variable corners
    variable workers
    variable queue
    variable pending {}
    variable running {}
    variable results {}
    variable failure {}
    variable done 0
    # Stage every group
    set queue {}
    foreach group [concat all [dict keys $groups]] {
        set folder [file join $outDir $group]
        scratch $group $folder
        dict set pending $group [lmap corner $corners {list $group $corner $samples $folder}]
        lappend queue $group
    }
    # Start one group per worker
    for {set worker 0} {$worker < $workers && [llength $queue]} {incr worker} {
        set group [lindex $queue 0]
        set queue [lrange $queue 1 end]
        next {} $group
    }
    vwait ::oursq::groups::done
    if {$failure ne {}} {
        return -code error $failure
    }
    return $results
}

# Markdown report

# Mean and 3-sigma sampling errors
proc ::oursq::groups::samplingErrors {three samples} {
    return [list [expr {$three / 3.0 / sqrt($samples)}] [expr {$three / sqrt(2.0 * ($samples - 1))}]]
}

proc ::oursq::groups::report {samples results predictions seconds} {
    variable corners
    variable labels
    variable groups
    set text "# Offset by device group\n\n"
    append text "Each group ran the offset bench with $samples samples on the schematic, "
    append text "with mm_ok=0 on every device outside the group. "
    append text "The row Every device is the reference run, with no device disabled. "
    append text "The sampling error of the mean is sigma/sqrt(N) and that of 3 sigma is 3 sigma/sqrt(2(N-1)). "
    append text "A difference is flagged when it exceeds twice its sampling error. "
    append text "The runs took [format %.0f $seconds] s in all, two at a time.\n"
    foreach corner $corners {
        append text "\n## $corner\n\n"
        append text "| Group | Mean (mV) | Predicted mean (mV) | Error of the mean (mV) | 3 sigma (mV) | Predicted 3 sigma (mV) | Error of 3 sigma (mV) | Over twice the error |\n"
        append text "|---|---|---|---|---|---|---|---|\n"
        set sum 0.0
        set spread 0.0
        foreach group [concat [dict keys $groups] all] {
            set simulated [dict get $results $group $corner]
            set prediction [predicted $predictions $corner $group]
            set mean [dict get $simulated mean]
            set three [dict get $simulated three]
            lassign [samplingErrors $three $samples] meanError threeError
            set over {}
            if {abs($mean - [dict get $prediction mean]) > 2.0 * $meanError} {
                lappend over mean
            }
            if {abs($three - [dict get $prediction three]) > 2.0 * $threeError} {
                lappend over "3 sigma"
            }
            if {$group ne "all"} {
                set sum [expr {$sum + $three**2}]
                set spread [expr {$spread + ($three * $threeError)**2}]
            }
            append text [format "| %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %s |\n" \
                [lindex [dict get $labels $group] 0] $mean [dict get $prediction mean] $meanError \
                $three [dict get $prediction three] $threeError [expr {[llength $over] ? [join $over " and "] : "no"}]]
        }
        # The group runs draw their own samples, so the two errors add.
        set whole [dict get $results all $corner three]
        set rss [expr {sqrt($sum)}]
        set error [expr {hypot(sqrt($spread) / $rss, [lindex [samplingErrors $whole $samples] 1])}]
        append text [format "\nThe root-sum-square of the groups is %.3f mV against %.3f mV with every device mismatched, " $rss $whole]
        append text [format "%.1f times the sampling error of %.3f mV of their difference.\n" [expr {abs($whole - $rss) / $error}] $error]
    }
    return $text
}

proc ::oursq::groups::main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: mc_groups.tcl SAMPLES OUTDIR"
        exit 2
    }
    lassign $argv samples outDir
    fconfigure stdout -buffering line
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    if {[catch {
        if {![string is integer -strict $samples] || $samples < 2} {
            fail "the sample count '$samples' is no integer of 2 or more"
        }
        set predictions [readPredictions build/sizing/predictions.tcl]
        file mkdir $outDir
        set start [clock milliseconds]
        set results [runAll $samples $outDir]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set path [file join $outDir report.md]
        writeText $path [report $samples $results $predictions $seconds]
        puts "mc-groups: wrote $path after [format %.0f $seconds] s"
    } message]} {
        puts stderr $message
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::oursq::groups::main $::argv
}
