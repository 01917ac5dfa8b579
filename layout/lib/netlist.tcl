# Netlist reader and device bounds

namespace eval lay {
    # Kit's least rppd length (um)
    variable rppd_lmin 0.5
}

# Convert SPICE metres to um
proc lay::spice_um {v} {
    set v [string tolower $v]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $v -> num suf]} {
        error "cannot read the value '$v'"
    }
    # Scale straight to um, because a detour through metres moves 0.4u off 0.4.
    set scale [dict create "" 1e6 f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3 k 1e9 meg 1e12 g 1e15]
    # Refuse mil, which SPICE reads as 25.4 um and a plain prefix match as milli.
    if {[string match mil* $suf]} { error "the unit mil in '$v' is not supported" }
    set s ""
    foreach k {meg f p n u m k g} {
        if {[string match "${k}*" $suf]} { set s $k; break }
    }
    if {$suf ne "" && $s eq ""} { error "unknown scale in '$v'" }
    return [expr {$num * [dict get $scale $s]}]
}

# Drop comments, join continuations
proc lay::netlist_lines {path} {
    if {![file readable $path]} { error "netlist '$path' not found" }
    set f [open $path]
    set text [read $f]
    close $f
    set lines {}
    foreach raw [split $text "\n"] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        regsub {\s+[;$].*$} $l "" l
        if {[string index $l 0] eq "+"} {
            if {![llength $lines]} { error "continuation line with nothing to continue: $raw" }
            lset lines end "[lindex $lines end] [string range $l 1 end]"
            continue
        }
        lappend lines $l
    }
    return $lines
}

proc lay::read_netlist {path} {
    set subckts [dict create]
    set cur ""
    foreach l [netlist_lines $path] {
        regsub -all {\s*=\s*} [string tolower $l] "=" l
        set toks [regexp -all -inline {\S+} $l]
        set t0 [lindex $toks 0]
        if {$t0 eq ".subckt"} {
            if {$cur ne ""} { error "nested .subckt: $l" }
            set cur [lindex $toks 1]
            set pins {}
            foreach t [lrange $toks 2 end] {
                if {[string first = $t] >= 0} { error "subckt parameters are not supported: $l" }
                lappend pins $t
            }
            dict set subckts $cur [dict create pins $pins elems {}]
        } elseif {$t0 eq ".ends"} {
            if {$cur eq ""} { error ".ends without .subckt" }
            set cur ""
        } elseif {$t0 in {.end .global}} {
        } elseif {[string index $t0 0] eq "."} {
            error "unsupported netlist line: $l"
        } elseif {$cur eq ""} {
            error "element outside any subckt: $l"
        } elseif {[string index $t0 0] eq "x"} {
            set e [instance_line $l $toks]
            dict with subckts $cur { lappend elems $e }
        } else {
            error "unknown device line (only subcircuit instances, sg13_hv_pmos/nmos and rppd are drawn): $l"
        }
    }
    if {$cur ne ""} { error "missing .ends for $cur" }
    return $subckts
}

proc lay::instance_line {l toks} {
    set pos {}
    set par [dict create]
    foreach t [lrange $toks 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $t -> k v]} {
            dict set par $k $v
        } else {
            if {[dict size $par]} { error "cannot parse the line: $l" }
            lappend pos $t
        }
    }
    if {[llength $pos] < 2} { error "cannot parse the line: $l" }
    return [dict create name [lindex $toks 0] nets [lrange $pos 0 end-1] model [lindex $pos end] params $par]
}

proc lay::flatten {subckts cell netmap prefix} {
    set devs {}
    foreach e [dict get $subckts $cell elems] {
        set model [dict get $e model]
        set nets {}
        foreach n [dict get $e nets] {
            if {[dict exists $netmap $n]} {
                lappend nets [dict get $netmap $n]
            } else {
                lappend nets "${prefix}${n}"
            }
        }
        set name [dict get $e name]
        if {[dict exists $subckts $model]} {
            set pins [dict get $subckts $model pins]
            if {[llength $pins] != [llength $nets]} {
                error "instance $prefix$name of $model has [llength $nets] nets, the subckt [llength $pins] pins"
            }
            set m [dict create]
            foreach p $pins n $nets { dict set m $p $n }
            foreach d [flatten $subckts $model $m "${prefix}${name}."] {
                if {[dict get $d inst] eq ""} { dict set d inst $name; dict set d sub $model }
                lappend devs $d
            }
        } elseif {$model in {sg13_hv_pmos sg13_hv_nmos}} {
            lappend devs [mos_device $e $nets $prefix $cell]
        } elseif {$model eq "rppd"} {
            lappend devs [rppd_device $e $nets $prefix $cell]
        } else {
            error "unknown device type '$model' in $prefix$name"
        }
    }
    return $devs
}

# Refuse unknown parameters and a missing w or l
proc lay::check_params {what name p allowed} {
    foreach k [dict keys $p] {
        if {$k ni $allowed} { error "$what $name: parameter '$k' is not supported" }
    }
    foreach k {w l} {
        if {![dict exists $p $k]} { error "$what $name has no $k" }
    }
}

# Refuse an m other than 1
proc lay::check_single {what name p} {
    if {[dict exists $p m] && [dict get $p m] ne "1"} { error "$what $name: m other than 1 is not supported" }
}

# Read w and l in um, as a list of name and value
proc lay::read_sizes {what name p positive} {
    set sizes {}
    foreach k {w l} {
        if {[catch {spice_um [dict get $p $k]} size]} {
            error "$what $name: $k: $size"
        }
        if {$positive && $size <= 0} { error "$what $name: $k=[dict get $p $k] is not positive" }
        lappend sizes $k $size
    }
    return $sizes
}

# Check a MOS device's bounds
proc lay::mos_device {e nets prefix cell} {
    set name [dict get $e name]
    set model [dict get $e model]
    if {[llength $nets] != 4} { error "device $prefix$name has [llength $nets] nets, not 4" }
    set p [dict get $e params]
    check_params device $prefix$name $p {w l ng m}
    set ng 1
    if {[dict exists $p ng]} { set ng [dict get $p ng] }
    if {![string is integer -strict $ng] || $ng < 1} { error "device $prefix$name: bad ng '$ng'" }
    check_single device $prefix$name $p
    array set sizes [read_sizes device $prefix$name $p 1]
    set type [dict get {sg13_hv_pmos pmos sg13_hv_nmos nmos} $model]
    set fault [::oursq::spec::deviceFault $type $sizes(w) $sizes(l) $ng]
    if {$fault ne ""} { error "device $prefix$name: $fault" }
    lassign $nets d g s b
    return [dict create name "${prefix}${name}" local $name model $model \
        d $d g $g s $s b $b w $sizes(w) l $sizes(l) ng $ng \
        inst "" sub $cell]
}

# Check an rppd segment's bounds
proc lay::rppd_device {e nets prefix cell} {
    set name [dict get $e name]
    set model [dict get $e model]
    if {[llength $nets] != 3} { error "resistor $prefix$name has [llength $nets] nets, not 3" }
    set p [dict get $e params]
    check_params resistor $prefix$name $p {w l m}
    check_single resistor $prefix$name $p
    array set sizes [read_sizes resistor $prefix$name $p 0]
    set fault [resistor_fault $sizes(w) $sizes(l)]
    if {$fault ne ""} { error "resistor $prefix$name: $fault" }
    lassign $nets a b body
    return [dict create name "${prefix}${name}" local $name model $model \
        a $a b $b body $body w $sizes(w) l $sizes(l) inst "" sub $cell]
}

# The width bound is the specification's and the length floor the kit's.
proc lay::resistor_fault {width length} {
    lassign [::oursq::spec::bound resistorWidth] low high
    if {$width < $low - 1e-9} { return "w $width um is below $low um" }
    if {$width > $high + 1e-9} { return "w $width um is above $high um" }
    variable rppd_lmin
    if {$length < $rppd_lmin - 1e-9} { return "l $length um is below $rppd_lmin um" }
    return {}
}

proc lay::instances {subckts cell models} {
    set names {}
    foreach e [dict get $subckts $cell elems] {
        if {[dict get $e model] in $models} { lappend names [dict get $e name] }
    }
    return $names
}

proc lay::device_index {devs} {
    set index [dict create]
    foreach d $devs {
        dict set index [dict get $d inst] [dict get $d local] $d
    }
    return $index
}

proc lay::take_device {index inst loc model used_var} {
    upvar $used_var used
    if {![dict exists $index $inst $loc]} { error "device $inst.$loc not in the netlist" }
    set d [dict get $index $inst $loc]
    if {[dict get $d model] ne $model} { error "device $inst.$loc is [dict get $d model], $model expected" }
    dict set used [dict get $d name] 1
    return $d
}

# Count terminals, ports included
proc lay::terminal_counts {ports devs} {
    set uses [dict create]
    foreach p $ports { dict incr uses $p }
    foreach d $devs {
        set keys [expr {[dict get $d model] eq "rppd" ? {a b body} : {d g s b}}]
        foreach k $keys { dict incr uses [dict get $d $k] }
    }
    return $uses
}

proc lay::check_used {devs used} {
    foreach d $devs {
        if {![dict exists $used [dict get $d name]]} { error "device [dict get $d name] has no place in the layout" }
    }
}
