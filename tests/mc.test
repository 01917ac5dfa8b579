# Offset Monte Carlo script

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root tool mc_full.tcl]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error: $message"
    }
    return $message
}

# Read the values file
test mc-figures {the offset lines of a values file are read as corner and value pairs} -body {
    ::oursq::mc::offsetFigures [::helpers::case mc_values.csv]
} -result {tt_27 -8.470657604292363 tt_27 6.7438324089590305 ss_125 -10.783700543467003 ss_125 7.753947343467003 ff_125 -9.56431864838251 ff_125 8.100835695049177}

test mc-worst-file {the worst corner of a values file is the one farthest from zero} -body {
    ::oursq::mc::worstCorner [::oursq::mc::offsetFigures [::helpers::case mc_values.csv]]
} -result {ss_125 -10.783700543467003}

test mc-worst-orders {unequal figures give the same worst corner in both orders} -body {
    list [::oursq::mc::worstCorner {tt_27 -8.4 ss_125 -10.8}] [::oursq::mc::worstCorner {ss_125 -10.8 tt_27 -8.4}]
} -result {{ss_125 -10.8} {ss_125 -10.8}}

test mc-worst-sign {a negative figure of greater magnitude is worse than a positive one, in both orders} -body {
    list [::oursq::mc::worstCorner {ff_125 9.0 fs_125 -9.5}] [::oursq::mc::worstCorner {fs_125 -9.5 ff_125 9.0}]
} -result {{fs_125 -9.5} {fs_125 -9.5}}

test mc-bounds {the two figures of one corner come back least first, in both orders} -body {
    list [::oursq::mc::bounds {tt_27 6.7 ss_125 -10.8 tt_27 -8.5} tt_27] [::oursq::mc::bounds {tt_27 -8.5 tt_27 6.7} tt_27]
} -result {{-8.5 6.7} {-8.5 6.7}}

test mc-bounds-one {a corner with one figure fails} -body {
    refusal {::oursq::mc::bounds {tt_27 6.7 ss_125 -10.8 ss_125 7.7} tt_27}
} -result {mc-full: 1 offset figures for tt_27, two expected}

test mc-garbled {a garbled offset value fails with its line} -body {
    refusal {::oursq::mc::offsetFigures [::helpers::case mc_values_garbled.csv]}
} -match glob -result {mc-full: mc_values_garbled.csv line 6: garbled offset line *}

test mc-no-offset {a values file without an offset figure fails} -body {
    refusal {::oursq::mc::offsetFigures [::helpers::case mc_values_no_offset.csv]}
} -result {mc-full: mc_values_no_offset.csv holds no offset figure}

test mc-missing {a missing values file fails} -body {
    refusal {::oursq::mc::offsetFigures [file join $::helpers::cases mc_values_absent.csv]}
} -match glob -result {mc-full: no file *mc_values_absent.csv}

# Read the summary line
test mc-summary {the least, greatest and sigma come from the line of signoff sim} -body {
    ::oursq::mc::summary "offset ss_125 mismatch: vos_mv=-7.8569..4.7917(sigma 3.09), vos_product_mv=-1.92..1.5024(sigma 0.837)\n" ss_125
} -result {least -7.8569 greatest 4.7917 sigma 3.09}

test mc-summary-missing {output without the corner's line fails} -body {
    refusal {::oursq::mc::summary "offset tt_27 mismatch: vos_mv=-5.968..4.4558(sigma 2.54)\n" ss_125}
} -result {mc-full: no offset figures for ss_125 in the output of signoff sim}

# Read the sample logs
test mc-products {the product-term offsets of every sample log come back in sample order} -body {
    ::oursq::mc::productFigures [::helpers::case mc_logs/good] tt_27 3
} -result {1.5 -0.5 2.0}

test mc-products-stopped {a sample whose product-term search stopped fails with the search's reason} -body {
    refusal {::oursq::mc::productFigures [::helpers::case mc_logs/stopped] tt_27 3}
} -result {mc-full: tt_27_sample_2 printed no vos_product_mv (offset: product-term search stopped, the product term is still 2.1E-11 A after four secant steps)}

test mc-products-silent {a sample log without the figure or a reason fails} -body {
    refusal {::oursq::mc::productFigures [::helpers::case mc_logs/silent] tt_27 1}
} -result {mc-full: tt_27_sample_1 printed no vos_product_mv}

test mc-products-garbled {a garbled product-term figure fails} -body {
    refusal {::oursq::mc::productFigures [::helpers::case mc_logs/garbled] tt_27 3}
} -result {mc-full: tt_27_sample_2: garbled vos_product_mv '-0.5.1'}

test mc-products-missing {a missing sample log fails} -body {
    refusal {::oursq::mc::productFigures [::helpers::case mc_logs/good] tt_27 4}
} -match glob -result {mc-full: no file *tt_27_sample_4*run.log}

# Spread the product term
# Mean 1.0 mV and sample sigma sqrt(1.75) = 1.3229 mV.
test mc-spread {the product term's mean less and plus 3 sigma use the sample sigma} -body {
    set spread [::oursq::mc::spread {1.5 -0.5 2.0}]
    list [format %.4f [dict get $spread productLow]] [format %.4f [dict get $spread productHigh]]
} -result {-2.9686 4.9686}

test mc-spread-orders {the spread does not depend on the order of the samples} -body {
    list [::oursq::mc::spread {2.0 -0.5 1.5}] [::oursq::mc::spread {-0.5 1.5 2.0}]
} -result [list [::oursq::mc::spread {1.5 -0.5 2.0}] [::oursq::mc::spread {1.5 -0.5 2.0}]]

test mc-spread-one {one sample gives no spread} -body {
    refusal {::oursq::mc::spread {1.5}}
} -result {mc-full: 1 product-term figures, two or more expected}

# Run signoff sim
test mc-simulate-unjudged {a signoff sim run that judges no offset row fails} -body {
    set ::oursq::mc::config [::helpers::case mc_no_offset_row.toml]
    refusal {::oursq::mc::simulate tt_27 2 [::helpers::runFolder mc/unjudged]}
} -cleanup {
    set ::oursq::mc::config signoff/multiplier.toml
} -result {mc-full: signoff sim judged no offset row at tt_27: Not a sign-off. Extracted netlists; runs in build/signoff/mc_no_offset_row.sim.offset/spec}

cleanupTests
