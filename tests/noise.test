# Noise bench against a hand sum

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set boltzmann 1.380649e-23

# Read the printed values of a rerun
proc values {log names} {
    set values {}
    foreach name $names {
        set value [::helpers::figure $log $name]
        if {$value eq {}} {
            error "no $name in the rerun log"
        }
        dict set values $name $value
    }
    return $values
}

# Read the flicker exponents
# showmod prints the model parameter efo on a line of its own, the pMOS first.
proc exponents {log} {
    set found [regexp -all -inline -line "^\\s*efo\\s+($::helpers::number)\\s*\$" $log]
    if {[llength $found] != 4} {
        error "[expr {[llength $found] / 2}] efo lines in the rerun log, two expected"
    }
    return [list [lindex $found 1] [lindex $found 3]]
}

# Sum the output noise from the gains and the noise of each device
# Each convertor passes the noise of M1 at a gain of 1, that of M2 at gm1/gm2
# through node X and M1, and that of M3 at 1 + gm1/gm2, into M2 and through
# M1. The mirror passes its output device at 1 and its diode at gmO/gmD.
# Every device adds sid + sfl/f^efo from its own operating point. The bias cell
# adds nothing, because its noise on vcm1 and vcm2 reaches the four convertors
# alike and cancels at zero input.
proc handSum {values pmosExponent nmosExponent frequency temperature} {
    set total 0.0
    set thermal 0.0
    set longChannel 0.0
    set fourKT [expr {4.0 * $::boltzmann * $temperature}]
    set paths {}
    foreach convertor {xa xb xc xd} {
        set ratio [expr {[dict get $values ${convertor}_m1_gm] / [dict get $values ${convertor}_m2_gm]}]
        lappend paths ${convertor}_m1 1.0 $pmosExponent ${convertor}_m2 $ratio $pmosExponent \
            ${convertor}_m3 [expr {1.0 + $ratio}] $pmosExponent
    }
    set ratio [expr {[dict get $values xm_mo_gm] / [dict get $values xm_md_gm]}]
    lappend paths xm_mo 1.0 $nmosExponent xm_md $ratio $nmosExponent
    foreach {device gain exponent} $paths {
        set own [expr {[dict get $values ${device}_sid] + [dict get $values ${device}_sfl] / pow($frequency, $exponent)}]
        set total [expr {$total + $gain * $gain * $own}]
        set thermal [expr {$thermal + $gain * $gain * [dict get $values ${device}_sid]}]
        set longChannel [expr {$longChannel + $gain * $gain * $fourKT * 2.0 / 3.0 * [dict get $values ${device}_gm]}]
    }
    return [lmap sum [list $total $thermal $longChannel] {expr {1e12 * sqrt($sum)}}]
}

# Devices that reach the output
set devices {}
foreach convertor {xa xb xc xd} {
    foreach device {m1 m2 m3} {
        lappend devices ${convertor}_$device n.xdut.$convertor.x$device.nsg13_hv_pmos
    }
}
lappend devices xm_mo n.xdut.xm.xmo.nsg13_hv_nmos xm_md n.xdut.xm.xmd.nsg13_hv_nmos

# The model's own sid and sfl carry its thermal noise coefficient and flicker
# terms. gm of the same operating point sets the gains.
test noise-hand-sum {the noise bench at tt_27 matches the hand sum over the convertors and the mirror} -body {
    set log [::helpers::schematicSim noise/bench noise]
    if {![regexp -line "^noise tt_27: .*out_pa_rthz=($::helpers::number)" $log -> bench]} {
        error "no out_pa_rthz in: $log"
    }

    # Print each device's operating point
    set lines {op}
    set names {}
    foreach {name device} $::devices {
        foreach quantity {gm sid sfl} {
            lappend lines "let value = @$device\[$quantity\]" "echo \"${name}_$quantity = \$&value\""
            lappend names ${name}_$quantity
        }
    }
    lappend lines "showmod n.xdut.xa.xm1.nsg13_hv_pmos : efo" "showmod n.xdut.xm.xmo.nsg13_hv_nmos : efo"
    set source [file join $::helpers::root build signoff multiplier.sim.noise spec noise tt_27]
    set run [::helpers::rerun $source noise/operating_point [join $lines \n]]
    set log [dict get $run log]
    lassign [exponents $log] pmosExponent nmosExponent
    lassign [handSum [values $log $names] $pmosExponent $nmosExponent 1e3 300.15] hand thermal longChannel
    puts [format "  bench %s pA/rtHz, hand %.4g pA/rtHz" $bench $hand]
    puts [format "  thermal part %.4g pA/rtHz from sid, %.4g pA/rtHz from 4kT (2/3) gm; efo %s and %s" \
        $thermal $longChannel $pmosExponent $nmosExponent]
    ::helpers::near $bench $hand 2
} -result {within 2 %}

# Check the sum itself
test noise-hand-sum-gains {the hand sum weighs M1, M2 and M3 at 1, gm1/gm2 and 1 + gm1/gm2} -body {
    set values {}
    foreach {name device} $::devices {
        dict set values ${name}_gm 1e-4
        dict set values ${name}_sid 0.0
        dict set values ${name}_sfl 0.0
    }
    foreach convertor {xa xb xc xd} {
        dict set values ${convertor}_m1_gm 2e-4
    }
    dict set values xa_m1_sid 1e-24
    dict set values xa_m2_sid 1e-24
    dict set values xa_m3_sid 1e-24
    dict set values xm_md_sfl 1e-21
    lassign [handSum $values 1.0 1.0 1e3 300.0] hand
    ::helpers::near $hand [expr {1e12 * sqrt(1e-24 * (1 + 4 + 9) + 1e-24)}] 1e-6
} -result {within 1e-6 %}

test noise-exponents-missing {a rerun log without both efo lines fails} -body {
    catch {exponents "        efo                 1.152\n"} message
    set message
} -result {1 efo lines in the rerun log, two expected}

cleanupTests
