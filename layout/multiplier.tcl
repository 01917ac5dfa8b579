# Multiplier floorplan

namespace eval lay {
    variable folder [file dirname [file normalize [info script]]]
}

# Load the device bounds
if {[catch {source [file join $lay::folder .. tool spec.tcl]} err]} {
    puts stderr "multiplier.tcl: ERROR: cannot load the device bounds: $err"
    exit 1
}

# Load the layout library
if {[catch {
    foreach part {rules netlist cells rows routes shields resistors rings checks} {
        source [file join $lay::folder lib $part.tcl]
    }
} err]} {
    puts stderr "multiplier.tcl: ERROR: cannot load the layout library: $err"
    exit 1
}

namespace eval lay {
    variable program multiplier.tcl

    # Inputs, shielded by vss
    variable inputs {v1 v1b v2 v2b}
    variable shield vss

    # Port directions and uses for the LEF
    variable ports {
        v1 {input signal} v1b {input signal} v2 {input signal} v2b {input signal}
        out {output signal} iref {input signal} vcm1 {output signal} vcm2 {output signal}
        vdd {inout power} vss {inout ground}
    }

    # Row-to-tap gap and left edge
    variable gap 0.7
    variable xin 0.0

    # Ports reach past the outer ring and its thick-oxide layer (0.27 um)
    variable portout 0.3

    # N-well over its tap bar on each side, and NW.b1 between wells on other nets
    variable wellover 1.0
    variable wellspace 1.8
}

# Read and flatten the netlist
proc lay::read_design {netlist top} {
    set subckts [read_netlist $netlist]
    if {![dict exists $subckts $top]} { error "no subckt $top in $netlist" }
    set ports [dict get $subckts $top pins]
    set map [dict create]
    foreach p $ports { dict set map $p $p }
    set devs [flatten $subckts $top $map ""]
    note "[llength $devs] devices read from $netlist"
    foreach n {vdd vss} { if {$n ni $ports} { error "port $n missing" } }
    return [dict create subckts $subckts ports $ports devs $devs]
}

# Find devices and check bulks
proc lay::find_devices {design top} {
    set subckts [dict get $design subckts]
    set index [device_index [dict get $design devs]]
    set convs [instances $subckts $top vi_convertor]
    if {[llength $convs] != 4} { error "[llength $convs] vi_convertor instances, 4 expected" }
    set mir [instances $subckts $top mirror]
    set bia [instances $subckts $top bias]
    if {[llength $mir] != 1 || [llength $bia] != 1} { error "one mirror and one bias instance expected" }
    set mir [lindex $mir 0]; set bia [lindex $bia 0]

    set used [dict create]
    set dv [dict create]
    foreach c $convs {
        foreach k {xm1 xm2 xm3} { dict set dv $c,$k [take_device $index $c $k sg13_hv_pmos used] }
        foreach k {xm1 xm3} {
            if {[dict get $dv $c,$k b] ne "vdd"} { error "$c.$k bulk is not vdd" }
        }
        if {[dict get $dv $c,xm2 b] ne [dict get $dv $c,xm2 s]} { error "$c.xm2 bulk is not its source" }
    }
    foreach k {xmd xmo} { dict set dv $k [take_device $index $mir $k sg13_hv_nmos used] }
    foreach k {xnd xn1 xn2} { dict set dv $k [take_device $index $bia $k sg13_hv_nmos used] }
    foreach k {xr1 xr2 xr3} { dict set dv $k [take_device $index $bia $k sg13_hv_pmos used] }
    foreach k {xmd xmo xnd xn1 xn2} {
        if {[dict get $dv $k b] ne "vss"} { error "$k bulk is not vss" }
    }
    foreach k {xr1 xr2} { if {[dict get $dv $k b] ne "vdd"} { error "$k bulk is not vdd" } }
    if {[dict get $dv xr3 b] ne [dict get $dv xr3 s]} { error "xr3 bulk is not its source" }
    return [dict create convs $convs bias $bia devices $dv used $used]
}

proc lay::chain_resistors {design found} {
    set devs [dict get $design devs]
    set dv [dict get $found devices]
    set used [dict get $found used]
    set uses [terminal_counts [dict get $design ports] $devs]

    # Collect the bias cell segments
    set resistors [dict create]
    foreach d $devs {
        if {[dict get $d model] ne "rppd"} continue
        if {[dict get $d inst] ne [dict get $found bias]} { error "resistor [dict get $d name] is outside the bias cell" }
        if {[dict get $d body] ne "vss"} { error "resistor [dict get $d name] body is not vss" }
        dict set resistors [dict get $d name] $d
    }

    # The vcm1 chain runs from XR1 to N1 and the vcm2 chain from XR3 to N2.
    set chains {}
    foreach {replica sink} {xr1 xn1 xr3 xn2} {
        set segments [chain $resistors [dict get $dv $replica d] [dict get $dv $sink d] $uses]
        foreach r $segments {
            dict unset resistors [dict get $r name]
            dict set used [dict get $r name] 1
        }
        lappend chains $segments
    }
    dict set found chains $chains
    dict set found used $used
    return $found
}

# List the rows bottom up
proc lay::row_units {found} {
    set dv [dict get $found devices]
    lassign [bias_rows $dv] b1 b2
    lassign [mirror_rows $dv] n1 n2
    lassign [core_rows $dv [dict get $found convs]] x2 p1 p2
    return [dict create b1 $b1 b2 $b2 n1 $n1 n2 $n2 x2 $x2 p1 $p1 p2 $p2]
}

# Each device is cut into two-finger units. Its first half goes round robin into
# b1 and its second half, mirrored, into b2. A device with an odd finger count
# (N2 has 7) ends in a one-finger unit, so its centroid is off the others' and
# the rows are point-symmetric only for even counts.
proc lay::bias_rows {dv} {
    set r1 {}; set r2 {}
    foreach k {xnd xn1 xn2} {
        set L [split_dev [dict get $dv $k] 2]
        set h [expr {([llength $L] + 1) / 2}]
        lappend r1 [lrange $L 0 [expr {$h - 1}]]
        lappend r2 [lrange $L $h end]
    }
    set b1 [add_dummies [round_robin $r1] [dict get $dv xnd] vss]
    set b2 [add_dummies [lreverse [round_robin $r2]] [dict get $dv xnd] vss]
    return [list $b1 $b2]
}

# Interleave D and O symmetrically
proc lay::mirror_rows {dv} {
    set ua [split_dev [dict get $dv xmd] 2]; set ub [split_dev [dict get $dv xmo] 2]
    set seq {}
    foreach a $ua b $ub {
        if {$a ne ""} { lappend seq $a }
        if {$b ne ""} { lappend seq $b }
    }
    set h [expr {([llength $seq] + 1) / 2}]
    set n1 [add_dummies [lrange $seq 0 [expr {$h - 1}]] [dict get $dv xmd] vss]
    set n2 [add_dummies [lreverse [lrange $seq $h end]] [dict get $dv xmd] vss]
    return [list $n1 $n2]
}

# Rows p1 (M3 with XR1) and p2 (M1 with XR2) share the vdd well. Row x2 (M2
# with XR3) lies right under them with every unit in a well of its own, and its
# end dummies sit in wells of their own at vdd.
proc lay::core_rows {dv convs} {
    set c0 [lindex $convs 0]
    set p1 [cc_row $dv $convs xm3 [list [unit [dict get $dv xr1] [dict get $dv xr1 ng]]]]
    set p2 [cc_row $dv $convs xm1 [list [unit [dict get $dv xr2] [dict get $dv xr2 ng]]]]
    set x2 [cc_row $dv $convs xm2 [list [unit [dict get $dv xr3] [dict get $dv xr3 ng]]]]
    set p1 [add_dummies $p1 [dict get $dv $c0,xm3] vdd]
    set p2 [add_dummies $p2 [dict get $dv $c0,xm1] vdd]
    set x2 [add_dummies $x2 [dict get $dv $c0,xm2] vdd]
    return [list $x2 $p1 $p2]
}

# Each quad is ordered A B C D R D C B A on one centroid.
proc lay::cc_row {dv convs key mid} {
    set first {}; set second {}
    foreach c $convs {
        lassign [halves [dict get $dv $c,$key]] h1 h2
        lappend first $h1
        if {$h2 ne ""} { set second [linsert $second 0 $h2] }
    }
    return [concat $first $mid $second]
}

# Make row cells and tracks
proc lay::build_rows {units} {
    set rows [dict create]
    dict for {name members} $units {
        set guard [expr {$name eq "x2"}]
        dict set rows $name [row_geometry [make_row $name $members $guard]]
    }
    return $rows
}

# Stack the rows, bottom to top:
#   outer ptap ring | b1 | strip | b2 | strip | n1 | strip | n2 | strip |
#   nwell: ring x2 ring p1 strip p2 ring | outer ring
# The vdd ring round x2 sits in an n-well frame whose top is the bottom of the
# n-well of p1 and p2, so one ntap figure at vdd encloses every pMOS.
proc lay::stack_rows {rows} {
    variable gap
    variable xin
    variable tapw
    variable wellover
    variable wellspace
    set hw [expr {$tapw / 2.0}]
    set frame [expr {2 * $wellover + $tapw}]
    set y 0.0
    set oring_y0 [expr {$y - $gap - $hw}]
    set at [dict create]
    set stripys {}
    foreach r {b1 b2 n1 n2} {
        lassign [dict get $rows $r ext] a b c d
        dict set at $r [list [expr {$xin - $a}] [expr {$y - $b}]]
        set y [expr {$y + ($d - $b)}]
        lappend stripys [expr {$y + $gap + $hw}]
        set y [expr {$y + 2*$gap + $tapw}]
    }

    # Place x2 inside its ring
    set fw_y0 [expr {$y + 0.6}]
    set xring_y0 [expr {$fw_y0 + $wellover + $hw}]
    set y [expr {$fw_y0 + $frame + $wellspace}]
    lassign [dict get $rows x2 ext] a b c d
    dict set at x2 [list [expr {$xin + $frame + $wellspace - $a}] [expr {$y - $b}]]
    set y [expr {$y + ($d - $b)}]

    # Place the nwell and ring
    set nw_y0 [expr {$y + max(2.2, $wellspace)}]
    set pring_y0 [expr {$nw_y0 + 1.0 + $hw}]
    set y [expr {$pring_y0 + $hw + 0.9}]
    set pstrips {}
    foreach r {p1 p2} {
        lassign [dict get $rows $r ext] a b c d
        dict set at $r [list [expr {$xin + 1.0 + $hw + 0.9 - $a}] [expr {$y - $b}]]
        set y [expr {$y + ($d - $b)}]
        if {$r ne "p2"} {
            lappend pstrips [expr {$y + $gap + $hw}]
            set y [expr {$y + 2*$gap + $tapw}]
        }
    }
    set pring_y1 [expr {$y + 0.9 + $hw}]
    set nw_y1 [expr {$pring_y1 + $hw + 1.0}]
    set oring_y1 [expr {$nw_y1 + 1.0 + $hw}]
    return [dict create at $at stripys $stripys pstrips $pstrips \
        oring_y0 $oring_y0 oring_y1 $oring_y1 nw_y0 $nw_y0 nw_y1 $nw_y1 \
        pring_y0 $pring_y0 pring_y1 $pring_y1 fw_y0 $fw_y0 xring_y0 $xring_y0]
}

# Move the input rows right until no metal5 column that passes their gate stubs
# lies over an input unit. Coupling from the x nodes, r and out would bypass the
# shields.
proc lay::clear_inputs {rows frame colx order} {
    dict with frame {}
    set reach [dict create vss [list $oring_y0 $oring_y1] vdd [list $xring_y0 $pring_y1]]
    set reach [track_reach $rows $at $reach]
    foreach group {x2 {p1 p2}} {
        set shift [input_shift $rows $group $at $colx $order $reach]
        if {$shift > 0} {
            set what [expr {[llength $group] > 1 ? "rows" : "row"}]
            note [format "%s %s moved %.2f um right, clear of the metal5 columns" $what [join $group " and "] $shift]
            foreach r $group {
                lassign [dict get $at $r] X Y
                dict set at $r [list [expr {$X + $shift}] $Y]
            }
        }
    }
    dict set frame at $at
    return $frame
}

# Find the x extents
proc lay::frame_x {rows frame} {
    variable xin
    variable tapw
    variable wellover
    variable wellspace
    set hw [expr {$tapw / 2.0}]
    set xmax -1e9
    dict for {r row} $rows {
        lassign [dict get $row gext] a b c d
        set xmax [expr {max($xmax, $c)}]
    }
    set pxmax -1e9
    foreach r {p1 p2} {
        lassign [dict get $rows $r gext] a b c d
        set pxmax [expr {max($pxmax, $c)}]
    }
    set pring_x0 [expr {$xin + 1.0 + $hw}]
    set pring_x1 [expr {$pxmax + 0.9 + $hw}]
    lassign [dict get $rows x2 gext] a b c d
    set pring_x1 [expr {max($pring_x1, $c + $wellspace + $wellover + $hw)}]
    set nw_x0 [expr {$pring_x0 - $hw - 1.0}]
    set nw_x1 [expr {$pring_x1 + $hw + 1.0}]
    set xmax [expr {max($xmax, $nw_x1)}]
    return [dict merge $frame [dict create xmax $xmax \
        pring_x0 $pring_x0 pring_x1 $pring_x1 nw_x0 $nw_x0 nw_x1 $nw_x1]]
}

# The block goes right of the rows, above b1 and clear of the tracks it joins.
proc lay::place_resistors {rows frame plan} {
    variable gap
    variable tapw
    dict with frame {}
    set hw [expr {$tapw / 2.0}]
    set clear 1.5
    set margin [res_margin $plan]
    set obstacles [lmap row [dict values $rows] {dict get $row gext}]
    lappend obstacles [list $nw_x0 $fw_y0 $nw_x1 $nw_y1]
    set by [expr {[lindex $stripys 0] + $hw + $clear + 0.18}]
    lassign [res_spot $plan $rows $obstacles $by $clear] bx by joins
    set bx1 [expr {$bx + [dict get $plan width]}]
    set by1 [expr {$by + [dict get $plan height]}]
    note [format "rppd block: %d segments and 2 poly dummies at a pitch of %.2f um, %.2f x %.2f um at (%.2f, %.2f)" \
        [expr {[llength [dict get $plan slots]] - 2}] [dict get $plan pitch] [dict get $plan width] [dict get $plan height] $bx $by]
    dict set frame xmax [expr {max($xmax, $bx1 + $margin + $clear - $gap)}]
    dict set frame oring_y1 [expr {max($oring_y1, $by1 + 0.18 + $clear + $hw)}]
    return [dict merge $frame [dict create bx $bx by $by bx1 $bx1 by1 $by1 \
        margin $margin clear $clear joins $joins]]
}

# Draw nwell, rings and strips
proc lay::draw_taps {frame} {
    variable gap
    variable xin
    variable tapw
    variable wellover
    dict with frame {}
    set hw [expr {$tapw / 2.0}]
    rect nwell $nw_x0 $nw_y0 $nw_x1 $nw_y1
    ring n vdd $pring_x0 $pring_y0 $pring_x1 $pring_y1

    # Frame x2 with n-well and its vdd ring
    set fw [expr {2 * $wellover + $tapw}]
    rect nwell $nw_x0 $fw_y0 $nw_x1 [expr {$fw_y0 + $fw}]
    rect nwell $nw_x0 $fw_y0 [expr {$nw_x0 + $fw}] $nw_y0
    rect nwell [expr {$nw_x1 - $fw}] $fw_y0 $nw_x1 $nw_y0
    ring n vdd $pring_x0 $xring_y0 $pring_x1 $pring_y0
    foreach sy $pstrips { strip n vdd $pring_x0 $pring_x1 $sy }
    set oring_x0 [expr {$xin - $gap - $hw}]
    set oring_x1 [expr {$xmax + $gap + $hw}]
    ring p vss $oring_x0 $oring_y0 $oring_x1 $oring_y1

    # Stop strips short of resistors
    foreach sy $stripys {
        set x1 $oring_x1
        if {$sy + $hw > $by - 0.18 - $clear && $sy - $hw < $by1 + 0.18 + $clear} {
            set x1 [expr {$bx - $margin - $clear - $hw}]
        }
        strip p vss $oring_x0 $x1 $sy
    }
}

# Wire rows, tracks and columns. The input bands run to the left edge of the
# block, and the column of every other port runs to its top or bottom edge.
proc lay::wire {rows colx frame ports} {
    variable inputs
    variable portout
    variable gap
    variable xin
    variable tapw
    set edge [expr {$xin - $gap - $tapw - $portout}]
    set top [expr {[dict get $frame oring_y1] + $tapw / 2.0 + $portout}]
    set bottom [expr {[dict get $frame oring_y0] - $tapw / 2.0 - $portout}]
    set rows [wire_rows $rows $edge]
    set spans [cover_inputs [track_spans $rows $colx] $rows $edge]
    set spans [res_stretch $spans [dict get $frame joins]]
    set colspan [tap_stacks $colx [draw_tracks $spans $colx]]
    band_ends $spans
    set ends [port_ends $ports $colspan $bottom $top]
    dict for {p end} $ends {
        lassign $end y dir
        dict lappend colspan $p [expr {$y + $dir * 0.25}]
    }
    draw_columns $colx $colspan
    trunk_planes $rows $colx
    return [list $rows $spans $colspan $ends]
}

# Write wells on node x
proc lay::write_wells {rows} {
    set f [open wells.spice w]
    puts $f "* Generated by layout/multiplier.tcl: drawn n-wells of the M2 devices (well to substrate), left out by Magic's extraction"
    set i 0
    foreach u [dict get $rows x2 units] {
        if {![regexp {^([^.]+)\.xm2$} [dict get $u dev] -> conv]} continue
        incr i
        lassign [dict get $u cell well] a b c d
        set xnet [lindex [split [dict get $u s] .] end]
        puts $f [format "XW%d xdut.%s.%s 0 ddnwpsub l=%.3fu w=%.3fu" $i $conv $xnet [expr {$d - $b}] [expr {$c - $a}]]
    }
    close $f
}

# Save the cell and GDS
proc lay::write_views {top} {
    select top cell
    lassign [box values] a b c d
    note [format "size %.2f x %.2f um = %.0f um2" [expr {$c-$a}] [expr {$d-$b}] [expr {($c-$a)*($d-$b)}]]
    select clear
    writeall force
    save $top

    # Write the GDS under a temporary name and rename it once it is whole. A
    # killed Magic leaves a partial file, and gds write only prints a message
    # when it cannot open the file.
    set part $top.gds.part
    file delete -force $part
    gds write $part
    check_gds $part
    file rename -force $part $top.gds
    note "wrote $top.mag, $top.gds and wells.spice"
}

# Draw the multiplier
proc lay::main {} {
    variable xin
    variable tapw
    if {![info exists ::env(NETLIST)]} { error "NETLIST is not set" }
    set top multiplier

    # Clear an earlier run
    foreach f [list $top.gds $top.mag wells.spice] { file delete -force $f }
    foreach f [glob -nocomplain sg13_hv_*.mag rppd_*.mag] { file delete -force $f }

    # Read and check the netlist
    set design [read_design $::env(NETLIST) $top]
    set found [chain_resistors $design [find_devices $design $top]]
    check_used [dict get $design devs] [dict get $found used]

    # Make rows and resistor segments
    load $top
    box values 0 0 0 0
    set rows [build_rows [row_units $found]]
    set plan [res_plan [dict get $found chains]]
    load $top

    # Plan the metal5 columns
    set rowsof [net_rows $rows]
    set order [column_order $rowsof {vdd vss}]
    note "metal5 columns, left to right: $order"
    set colx [column_x $order [expr {$xin + 1.0 + $tapw / 2.0 + 1.5}]]

    # Place rows, block and taps
    set frame [clear_inputs $rows [stack_rows $rows] $colx $order]
    set rows [place_rows $rows [dict get $frame at]]
    set frame [place_resistors $rows [frame_x $rows $frame] $plan]
    draw_taps $frame
    describe_rows $rows

    # Wire the rows and block
    lassign [wire $rows $colx $frame [dict get $design ports]] rows spans colspan ends
    set block [res_draw $plan [dict get $frame bx] [dict get $frame by]]
    res_columns [dict get $frame joins] $rows
    extblock_hint $block
    check_joined $rowsof $colspan

    # Label ports and write views
    label_ports [dict get $design ports] $spans $colx $ends
    write_wells $rows
    write_views $top
}

if {[catch {lay::main} err]} {
    puts stderr "multiplier.tcl: ERROR: $err"
    puts stderr $::errorInfo
    # Leave no view that a later step could take for a good one
    foreach view {multiplier.gds multiplier.gds.part multiplier.mag wells.spice} {
        catch {file delete -force $view}
    }
    exit 1
}
quit -noprompt
