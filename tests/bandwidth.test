# Bandwidth model tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root tool size.tcl]

set fitDir [file join $::helpers::root build fit]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# Rebuild predict's tt_27 network
proc builtNetwork {} {
    set spec [::helpers::spec]
    set fits [::oursq::size::readFits $spec $::fitDir]
    set mismatch [::oursq::size::readMismatch [file join [::oursq::fit::modelDir] sg13g2_moshv_mismatch.lib]]
    ::oursq::size::loadWiring $::oursq::size::wiringPath
    set sizes {}
    foreach line [split [::helpers::readText [::helpers::require [file join $::helpers::root build sizing sizes.tcl]]] \n] {
        if {[regexp {^(\w+)\s+(\S+)$} $line -> key value]} {
            dict set sizes $key $value
        }
    }
    set reference [dict get $spec sizing reference]
    set core [dict create l [dict get $sizes l_core] w [dict get $sizes w_core] fingers [dict get $sizes ng_core] \
        finger [expr {[dict get $sizes w_core] / [dict get $sizes ng_core]}]]
    set mirror [dict create l [dict get $sizes l_mirror] w [dict get $sizes w_mirror] fingers [dict get $sizes ng_mirror]]
    set data [::oursq::size::allData $spec $fits [dict get $core l] [dict get $mirror l]]
    set kRef [expr {[dict get $data $reference ksq] * [dict get $core w] / [dict get $core l]}]
    set c [dict get $data tt_27]
    set figures [::oursq::size::budgetFigures $spec $fits tt_27 $c $data $reference \
        [dict get $sizes x] [dict get $sizes y] $kRef $core $mirror $mismatch]
    set fit [dict get $fits tt_27]
    set network [::oursq::size::network $spec $fit $c [dict get $figures k] [dict get $figures x] \
        [dict get $figures y] [dict get $figures kn] [dict get $c nvt] $core $mirror]
    return [dict create spec $spec fit $fit core $core mirror $mirror figures $figures network $network]
}

proc entry {matrix row column} {
    return [dict get $matrix [list $row $column]]
}

proc wire {pair} {
    return [dict get [::oursq::wiring::readTable $::oursq::size::wiringPath] couplings [lsort $pair]]
}

proc fF {value} {
    return [format %.2f [expr {$value * 1e15}]]
}

# Unpack the tt_27 figures
set built [builtNetwork]
dict with built {}
set pmos [dict get $fit pmos]
set nmos [dict get $fit nmos]
set area [expr {[dict get $core w] * [dict get $core l] / ([dict get $pmos w] * [dict get $pmos l])}]
set width [expr {[dict get $core w] / [dict get $pmos w]}]
set v1fs [dict get $spec fullscale v1d]
set x [dict get $figures x]
set y [dict get $figures y]
set table [::oursq::wiring::readTable $::oursq::size::wiringPath]

# Check the node capacitances
test bandwidth-node-x {node X of convertor A at tt_27 holds the sum of its device, well and wiring capacitances} -body {
    set m1 [::oursq::size::tableCharges $pmos [expr {$y + $v1fs / 2.0}]]
    set m23 [::oursq::size::tableCharges $pmos [expr {$x - $v1fs / 2.0}]]
    set gate [expr {[dict get $m1 cgg] * $area + ([dict get $m1 cgsol] + [dict get $m1 cgdol]) * $width}]
    set drain [expr {[dict get $m23 cdd] * $area + ([dict get $m23 cgdol] + [dict get $m23 cjd]) * $width}]
    set source [expr {([dict get $m23 css] - [dict get $m23 csb] - [dict get $m23 cbs] + [dict get $m23 cbb]) * $area
        + ([dict get $m23 cgsol] + [dict get $m23 cjd]) * $width}]
    set well [expr {2.0 * [::oursq::size::wellCapacitance [dict get $pmos well] [expr {[dict get $core fingers] / 2}] \
        [dict get $core l] [dict get $core finger]]}]
    set wiring [dict get $table ground xa_x]
    foreach other {out r v2 v2b xb_x xc_x xd_x} {
        set wiring [expr {$wiring + [wire [list xa_x $other]]}]
    }
    set sum [expr {$gate + $drain + $source + $well + $wiring}]
    set model [entry [dict get $network c] xa_x xa_x]
    puts "  M1 gate [fF $gate], M3 drain [fF $drain], M2 source [fF $source], wells [fF $well], wiring [fF $wiring], sum [fF $sum], model [fF $model] fF"
    ::helpers::near $model $sum 1e-6
} -result {within 1e-6 %}

test bandwidth-feedforward {the input couples to node X of convertor A through M2's source and bulk charge, overlap and wiring} -body {
    set m2 [::oursq::size::tableCharges $pmos [expr {$x - $v1fs / 2.0}]]
    set sum [expr {([dict get $m2 csg] + [dict get $m2 cbg]) * $area + [dict get $m2 cgsol] * $width + [wire {v2 xa_x}]}]
    set model [expr {-[entry [dict get $network c] xa_x v2]}]
    puts "  csg + cbg [fF [expr {([dict get $m2 csg] + [dict get $m2 cbg]) * $area}]], overlap [fF [expr {[dict get $m2 cgsol] * $width}]], wiring [fF [wire {v2 xa_x}]], model [fF $model] fF"
    ::helpers::near $model $sum 1e-6
} -result {within 1e-6 %}

test bandwidth-m2-drain {the charge of node X of convertor A reaches r through M2's drain charge, junction and wiring} -body {
    set m2 [::oursq::size::tableCharges $pmos [expr {$x - $v1fs / 2.0}]]
    set sum [expr {-([dict get $m2 cds] + [dict get $m2 cdb]) * $area - [dict get $m2 cjd] * $width - [wire {r xa_x}]}]
    set model [entry [dict get $network c] r xa_x]
    puts "  -(cds + cdb) [fF [expr {-([dict get $m2 cds] + [dict get $m2 cdb]) * $area}]], junction [fF [expr {-[dict get $m2 cjd] * $width}]], wiring [fF [expr {-[wire {r xa_x}]}]], model [fF $model] fF"
    ::helpers::near $model $sum 1e-6
} -result {within 1e-6 %}

test bandwidth-node-r {the mirror's diode node holds both mirror gates, the diode's drain and the core drains on it} -body {
    set mirrorArea [expr {[dict get $mirror w] * [dict get $mirror l] / ([dict get $nmos w] * [dict get $nmos l])}]
    set mirrorWidth [expr {[dict get $mirror w] / [dict get $nmos w]}]
    set k [dict get $figures k]
    set vt [dict get [::oursq::size::cornerData $spec [dict create tt_27 $fit] tt_27 [dict get $core l] [dict get $mirror l]] vt]
    lassign [::oursq::size::branches [::oursq::size::nominalDevices $k $vt] $vt $x $y $v1fs 0.0] il ir
    set n [::oursq::size::tableCharges $nmos [expr {sqrt($ir / [dict get $figures kn])}]]
    set diode [expr {([dict get $n cdd] - [dict get $n cdg] - [dict get $n cgd] + [dict get $n cgg]) * $mirrorArea
        + ([dict get $n cgsol] + [dict get $n cjd]) * $mirrorWidth}]
    set gate [expr {[dict get $n cgg] * $mirrorArea + ([dict get $n cgsol] + [dict get $n cgdol]) * $mirrorWidth}]
    set drains 0.0
    foreach overdrive [list [expr {$x - $v1fs / 2.0}] [expr {$x + $v1fs / 2.0}] [expr {$y - $v1fs / 2.0}] [expr {$y + $v1fs / 2.0}]] {
        set p [::oursq::size::tableCharges $pmos $overdrive]
        set drains [expr {$drains + [dict get $p cdd] * $area + ([dict get $p cgdol] + [dict get $p cjd]) * $width}]
    }
    set wiring [dict get $table ground r]
    foreach other {out v2 v2b xa_x xb_x xc_x xd_x} {
        set wiring [expr {$wiring + [wire [list r $other]]}]
    }
    set sum [expr {$diode + $gate + $drains + $wiring}]
    set model [entry [dict get $network c] r r]
    puts "  diode [fF $diode], mirror gate [fF $gate], core drains [fF $drains], wiring [fF $wiring], model [fF $model] fF"
    ::helpers::near $model $sum 1e-6
} -result {within 1e-6 %}

# Scale wiring with terminal widths
test bandwidth-wiring-scale {a core twice as wide doubles the wiring of node X and scales r by its terminal widths} -body {
    set wide [dict replace $core w [expr {2.0 * [dict get $core w]}]]
    set scaled [::oursq::size::scaledWiring $wide $mirror]
    set wc [dict get $table geometry w_core]
    set wm [dict get $table geometry w_mirror]
    list [::helpers::near [dict get $scaled ground xa_x] [expr {2.0 * [dict get $table ground xa_x]}] 1e-6] \
        [::helpers::near [dict get $scaled ground r] \
            [expr {[dict get $table ground r] * (8 * $wc + 3 * $wm) / (4 * $wc + 3 * $wm)}] 1e-6]
} -result {{within 1e-6 %} {within 1e-6 %}}

# A least-violating point can fall outside the charge table, so the nearest row is used.
test bandwidth-charges-below {an overdrive under the charge table takes its first row} -body {
    set rows [dict get $pmos charges rows]
    set below [::oursq::size::tableCharges $pmos [expr {[lindex $rows 0 0] - 0.01}]]
    list [expr {$below eq [::oursq::size::tableCharges $pmos [lindex $rows 0 0]]}] \
        [expr {$below ne [::oursq::size::tableCharges $pmos [lindex $rows 1 0]]}]
} -result {1 1}

test bandwidth-charges-above {an overdrive over the charge table takes its last row} -body {
    set rows [dict get $pmos charges rows]
    set above [::oursq::size::tableCharges $pmos [expr {[lindex $rows end 0] + 0.01}]]
    list [expr {$above eq [::oursq::size::tableCharges $pmos [lindex $rows end 0]]}] \
        [expr {$above ne [::oursq::size::tableCharges $pmos [lindex $rows end-1 0]]}]
} -result {1 1}

# Refuse missing or garbled tables
test bandwidth-charges-missing {a fit without a charge table fails} -body {
    outcome {::oursq::size::tableCharges [dict remove $pmos charges] 0.3}
} -result {size: the fit has no charge table, run make fit}

test bandwidth-wiring-missing {the sizer refuses a missing wiring table} -body {
    outcome {::oursq::size::loadWiring [file join $::helpers::root build tests no_such_wiring.tcl]}
} -match glob -result {size: wiring: the wiring table * is missing, run make wiring}

test bandwidth-wiring-garbled {the sizer refuses a garbled wiring table} -body {
    outcome {::oursq::size::loadWiring [::helpers::case wiring_garbled.tcl]}
} -result {size: wiring: wiring_garbled.tcl: ground r is no capacitance: '1.8786e-13F'}

# Restore the committed wiring table
::oursq::size::loadWiring $::oursq::size::wiringPath

cleanupTests
