# Netlist writer tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cellDir [file join $::helpers::root cells]
set cellNames {vi_convertor mirror bias multiplier}
set kitDevices {sg13_hv_pmos sg13_hv_nmos rppd}

# Write the netlists once
proc built {} {
    variable builtDir
    if {![info exists builtDir]} {
        set folder [::helpers::runFolder netlist/built]
        ::oursq::netlist::write [::helpers::spec] [::helpers::sizes] $::cellDir $folder
        set builtDir $folder
    }
    return $builtDir
}

proc builtText {cell} {
    return [::helpers::readText [file join [built] $cell.spice]]
}

# Join continuation lines
proc statements {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string match +* [string trimleft $line]] && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc sizesPath {} {
    return [::helpers::require [file join $::helpers::root build sizing sizes.tcl]]
}

# Each edit sets a key's value, drops its line with the value drop, or adds a
# line after the file with the key +.
variable sizeCases {
    sizes_not_dict.tcl {iref {}}
    sizes_no_iref.tcl {iref drop}
    sizes_garbled.tcl {w_mirror 80u}
    sizes_zero.tcl {ng_rep 0}
    sizes_nan.tcl {w_core NaN}
    sizes_repeated.tcl {+ {w_mirror 60}}
    sizes_odd_core.tcl {w_core 25.5 ng_core 3}
    sizes_replica.tcl {w_rep 8.4}
    sizes_core_inside_wide.tcl {w_core 40 w_rep 10}
    sizes_core_wide.tcl {w_core 40.04 w_rep 10.01}
    sizes_core_inside_narrow.tcl {w_core 1.2 w_rep 0.3}
    sizes_core_narrow.tcl {w_core 1.16 w_rep 0.29}
    sizes_no_l_res1.tcl {l_res1 drop}
    sizes_res_narrow.tcl {w_res 0.49}
    sizes_res_wide.tcl {w_res 10.01}
    sizes_res_inside_wide.tcl {w_res 10}
    sizes_res_short.tcl {l_res1 3.99}
    sizes_res_inside_short.tcl {l_res1 4}
    sizes_res_long.tcl {l_res2 8000.1}
    sizes_res_inside_long.tcl {l_res2 8000}
    sizes_no_res.tcl {l_res2 drop}
}

proc sizesCase {name} {
    variable sizeCases
    if {![dict exists $sizeCases $name]} {
        return [::helpers::case $name]
    }
    set lines [split [string trimright [::helpers::readText [::helpers::case sizes_base.tcl]]] \n]
    foreach {key value} [dict get $sizeCases $name] {
        if {$key eq "+"} {
            lappend lines $value
            continue
        }
        set index [lsearch -regexp $lines "^$key\\s"]
        if {$index < 0} {
            error "no $key in sizes_base.tcl"
        }
        if {$value eq "drop"} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index [string trimright "$key $value"]
        }
    }
    set path [file join [::helpers::runFolder netlist/sizes/[file rootname $name]] $name]
    ::helpers::writeText $path [join $lines \n]\n
    return $path
}

proc sizesOutcome {name} {
    if {[catch {::oursq::netlist::readSizes [sizesCase $name]} message]} {
        return $message
    }
    return ok
}

# Check the filled values
test netlist-values {lengths and widths take the micron suffix, counts stay whole} -body {
    ::oursq::netlist::values {l_core 2.75 w_core 34 ng_core 4 x 0.32 y 0.53}
} -result {l_core 2.75u w_core 34u ng_core 4}

test netlist-convertor-numbers {the convertor devices carry the sizer's core geometry} -body {
    set sizes [::helpers::sizes]
    set expected [format "w=%gu l=%gu ng=%d" [dict get $sizes w_core] [dict get $sizes l_core] \
        [dict get $sizes ng_core]]
    set found 0
    foreach line [split [builtText vi_convertor] \n] {
        if {[string match "XM*" $line] && [string first $expected $line] >= 0} {
            incr found
        }
    }
    return "$found of 3 with $expected"
} -match glob -result {3 of 3 with w=*u l=*u ng=*}

test netlist-every-parameter {every parameter of every cell is filled with its sized value} -body {
    set sizes [::helpers::sizes]
    set wrong {}
    foreach cell $cellNames {
        set template [split [::helpers::readText [file join $cellDir $cell.spice]] \n]
        # Skip the writer's header line
        set lines [lrange [split [builtText $cell] \n] 1 end]
        foreach source $template line $lines {
            foreach {- key name} [regexp -all -inline {(\w+)=\{(\w+)\}} $source] {
                if {![regexp "\\m$key=(\\S+)" $line -> value]} {
                    lappend wrong "$cell: no $key in '$line'"
                    continue
                }
                regsub {u$} $value {} value
                set size [dict get $sizes $name]

                # Allow half a grid step on widths and lengths, because the writer snaps them to 5 nm.
                set allowed [expr {[string match ng_* $name] ? 0 : 0.0025 + 1e-9}]
                if {![string is double -strict $value] || abs($value - $size) > $allowed} {
                    lappend wrong "$cell: $key=$value for $name $size"
                }
            }
        }
    }
    set wrong
} -result {}

test netlist-no-braces {no built file keeps a brace} -body {
    set left {}
    foreach cell $cellNames {
        if {[regexp {[{}]} [builtText $cell]]} {
            lappend left $cell
        }
    }
    set left
} -result {}

# Check the top file
test netlist-top-subckts {the top file holds every subcircuit exactly once} -body {
    set text [builtText multiplier]
    set counts {}
    foreach cell $cellNames {
        lappend counts $cell [regexp -all -line -nocase "^\\.subckt\\s+$cell\\M" $text] \
            [regexp -all -line -nocase "^\\.ends\\s+$cell\\M" $text]
    }
    set counts
} -result {vi_convertor 1 1 mirror 1 1 bias 1 1 multiplier 1 1}

test netlist-top-resolved {every instance in the top file names a subcircuit of the file or a kit device} -body {
    set text [builtText multiplier]
    set defined [concat $kitDevices [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text]]
    set unknown {}
    foreach line [statements $text] {
        if {![regexp -nocase {^\s*x} $line]} continue
        set words {}
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0} break
            lappend words $word
        }
        if {[lindex $words end] ni $defined} {
            lappend unknown $line
        }
    }
    set unknown
} -result {}

test netlist-no-multiplier {no instance in a built file carries m=} -body {
    set found {}
    foreach cell $cellNames {
        foreach line [statements [builtText $cell]] {
            if {[regexp -nocase {^\s*x} $line] && [regexp -nocase {\mm\s*=} $line]} {
                lappend found "$cell: $line"
            }
        }
    }
    set found
} -result {}

test netlist-bench-params {the bench levels give iref from the sizes and nothing else} -body {
    set sizes [::helpers::sizes]
    set line [::oursq::netlist::benchParams $sizes]
    set values {}
    foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
        dict set values $name $value
    }
    list [string match .param* $line] [dict keys $values] [expr {[dict get $values iref] == [dict get $sizes iref]}]
} -result {1 iref 1}

# Refuse bad cells
test netlist-unknown-parameter {a parameter that the sizes lack fails} -body {
    set path [::helpers::case cell_unknown_parameter.spice]
    failure {::oursq::netlist::fill [::helpers::readText $path] \
        [::oursq::netlist::values [::helpers::sizes]] $path}
} -match glob -result {netlist: *cell_unknown_parameter.spice line 4: unknown parameter 'w_output'}

test netlist-unbalanced-brace {an unclosed brace fails} -body {
    set path [::helpers::case cell_unbalanced_brace.spice]
    failure {::oursq::netlist::fill [::helpers::readText $path] \
        [::oursq::netlist::values [::helpers::sizes]] $path}
} -match glob -result {netlist: *cell_unbalanced_brace.spice line 4: unbalanced brace}

test netlist-instance-m {m= on an instance line fails} -body {
    set path [::helpers::case cell_instance_m.spice]
    failure {::oursq::netlist::fill [::helpers::readText $path] \
        [::oursq::netlist::values [::helpers::sizes]] $path}
} -match glob -result {netlist: *cell_instance_m.spice line 3: m= on an instance*}

test netlist-continued-m {m= on a continuation line fails} -body {
    set path [::helpers::case cell_continued_m.spice]
    failure {::oursq::netlist::fill [::helpers::readText $path] \
        [::oursq::netlist::values [::helpers::sizes]] $path}
} -match glob -result {netlist: *cell_continued_m.spice line 3: m= on an instance*}

test netlist-comment-brace {a brace in a comment line is left alone} -body {
    set path [::helpers::case cell_comment_brace.spice]
    set text [::oursq::netlist::fill [::helpers::readText $path] \
        [::oursq::netlist::values [::helpers::sizes]] $path]
    set sizes [::helpers::sizes]
    set expected [format "XP1 a b vdd vdd sg13_hv_pmos w=%gu l=%gu ng=%d" [dict get $sizes w_core] \
        [dict get $sizes l_core] [dict get $sizes ng_core]]
    list [lindex [split $text \n] 0] [expr {[lindex [split $text \n] 2] eq $expected}]
} -result {{* Cell whose comment names {w_unknown}} 1}

# Snap to the grid
foreach {value text} {2.75 2.75u 2.7524 2.75u 2.7526 2.755u 8.5 8.5u 0.3 0.3u 10 10u} {
    test netlist-micron-$value "a length of $value um is written as $text" -body {
        ::oursq::netlist::micron $value
    } -result $text
}

# Check the write step
test netlist-write-bad-cell {write stops on a bad cell} -body {
    set folder [::helpers::runFolder netlist/bad]
    file mkdir [file join $folder cells]
    foreach cell $cellNames {
        file copy [file join $cellDir $cell.spice] [file join $folder cells]
    }
    file copy -force [::helpers::case cell_unknown_parameter.spice] \
        [file join $folder cells mirror.spice]
    failure {::oursq::netlist::write [::helpers::spec] [::helpers::sizes] [file join $folder cells] [file join $folder out]}
} -match glob -result {netlist: *mirror.spice line 4: unknown parameter 'w_output'}

test netlist-missing-cell {a missing cell file fails} -body {
    set folder [::helpers::runFolder netlist/partial]
    file mkdir [file join $folder cells]
    foreach cell {vi_convertor mirror multiplier} {
        file copy [file join $cellDir $cell.spice] [file join $folder cells]
    }
    failure {::oursq::netlist::write [::helpers::spec] [::helpers::sizes] [file join $folder cells] [file join $folder out]}
} -match glob -result {netlist: cannot read '*bias.spice'}

test netlist-write-case-sizes {write takes the sizes it is given} -body {
    set folder [::helpers::runFolder netlist/case_sizes]
    set sizes [::oursq::netlist::readSizes [sizesCase sizes_core_inside_wide.tcl]]
    ::oursq::netlist::write [::helpers::spec] $sizes $cellDir $folder
    set found 0
    foreach line [split [::helpers::readText [file join $folder vi_convertor.spice]] \n] {
        if {[string match "XM*" $line] && [string first "w=40u l=2.75u ng=4" $line] >= 0} {
            incr found
        }
    }
    set found
} -result 3

# Read the sizes file
test netlist-sizes-comments {comment lines of a sizes file are skipped} -body {
    dict get [::oursq::netlist::readSizes [sizesCase sizes_core_inside_wide.tcl]] w_core
} -result 40

test netlist-sizes-missing {a missing sizes file fails} -body {
    set path [file join [::helpers::runFolder netlist/nosizes] absent.tcl]
    failure {::oursq::netlist::readSizes $path}
} -match glob -result {netlist: no sizes file *absent.tcl, run make size}

test netlist-sizes-case-missing {a sizes case that is missing fails} -body {
    sizesOutcome sizes_absent.tcl
} -result {missing test case tests/cases/sizes_absent.tcl}

test netlist-sizes-not-dict {a sizes file that is no dict fails} -body {
    sizesOutcome sizes_not_dict.tcl
} -result {netlist: sizes_not_dict.tcl is no dict}

test netlist-sizes-no-key {a sizes file without iref fails} -body {
    sizesOutcome sizes_no_iref.tcl
} -result {netlist: sizes_no_iref.tcl has no iref}

test netlist-sizes-garbled {a size with a unit suffix fails} -body {
    sizesOutcome sizes_garbled.tcl
} -result {netlist: sizes_garbled.tcl: w_mirror is no positive number: '80u'}

test netlist-sizes-zero {a finger count of zero fails} -body {
    sizesOutcome sizes_zero.tcl
} -result {netlist: sizes_zero.tcl: ng_rep is no positive number: '0'}

test netlist-sizes-nan {a width written as NaN fails} -body {
    sizesOutcome sizes_nan.tcl
} -result {netlist: sizes_nan.tcl: w_core is no positive number: 'NaN'}

test netlist-sizes-repeated {a key given twice fails} -body {
    sizesOutcome sizes_repeated.tcl
} -result {netlist: sizes_repeated.tcl: w_mirror is repeated}

test netlist-sizes-odd-core {an odd core finger count fails, because each core device is drawn as two halves} -body {
    sizesOutcome sizes_odd_core.tcl
} -result {netlist: sizes_odd_core.tcl: ng_core 3 is odd}

test netlist-sizes-replica {a replica finger unequal to the core finger fails} -body {
    sizesOutcome sizes_replica.tcl
} -result {netlist: sizes_replica.tcl: replica finger width 8.4 um differs from the core's 8.5 um}

# Check core finger widths
test netlist-sizes-core-inside-wide {core fingers 10 um wide pass} -body {
    sizesOutcome sizes_core_inside_wide.tcl
} -result ok

test netlist-sizes-core-wide {core fingers 10.01 um wide fail} -body {
    sizesOutcome sizes_core_wide.tcl
} -result {netlist: sizes_core_wide.tcl: w_core/l_core: finger width 10.01 um is outside 0.3 to 10 um}

test netlist-sizes-core-inside-narrow {core fingers 0.3 um wide pass} -body {
    sizesOutcome sizes_core_inside_narrow.tcl
} -result ok

test netlist-sizes-core-narrow {core fingers 0.29 um wide fail} -body {
    sizesOutcome sizes_core_narrow.tcl
} -result {netlist: sizes_core_narrow.tcl: w_core/l_core: finger width 0.29 um is outside 0.3 to 10 um}

# Check the bias resistor sizes
test netlist-sizes-no-l-res1 {a sizes file without l_res1 fails} -body {
    sizesOutcome sizes_no_l_res1.tcl
} -result {netlist: sizes_no_l_res1.tcl has no l_res1}

foreach {name expected} {
    sizes_res_narrow.tcl {netlist: sizes_res_narrow.tcl: w_res 0.49 um is outside the rppd width of 0.5 to 10 um}
    sizes_res_inside_wide.tcl ok
    sizes_res_wide.tcl {netlist: sizes_res_wide.tcl: w_res 10.01 um is outside the rppd width of 0.5 to 10 um}
    sizes_res_inside_short.tcl ok
    sizes_res_short.tcl {netlist: sizes_res_short.tcl: l_res1 3.99 um gives segments of 0.4988 um, outside the rppd length of 0.5 to 1000 um}
    sizes_res_inside_long.tcl ok
    sizes_res_long.tcl {netlist: sizes_res_long.tcl: l_res2 8000.1 um gives segments of 1000 um, outside the rppd length of 0.5 to 1000 um}
} {
    set label [string map {_ -} [file rootname $name]]
    test netlist-$label "the resistor sizes of $name are checked against the rppd limits" -body {
        sizesOutcome $name
    } -result $expected
}

test netlist-res-segments-grid {each bias resistor segment lies on the 10 nm grid of the kit's rppd generator} -body {
    set lengths [regexp -all -inline -line {^XRES\d+_\d+ .* rppd w=\S+ l=(\S+)u$} [builtText bias]]
    lsort -unique [lmap {- length} $lengths {expr {abs($length * 100 - round($length * 100)) < 1e-6}}]
} -result 1

test netlist-micron-grid {a length of 20.26375 um is written as 20.26u on the 10 nm grid and 20.265u on the 5 nm grid} -body {
    list [::oursq::netlist::micron 20.26375 0.01] [::oursq::netlist::micron 20.26375]
} -result {20.26u 20.265u}

# Check the form for the kit's KLayout LVS deck
test netlist-klayout-form {kit devices become M and R cards and a call of a subcircuit stays an X card} -body {
    ::oursq::netlist::klayoutForm [join {
        {.subckt inner a b}
        {XM1 a b a a sg13_hv_pmos w=1u l=1u ng=1}
        {XN1 a b a a sg13_hv_nmos w=1u l=1u ng=1}
        {XR1 a b a rppd w=0.5u l=2u}
        {.ends inner}
        {XI a b inner}
    } \n]
} -result [join {
    {.subckt inner a b}
    {MM1 a b a a sg13_hv_pmos w=1u l=1u ng=1}
    {MN1 a b a a sg13_hv_nmos w=1u l=1u ng=1}
    {RR1 a b a rppd w=0.5u l=2u}
    {.ends inner}
    {XI a b inner}
} \n]

test netlist-klayout-unknown {a call of a model that is neither a subcircuit nor a kit device fails} -body {
    ::oursq::netlist::klayoutForm "XQ1 a b c nokit_device w=1u"
} -returnCodes error -result {netlist: XQ1 calls 'nokit_device', which is neither a subcircuit of the netlist nor a kit device}

test netlist-klayout-built {the built form for KLayout has the 33 device and subcircuit lines of the built netlist, 11 as M cards and 16 as R cards} -body {
    set plain [::helpers::readText [::helpers::require [file join $::helpers::root build cells multiplier.spice]]]
    set form [::helpers::readText [::helpers::require [file join $::helpers::root build cells multiplier_klayout.spice]]]
    set count {}
    foreach text [list $plain $form] {
        lappend count [llength [regexp -all -inline -line {^[XMR]\S+ } $text]] \
            [llength [regexp -all -inline -line {^M\S+ } $text]] [llength [regexp -all -inline -line {^R\S+ } $text]]
    }
    set count
} -result {33 0 0 33 11 16}

test netlist-res-segments-built {each bias resistor is written as eight equal segments that add up to its length} -body {
    set sizes [::helpers::sizes]
    set text [builtText bias]
    set result {}
    foreach {number key} {1 l_res1 2 l_res2} {
        set lengths [regexp -all -inline -line "^XRES${number}_\\d+ .* rppd w=\\S+ l=(\\S+)u\$" $text]
        set lengths [lmap {- length} $lengths {set length}]
        set total [expr [join $lengths +]]
        lappend result [llength $lengths] [llength [lsort -unique $lengths]] \
            [expr {abs($total - [dict get $sizes $key]) <= 8 * 0.005 + 1e-9}]
    }
    set result
} -result {8 1 1 8 1 1}

test netlist-res-width-built {every bias resistor segment carries w_res} -body {
    set width [::oursq::netlist::micron [dict get [::helpers::sizes] w_res]]
    set widths [regexp -all -inline -line {^XRES\d+_\d+ .* rppd w=(\S+) } [builtText bias]]
    lsort -unique [lmap {- value} $widths {expr {$value eq $width}}]
} -result 1

# Check the segment count
test netlist-segments-spec-other {the bias cell, split in eights, fails against a specification of four segments} -body {
    set folder [::helpers::runFolder netlist/segments_four]
    set ::oursq::netlist::segments 4
    try {
        failure {::oursq::netlist::write [::helpers::spec] [::helpers::sizes] $cellDir $folder}
    } finally {
        set ::oursq::netlist::segments 8
    }
} -match glob -result {netlist: *bias.spice line *: 'l_res1/8' is not split into 4 segments}

test netlist-segments-count {a cell with seven segments of l_res1 fails} -body {
    set path [::helpers::case cell_seven_segments.spice]
    failure {::oursq::netlist::fill [::helpers::readText $path] \
        [::oursq::netlist::values [::helpers::sizes]] $path}
} -match glob -result {netlist: *cell_seven_segments.spice: l_res1 is split into 7 segments, not 8}

test netlist-segments-unknown {a split length that the sizes lack fails} -body {
    failure {::oursq::netlist::fill "XR a b vss rppd w={w_res} l={l_res3/8}" \
        [::oursq::netlist::values [::helpers::sizes]] inline}
} -result {netlist: inline line 1: unknown length 'l_res3'}

test netlist-sizes-no-res {a sizes file without l_res2 fails} -body {
    sizesOutcome sizes_no_res.tcl
} -result {netlist: sizes_no_res.tcl has no l_res2}

# Check the bias resistor chains
test netlist-bias-resistors {each bias resistor is a chain of equal segments of the sized width whose lengths add up to its own} -body {
    set sizes [::helpers::sizes]
    set found {}
    foreach {name from to length} {1 a1 vcm1 l_res1 2 a2 vcm2 l_res2} {
        set net $from
        set total 0.0
        set count 0
        foreach line [split [builtText bias] \n] {
            if {![regexp "^XRES${name}_\\d+ (\\S+) (\\S+) vss rppd w=(\\S+)u l=(\\S+)u\$" $line -> a b w l]} continue
            if {$a ne $net || abs($w - [dict get $sizes w_res]) > 0.0025 + 1e-9} {
                error "segment out of the chain or of another width: $line"
            }
            set net $b
            set total [expr {$total + $l}]
            incr count
        }
        set error [expr {abs($total - [dict get $sizes $length])}]
        lappend found $net $count [expr {$error <= $count * 0.005 + 1e-9}]
    }
    set found
} -result {vcm1 8 1 vcm2 8 1}


# Run the command line
proc writer {folder args} {
    set script [file join $::helpers::root tool netlist.tcl]
    return [::helpers::run $folder writer.log [info nameofexecutable] $script {*}$args]
}

test netlist-command-bad-cell-writes-nothing {the command line writes no file when a later cell carries m=} -body {
    set folder [::helpers::runFolder netlist/untouched]
    set out [file join $folder out]
    set cells [file join $folder cells]
    file mkdir $cells
    foreach cell $cellNames {
        file copy [file join $cellDir $cell.spice] $cells
    }
    set first [writer $folder [file join $::helpers::root spec multiplier.tcl] [sizesPath] $cells $out]
    if {[dict get $first status] != 0} {
        error "first build failed: [dict get $first log]"
    }
    set before {}
    foreach path [lsort [glob -directory $out *]] {
        dict set before [file tail $path] [::helpers::readText $path]
        ::helpers::writeText $path "[dict get $before [file tail $path]]* earlier build\n"
        dict set before [file tail $path] [::helpers::readText $path]
    }
    file copy -force [::helpers::case cell_instance_m.spice] [file join $cells mirror.spice]
    set second [writer $folder [file join $::helpers::root spec multiplier.tcl] [sizesPath] $cells $out]
    set changed {}
    foreach path [lsort [glob -directory $out *]] {
        set name [file tail $path]
        if {![dict exists $before $name] || [::helpers::readText $path] ne [dict get $before $name]} {
            lappend changed $name
        }
    }
    list [dict get $second status] [string match {*m= on an instance*} [dict get $second log]] $changed
} -result {1 1 {}}

test netlist-command {the command line writes every cell and the bench levels} -body {
    set folder [::helpers::runFolder netlist/command]
    set run [writer $folder [file join $::helpers::root spec multiplier.tcl] [sizesPath] $cellDir \
        [file join $folder out]]
    set files [lsort [glob -nocomplain -tails -directory [file join $folder out] *.spice]]
    set params [::helpers::readText [file join $folder out bench_params.spice]]
    list [dict get $run status] [string trim [dict get $run log]] $files \
        [string first [::oursq::netlist::benchParams [::helpers::sizes]] $params]
} -match glob -result {0 {netlist: wrote 4 cells to *} {bench_params.spice bias.spice mirror.spice multiplier.spice multiplier_klayout.spice vi_convertor.spice} [0-9]*}

test netlist-command-missing-spec {the command line fails on a missing specification} -body {
    set folder [::helpers::runFolder netlist/nospec]
    set run [writer $folder [file join $folder absent.tcl] [sizesPath] $cellDir [file join $folder out]]
    list [dict get $run status] [string trim [dict get $run log]]
} -match glob -result {1 {spec: key (file): cannot read *absent.tcl*}}

test netlist-command-missing-sizes {the command line fails on a missing sizes file and writes nothing} -body {
    set folder [::helpers::runFolder netlist/nosizes_command]
    set run [writer $folder [file join $::helpers::root spec multiplier.tcl] [file join $folder absent.tcl] \
        $cellDir [file join $folder out]]
    list [dict get $run status] [string trim [dict get $run log]] [file exists [file join $folder out]]
} -match glob -result {1 {netlist: no sizes file *absent.tcl, run make size} 0}

test netlist-command-bad-sizes {the command line fails on a sizes file out of bounds} -body {
    set folder [::helpers::runFolder netlist/badsizes_command]
    set run [writer $folder [file join $::helpers::root spec multiplier.tcl] \
        [sizesCase sizes_core_wide.tcl] $cellDir [file join $folder out]]
    list [dict get $run status] [string trim [dict get $run log]]
} -result {1 {netlist: sizes_core_wide.tcl: w_core/l_core: finger width 10.01 um is outside 0.3 to 10 um}}

test netlist-command-segments {the command line takes the segment count from the specification and fails on a cell split otherwise} -body {
    set folder [::helpers::runFolder netlist/segments_command]
    set text [::helpers::readText [file join $::helpers::root spec multiplier.tcl]]
    set changed [string map {"segments 8" "segments 4"} $text]
    if {$changed eq $text} {
        error "the specification has no 'segments 8'"
    }
    set spec [file join $folder segments.tcl]
    ::helpers::writeText $spec $changed
    set run [writer $folder $spec [sizesPath] $cellDir [file join $folder out]]
    list [dict get $run status] [string trim [dict get $run log]] [file exists [file join $folder out]]
} -match glob -result {1 {netlist: *bias.spice line *: 'l_res1/8' is not split into 4 segments} 0}

test netlist-command-usage {the command line without arguments prints its usage} -body {
    set folder [::helpers::runFolder netlist/usage]
    set run [writer $folder]
    list [dict get $run status] [string trim [dict get $run log]]
} -match glob -result {2 {usage: *}}

test netlist-command-old-order {the command line with the three arguments of the earlier order prints its usage} -body {
    set folder [::helpers::runFolder netlist/old_order]
    set run [writer $folder [file join $::helpers::root spec multiplier.tcl] $cellDir [file join $folder out]]
    list [dict get $run status] [string trim [dict get $run log]] [file exists [file join $folder out]]
} -result {2 {usage: tclsh tool/netlist.tcl SPEC SIZES CELLDIR OUTDIR} 0}

cleanupTests
