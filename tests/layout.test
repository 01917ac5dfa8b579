# Layout generator

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set generator [file join $::helpers::root layout multiplier.tcl]
set reader [file join $::helpers::root tests layout_wells.py]
set builtNetlist [file join $::helpers::root build cells multiplier.spice]
# Allow one grid step (um)
set gridStep 0.005

# Run magic as make does
proc generate {name netlist} {
    set folder [::helpers::runFolder layout/$name]
    set magicrc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic ihp-sg13g2.magicrc]
    unset -nocomplain ::env(NETLIST)
    if {$netlist ne {}} {
        set ::env(NETLIST) $netlist
    }
    puts "  magic layout/$name"
    try {
        set run [::helpers::run $folder magic.log magic -dnull -noconsole \
            -rcfile $magicrc $::generator < /dev/null]
    } finally {
        unset -nocomplain ::env(NETLIST)
    }
    dict set run folder $folder
    return $run
}

# Describe how a run stopped
proc refusal {run} {
    set drawn [file exists [file join [dict get $run folder] multiplier.gds]]
    if {[dict get $run status] == 0 && $drawn} {
        return "wrote multiplier.gds"
    }
    if {![regexp -line {ERROR:\s*(.*\S)} [dict get $run log] -> message]} {
        return "stopped with no message"
    }
    return "stopped: $message"
}

# Run a KLayout script
proc klayoutScript {folder logName script path} {
    if {[info exists ::env(PYTHON_EXE)] && [auto_execok $::env(PYTHON_EXE)] ne {}} {
        set command [list $::env(PYTHON_EXE) $script $path]
    } elseif {[auto_execok klayout] ne {}} {
        set command [list klayout -zz -rd gds=$path -r $script]
    } else {
        error "neither PYTHON_EXE nor klayout is installed"
    }
    puts "  [file tail [lindex $command 0]] [file tail $script] [file tail $path]"
    set run [::helpers::run $folder $logName {*}$command]
    if {[dict get $run status] != 0} {
        error "[file tail $script] exited with status [dict get $run status]: [dict get $run log]"
    }
    return [dict get $run log]
}

# Read island width, height, area
proc islands {text} {
    set number $::helpers::number
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^island\\s+$number\\s+$number\\s+($number)\\s+($number)\\s+($number)\\s*\$" \
                $line -> width height area]} {
            lappend found [list $width $height $area]
        }
    }
    return $found
}

# Read the well lines as name, node, l and w.
proc wells {text} {
    set number $::helpers::number
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {![regexp -nocase "^(XW\\w*)\\s+(\\S+)\\s+0\\s+ddnwpsub\\s+l=($number)u\\s+w=($number)u\$" \
                $line -> name node l w] || $l <= 0 || $w <= 0} {
            error "garbled well line: $line"
        }
        lappend found [list $name $node $l $w]
    }
    if {![llength $found]} {
        error "no wells"
    }
    return $found
}

proc sameSide {drawn stated} {
    return [expr {abs($drawn - $stated) <= $::gridStep + 1e-9}]
}

# Match wells to drawn islands
proc compareWells {wellList islandList} {
    set free $islandList
    set stated 0.0
    set drawn 0.0
    foreach well $wellList {
        lassign $well name node l w
        set index 0
        set found -1
        foreach island $free {
            lassign $island width height
            # Accept either orientation, because the diode model uses only the area and perimeter.
            if {([sameSide $width $w] && [sameSide $height $l]) ||
                    ([sameSide $width $l] && [sameSide $height $w])} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            error "$name ($node): no drawn n-well island of $l x $w um left"
        }
        set stated [expr {$stated + $l * $w}]
        set drawn [expr {$drawn + [lindex $free $found 2]}]
        set free [lreplace $free $found $found]
    }
    set off [expr {100.0 * abs($stated - $drawn) / $drawn}]
    if {$off > 1.0} {
        error [format "wells state %.3f um2, their drawn islands %.3f um2, off by %.2f %%" \
            $stated $drawn $off]
    }
    return [format "%d wells on drawn islands, area off by %.3f %%" [llength $wellList] $off]
}

proc nodeCounts {wellList} {
    set counts [dict create]
    foreach well $wellList {
        dict incr counts [lindex $well 1]
    }
    return [lsort -stride 2 $counts]
}

# Draw the built netlist once
proc drawn {} {
    variable drawnRun
    if {![info exists drawnRun]} {
        # Keep a failed run too, so that the tests after it do not run Magic again.
        set drawnRun [catch {
            set run [generate multiplier [::helpers::require $::builtNetlist]]
            set folder [dict get $run folder]
            foreach file {multiplier.gds wells.spice} {
                if {![file exists [file join $folder $file]]} {
                    error "the generator wrote no $file, exit status [dict get $run status]"
                }
            }
            set listing [klayoutScript $folder wells.log $::reader multiplier.gds]
            dict create folder $folder \
                wells [::helpers::readText [file join $folder wells.spice]] \
                islands [islands $listing]
        } result]
        lappend drawnRun $result
    }
    lassign $drawnRun failed result
    if {$failed} {
        error $result
    }
    return $result
}

proc caseText {name} {
    return [::helpers::readText [file join $::helpers::cases $name]]
}

# Refuse bad netlists
test layout-missing-netlist {the generator stops on a netlist file that does not exist} -body {
    refusal [generate missing-netlist [file join $::helpers::cases layout_absent.spice]]
} -match regexp -result {^stopped: .*layout_absent\.spice.* not found}

test layout-no-netlist {the generator stops when NETLIST is not set} -body {
    refusal [generate no-netlist {}]
} -match regexp -result {^stopped: .*NETLIST.* not set}

test layout-unknown-device {the generator stops on a kit device that it does not draw} -body {
    refusal [generate unknown-device [file join $::helpers::cases layout_unknown_device.spice]]
} -match regexp -result {^stopped: .*sg13_lv_pmos}

test layout-garbled-width {the generator stops on a device line with w=abc} -body {
    refusal [generate garbled-width [file join $::helpers::cases layout_garbled_width.spice]]
} -match regexp -result {^stopped: .*xa\.xm1: w: .*\mabc\M}

test layout-zero-width {the generator stops on a device with w=0u} -body {
    refusal [generate zero-width [file join $::helpers::cases layout_zero_width.spice]]
} -match regexp -result {^stopped: .*xa\.xm1: w=0u is not positive}

test layout-mil-width {the generator refuses the unit mil} -body {
    refusal [generate mil-width [file join $::helpers::cases layout_mil_width.spice]]
} -match regexp -result {^stopped: .*xa\.xm1: w: the unit mil}

test layout-no-bounds {the generator stops when it cannot load the device bounds} -body {
    set folder [::helpers::runFolder layout/no-bounds-copy]
    file copy [file dirname $generator] [file join $folder layout]
    set saved $generator
    set generator [file join $folder layout multiplier.tcl]
    try {
        refusal [generate no-bounds [::helpers::require $builtNetlist]]
    } finally {
        set generator $saved
    }
} -match regexp -result {^stopped: cannot load the device bounds: .*tool/spec\.tcl}

test layout-no-library {the generator stops when a file of its layout library is missing} -body {
    set folder [::helpers::runFolder layout/no-library-copy]
    file copy [file dirname $generator] [file join $folder layout]
    file copy [file join $::helpers::root tool] [file join $folder tool]
    file delete [file join $folder layout lib shields.tcl]
    set saved $generator
    set generator [file join $folder layout multiplier.tcl]
    try {
        refusal [generate no-library [::helpers::require $builtNetlist]]
    } finally {
        set generator $saved
    }
} -match regexp -result {^stopped: cannot load the layout library: .*lib/shields\.tcl}

# Refuse devices past bounds
test layout-huge-width {the generator stops on w=8000u on XMD and writes no layout} -body {
    set run [generate huge-width [::helpers::case layout_huge_width.spice]]
    list [refusal $run] [file exists [file join [dict get $run folder] multiplier.gds]]
} -match regexp -result {^\{stopped: .*\mxm\.xmd: finger width 1000\.0 um is outside 0\.3 to 10 um\} 0$}

foreach {name device message} {
    finger_narrow   xbias.xnd   {finger width 0.29 um is outside 0.3 to 10 um}
    finger_wide     xa.xm1      {finger width 10.01 um is outside 0.3 to 10 um}
    pmos_short      xbias.xr1   {l 0.635 um is below 0.64 um}
    pmos_long       xa.xm3      {l 10.01 um is above 10 um}
    nmos_short      xbias.xn1   {l 0.635 um is below 0.64 um}
    nmos_long       xm.xmo      {l 10.01 um is above 10 um}
    many_fingers    xm.xmo      {ng 65 is above 64}
} {
    set folder [string map {_ -} $name]
    test layout-bound-$folder "the generator stops on $device with $message" -body {
        refusal [generate bound-$folder [::helpers::case layout_$name.spice]]
    } -result "stopped: device $device: $message"
}

# Accept devices just inside
foreach {type width length fingers} {
    nmos    1.2     8       4
    pmos    40      2.75    4
    pmos    8.5     0.64    1
    pmos    34      10      4
    nmos    8       0.64    4
    nmos    80      10      8
    nmos    640     10      64
} {
    test layout-bound-inside-$type-w$width-l$length-ng$fingers \
            "a $type of w=${width}u l=${length}u ng=$fingers is within the bounds" -body {
        ::oursq::spec::deviceFault $type $width $length $fingers
    } -result {}
}

# Refuse bad resistor segments
foreach {name device message} {
    resistor_narrow     xbias.xres1_3   {w 0.495 um is below 0.5 um}
    resistor_wide       xbias.xres2_6   {w 10.005 um is above 10 um}
    resistor_short      xbias.xres1_7   {l 0.495 um is below 0.5 um}
    resistor_garbled    xbias.xres1_6   {l: cannot read the value 'abc'}
} {
    set folder [string map {_ -} $name]
    test layout-$folder "the generator stops on $device with $message" -body {
        refusal [generate $folder [::helpers::case layout_$name.spice]]
    } -result "stopped: resistor $device: $message"
}

foreach {name text message} {
    resistor_body   {XRES1_1 with its body on vdd}
        {resistor xbias.xres1_1 body is not vss}
    resistor_open   {the vcm2 resistor without XRES2_5}
        {node xbias.res2_4 of the rppd chain from xbias.a2 to vcm2 is on 1 device terminal, not 2}
    resistor_branch {a branch at node res2_2 of the vcm2 resistor}
        {node xbias.res2_2 of the rppd chain from xbias.a2 to vcm2 is on 3 device terminals, not 2}
    resistor_tap    {the gate of XR2 on node res1_4 of the vcm1 resistor}
        {node xbias.res1_4 of the rppd chain from xbias.a1 to vcm1 is on 3 device terminals, not 2}
} {
    set folder [string map {_ -} $name]
    test layout-$folder "the generator stops on $text" -body {
        refusal [generate $folder [::helpers::case layout_$name.spice]]
    } -result "stopped: $message"
}

# Refuse rows that the input bands cannot serve
test layout-shield-terminal {the generator stops on a source on vss in a row with input bands} -body {
    refusal [generate shield-terminal [::helpers::case layout_shield_terminal.spice]]
} -result {stopped: unit of xa.xm3: a terminal on the shield net vss in a row with input bands}

test layout-tracks-tall {the generator stops when the middle tracks of row x2 reach the upper gate bars} -body {
    refusal [generate tracks-tall [::helpers::case layout_tracks_tall.spice]]
} -match glob -result {stopped: row x2: 9 middle tracks reach * um, above the upper gate bars at * um}

# Draw devices at a bound
foreach {name text} {
    inside_short    {XM3 and XMO with l=0.64u}
    inside_fingers  {XMO with 64 fingers}
    inside_narrow   {XND with fingers of 0.3 um}
    inside_long     {XM3 with l=10u}
    inside_resistor {rppd segments of l=0.5u and of w=10u}
} {
    set folder [string map {_ -} $name]
    test layout-bound-$folder "the generator draws $text" -body {
        refusal [generate bound-$folder [::helpers::case layout_$name.spice]]
    } -result {wrote multiplier.gds}
}

# Check the island reader
set builder {
import sys
try:
    import klayout.db as db
except ImportError:
    import pya as db
path = globals().get("gds") or sys.argv[1]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
unit = layout.create_cell("unit")
well = layout.layer(31, 0)
unit.shapes(well).insert(db.Box(0, 0, 8820, 11530))
top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, 0)))
top.insert(db.CellInstArray(unit.cell_index(), db.Trans(20000, 0)))
top.shapes(well).insert(db.Box(0, 20000, 10000, 22000))
top.shapes(well).insert(db.Box(0, 20000, 2000, 30000))
top.shapes(layout.layer(31, 2)).insert(db.Box(40000, 0, 45000, 5000))
top.shapes(layout.layer(1, 0)).insert(db.Box(40000, 20000, 45000, 25000))
layout.write(path)
}

test layout-reader {the island reader flattens and merges the n-well and skips other layers} -body {
    set folder [::helpers::runFolder layout/reader]
    ::helpers::writeText [file join $folder build.py] $builder
    klayoutScript $folder build.log build.py cells.gds
    islands [klayoutScript $folder wells.log $::reader cells.gds]
} -result {{8.8200 11.5300 101.694600} {10.0000 10.0000 36.000000} {8.8200 11.5300 101.694600}}

# Compare wells on cases
test layout-compare-match {wells within one grid step of the drawn islands pass} -body {
    compareWells [wells [caseText layout_wells_match.spice]] [islands [caseText layout_islands.txt]]
} -match glob -result {4 wells on drawn islands, *}

test layout-compare-wide {a well stated 2 % wider than drawn fails} -body {
    compareWells [wells [caseText layout_wells_wide.spice]] [islands [caseText layout_islands.txt]]
} -returnCodes error -match glob -result {XW2 (xdut.xb.x): no drawn n-well island of 11.530 x 8.996 um left}

test layout-compare-extra {more wells than drawn islands of their size fails} -body {
    compareWells [wells [caseText layout_wells_extra.spice]] [islands [caseText layout_islands.txt]]
} -returnCodes error -match glob -result {XW5 (xdut.xd.x): no drawn n-well island *}

test layout-compare-notched {a notch of 5 % in one drawn well puts the total area off by more than 1 %} -body {
    compareWells [wells [caseText layout_wells_match.spice]] [islands [caseText layout_islands_notched.txt]]
} -returnCodes error -match glob -result {wells state * um2, their drawn islands * um2, off by 1.2* %}

test layout-compare-garbled {a garbled well line fails} -body {
    wells [caseText layout_wells_garbled.spice]
} -returnCodes error -result {garbled well line: XW3 xdut.xc.x 0 ddnwpsub l=11.530u w=abc}

test layout-compare-empty {a wells file with no wells fails} -body {
    list [catch {wells {}} message] $message \
        [catch {wells [caseText layout_wells_empty.spice]} message] $message
} -result {1 {no wells} 1 {no wells}}

# Check the built wells
test layout-wells-nodes {wells.spice gives exactly two wells to node x of each convertor} -body {
    nodeCounts [wells [dict get [drawn] wells]]
} -result {xdut.xa.x 2 xdut.xb.x 2 xdut.xc.x 2 xdut.xd.x 2}

test layout-wells-drawn {every well in wells.spice has a drawn n-well island of its size} -body {
    set layout [drawn]
    set result [compareWells [wells [dict get $layout wells]] [dict get $layout islands]]
    puts "  $result, [llength [dict get $layout islands]] islands in multiplier.gds"
    set result
} -match regexp -result {^\d+ wells on drawn islands, area off by }

# Check the built resistor block
test layout-resistors-extblock {the built layout draws the sixteen rppd segments, each poly inside EXTBlock by 0.18 um} -body {
    set folder [dict get [drawn] folder]
    set listing [klayoutScript $folder extblock.log [file join $::helpers::root tests layout_extblock.py] multiplier.gds]
    set found {}
    foreach key {resistors uncovered} {
        if {![regexp -line "^$key (\\S+)\$" $listing -> value]} { error "no $key line in: $listing" }
        lappend found $key $value
    }
    set found
} -result {resistors 16 uncovered 0.000000}

cleanupTests
