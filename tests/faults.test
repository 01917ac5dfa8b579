# Planted faults

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set widePatch [file join $::helpers::root tests faults core_pmos_wide.patch]

# Map each device path below the top cell to its model, w, l and ng.
proc devices {path top} {
    set subckts {}
    set cell {}
    set lines {}
    foreach line [split [::helpers::readText $path] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set cell [lindex $words 1]
                dict set subckts $cell {}
            }
            .ends {
                set cell {}
            }
            x* {
                if {$cell eq {}} {
                    error "[file tail $path]: instance outside a subcircuit: $line"
                }
                set nets {}
                set params {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        dict set params $key $value
                    } else {
                        lappend nets $word
                    }
                }
                dict lappend subckts $cell [list [lindex $words 0] [lindex $nets end] $params]
            }
            default {
                error "[file tail $path]: unread line: $line"
            }
        }
    }
    if {![dict exists $subckts $top]} {
        error "[file tail $path]: no subcircuit $top"
    }
    return [flatten $subckts $top {}]
}

proc flatten {subckts cell prefix} {
    set found {}
    foreach instance [dict get $subckts $cell] {
        lassign $instance name model params
        if {[dict exists $subckts $model]} {
            set found [dict merge $found [flatten $subckts $model $prefix$name.]]
            continue
        }
        # Count an rppd segment as one finger, because the kit's resistor takes no ng.
        if {$model eq "rppd" && ![dict exists $params ng]} {
            dict set params ng 1
        }
        foreach key {w l ng} {
            if {![dict exists $params $key]} {
                error "device $prefix$name has no $key"
            }
        }
        set sizes [list $model]
        foreach key {w l} {
            set value [dict get $params $key]
            if {![regexp {^([0-9.]+)u$} $value -> number] || ![string is double -strict $number]} {
                error "device $prefix$name: $key=$value is no width in um"
            }
            lappend sizes $number
        }
        lappend sizes [dict get $params ng]
        dict set found $prefix$name $sizes
    }
    return $found
}

# Dry-run, then apply a patch
proc applyPatch {folder patch} {
    foreach pass {{--dry-run} {}} {
        set run [::helpers::run $folder patch.log patch -p1 {*}$pass -i $patch]
        if {[dict get $run status] != 0} {
            error "patch -p1 $pass failed: [dict get $run log]"
        }
    }
}

test faults-core-pmos-wide {the widened pMOS patch makes M1 of XA 1.3 times w_core within 1 % and leaves every other device alone} -body {
    # Check the patch file
    if {![file readable $widePatch]} {
        error "missing tests/faults/[file tail $widePatch]"
    }
    if {![string match "Deliberate test bug:*" [::helpers::readText $widePatch]]} {
        error "[file tail $widePatch] does not begin by saying that it is a deliberate test bug"
    }
    set sizesPath [::helpers::require [file join $::helpers::root build sizing sizes.tcl]]
    set cleanNetlist [::helpers::require [file join $::helpers::root build cells multiplier.spice]]
    set sizes [::oursq::netlist::readSizes $sizesPath]

    # Patch and netlist a copy
    set folder [::helpers::scratchCopy core_pmos_wide]
    puts "  patch -p1 [file tail $widePatch]"
    applyPatch $folder $widePatch
    puts "  netlist writer in [file tail $folder]"
    set run [::helpers::run $folder netlist.log [info nameofexecutable] tool/netlist.tcl \
        spec/multiplier.tcl $sizesPath cells build/cells]
    if {[dict get $run status] != 0} {
        error "netlist writer failed in the patched copy: [dict get $run log]"
    }

    # Compare with the clean build
    set clean [devices $cleanNetlist multiplier]
    set patched [devices [file join $folder build cells multiplier.spice] multiplier]
    set wrong {}
    if {[lsort [dict keys $clean]] ne [lsort [dict keys $patched]]} {
        lappend wrong "devices differ: [lsort [dict keys $patched]]"
    }
    dict for {name device} $clean {
        if {$name eq "xa.xm1" || ![dict exists $patched $name]} continue
        if {[dict get $patched $name] ne $device} {
            lappend wrong "$name is [dict get $patched $name], clean $device"
        }
    }

    # Check the widened device
    if {[dict exists $patched xa.xm1]} {
        lassign [dict get $patched xa.xm1] model width length fingers
        set ratio [expr {$width / [dict get $sizes w_core]}]
        puts [format "  XA M1 %s um over %s fingers, %.4f times w_core" $width $fingers $ratio]
        if {abs($ratio - 1.3) > 0.013} {
            lappend wrong [format "XA M1 is %.4f times w_core" $ratio]
        }
        if {$model ne "sg13_hv_pmos" || $length != [dict get $sizes l_core]} {
            lappend wrong "XA M1 is $model of l $length um"
        }
        if {![string is integer -strict $fingers] || $fingers % 2} {
            lappend wrong "XA M1 has $fingers fingers, not an even count"
        } else {
            set fault [::oursq::spec::deviceFault pmos $width $length $fingers]
            if {$fault ne {}} {
                lappend wrong "XA M1: $fault"
            }
        }
    }
    set wrong
} -result {}

# Patch a copy and draw its layout; returns the layout folder
proc drawPatched {name message {copy {}}} {
    if {$copy eq {}} {
        set copy $name
    }
    set patch [file join $::helpers::root tests faults $name.patch]
    if {![file readable $patch]} {
        error "missing tests/faults/$name.patch"
    }
    if {![string match "Deliberate test bug:*" [::helpers::readText $patch]]} {
        error "$name.patch does not begin by saying that it is a deliberate test bug"
    }
    set netlist [::helpers::require [file join $::helpers::root build cells multiplier.spice]]
    set folder [::helpers::scratchCopy $copy]
    puts "  patch -p1 $name.patch"
    applyPatch $folder $patch
    set out [file join $folder build layout]
    file mkdir $out
    set magicrc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic ihp-sg13g2.magicrc]
    set ::env(NETLIST) $netlist
    puts "  magic layout/multiplier.tcl in [file tail $folder]"
    try {
        set run [::helpers::run $out magic.log magic -dnull -noconsole -rcfile $magicrc \
            [file join $folder layout multiplier.tcl] < /dev/null]
    } finally {
        unset -nocomplain ::env(NETLIST)
    }
    if {[dict get $run status] != 0 || ![file exists [file join $out multiplier.gds]]} {
        error "the patched generator drew no layout: [dict get $run log]"
    }
    if {[string first $message [dict get $run log]] < 0} {
        error "the patched generator did not draw the bug: [dict get $run log]"
    }
    return $out
}

# Plant each layout fault in a copy and draw it
# Signoff's faults check shows that LVS or DRC catches it; this test shows that
# the patch still applies to the generator and that the bug is drawn.
foreach {name message} {
    mirror_gate_open {deliberate test bug: no via2 from the gate stub of a mirror output unit}
    contact_space    {deliberate test bug: a second via1 0.16 um beside the first supply stack}
} {
    test faults-layout-$name "the $name patch applies to a copy and its generator draws the bug" -body {
        file exists [file join [drawPatched $name $message] multiplier.gds]
    } -result 1
}

# The kit's KLayout LVS deck must catch the opened mirror gate too
test faults-klayout-lvs-mirror_gate_open {the kit's KLayout deck fails on the layout with the opened mirror gate} -body {
    set out [drawPatched mirror_gate_open {deliberate test bug: no via2 from the gate stub of a mirror output unit} mirror_gate_open_klayout]
    set form [::helpers::require [file join $::helpers::root build cells multiplier_klayout.spice]]
    puts "  tool/klayout_lvs.tcl on the patched layout"
    set run [::helpers::run $out lvs.log [info nameofexecutable] [file join $::helpers::root tool klayout_lvs.tcl] \
        [file join $out multiplier.gds] $form multiplier [file join $out lvs]]
    list [dict get $run status] [regexp -line {^klayout lvs FAIL$} [dict get $run log]] \
        [regexp {Netlists don't match} [dict get $run log]]
} -result {1 1 1}

# Plant each planted case of the layout check in a copy, draw it and check it
# The first two are also fault entries of signoff/multiplier.toml.
foreach {name message failure} {
    ring_removed   {deliberate test bug: no vdd ring round the pMOS rows}
                   {FAIL n-tap ring: device at * um is outside every closed ring at vdd}
    ring_gap       {deliberate test bug: a 0.21 um gap in the vdd ring left of row x2}
                   {FAIL n-tap ring: device at * um is outside every closed ring at vdd}
    shield_removed {deliberate test bug: no shield track above the v2b band of row x2}
                   {FAIL shield: v2b has * um of unshielded edge}
    shield_short   {deliberate test bug: the shield track above the v2b band of row x2 starts 1 um further from the block edge}
                   {FAIL shield: v2b has 0.99* um of unshielded edge}
    centroid_moved {deliberate test bug: the first unit of xa.xm3 sits 0.11 um right of its place}
                   {FAIL centroid: quad M3 centroids of v1:v2 and * are 0.0550 um apart, over 0.05 um}
} {
    test faults-layout-check-$name "the $name patch draws its bug and the layout check fails on it" -body {
        set folder [file dirname [file dirname [drawPatched $name $message]]]
        puts "  make layout-check in [file tail $folder]"
        set check [::helpers::run $folder check.log make -s -o build/layout/multiplier.gds layout-check]
        set lines [lsearch -all -inline -glob [split [dict get $check log] \n] $failure]
        puts "  [lindex $lines 0]"
        list [expr {[dict get $check status] != 0}] [expr {[llength $lines] > 0}]
    } -result {1 1}
}

cleanupTests
