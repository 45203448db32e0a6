# ------------------------------------------------------------------
# cmim.test  Capacitor array parameters, drawn layout and bench
# ------------------------------------------------------------------

# ==================================================================
# Parameter errors
# ==================================================================

foreach {name args parameter} {
    w-under         {2.395 10 2 4 1}    w
    w-over          {75.005 10 2 4 1}   w
    w-text          {wide 10 2 4 1}     w
    w-grid          {10.002 10 2 4 1}   w
    l-under         {10 2.395 2 4 1}    l
    l-over          {10 75.005 2 4 1}   l
    l-empty         {10 {} 2 4 1}       l
    l-grid          {10 10.003 2 4 1}   l
    rows-zero       {10 10 0 4 1}       rows
    rows-nine       {10 10 9 4 1}       rows
    rows-half       {10 10 1.5 4 1}     rows
    columns-two     {10 10 2 2 1}       columns
    columns-six     {10 10 2 6 1}       columns
    columns-twenty  {10 10 2 20 1}      columns
    columns-text    {10 10 2 four 1}    columns
    dummies-minus   {10 10 2 4 -1}      dummies
    dummies-four    {10 10 2 4 4}       dummies
    dummies-half    {10 10 2 4 0.5}     dummies
} {
    case cmim-param-$name "cmim_array refuses $args" -body {
        lindex [error_code_of [list stelix::cmim_array {*}$args]] 0
    } -result $parameter
}

case cmim-param-limits {the range ends pass the checks} -body {
    stelix::cmim_array_check 2.4 2.4 1 4 0
    stelix::cmim_array_check 75 75 8 16 3
    stelix::cmim_array_check 7.005 12.5 3 12 2
} -result {}

case cmim-param-default {dummies defaults to one ring, so only drawing is left} -body {
    error_code_of {stelix::cmim_array 10 10 2 4}
} -match glob -result {* {stelix::cmim_array: drawing needs Magic*}}

case cmim-param-message {the message names generator and parameter} -body {
    lindex [error_code_of {stelix::cmim_array 10 10 2 6 1}] 1
} -match glob -result {stelix::cmim_array: parameter columns: 6 is no multiple of 4*}

case cmim-plan-columns {active columns run ABBA inside the ring} -body {
    lmap column [stelix::cmim_array_plan 1 8 1] {lindex $column 1}
} -result {D A B B A A B B A D}

# ==================================================================
# Drawn arrays: centroid, ring and unit counts
# ==================================================================

set cmim_probe_folder [tcltest::makeDirectory cmim_probe]
set ::env(STELIX_PROBE) $cmim_probe_folder
set cmim_magicrc [stelix::kit_path magic ihp-sg13g2.magicrc]
catch {exec magic -dnull -noconsole -rcfile $cmim_magicrc tests/probe_cmim.tcl \
    > [file join $cmim_probe_folder magic.log] 2>@1}

source cells/primitives.tcl
foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "cmim_array"} continue
    lassign $entry - w l rows columns dummies
    set cell [stelix::cmim_array_name $w $l $rows $columns $dummies]
    set probe [file join $cmim_probe_folder $cell.probe]
    set half [expr {$rows * $columns / 2}]
    set ring [expr {($rows + 2 * $dummies) * ($columns + 2 * $dummies) - 2 * $half}]

    case cmim-layout-centroid-$cell "a and b share one centroid in $cell" -body {
        set units [stelix::read_cmim_probe $probe]
        set error [stelix::cmim_centroid_error $units]
        expr {[stelix::cmim_centroid_ok $units] ? "ok" : "centroids $error nm apart"}
    } -result ok

    case cmim-layout-ring-$cell "the dummy rings of $cell are whole" -body {
        stelix::cmim_ring_faults [stelix::read_cmim_probe $probe] $dummies
    } -result {}

    case cmim-layout-counts-$cell "$half units a half and $ring dummies in $cell" -body {
        stelix::cmim_role_counts [stelix::read_cmim_probe $probe]
    } -result [dict create A $half B $half D $ring ? 0]
}

# ==================================================================
# Checks on planted probe files
# ==================================================================

proc cmim_case {name} {
    return [stelix::read_cmim_probe [file join tests cases cmim_$name.probe]]
}

case cmim-centroid-clean {a clean ABBA row has no centroid error} -body {
    stelix::cmim_centroid_error [cmim_case row]
} -result 0.0

case cmim-centroid-inside {4 nm off along x passes} -body {
    set units [cmim_case shift_x_inside]
    list [stelix::cmim_centroid_error $units] [stelix::cmim_centroid_ok $units]
} -result {4.0 1}

case cmim-centroid-past-x {5 nm off along x fails} -body {
    set units [cmim_case shift_x_past]
    list [stelix::cmim_centroid_error $units] [stelix::cmim_centroid_ok $units]
} -result {5.0 0}

case cmim-centroid-past-y {5 nm off along y fails} -body {
    set units [cmim_case shift_y_past]
    list [stelix::cmim_centroid_error $units] [stelix::cmim_centroid_ok $units]
} -result {5.0 0}

case cmim-centroid-larger-y {4 nm along x and 5 along y gives 5} -body {
    stelix::cmim_centroid_error [cmim_case shift_xy_past]
} -result 5.0

case cmim-centroid-larger-x {5 nm along x and 4 along y gives 5} -body {
    stelix::cmim_centroid_error [cmim_case shift_yx_past]
} -result 5.0

case cmim-centroid-unbalanced {a lost b unit is an error} -body {
    stelix::cmim_centroid_error [cmim_case unbalanced]
} -returnCodes error -match glob -result {*unbalanced, 2 units on a and 1 on b}

case cmim-ring-clean {a whole ring has no fault} -body {
    stelix::cmim_ring_faults [cmim_case row] 1
} -result {}

case cmim-ring-hole {a lost dummy leaves its place empty} -body {
    stelix::cmim_ring_faults [cmim_case hole] 1
} -result {{empty at column 5 row 1}}

case cmim-ring-active {a ring unit on a is a fault} -body {
    stelix::cmim_ring_faults [cmim_case ring_active] 1
} -result d13

case cmim-ring-dummy-inside {a dummy inside the ring is a fault} -body {
    stelix::cmim_ring_faults [cmim_case dummy_inside] 1
} -result b2

case cmim-ring-open-bottom {a unit whose bottom plate is on no net is a fault} -body {
    stelix::cmim_ring_faults [cmim_case open_bottom] 1
} -result d3

case cmim-ring-twice {two units in one place are a fault} -body {
    stelix::cmim_ring_faults [cmim_case twice] 1
} -result {{d10 on d9} {empty at column 2 row 2}}

case cmim-ring-untold {dummies counted as active where no ring is expected} -body {
    llength [stelix::cmim_ring_faults [cmim_case row] 0]
} -result 14

case cmim-ring-too-deep {two rings around a single row leave no array} -body {
    stelix::cmim_ring_faults [cmim_case row] 2
} -returnCodes error -match glob -result {*holds no array inside 2 rings}

case cmim-probe-missing {a missing probe file fails} -body {
    stelix::read_cmim_probe tests/cases/cmim_nothing_here.probe
} -returnCodes error -match glob -result {*is missing}

case cmim-probe-fields {a line with a lost field fails} -body {
    cmim_case garbled_fields
} -returnCodes error -match glob -result {*line 5 is garbled*}

case cmim-probe-number {a line with a bad coordinate fails} -body {
    cmim_case garbled_number
} -returnCodes error -match glob -result {*line 5 has a bad coordinate*}

case cmim-probe-empty {a probe with no unit fails} -body {
    stelix::parse_cmim_probe "# nothing\n"
} -returnCodes error -match glob -result {*holds no unit}

# ==================================================================
# Bench against the hand value of the kit's card
# ==================================================================

set cmim_models [stelix::kit_path ngspice models]

# CJ of the typical section and CJSW of the cmim_core card
proc cmim_card {} {
    set handle [open [file join $::cmim_models cornerCAP.lib]]
    set corners [read $handle]
    close $handle
    set handle [open [file join $::cmim_models capacitors_mod.lib]]
    set card [read $handle]
    close $handle
    if {![regexp -nocase {\.LIB cap_typ\s*\n\.param cap_carea\s*=\s*(\S+)} $corners - cj]} {
        error "no cap_carea in the cap_typ section of cornerCAP.lib"
    }
    if {![regexp -nocase {\.model cmim_core C \([^)]*CJSW=(\S+?)\)} $card - cjsw]} {
        error "no CJSW in the cmim_core card of capacitors_mod.lib"
    }
    return [list $cj $cjsw]
}

# The bench on the given schematics at the typical corner
proc run_cmim_bench {name schematics} {
    set handle [open benches/cmim.sp]
    set bench [read $handle]
    close $handle
    set folder [tcltest::makeDirectory cmim_bench]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* cmim bench on $name"
    puts $handle ".lib $::cmim_models/cornerCAP.lib cap_typ"
    puts $handle ".temp 27"
    foreach schematic $schematics {
        puts $handle ".include [file normalize $schematic]"
    }
    puts $handle [regsub {^[^\n]*\n} $bench {}]
    close $handle
    return [stelix::bench_figures [exec ngspice -b $deck 2>@1]]
}

lassign [cmim_card] cmim_cj cmim_cjsw

case cmim-kit-density {stelix's mim_area and mim_perimeter are the card's CJ and CJSW} -body {
    list [expr {$stelix::mim_area == $cmim_cj}] [expr {$stelix::mim_perimeter == $cmim_cjsw}]
} -result {1 1}
set cmim_drawn [run_cmim_bench drawn {cells/stx_cmim_array_w7_l7_r1_c4_d1.spice cells/stx_cmim_array_w10_l10_r4_c4_d1.spice}]
set cmim_unequal [run_cmim_bench unequal tests/cases/cmim_unequal.spice]

case cmim-bench-hand {C_a of the 10 um schematic within 0.1 % of the card's value} -body {
    set hand [stelix::cmim_half_ff 10 10 4 4 $cmim_cj $cmim_cjsw]
    set ca [stelix::bench_figure $cmim_drawn ca_w10_ff]
    expr {abs($ca - $hand) < 1e-3 * $hand ? "ok" : "C_a $ca fF, hand $hand fF"}
} -result ok

case cmim-bench-schematic-ratio {the schematic halves are equal} -body {
    set ratio [stelix::bench_figure $cmim_drawn ratio_w7]
    expr {abs($ratio - 1.0) < 1e-9 ? "ok" : "ratio $ratio"}
} -result ok

# a has three units and b two in the 7 um case, six and eight in the
# 10 um case, so that a swapped half shows in both orders
case cmim-bench-unequal-larger {C_a / C_b of 3 units over 2 is 1.5} -body {
    set ratio [stelix::bench_figure $cmim_unequal ratio_w7]
    set ca [stelix::bench_figure $cmim_unequal ca_w7_ff]
    set hand [expr {3 * [stelix::cmim_unit_ff 7 7 $cmim_cj $cmim_cjsw]}]
    list [expr {abs($ratio - 1.5) < 1e-6}] [expr {abs($ca - $hand) < 1e-3 * $hand}]
} -result {1 1}

case cmim-bench-unequal-smaller {C_a / C_b of 6 units over 8 is 0.75} -body {
    set ratio [stelix::bench_figure $cmim_unequal ratio_w10]
    set ca [stelix::bench_figure $cmim_unequal ca_w10_ff]
    set hand [expr {6 * [stelix::cmim_unit_ff 10 10 $cmim_cj $cmim_cjsw]}]
    list [expr {abs($ratio - 0.75) < 1e-6}] [expr {abs($ca - $hand) < 1e-3 * $hand}]
} -result {1 1}
