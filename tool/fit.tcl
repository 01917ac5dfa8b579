# Device fitter

package require Tcl 8.6
package require math::linearalgebra
package provide oursq::fit 1.0

source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval ::oursq::fit {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Worker slots and waiting coroutines
    variable free 1
    variable waiting {}

    # Set after the first failure
    variable stopping 0

    # Window fit passes and tolerance
    variable passes 100
    variable settle 1e-7

    # N-well widths and lengths, um
    variable wells {10 10 20 20 4 25}

    # Model capacitances at fit bias
    variable capacitances {cgg cgs cgd cdd css cjd cjs}

    # Charge columns, overdrives in V
    variable charges {cdd cdg cds cdb cgd cgg cgs cgb csd csg css csb cbd cbg cbs cbb cgsol cgdol cjd cjs}
    variable chargeDrives {-0.1 1.2 0.05}

    # Log patterns of failed runs
    variable trouble {
        {^\s*error\y}
        {timestep too small}
        {simulation\(s\) aborted}
        {no convergence}
        {could not be simulated}
        {singular matrix}
        {gmin stepping failed}
        {source stepping failed}
        {iteration limit}
    }
}

proc ::oursq::fit::fail {where message} {
    return -code error -errorcode [list OURSQ FIT $where] "fit: $where: $message"
}

proc ::oursq::fit::readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write through a .part copy
proc ::oursq::fit::writeText {path text} {
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# Sweep files

# Flatten named wrdata columns
proc ::oursq::fit::readColumns {where path names {rows {}}} {
    variable number
    set name [file tail $path]
    if {![file readable $path]} {
        fail $where "sweep file $name is missing"
    }
    set lines [split [string trimright [readText $path]] \n]
    set header [lindex $lines 0]
    if {[catch {llength $header}] || $header eq {}} {
        fail $where "$name line 1: no header"
    }
    set indices {}
    foreach column $names {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            fail $where "$name line 1: no column '$column' in '[string trim $header]'"
        }
        lappend indices $index
    }

    # Check every data line
    set data {}
    set count 0
    set line 1
    foreach text [lrange $lines 1 end] {
        incr line
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != [llength $header]} {
            fail $where "$name line $line: garbled line '[string trim $text]'"
        }
        foreach field $fields {
            if {![regexp $number $field] || ![string is double -strict $field]} {
                fail $where "$name line $line: garbled line '[string trim $text]'"
            }
        }
        foreach index $indices {
            lappend data [expr {double([lindex $fields $index])}]
        }
        incr count
    }
    if {$count == 0} {
        fail $where "$name has no data"
    }
    if {$rows ne {} && $count != $rows} {
        fail $where "$name holds $count rows, expected $rows"
    }
    return $data
}

# The pMOS is fitted against its source-gate drive, so both signs flip.
proc ::oursq::fit::toDrive {where type data {label vgs}} {
    switch -- $type {
        nmos { set sign 1.0 }
        pmos { set sign -1.0 }
        default { fail $where "unknown device type '$type'" }
    }
    set points {}
    foreach {voltage current} $data {
        lappend points [list [expr {$sign * $voltage}] [expr {$sign * $current}]]
    }
    if {![llength $points]} {
        fail $where "no sweep points"
    }
    set points [lsort -real -index 0 $points]

    # Refuse a wrong-way current
    set sizes {}
    foreach point $points {
        lappend sizes $point [expr {abs([lindex $point 1])}]
    }
    set largest [lindex [greatest $sizes] 0]
    lassign $largest drive current
    if {$current <= 0} {
        fail $where "drain current [format %.4g [expr {$sign * $current}]] A at $label [format %.4g [expr {$sign * $drive}]] V flows the wrong way for $type"
    }
    return $points
}

proc ::oursq::fit::sweep {where type path voltage {rows {}}} {
    return [toDrive $where $type [readColumns $where $path [list $voltage id] $rows] $voltage]
}

# Curve fits

proc ::oursq::fit::select {points low high {shift 0.0}} {
    set kept {}
    foreach point $points {
        set value [expr {[lindex $point 0] - $shift}]
        if {$value >= $low && $value <= $high} {
            lappend kept $point
        }
    }
    return $kept
}

# Least-squares slope and intercept
proc ::oursq::fit::line {pairs} {
    set count [llength $pairs]
    set sx 0.0
    set sy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        return [list 0.0 $my]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Estimate VT at steepest sqrt(Id)
proc ::oursq::fit::firstThreshold {where points} {
    set slopes {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index-1] d0 i0
        lassign [lindex $points $index] d1 i1
        if {$d1 <= $d0 || $i1 <= 0 || $i0 < 0} continue
        set slope [expr {(sqrt($i1) - sqrt($i0)) / ($d1 - $d0)}]
        if {$slope > 0} {
            lappend slopes [expr {$d1 - sqrt($i1) / $slope}] $slope
        }
    }
    if {![llength $slopes]} {
        fail $where "the drain current never rises with the drive"
    }
    return [lindex [greatest $slopes] 0]
}

# VT and the window move together, so the fit repeats until VT settles.
proc ::oursq::fit::squareLaw {where points low high} {
    variable passes
    variable settle
    set vt [firstThreshold $where $points]
    set history {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set kept [select $points $low $high $vt]

        # A window that swaps one edge point back and forth settles on both sets.
        if {[llength $history] >= 2 && $kept eq [lindex $history end-1]} {
            set kept [lsort -unique -real -index 0 [concat $kept [lindex $history end]]]
            set cycled 1
        }
        lappend history $kept
        if {[llength $kept] < 3} {
            fail $where "the strong-inversion window $low to $high V above VT [format %.4f $vt] V holds [llength $kept] sweep points, at least 3 needed"
        }
        set pairs {}
        foreach point $kept {
            lassign $point drive current
            if {$current <= 0} {
                fail $where "drain current $current A at drive $drive V inside the window"
            }
            lappend pairs [list $drive [expr {sqrt($current)}]]
        }
        lassign [line $pairs] slope intercept
        if {$slope <= 0} {
            fail $where "the drain current does not rise inside the window"
        }
        set next [expr {-$intercept / $slope}]
        set moved [expr {abs($next - $vt)}]
        set vt $next
        if {$moved < $settle || [info exists cycled]} break
    }
    if {$moved >= $settle && ![info exists cycled]} {
        fail $where "VT of the window fit does not settle within $passes passes"
    }

    # Compute the relative residual
    set k [expr {$slope ** 2}]
    if {![info exists cycled]} {
        set kept [select $points $low $high $vt]
    }
    set sum 0.0
    foreach point $kept {
        lassign $point drive current
        set sum [expr {$sum + (($current - $k * ($drive - $vt) ** 2) / $current) ** 2}]
    }
    set residual [expr {100.0 * sqrt($sum / [llength $kept])}]
    return [dict create k $k vt $vt points [llength $kept] residual_pct $residual]
}

# Fit Id = K0 (a0 + a1 x + ... + a5 x^5), with x the drive above VT.
proc ::oursq::fit::polynomial {where points k vt low high} {
    set kept [select $points $low $high $vt]
    if {[llength $kept] < 12} {
        fail $where "the polynomial range $low to $high V above VT holds [llength $kept] sweep points, at least 12 needed"
    }
    set matrix {}
    set values {}
    foreach point $kept {
        lassign $point drive current
        if {$current <= 0} {
            fail $where "drain current $current A at drive $drive V inside the polynomial range"
        }
        set x [expr {$drive - $vt}]
        lappend matrix [list 1.0 $x [expr {$x ** 2}] [expr {$x ** 3}] [expr {$x ** 4}] [expr {$x ** 5}]]
        lappend values [expr {$current / $k}]
    }
    set coefficients [::math::linearalgebra::leastSquaresSVD $matrix $values]

    # RMS and largest relative error
    set errors {}
    set sum 0.0
    foreach point $kept row $matrix value $values {
        set model 0.0
        foreach term $row coefficient $coefficients {
            set model [expr {$model + $term * $coefficient}]
        }
        set error [expr {abs($model - $value) / abs($value)}]
        set sum [expr {$sum + $error ** 2}]
        lappend errors [lindex $point 0] $error
    }
    return [dict create coefficients $coefficients points [llength $kept] \
        residual_pct [expr {100.0 * sqrt($sum / [llength $kept])}] \
        worst_pct [expr {100.0 * [lindex [greatest $errors] 1]}]]
}

# Fit Id = I0 (1 + lambda VDS) over a window of drain bias.
proc ::oursq::fit::lambda {where points low high} {
    set kept [select $points $low $high]
    if {[llength $kept] < 3} {
        fail $where "the lambda window $low to $high V of drain bias holds [llength $kept] sweep points, at least 3 needed"
    }
    lassign [line $kept] slope intercept
    if {$intercept <= 0} {
        fail $where "the drain sweep extrapolates to [format %.4g $intercept] A at zero drain bias"
    }
    return [expr {$slope / $intercept}]
}

# Rows hold the drive, the current density in uA/um and gm/ID.
proc ::oursq::fit::gmid {where points width every floor} {
    set table {}
    set last [expr {[llength $points] - 1}]
    for {set index 1} {$index < $last} {incr index} {
        if {$index % $every != 0} continue
        lassign [lindex $points $index-1] d0 i0
        lassign [lindex $points $index] drive current
        lassign [lindex $points $index+1] d1 i1
        set density [expr {1e6 * $current / $width}]
        if {$current <= 0 || $density < $floor} continue
        set gm [expr {($i1 - $i0) / ($d1 - $d0)}]
        lappend table [list [format %.6g $drive] [format %.6g $density] [format %.6g [expr {$gm / $current}]]]
    }
    if {[llength $table] < 2} {
        fail $where "the gm/ID table holds [llength $table] rows at or above [format %g $floor] uA/um"
    }
    return $table
}

# Worst-case picks

# Return name and value
proc ::oursq::fit::greatest {pairs} {
    set best {}
    foreach {name value} $pairs {
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

proc ::oursq::fit::least {pairs} {
    set best {}
    foreach {name value} $pairs {
        if {$best eq {} || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# Kit models

proc ::oursq::fit::modelDir {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

proc ::oursq::fit::checkKit {where process model} {
    set library [file join [modelDir] cornerMOShv.lib]
    if {![file readable $library]} {
        fail $where "the kit's corner library $library is missing"
    }

    # Collect the section's includes
    set inside 0
    set found 0
    set includes {}
    foreach line [split [readText $library] \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+mos_$process\$" $line]} {
            set inside 1
            set found 1
        } elseif {$inside && [regexp -nocase {^\.endl\y} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            lappend includes $name
        }
    }
    if {!$found} {
        fail $where "the kit has no corner mos_$process in cornerMOShv.lib"
    }
    foreach name $includes {
        set path [file join [modelDir] $name]
        if {[file readable $path]
                && [regexp -nocase -line "^\\s*\\.subckt\\s+$model\\s" [readText $path]]} {
            return
        }
    }
    fail $where "the kit has no device $model in its corner mos_$process"
}

# ngspice runs

# A run yields inside a coroutine and waits in the event loop outside one.
proc ::oursq::fit::simulate {where folder deck outputs} {
    variable free
    variable waiting
    if {[info coroutine] eq {}} {
        set name ::oursq::fit::once[clock clicks]
        set ::oursq::fit::result($name) {}
        coroutine $name ::apply {{name where folder deck outputs} {
            set code [catch {::oursq::fit::simulate $where $folder $deck $outputs} value options]
            set ::oursq::fit::result($name) [list $code $value $options]
        }} $name $where $folder $deck $outputs
        if {$::oursq::fit::result($name) eq {}} {
            vwait ::oursq::fit::result($name)
        }
        lassign $::oursq::fit::result($name) code value options
        unset ::oursq::fit::result($name)
        return -options $options $value
    }

    # Wait for a worker slot
    if {$free > 0} {
        incr free -1
    } else {
        lappend waiting [info coroutine]
        yield
    }
    if {$::oursq::fit::stopping} {
        release
        return -code error -errorcode {OURSQ FIT STOPPED} "fit: $where: not started after an earlier failure"
    }

    try {
        foreach name $outputs {
            file delete [file join $folder $name]
        }
        set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        if {![file readable $init]} {
            fail $where "the kit's .spiceinit is missing"
        }
        writeText [file join $folder .spiceinit] "[readText $init]\nset num_threads=1\n"

        set here [pwd]
        cd $folder
        set started [catch {open |[list ngspice -b $deck 2>@1] r} channel]
        cd $here
        if {$started} {
            fail $where "ngspice did not start: $channel"
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [info coroutine]
        set log {}
        while 1 {
            yield
            append log [read $channel]
            if {[eof $channel]} break
        }
        fconfigure $channel -blocking 1
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                fail $where "ngspice did not run: $message"
            }
            set status [lindex $code 2]
        }
    } finally {
        release
    }
    writeText [file join $folder [file rootname $deck].log] $log
    judge $where $deck $status $log
    return $log
}

proc ::oursq::fit::release {} {
    variable free
    variable waiting
    if {[llength $waiting]} {
        set next [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        after 0 $next
    } else {
        incr free
    }
}

# Refuse failed ngspice runs
proc ::oursq::fit::judge {where deck status log} {
    variable trouble
    foreach pattern $trouble {
        if {[regexp -nocase -line -- "^.*$pattern.*\$" $log line]} {
            fail $where "ngspice $deck: [string trim $line]"
        }
    }
    if {$status != 0} {
        fail $where "ngspice $deck exited with status $status"
    }
}

# Deck writers

proc ::oursq::fit::library {process temp} {
    return ".lib cornerMOShv.lib mos_$process\n.temp $temp\n"
}

# Drive sweeps at every length
proc ::oursq::fit::driveDeck {title process temp type device lengths vds vdd step} {
    set deck "* $title\n[library $process $temp]"
    if {$type eq "pmos"} {
        append deck "Vs s 0 $vdd\nVg g 0 $vdd\nVd dd 0 [format %.6g [expr {$vdd - $vds}]]\n"
        set sweep "dc Vg $vdd 0 -$step"
    } else {
        append deck "Vs s 0 0\nVg g 0 0\nVd dd 0 $vds\n"
        set sweep "dc Vg 0 $vdd $step"
    }
    set index 0
    foreach length $lengths {
        incr index
        append deck "Vm$index dd d$index 0\n"
        append deck "X$index d$index g s s [dict get $device model] w=[dict get $device w]u l=${length}u ng=[dict get $device ng]\n"
    }
    append deck ".control\noption numdgt=12\nset wr_singlescale\nset wr_vecnames\n$sweep\nlet vgs = v(g) - v(s)\n"
    set index 0
    foreach length $lengths {
        incr index
        append deck "let id = i(Vm$index)\nwrdata drive-$length.txt vgs id\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Drain sweeps at per-length drives
proc ::oursq::fit::drainDeck {title process temp type device drives vdd vds step} {
    set deck "* $title\n[library $process $temp]"
    if {$type eq "pmos"} {
        append deck "Vs s 0 $vdd\nVd dd 0 $vdd\n"
        set sweep "dc Vd $vdd 0 -$step"
    } else {
        append deck "Vs s 0 0\nVd dd 0 0\n"
        set sweep "dc Vd 0 $vdd $step"
    }
    set index 0
    foreach {length drive} $drives {
        incr index
        set gate [expr {$type eq "pmos" ? $vdd - $drive : $drive}]
        append deck "Vg$index g$index 0 [format %.6f $gate]\n"
        append deck "Vm$index dd d$index 0\n"
        append deck "X$index d$index g$index s s [dict get $device model] w=[dict get $device w]u l=${length}u ng=[dict get $device ng]\n"
    }
    append deck ".control\noption numdgt=12\nset wr_singlescale\nset wr_vecnames\n$sweep\nlet vds = v(dd) - v(s)\n"
    set index 0
    foreach {length drive} $drives {
        incr index
        append deck "let id = i(Vm$index)\nwrdata drain-$length.txt vds id\n"
    }

    # Read the capacitances of X1, the fit length, at the fit drain bias.
    set level [expr {$type eq "pmos" ? $vdd - $vds : $vds}]
    append deck "alter Vd dc = [format %.6g $level]\nop\n"
    set names {}
    foreach name $::oursq::fit::capacitances {
        append deck "let $name = @n.x1.n[string tolower [dict get $device model]]\[$name\]\n"
        lappend names $name
    }
    append deck "wrdata caps.txt $names\n.endc\n.end\n"
    return $deck
}

# The device carries pre_layout=0 as in the extraction, because the kit's
# pre-layout overlaps stand in for wiring that the extracted netlist holds apart.
proc ::oursq::fit::chargeDeck {title process temp type device vt vdd vds} {
    variable charges
    variable chargeDrives
    lassign $chargeDrives first last step
    set deck "* $title\n[library $process $temp]"
    set name n[string tolower [dict get $device model]]
    if {$type eq "pmos"} {
        append deck "Vs s 0 $vdd\nVd d 0 [format %.6g [expr {$vdd - $vds}]]\n"
        set low [expr {$vdd - $vt - $last}]
        set high [expr {$vdd - $vt - $first}]
    } else {
        append deck "Vs s 0 0\nVd d 0 $vds\n"
        set low [expr {$vt + $first}]
        set high [expr {$vt + $last}]
    }
    append deck "Vg g 0 0\n"
    append deck "X1 d g s s [dict get $device model] w=[dict get $device w]u l=[dict get $device l]u ng=[dict get $device ng] pre_layout=0\n"
    set saves {}
    foreach charge $charges {
        lappend saves "@n.x1.$name\[$charge\]"
    }
    append deck ".save v(g) [join $saves]\n"
    append deck ".control\noption numdgt=12\nset wr_singlescale\nset wr_vecnames\n"
    append deck [format "dc Vg %.6f %.6f %.6f\n" $low [expr {$high + $step / 2.0}] $step]
    set names {}
    foreach charge $charges save $saves {
        append deck "let $charge = $save\n"
        lappend names $charge
    }
    append deck "let gate = v(g)\nwrdata charges.txt gate $names\n.endc\n.end\n"
    return $deck
}

# Rows by rising overdrive
proc ::oursq::fit::chargeTable {where type values vt vdd} {
    variable charges
    variable chargeDrives
    lassign $chargeDrives first last step
    set width [expr {[llength $charges] + 1}]
    set rows {}
    for {set index 0} {$index < [llength $values]} {incr index $width} {
        set gate [lindex $values $index]
        set drive [expr {$type eq "pmos" ? $vdd - $gate : $gate}]
        set row [list [format %.4f [expr {$drive - $vt}]]]
        foreach value [lrange $values [expr {$index + 1}] [expr {$index + $width - 1}]] {
            lappend row [format %.6g $value]
        }
        lappend rows $row
    }
    set rows [lsort -real -index 0 $rows]
    set expected [expr {round(($last - $first) / $step) + 1}]
    if {[llength $rows] != $expected} {
        fail $where "charge table holds [llength $rows] rows, expected $expected"
    }
    foreach row $rows {
        foreach name {cgg cjd cjs cgsol cgdol} {
            set value [lindex $row [expr {[lsearch -exact $charges $name] + 1}]]
            if {$value <= 0} {
                fail $where "charge table: $name is $value F at overdrive [lindex $row 0] V"
            }
        }
    }
    return $rows
}

# Two of the three wells share an area and differ in perimeter, so that the
# area, perimeter and corner terms separate.
proc ::oursq::fit::wellDeck {title temp bias} {
    variable wells
    set deck "* $title\n.lib cornerDIO.lib dio_tt\n.temp $temp\n"
    set index 0
    foreach {width length} $wells {
        incr index
        append deck "Vw$index n$index 0 dc $bias ac 1\nXw$index n$index 0 ddnwpsub w=${width}u l=${length}u\n"
    }
    append deck ".control\noption numdgt=12\nset wr_singlescale\nset wr_vecnames\nac lin 1 1meg 1meg\n"
    set names {}
    for {set i 1} {$i <= $index} {incr i} {
        append deck "let c$i = -imag(i(Vw$i))/(2*pi*1e6)\n"
        lappend names c$i
    }
    append deck "wrdata wells.txt $names\n.endc\n.end\n"
    return $deck
}

# Split well capacitance terms
proc ::oursq::fit::wellTerms {where values} {
    variable wells
    set rows {}
    foreach {width length} $wells value $values {
        lappend rows [list [expr {$width * $length}] [expr {2.0 * ($width + $length)}] 1.0]
    }
    if {[catch {::math::linearalgebra::solveGauss $rows $values} terms]} {
        fail $where "the well capacitances give no solution: $terms"
    }
    lassign $terms area perimeter corner
    if {$area <= 0 || $perimeter <= 0} {
        fail $where "well capacitance terms of [format %.4g $area] F/um2 and [format %.4g $perimeter] F/um are not positive"
    }
    return [dict create area [format %.6g $area] perimeter [format %.6g $perimeter] corner [format %.6g $corner]]
}

# One device at one corner

# Key a length in um, so that 10 and 10.0 name one length.
proc ::oursq::fit::lengthKey {length} {
    return [format %g $length]
}

# Fit length leads the list
proc ::oursq::fit::lengthList {spec type} {
    set fit [dict get $spec fit]
    set lengths [list [lengthKey [dict get $fit $type l]]]
    foreach length [dict get $fit lengths] {
        if {$length != [lindex $lengths 0]} {
            lappend lengths [lengthKey $length]
        }
    }
    return $lengths
}

proc ::oursq::fit::device {spec corner type folder} {
    set fit [dict get $spec fit]
    set vdd [dict get $spec vdd]
    set process [dict get $spec corners $corner process]
    set temp [dict get $spec corners $corner temp]
    set device [dict get $fit $type]
    set where "$corner $type"
    set step [dict get $fit step]
    set rows [expr {round($vdd / $step) + 1}]

    checkKit $where $process [dict get $device model]
    file mkdir $folder

    # Sweep drive at every length
    set lengths [lengthList $spec $type]
    set outputs {}
    foreach length $lengths {
        lappend outputs drive-$length.txt
    }
    writeText [file join $folder drive.sp] [driveDeck "Drive sweeps of [dict get $device model] at $corner" \
        $process $temp $type $device $lengths [dict get $fit vds] $vdd $step]
    simulate $where $folder drive.sp $outputs

    # Fit each length's square law
    set low [dict get $fit window min]
    set high [dict get $fit window max]
    set table {}
    set drives {}
    foreach length $lengths {
        set points [sweep $where $type [file join $folder drive-$length.txt] vgs $rows]
        set law [squareLaw "$where l $length um" $points $low $high]
        dict set table $length $law
        lappend drives $length [expr {[dict get $law vt] + [dict get $fit lambda overdrive]}]
        if {$length eq [lengthKey [dict get $device l]]} {
            set main $points
        }
    }

    # Sweep drain at lambda overdrive
    set outputs {caps.txt}
    foreach length $lengths {
        lappend outputs drain-$length.txt
    }
    writeText [file join $folder drain.sp] [drainDeck "Drain sweeps of [dict get $device model] at $corner" \
        $process $temp $type $device $drives $vdd [dict get $fit vds] $step]
    simulate $where $folder drain.sp $outputs
    foreach length $lengths {
        set points [sweep $where $type [file join $folder drain-$length.txt] vds $rows]
        dict set table $length lambda [lambda "$where l $length um" $points \
            [dict get $fit lambda min] [dict get $fit lambda max]]
    }

    # The intrinsic cgd and cdd are small charge derivatives of either sign, so
    # only the gate and junction capacitances must be positive.
    variable capacitances
    set values [readColumns $where [file join $folder caps.txt] $capacitances 1]
    set caps {}
    foreach name $capacitances value $values {
        if {$name ni {cgd cdd} && $value <= 0} {
            fail $where "capacitance $name is $value F at the fit bias"
        }
        dict set caps $name [format %.6g $value]
    }

    # Tabulate the laid-out charges
    set vtFit [dict get $table [lengthKey [dict get $device l]] vt]
    writeText [file join $folder charges.sp] [chargeDeck "Charges of [dict get $device model] at $corner" \
        $process $temp $type $device $vtFit $vdd [dict get $fit vds]]
    simulate $where $folder charges.sp {charges.txt}
    set chargeRows [chargeTable $where $type \
        [readColumns $where [file join $folder charges.txt] [list gate {*}$::oursq::fit::charges]] $vtFit $vdd]

    # M2 well capacitance, pMOS only
    set well {}
    if {$type eq "pmos"} {
        writeText [file join $folder well.sp] [wellDeck "N-well capacitance at $corner" $temp [dict get $fit well_bias]]
        simulate $where $folder well.sp {wells.txt}
        set well [wellTerms $where [readColumns $where [file join $folder wells.txt] {c1 c2 c3} 1]]
        dict set well bias [dict get $fit well_bias]
    }

    # Fit the polynomial and gm/ID
    set law [dict get $table [lengthKey [dict get $device l]]]
    set k [dict get $law k]
    set vt [dict get $law vt]
    set poly [polynomial $where $main $k $vt [dict get $fit poly min] [dict get $fit poly max]]
    set every [expr {round([dict get $fit gmid step] / $step)}]
    set gmid [gmid $where $main [dict get $device w] $every [dict get $fit gmid floor]]

    # Round the reported figures
    set lengthTable {}
    foreach length [lsort -real [dict keys $table]] {
        set entry [dict get $table $length]
        dict set lengthTable $length [dict create \
            k [format %.6g [dict get $entry k]] \
            vt [format %.6g [dict get $entry vt]] \
            lambda [format %.6g [dict get $entry lambda]] \
            residual_pct [format %.3g [dict get $entry residual_pct]]]
    }
    set coefficients {}
    foreach value [dict get $poly coefficients] {
        lappend coefficients [format %.6g $value]
    }
    return [dict create \
        model [dict get $device model] \
        w [dict get $device w] \
        l [dict get $device l] \
        ng [dict get $device ng] \
        vds [dict get $fit vds] \
        k [format %.6g $k] \
        k_square [format %.6g [expr {$k * [dict get $device l] / [dict get $device w]}]] \
        vt [format %.6g $vt] \
        lambda [dict get $lengthTable [lengthKey [dict get $device l]] lambda] \
        window [list [dict get $fit window min] [dict get $fit window max]] \
        window_points [dict get $law points] \
        residual_pct [format %.3g [dict get $law residual_pct]] \
        poly $coefficients \
        poly_range [list [dict get $fit poly min] [dict get $fit poly max]] \
        poly_points [dict get $poly points] \
        poly_residual_pct [format %.3g [dict get $poly residual_pct]] \
        poly_worst_pct [format %.3g [dict get $poly worst_pct]] \
        lengths $lengthTable \
        caps $caps \
        charges [dict create names $::oursq::fit::charges rows $chargeRows] \
        {*}[expr {$type eq "pmos" ? [list well $well] : {}}] \
        gmid $gmid]
}

# Fit files and report

# One fit key per line
proc ::oursq::fit::formatFit {corner spec fits} {
    set text "# Fits at corner $corner, written by tool/fit.tcl\n"
    append text "corner $corner\n"
    append text "process [dict get $spec corners $corner process]\n"
    append text "temp [dict get $spec corners $corner temp]\n"
    foreach type {pmos nmos} {
        append text "$type \{\n"
        dict for {key value} [dict get $fits $type] {
            switch -- $key {
                lengths {
                    append text "    lengths \{\n"
                    dict for {length entry} $value {
                        append text "        $length [list $entry]\n"
                    }
                    append text "    \}\n"
                }
                gmid {
                    append text "    gmid \{\n"
                    foreach row $value {
                        append text "        [list $row]\n"
                    }
                    append text "    \}\n"
                }
                charges {
                    append text "    charges \{\n        names [list [dict get $value names]]\n        rows \{\n"
                    foreach row [dict get $value rows] {
                        append text "            [list $row]\n"
                    }
                    append text "        \}\n    \}\n"
                }
                default {
                    append text "    $key [list $value]\n"
                }
            }
        }
        append text "\}\n"
    }
    return $text
}

proc ::oursq::fit::readFit {path} {
    set name [file tail $path]
    if {![file readable $path]} {
        fail $name "fit file is missing"
    }
    set text {}
    foreach line [split [readText $path] \n] {
        if {![string match {#*} [string trimleft $line]]} {
            append text $line\n
        }
    }
    if {[catch {dict size $text}]} {
        fail $name "fit file is no dict"
    }
    foreach type {pmos nmos} {
        if {![dict exists $text $type]} {
            fail $name "no $type fit"
        }
        foreach key {k vt lambda residual_pct poly poly_residual_pct lengths gmid} {
            if {![dict exists $text $type $key]} {
                fail $name "$type fit has no $key"
            }
        }
        foreach key {k vt lambda} {
            set value [dict get $text $type $key]
            if {![string is double -strict $value]} {
                fail $name "$type $key is no number: '$value'"
            }
        }
        if {[llength [dict get $text $type poly]] != 6} {
            fail $name "$type poly holds [llength [dict get $text $type poly]] coefficients, not 6"
        }
    }
    return $text
}

# Corner rows, then worst corners
proc ::oursq::fit::report {spec results seconds} {
    set fit [dict get $spec fit]
    set shortest [lengthKey [lindex [dict get $fit lengths] 0]]
    set longest [lengthKey [lindex [dict get $fit lengths] end]]
    set text "# Device fits\n\n"
    foreach type {pmos nmos} {
        set device [dict get $fit $type]
        append text "The $type fit uses [dict get $device model] at W/L [dict get $device w]/[dict get $device l] um with [dict get $device ng] fingers.\n"
    }
    append text "\nThe drain bias of the drive sweeps is [dict get $fit vds] V.\n"
    append text "K and VT come from the window [dict get $fit window min] to [dict get $fit window max] V above VT, and a0 to a5 from [dict get $fit poly min] to [dict get $fit poly max] V above VT.\n"
    append text "Lambda is fitted at [dict get $fit lambda overdrive] V above VT between [dict get $fit lambda min] and [dict get $fit lambda max] V of drain bias.\n"
    append text "Residuals are RMS relative errors, of the square law over its window and of the polynomial over its range. The largest polynomial error falls at the low end of the range, where the device leaves strong inversion.\n\n"

    append text "| Corner | pMOS K (uA/V2) | pMOS VT (V) | pMOS residual (%) | pMOS a3 | pMOS poly residual, largest (%) | pMOS lambda $shortest / $longest um (1/V) "
    append text "| nMOS K (uA/V2) | nMOS VT (V) | nMOS residual (%) | nMOS poly residual, largest (%) | nMOS lambda $shortest / $longest um (1/V) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set picks {}
    dict for {corner fits} $results {
        set row "| $corner "
        foreach type {pmos nmos} {
            set entry [dict get $fits $type]
            append row [format "| %.2f | %.4f | %.3g " [expr {1e6 * [dict get $entry k]}] [dict get $entry vt] [dict get $entry residual_pct]]
            if {$type eq "pmos"} {
                append row [format "| %.4g " [lindex [dict get $entry poly] 3]]
            }
            append row [format "| %.3g, %.3g | %.4g / %.4g " [dict get $entry poly_residual_pct] [dict get $entry poly_worst_pct] \
                [dict get $entry lengths $shortest lambda] [dict get $entry lengths $longest lambda]]
            foreach key {vt k residual_pct poly_residual_pct} {
                dict lappend picks $type.$key $corner [dict get $entry $key]
            }
        }
        append text "$row|\n"
    }

    append text "\n| Device | Highest VT | Lowest K | Largest square-law residual | Largest polynomial residual |\n|---|---|---|---|---|\n"
    foreach type {pmos nmos} {
        lassign [greatest [dict get $picks $type.vt]] vtCorner vt
        lassign [least [dict get $picks $type.k]] kCorner k
        lassign [greatest [dict get $picks $type.residual_pct]] resCorner residual
        lassign [greatest [dict get $picks $type.poly_residual_pct]] polyCorner poly
        append text [format "| %s | %.4f V at %s | %.2f uA/V2 at %s | %.3g %% at %s | %.3g %% at %s |\n" \
            $type $vt $vtCorner [expr {1e6 * $k}] $kCorner $residual $resCorner $poly $polyCorner]
    }
    append text [format "\nThe fit of %d corners took %.1f s of wall time.\n" [dict size $results] $seconds]
    return $text
}

# Whole fit

proc ::oursq::fit::all {spec outDir workers} {
    variable free
    variable waiting
    set free $workers
    set waiting {}
    set started [clock milliseconds]

    # Clear the old fits
    file mkdir $outDir
    file delete [file join $outDir report.md]
    dict for {corner -} [dict get $spec corners] {
        file delete [file join $outDir $corner.tcl]
    }

    # Queue every corner and type
    set jobs {}
    dict for {corner -} [dict get $spec corners] {
        foreach type {pmos nmos} {
            lappend jobs [list $corner $type]
        }
    }
    set total [llength $jobs]
    set ::oursq::fit::done 0
    set ::oursq::fit::errors {}
    set ::oursq::fit::fits {}
    set ::oursq::fit::running $total
    set ::oursq::fit::skipped 0
    set ::oursq::fit::stopping 0
    # Run jobs as coroutines
    foreach job $jobs {
        lassign $job corner type
        coroutine ::oursq::fit::job-$corner-$type ::apply {{spec corner type folder total} {
            if {[catch {::oursq::fit::device $spec $corner $type $folder} result options]} {
                if {[dict get $options -errorcode] eq {OURSQ FIT STOPPED}} {
                    incr ::oursq::fit::skipped
                } else {
                    lappend ::oursq::fit::errors $result
                    set ::oursq::fit::stopping 1
                    puts "fit: $corner $type failed"
                }
            } else {
                dict set ::oursq::fit::fits $corner $type $result
                incr ::oursq::fit::done
                puts [format "fit: %s %s K %.2f uA/V2 VT %.4f V (%d of %d)" $corner $type \
                    [expr {1e6 * [dict get $result k]}] [dict get $result vt] $::oursq::fit::done $total]
            }
            incr ::oursq::fit::running -1
        }} $spec $corner $type [file join $outDir run $corner-$type] $total
    }
    while {$::oursq::fit::running > 0} {
        vwait ::oursq::fit::running
    }

    # Report every failure
    if {[llength $::oursq::fit::errors]} {
        set message [join [lsort $::oursq::fit::errors] \n]
        if {$::oursq::fit::skipped} {
            append message "\nfit: $::oursq::fit::skipped of $total runs not started after the first failure"
        }
        return -code error -errorcode {OURSQ FIT} $message
    }

    # Write fits, then the report
    set results {}
    dict for {corner -} [dict get $spec corners] {
        set fits [dict get $::oursq::fit::fits $corner]
        dict set results $corner $fits
        writeText [file join $outDir $corner.tcl] [formatFit $corner $spec $fits]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    writeText [file join $outDir report.md] [report $spec $results $seconds]
    return $results
}

proc ::oursq::fit::main {argv} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: fit.tcl SPEC OUTDIR ?WORKERS?"
        exit 2
    }
    lassign $argv specPath outDir workers
    if {$workers eq {}} {
        # nproc would take OMP_NUM_THREADS, which holds ngspice's threads, for the cores
        set workers [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    }
    if {![regexp {^[1-9][0-9]*$} $workers]} {
        puts stderr "fit: workers must be a whole number above 0, got '$workers'"
        exit 2
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    fconfigure stdout -buffering line

    if {[catch {
        set spec [::oursq::spec::read $specPath]
        set results [all $spec $outDir $workers]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "fit: wrote [dict size $results] corners to $outDir"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::oursq::fit::main $::argv
}
