# ------------------------------------------------------------------
# kpex.test  KLayout-PEX runs and netlist parsing
# ------------------------------------------------------------------

source [file join $root extract kpex.tcl]

set kpex_folder [tcltest::makeDirectory kpex]
set kpex_itf [stelix::pad_itf_path]

proc kpex_element {elements name} {
    set element [lsearch -inline -index 1 $elements $name]
    if {$element eq ""} {
        error "no element $name"
    }
    return $element
}

proc kpex_between {elements kind node1 node2} {
    foreach element $elements {
        lassign $element found - first second value
        if {$found eq $kind && [lsort [list $first $second]] eq [lsort [list $node1 $node2]]} {
            return $value
        }
    }
    error "no $kind between $node1 and $node2"
}

# ==================================================================
# Parsing
# ==================================================================

case kpex-parse-sample {the committed sample gives 14 C and 7 R} -body {
    set elements [stelix::pex::kpex_read tests/fixtures/kpex_sample.spice]
    set kinds {}
    foreach element $elements {
        dict incr kinds [lindex $element 0]
    }
    list [llength $elements] $kinds [kpex_element $elements Cext_10]
} -result {21 {C 14 R 7} {C Cext_10 sub! bottom 6.84857e-12}}

case kpex-parse-nodes {escapes are removed and split nodes keep their net} -body {
    set elements [stelix::pex::kpex_read tests/fixtures/kpex_sample.spice]
    set nodes {}
    foreach element $elements {
        lappend nodes {*}[lrange $element 2 3]
    }
    set nodes [lsort -unique $nodes]
    list [lsearch -inline -all $nodes {$*}] [lsearch -inline -all $nodes {c_*}] \
        [lsort -unique [lmap node $nodes {stelix::pex::kpex_node_net $node}]]
} -result {{{$7}} {c_in c_in|c_out {c_in|c_out.$1.Metal2} c_out} {{$7} a_in a_in|a_out a_out b_in b_in|b_out b_out bottom c_in c_in|c_out c_out sub! top}}

foreach {name text value} {
    plain      9          9.0
    femto      0.412235f  4.12235e-16
    pico       6.84857p   6.84857e-12
    mega       2Meg       2000000.0
    exponent   1.5e-3k    1.5
} {
    case kpex-number-$name "SPICE number $text" -body {
        stelix::pex::spice_number $text
    } -result $value
}

foreach {name line pattern} {
    value-missing   {Cext_1 a b}            {*line 3*expected name, two nodes and a value}
    value-garbled   {Cext_1 a b 0.4x2f}     {*line 3*is not a SPICE number}
    scale-unknown   {Rext_1 a b 2q}         {*line 3*unknown scale factor 'q'}
    model-name      {Rext_1 a b 2 rmodel}   {*line 3*expected name, two nodes and a value}
    unknown-element {Lext_1 a b 1n}         {*line 3*not a kpex netlist statement}
} {
    case kpex-garbled-$name "a garbled line fails: $line" -body {
        stelix::pex::kpex_parse "* kpex\n.SUBCKT cell a b\n$line\n.ENDS cell\n"
    } -returnCodes error -match glob -result $pattern
}

case kpex-garbled-unclosed {a netlist cut off before .ENDS fails} -body {
    stelix::pex::kpex_parse ".SUBCKT cell a b\nCext_1 a b 1f\n"
} -returnCodes error -match glob -result {*no complete .SUBCKT ... .ENDS}

# .END closes the deck, not the subcircuit
case kpex-parse-end {a netlist closed by .ENDS and then .END gives its elements} -body {
    stelix::pex::kpex_parse ".SUBCKT cell a b\nCext_1 a b 1f\nRext_1 a b 2\n.ENDS cell\n.END\n"
} -result {{C Cext_1 a b 1e-15} {R Rext_1 a b 2.0}}

case kpex-garbled-end-only {a netlist with .END and no .ENDS fails} -body {
    stelix::pex::kpex_parse ".SUBCKT cell a b\nCext_1 a b 1f\n.END\n"
} -returnCodes error -match glob -result {*no complete .SUBCKT ... .ENDS}

case kpex-garbled-after-end {an element after .ENDS and .END fails on its own line} -body {
    stelix::pex::kpex_parse ".SUBCKT cell a b\nCext_1 a b 1f\n.ENDS cell\n.END\nCext_2 a b 1f\n"
} -returnCodes error -match glob -result {*line 5*element outside the subcircuit}

case kpex-missing-file {a netlist that is not there fails} -body {
    stelix::pex::kpex_read [file join $kpex_folder none.spice]
} -returnCodes error -match glob -result {no kpex netlist at *none.spice}

# ==================================================================
# Run failures
# ==================================================================

case kpex-missing-tool {a missing kpex is an error, not an empty list} -body {
    set saved $stelix::pex::kpex
    set stelix::pex::kpex [file join $kpex_folder none bin kpex]
    try {
        stelix::pex::kpex_extract tests/fixtures/kpex_sample.spice kpex_sample [file join $kpex_folder none]
    } finally {
        set stelix::pex::kpex $saved
    }
} -returnCodes error -match glob -result {kpex is missing at *}

case kpex-no-netlist {a kpex that exits 0 without a netlist fails} -body {
    set saved $stelix::pex::kpex
    set stand_in [file join $kpex_folder silent_kpex]
    set handle [open $stand_in w]
    puts $handle "#!/bin/sh\nexit 0"
    close $handle
    file attributes $stand_in -permissions 0755
    set stelix::pex::kpex $stand_in
    try {
        stelix::pex::kpex_extract tests/fixtures/kpex_sample.spice kpex_sample [file join $kpex_folder silent]
    } finally {
        set stelix::pex::kpex $saved
    }
} -returnCodes error -match glob -result {kpex on kpex_sample wrote no netlist at *}

# ==================================================================
# Real runs
# ==================================================================

# one kpex run of the sample layout, shared by the cases below
proc kpex_sample_run {} {
    if {![info exists ::kpex_sample]} {
        set gds [file join $::kpex_folder kpex_sample.gds]
        file delete -force $gds
        exec klayout -b -r tests/cases/kpex_layouts.py -rd case=sample -rd out=$gds < /dev/null 2>@1
        set ::kpex_sample [stelix::pex::kpex_extract $gds kpex_sample [file join $::kpex_folder sample]]
    }
    return $::kpex_sample
}

proc kit_conductor {name} {
    set stack [stelix::itf_stack $::kpex_itf]
    return [lindex $stack [stelix::itf_conductor $stack $name]]
}

# Parallel-plate capacitance per um2 (in F) between the bottom of one
# conductor and the top of a lower one
proc kit_plate_capacitance {upper lower} {
    set gap [stelix::itf_gap [stelix::itf_stack $::kpex_itf] $upper $lower top]
    return [expr {[dict get $gap cap] * 1e-12}]
}

# The 2.5D engine adds the fringe along 1600 um of plate edge to the
# area capacitance, which put klayout-pex 0.6.12 8 % above the hand value.
case kpex-run-plate {TopMetal2 over Metal1 within -5 % and +20 % of the parallel-plate value} -body {
    set extracted [kpex_between [kpex_sample_run] C top bottom]
    set hand [expr {400.0 * 400.0 * [kit_plate_capacitance TopMetal2 Metal1]}]
    set ratio [expr {$extracted / $hand}]
    expr {$ratio > 0.95 && $ratio < 1.20 ? "ok" : "kpex $extracted F, hand $hand F"}
} -result ok

# The ports sit at the label points, 0.5 um in from each wire end.
case kpex-run-wire {TopMetal2 wire resistance within 2 % of RPSQ x 49 um / 10 um} -body {
    set extracted [kpex_between [kpex_sample_run] R a_in a_out]
    set hand [expr {[lindex [kit_conductor TopMetal2] 4] * 49.0 / 10.0}]
    expr {abs($extracted - $hand) < 0.02 * $hand ? "ok" : "kpex $extracted ohm, hand $hand ohm"}
} -result ok

case kpex-run-labels {every label of the sample names a node} -body {
    set nodes {}
    foreach element [kpex_sample_run] {
        lappend nodes {*}[lrange $element 2 3]
    }
    lmap label {a_in a_out b_in b_out c_in c_out top bottom} {
        expr {$label in $nodes}
    }
} -result {1 1 1 1 1 1 1 1}

case kpex-run-wrong-cell {kpex exits non-zero on a cell that is not in the layout} -body {
    kpex_sample_run
    stelix::pex::kpex_extract [file join $kpex_folder kpex_sample.gds] absent [file join $kpex_folder absent]
} -returnCodes error -match glob -result {kpex on absent exited with status *}

# ==================================================================
# Inductors
# ==================================================================

proc kpex_inductor_layout {} {
    set gds [file join $::kpex_folder kpex_inductor.gds]
    exec klayout -b -r tests/cases/kpex_layouts.py -rd case=inductor -rd out=$gds < /dev/null 2>@1
    return $gds
}

case kpex-inductor-unclipped {kpex stops on the IND pins of an unclipped layout} -body {
    stelix::pex::kpex_extract [kpex_inductor_layout] kpex_inductor [file join $kpex_folder unclipped]
} -returnCodes error -match glob -result {kpex on kpex_inductor exited with status 1:*ind_pin (27/2)*}

# With the ring body left in, la and lb are one net with about 16 fF
# to the substrate.
case kpex-inductor-clipped {the clipped layout gives two separate leads under 3 fF each, each with its terminal label} -body {
    set folder [file join $kpex_folder clipped]
    set gds [stelix::pex::kpex_clip_inductors [kpex_inductor_layout] kpex_inductor \
        [file join $folder kpex_inductor.gds]]
    set elements [stelix::pex::kpex_extract $gds kpex_inductor $folder]
    set nets [lsort -unique [lmap element $elements {
        lmap node [lrange $element 2 3] {stelix::pex::kpex_node_net $node}
    }]]
    set leads [lmap lead {la lb} {expr {[kpex_between $elements C $lead sub!] < 3e-15}}]
    list [lsort -unique [concat {*}$nets]] $leads
} -result {{la la|spiral1_LA lb lb|spiral1_LB spiral1_LA spiral1_LB sub!} {1 1}}
