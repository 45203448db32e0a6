# ------------------------------------------------------------------
# mirror.test  HBT mirror parameters, layout, checks and ratio figure
# ------------------------------------------------------------------

proc mirror_case {name} {
    return [stelix::read_probe [file join tests cases $name.probe]]
}

# ==================================================================
# Parameters
# ==================================================================

case mirror-device-unknown {a device not in the kit is refused} -body {
    error_code_of {stelix::hbt_mirror nokit 1 0.9 1}
} -match glob -result {device {*parameter device: 'nokit' is not one of*}}

case mirror-nx-zero {Nx of 0 is refused} -body {
    lindex [error_code_of {stelix::hbt_mirror npn13G2 0 0.9 1}] 0
} -result Nx

case mirror-nx-eleven {Nx of 11 is refused} -body {
    lindex [error_code_of {stelix::hbt_mirror npn13G2 11 0.9 1}] 0
} -result Nx

case mirror-nx-l-five {npn13G2l takes Nx up to 4} -body {
    lindex [error_code_of {stelix::hbt_mirror npn13G2l 5 2.5 1}] 0
} -result Nx

case mirror-le-npn13g2 {npn13G2 takes only le 0.9 um} -body {
    lindex [error_code_of {stelix::hbt_mirror npn13G2 1 1.0 1}] 0
} -result le

case mirror-le-short {npn13G2l le just under 1.0 um is refused} -body {
    lindex [error_code_of {stelix::hbt_mirror npn13G2l 2 0.995 1}] 0
} -result le

case mirror-le-long {npn13G2l le just over 2.5 um is refused} -body {
    lindex [error_code_of {stelix::hbt_mirror npn13G2l 2 2.505 1}] 0
} -result le

case mirror-ratio-zero {ratio 0 is refused} -body {
    error_code_of {stelix::hbt_mirror npn13G2 1 0.9 0}
} -result {ratio {stelix::hbt_mirror: parameter ratio: 0 is below the least allowed value 1}}

case mirror-ratio-nine {ratio just over the largest is refused} -body {
    error_code_of {stelix::hbt_mirror npn13G2 1 0.9 9}
} -result {ratio {stelix::hbt_mirror: parameter ratio: 9 is above the largest allowed value 8}}

case mirror-ratio-fraction {a ratio that is no whole number is refused} -body {
    lindex [error_code_of {stelix::hbt_mirror npn13G2 1 0.9 1.5}] 0
} -result ratio

case mirror-ratio-text {a garbled ratio is refused} -body {
    lindex [error_code_of {stelix::hbt_mirror npn13G2 1 0.9 four}] 0
} -result ratio

case mirror-limits-accepted {the range ends pass the checks} -body {
    stelix::hbt_mirror_check npn13G2 10 0.9 8
    stelix::hbt_mirror_check npn13G2 1 0.9 1
    stelix::hbt_mirror_check npn13G2l 4 1.0 8
    stelix::hbt_mirror_check npn13G2l 1 2.5 1
} -result {}

case mirror-name {the cell name carries Nx, le and ratio} -body {
    stelix::hbt_mirror_name npn13G2l 2 2.5 4
} -result stx_hbt_mirror_nx2_le2p5_x4

# ==================================================================
# Placement plan
# ==================================================================

case mirror-plan-one {ratio 1 is D R O O R D} -body {
    stelix::hbt_mirror_plan 1
} -result {{D R O O R D}}

case mirror-plan-two {ratio 2 is D O R O O R O D} -body {
    stelix::hbt_mirror_plan 2
} -result {{D O R O O R O D}}

case mirror-plan-every {every ratio gives a palindrome of 2 R and 2 ratio O between dummies} -body {
    set faults {}
    for {set ratio 1} {$ratio <= $stelix::mirror_ratio_max} {incr ratio} {
        set row [lindex [stelix::hbt_mirror_plan $ratio] 0]
        set inner [lrange $row 1 end-1]
        if {$row ne [lreverse $row] || [lindex $row 0] ne "D" || [lindex $row end] ne "D"
            || [llength [lsearch -all $inner R]] != 2 || [llength [lsearch -all $inner O]] != 2 * $ratio
            || [llength $inner] != 2 + 2 * $ratio} {
            lappend faults "$ratio: $row"
        }
    }
    set faults
} -result {}

# ==================================================================
# Checks on planted probe files
# ==================================================================

case mirror-centroid-balanced {a clean mirror row has no centroid error} -body {
    stelix::mirror_centroid_error [mirror_case mirror_row]
} -result 0.0

case mirror-centroid-inside {4 nm off along x passes} -body {
    set devices [mirror_case mirror_shift_x_inside]
    list [stelix::mirror_centroid_error $devices] [stelix::mirror_centroid_ok $devices]
} -result {4.0 1}

case mirror-centroid-past-x {5 nm off along x fails} -body {
    set devices [mirror_case mirror_shift_x_past]
    list [stelix::mirror_centroid_error $devices] [stelix::mirror_centroid_ok $devices]
} -result {5.0 0}

case mirror-centroid-past-y {5 nm off along y fails} -body {
    set devices [mirror_case mirror_shift_y_past]
    list [stelix::mirror_centroid_error $devices] [stelix::mirror_centroid_ok $devices]
} -result {5.0 0}

case mirror-centroid-larger-y {4 nm along x and 5 along y gives 5} -body {
    stelix::mirror_centroid_error [mirror_case mirror_shift_xy_past]
} -result 5.0

case mirror-centroid-larger-x {5 nm along x and 4 along y gives 5} -body {
    stelix::mirror_centroid_error [mirror_case mirror_shift_yx_past]
} -result 5.0

case mirror-centroid-no-reference {a row with no reference unit is an error} -body {
    stelix::mirror_centroid_error [mirror_case mirror_no_reference]
} -returnCodes error -match glob -result {*0 devices on R and 6 on O}

case mirror-ends-clean {dummies at both ends pass} -body {
    stelix::mirror_row_end_faults [mirror_case mirror_row]
} -result {}

case mirror-ends-right {an output unit at the right end} -body {
    stelix::mirror_row_end_faults [mirror_case mirror_end_right]
} -result o7

case mirror-ends-left {reference units at both ends} -body {
    stelix::mirror_row_end_faults [mirror_case mirror_end_left]
} -result {r0 r7}

case mirror-roles-unknown {a device on no mirror role counts as ?} -body {
    set devices [stelix::parse_probe "device x0 0 0 8 7 c ref b out e e\ndevice r1 10 0 18 7 c ref b ref e e\n"]
    stelix::role_counts $devices $stelix::mirror_roles
} -result {R 1 O 0 D 0 ? 1}

# ==================================================================
# Drawn mirrors
# ==================================================================
#
# layout.test has run the probe over every cell when the whole suite
# runs; alone, this file runs it itself.

if {[info exists ::probe_folder] && [file exists [file join $::probe_folder magic.log]]} {
    set mirror_probe_folder $::probe_folder
} else {
    set mirror_probe_folder [tcltest::makeDirectory mirror_probe]
    set ::env(STELIX_PROBE) $mirror_probe_folder
    set magicrc [stelix::kit_path magic ihp-sg13g2.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $magicrc tests/probe_pair.tcl \
        > [file join $mirror_probe_folder magic.log] 2>@1}
}

source cells/primitives.tcl
foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "hbt_mirror"} continue
    lassign $entry - device nx le ratio
    set cell [stelix::hbt_mirror_name $device $nx $le $ratio]
    set probe [file join $mirror_probe_folder $cell.probe]

    case mirror-layout-centroid-$cell "reference and output units share one centroid in $cell" -body {
        set devices [stelix::read_probe $probe]
        set error [stelix::mirror_centroid_error $devices]
        expr {[stelix::mirror_centroid_ok $devices] ? "ok" : "centroids $error nm apart"}
    } -result ok

    case mirror-layout-ends-$cell "a dummy at each row end of $cell" -body {
        stelix::mirror_row_end_faults [stelix::read_probe $probe]
    } -result {}

    case mirror-layout-roles-$cell "2 reference, 2 x $ratio output units and 2 dummies in $cell" -body {
        stelix::role_counts [stelix::read_probe $probe] $stelix::mirror_roles
    } -result [dict create R 2 O [expr {2 * $ratio}] D 2]

    # 600 nm margin and the 0.8 um ring
    case mirror-layout-grown-ring-$cell "the ring of $cell is 0.6 um clear of its devices and Metal3 and Metal4" -body {
        box_near [grown_box $mirror_probe_folder $cell ring] [widened [grown_box $mirror_probe_folder $cell core] 1.4]
    } -result ok
}

# ==================================================================
# Kit card and corner readers
# ==================================================================

case mirror-card-values {card expressions evaluate at Nx and the corner factors} -body {
    set card [stelix::hbt_card npn13G2 3 0.9 {vbic_is 0.74 vbic_ibei 1.33 vbic_re 1.27} \
        tests/cases/mirror_card.lib]
    format "%.4g %.5g %.5g" [dict get $card is] [dict get $card re] [dict get $card rth]
} -result [format "%.4g %.5g %.5g" [expr {4.81e-17 * 0.75 * 0.74}] [expr {7.13 * 4 / 3.0 * 1.27}] \
    [expr {3260 * (4 / 3.0) ** 0.9}]]

case mirror-card-kit {the kit's own card reads at Nx 1} -body {
    set card [stelix::hbt_card npn13G2 1 0.9 [stelix::hbt_corner hbt_typ]]
    format "%.4g %.4g %.0f" [dict get $card vef] [dict get $card nf] [dict get $card rth]
} -result [format "%.4g %.4g %.0f" 189 1.018 [expr {3260 * 4 ** 0.9}]]

case mirror-card-missing {a missing card file fails} -body {
    stelix::hbt_card npn13G2 1 0.9 {} tests/cases/nothing_here.lib
} -returnCodes error -match glob -result {*nothing_here.lib is missing}

case mirror-card-no-device {a device the card file does not hold fails} -body {
    stelix::hbt_card nokit 1 0.9 {} tests/cases/mirror_card.lib
} -returnCodes error -match glob -result {*has no card for nokit}

case mirror-card-garbled {a card line with no equals sign fails} -body {
    stelix::hbt_card npn13G2 1 0.9 {vbic_is 1 vbic_ibei 1 vbic_re 1} tests/cases/mirror_card_garbled.lib
} -returnCodes error -match glob -result {*garbled line in the npn13G2 card: + nf 1.018}

case mirror-card-no-key {a card without rth fails} -body {
    stelix::hbt_card npn13G2 1 0.9 {vbic_is 1 vbic_ibei 1 vbic_re 1} tests/cases/mirror_card_no_rth.lib
} -returnCodes error -match glob -result {*card has no rth}

case mirror-card-unknown-name {an expression with an unknown name fails} -body {
    stelix::hbt_card npn13G2 1 0.9 {vbic_is 1 vbic_ibei 1 vbic_re 1} tests/cases/mirror_card_unknown_name.lib
} -returnCodes error -match glob -result {*does not evaluate: unknown name vbic_nokit}

case mirror-card-no-factor {a card read without its corner factors fails} -body {
    stelix::hbt_card npn13G2 1 0.9 {} tests/cases/mirror_card.lib
} -returnCodes error -match glob -result {*unknown name vbic_is}

case mirror-corner-values {a corner section gives its factors} -body {
    stelix::hbt_corner hbt_wcs tests/cases/mirror_corner.lib
} -result {vbic_is 0.74 vbic_ibei 1.33 vbic_re 1.27}

case mirror-corner-unknown {a section the corner file does not hold fails} -body {
    stelix::hbt_corner hbt_nokit tests/cases/mirror_corner.lib
} -returnCodes error -match glob -result {*no vbic factors in section hbt_nokit}

case mirror-corner-garbled {a factor that is no number fails} -body {
    stelix::hbt_corner hbt_garbled tests/cases/mirror_corner.lib
} -returnCodes error -match glob -result {*hbt_garbled has a garbled factor*}

case mirror-corner-missing {a missing corner file fails} -body {
    stelix::hbt_corner hbt_typ tests/cases/nothing_here.lib
} -returnCodes error -match glob -result {*nothing_here.lib is missing}

# ==================================================================
# Ratio figure against the schematic
# ==================================================================
#
# benches/mirror.sp on the two schematics at tt and 27 C. The figure's
# error from 1 must come within a fifth of the simulated one, at 20 uA
# on the ratio 4 cell, where the base current leads, and at 300 uA on
# the ratio 1 cell, where the heating of the outputs leads.

proc run_mirror_bench {} {
    set folder [tcltest::makeDirectory mirror_bench]
    set deck [file join $folder mirror_tt.sp]
    set models [stelix::kit_path ngspice models]
    set handle [open $deck w]
    puts $handle "* mirror bench on the schematics at tt"
    puts $handle ".lib $models/cornerHBT.lib hbt_typ"
    puts $handle ".temp 27"
    foreach cell {stx_hbt_mirror_nx1_le0p9_x1 stx_hbt_mirror_nx2_le0p9_x4} {
        puts $handle ".include [file normalize cells/$cell.spice]"
    }
    puts $handle [regsub {^[^\n]*\n} [stelix::read_text benches/mirror.sp] {}]
    close $handle
    return [stelix::bench_figures [exec ngspice -b $deck 2>@1]]
}

# current per reference unit of the bench, .param NAME = VALUEu
proc mirror_bench_current {name} {
    if {![regexp -line "^\\.param $name\\s*=\\s*(\\S+)u\$" [stelix::read_text benches/mirror.sp] - micro]
            || ![string is double -strict $micro]} {
        error "benches/mirror.sp: no .param $name in uA"
    }
    return [expr {$micro * 1e-6}]
}

case mirror-bench-current {the bench feeds 20 uA and 300 uA per reference unit, and a missing current fails} -body {
    list [format %.3g [mirror_bench_current i_low]] [format %.3g [mirror_bench_current i_high]] \
        [catch {mirror_bench_current i_none}]
} -result {2e-05 0.0003 1}

set mirror_figures [run_mirror_bench]
set mirror_typical [stelix::hbt_corner hbt_typ]

foreach {figure nx ratio current} {ratio_x4_low 2 4 i_low ratio_x1_high 1 1 i_high} {
    case mirror-estimate-$figure "first-order $figure within a fifth of the simulated error" -body {
        set card [stelix::hbt_card npn13G2 $nx 0.9 $mirror_typical]
        set hand [expr {[dict get [stelix::mirror_estimate $card $ratio [mirror_bench_current $current] 1.0 27] ratio] - 1}]
        set simulated [expr {[stelix::bench_figure $mirror_figures $figure] - 1}]
        expr {abs($hand - $simulated) < 0.2 * abs($simulated) ? "ok" : "figure $hand, simulated $simulated"}
    } -result ok
}
