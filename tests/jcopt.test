# ------------------------------------------------------------------
# jcopt.test  J_C,opt sweep, pick, CSV file and second simulations
# ------------------------------------------------------------------

# grid rows of made-up NF_min at densities in mA/um2
proc jcopt_points {pairs} {
    return [lmap {jc nf} $pairs {dict create jc_ma_um2 $jc nfmin_db $nf}]
}

proc jcopt_case {name} {
    return [file join tests cases $name]
}

# bench output from one dict of figures a point
proc jcopt_output {points} {
    set lines [list "points = [llength $points]" "area_um2 = 0.252"]
    set k 0
    foreach point $points {
        dict for {name value} $point {
            lappend lines "${name}_$k = $value"
        }
        incr k
    }
    return [join $lines \n]
}

set jcopt_point {
    ic_ma 0.756 vbe_v 0.8086 vce_v 1.2 nfmin_db 0.591 rn_ohm 63.85
    sopt_mag 0.896 sopt_deg 7.79 ft_ghz 151.7
}

# A deck of tests/cases after its title line gets the corner's model
# sections, and its .param lines take the values given.
proc jcopt_case_run {name corner params} {
    set lines [split [stelix::read_text [jcopt_case $name.sp]] \n]
    set body [join [lrange $lines 1 end] \n]
    dict for {param value} $params {
        set body [stelix::jcopt_set_param $body $param $value]
    }
    set deck [join [list [lindex $lines 0] [stelix::spice_header $corner] $body] \n]
    set folder [file join [tcltest::temporaryDirectory] jcopt $corner]
    return [stelix::bench_figures [stelix::spice_run $folder $name $deck]]
}

# NF in dB of a source Z = Z_opt times factor, from the noise parameters
proc jcopt_predicted_nf {row factor} {
    set fmin [expr {10 ** ([dict get $row nfmin_db] / 10.0)}]
    set rn [dict get $row rn_ohm]
    set zr [dict get $row zopt_re_ohm]
    set zi [dict get $row zopt_im_ohm]
    set z2 [expr {$zr ** 2 + $zi ** 2}]
    set gopt [expr {$zr / $z2}]
    set bopt [expr {-$zi / $z2}]
    set gs [expr {$gopt / $factor}]
    set bs [expr {$bopt / $factor}]
    set f [expr {$fmin + $rn / $gs * (($gs - $gopt) ** 2 + ($bs - $bopt) ** 2)}]
    return [expr {10.0 * log10($f)}]
}

proc jcopt_noise_nf {row corner celsius factor} {
    set figures [jcopt_case_run jcopt_noise $corner [dict create \
        nx [dict get $row nx] vbe [dict get $row vbe_v] celsius $celsius \
        rs [expr {$factor * [dict get $row zopt_re_ohm]}] \
        xs [expr {$factor * [dict get $row zopt_im_ohm]}]]]
    return [stelix::bench_figure $figures nf_db]
}

# ==================================================================
# Pick of the least NF_min
# ==================================================================

case jcopt-pick-left {least at the second point, parabola vertex by hand} -body {
    set pick [stelix::jcopt_pick [jcopt_points {0.5 0.9 1 0.6 2 0.61 4 0.8 8 0.95}]]
    # equal steps a = ln 2: x = a (y0 - y2) / (2 (y0 - 2 y1 + y2))
    set hand_jc [expr {2 ** (0.29 / 0.62)}]
    set hand_nf [expr {0.6 - 0.29 ** 2 / (8 * 0.31)}]
    list [dict get $pick grid_jc_ma_um2] \
        [expr {abs([dict get $pick jc_ma_um2] - $hand_jc) < 1e-9}] \
        [expr {abs([dict get $pick nfmin_db] - $hand_nf) < 1e-9}]
} -result {1 1 1}

case jcopt-pick-right {the same two least values the other way round} -body {
    set pick [stelix::jcopt_pick [jcopt_points {0.5 0.9 1 0.61 2 0.6 4 0.8 8 0.95}]]
    set hand_jc [expr {2 * 2 ** (-0.19 / 0.42)}]
    list [dict get $pick grid_jc_ma_um2] [expr {abs([dict get $pick jc_ma_um2] - $hand_jc) < 1e-9}]
} -result {2 1}

case jcopt-pick-unsorted {rows out of density order give the same pick} -body {
    set pick [stelix::jcopt_pick [jcopt_points {4 0.8 1 0.61 8 0.95 2 0.6 0.5 0.9}]]
    dict get $pick grid_jc_ma_um2
} -result 2

case jcopt-pick-equal-least {of two equal least values the lower density is taken} -body {
    set pick [stelix::jcopt_pick [jcopt_points {1 0.9 2 0.6 4 0.6 8 0.9}]]
    list [dict get $pick grid_jc_ma_um2] [expr {abs([dict get $pick jc_ma_um2] - sqrt(8)) < 1e-9}]
} -result {2 1}

case jcopt-pick-low-end {least at the lowest density by 1 mdB is an error} -body {
    stelix::jcopt_pick [jcopt_points {1 0.600 2 0.601 4 0.7}]
} -returnCodes error -match glob -result {*least at the lowest density*does not bracket*}

case jcopt-pick-low-inside {1 mdB the other way round is bracketed} -body {
    dict get [stelix::jcopt_pick [jcopt_points {1 0.601 2 0.600 4 0.7}]] grid_jc_ma_um2
} -result 2

case jcopt-pick-high-end {least at the highest density by 1 mdB is an error} -body {
    stelix::jcopt_pick [jcopt_points {1 0.7 2 0.601 4 0.600}]
} -returnCodes error -match glob -result {*least at the highest density*does not bracket*}

case jcopt-pick-high-inside {1 mdB the other way round is bracketed} -body {
    dict get [stelix::jcopt_pick [jcopt_points {1 0.7 2 0.600 4 0.601}]] grid_jc_ma_um2
} -result 2

case jcopt-pick-two-points {two points cannot bracket a minimum} -body {
    stelix::jcopt_pick [jcopt_points {1 0.7 2 0.6}]
} -returnCodes error -match glob -result {*three points or more*}

case jcopt-pick-repeated {a repeated density beside the least is an error} -body {
    stelix::jcopt_pick [jcopt_points {1 0.7 2 0.6 2 0.65 4 0.7}]
} -returnCodes error -match glob -result {*two points at 2*}

case jcopt-refined-inside {a refined point 9.9 mdB above the grid's least passes} -body {
    stelix::jcopt_refined_ok 0.6 0.6099
} -result 1

case jcopt-refined-past {a refined point 10.1 mdB above the grid's least fails} -body {
    stelix::jcopt_refined_ok 0.6 0.6101
} -result 0

# ==================================================================
# Bench output
# ==================================================================

case jcopt-bias-limits {V_CE within 5 mV of 1.2 V passes, just past fails} -body {
    lmap vce {1.2049 1.2051 1.1951 1.1949} {stelix::jcopt_bias_ok $vce}
} -result {1 0 1 0}

case jcopt-zopt {S_opt to Z_opt at 50 ohm, inductive for a positive angle} -body {
    lmap {magnitude degrees} {0 0 0.333333333333 0 0.333333333333 180 1 90} {
        lmap part [stelix::jcopt_zopt $magnitude $degrees] {format %.3f $part}
    }
} -result {{50.000 0.000} {100.000 0.000} {25.000 0.000} {0.000 50.000}}

case jcopt-zopt-open {S_opt of 1 at 0 degrees has no finite Z_opt} -body {
    stelix::jcopt_zopt 1 0
} -returnCodes error -result {stelix: S_opt of magnitude 1 at 0 degrees has no finite Z_opt}

case jcopt-rows {two points give density, current an emitter and Z_opt} -body {
    set rows [stelix::jcopt_rows [jcopt_output [list $jcopt_point $jcopt_point]] npn13G2 4 0.9 tt]
    set row [lindex $rows 1]
    list [llength $rows] [format %.4f [dict get $row jc_ma_um2]] \
        [format %.3f [dict get $row ic_per_emitter_ma]] [dict get $row optimum] \
        [expr {[list [dict get $row zopt_re_ohm] [dict get $row zopt_im_ohm]] eq [stelix::jcopt_zopt 0.896 7.79]}]
} -result {2 3.0000 0.189 0 1}

case jcopt-rows-missing {a point without f_T fails} -body {
    set text [jcopt_output [list $jcopt_point $jcopt_point]]
    stelix::jcopt_rows [regsub -line {^ft_ghz_1 = .*$} $text {}] npn13G2 4 0.9 tt
} -returnCodes error -result {stelix: the bench printed no ft_ghz_1}

case jcopt-rows-garbled {a garbled NF_min fails} -body {
    set text [jcopt_output [list $jcopt_point $jcopt_point]]
    stelix::jcopt_rows [string map {"nfmin_db_0 = 0.591" "nfmin_db_0 = 0.5g1"} $text] npn13G2 4 0.9 tt
} -returnCodes error -match glob -result {*garbled figure*nfmin_db_0*}

case jcopt-rows-no-points {output without a point count fails} -body {
    set text [jcopt_output [list $jcopt_point]]
    stelix::jcopt_rows [regsub -line {^points = .*$} $text {}] npn13G2 4 0.9 tt
} -returnCodes error -result {stelix: the bench printed no points}

case jcopt-rows-zero-points {output that claims no points fails} -body {
    stelix::jcopt_rows "points = 0\narea_um2 = 0.252" npn13G2 4 0.9 tt
} -returnCodes error -result {stelix: the jcopt bench printed points = 0}

foreach area {0 -0.252} {
    case jcopt-rows-area-$area "output with an emitter area of $area um2 fails" -body {
        stelix::jcopt_rows [string map [list "area_um2 = 0.252" "area_um2 = $area"] \
            [jcopt_output [list $jcopt_point]]] npn13G2 4 0.9 tt
    } -returnCodes error -result "stelix: the jcopt bench printed area_um2 = $area"
}

case jcopt-rows-bias {a point 5.1 mV off V_CE fails} -body {
    stelix::jcopt_rows [jcopt_output [list [dict replace $jcopt_point vce_v 1.2051]]] npn13G2 4 0.9 tt
} -returnCodes error -match glob -result {*point 0 of npn13G2 Nx 4 at tt sits at V_CE 1.2051 V}

# ==================================================================
# Deck
# ==================================================================

case jcopt-deck-device {a device not in the kit is refused} -body {
    lindex [error_code_of {stelix::jcopt_deck nokit 1 0.9 tt}] 0
} -result device

case jcopt-deck-nx {npn13G2l takes Nx up to 4} -body {
    lindex [error_code_of {stelix::jcopt_deck npn13G2l 5 2.5 tt}] 0
} -result Nx

case jcopt-deck-corner {an unknown corner is refused} -body {
    stelix::jcopt_deck npn13G2 1 0.9 nokit
} -returnCodes error -match glob -result {stelix: no corner nokit*}

case jcopt-deck-grid-name {an unknown grid setting is refused} -body {
    stelix::jcopt_deck npn13G2 1 0.9 tt {steps 5}
} -returnCodes error -result {stelix: jcopt grid has no setting steps}

case jcopt-deck-params {the deck carries the device, grid and corner after its title} -body {
    set lines [split [stelix::jcopt_deck npn13G2l 2 2.5 slow_hot {points 7}] \n]
    list [string match {\* J_C,opt*} [lindex $lines 0]] [lindex $lines 1] \
        [lsearch -inline -regexp $lines {^\.param long }] \
        [lsearch -inline -regexp $lines {^\.param nx }] \
        [lsearch -inline -regexp $lines {^\.param le }] \
        [lsearch -inline -regexp $lines {^\.param points }] \
        [lsearch -inline -regexp $lines {^\.param jc_max }]
} -result {1 {* slow_hot at 85 C} {.param long = 1} {.param nx   = 2} {.param le   = 2.5u} {.param points = 7} {.param jc_max = 30}}

case jcopt-set-param-missing {a deck without the .param line fails} -body {
    stelix::jcopt_set_param ".param nx = 1\n" vce 1.2
} -returnCodes error -result {stelix: the deck has 0 .param lines for vce, not one}

case jcopt-main-usage {the command line without --write prints its usage and exits 2} -body {
    list [catch {exec tclsh stelix/design/jcopt.tcl --corner tt} message] \
        [lindex $::errorCode 0] [lindex $::errorCode 2] [string match usage:* $message]
} -result {1 CHILDSTATUS 2 1}

# ==================================================================
# CSV file
# ==================================================================

case jcopt-read-good {a good file gives every row and one optimum a device} -body {
    set rows [stelix::jcopt_read [jcopt_case jcopt_good.csv]]
    set best [stelix::jcopt_optimum $rows npn13G2l 1 2.5]
    list [llength $rows] [dict get $best jc_ma_um2] [dict get [stelix::jcopt_optimum $rows npn13G2 4 0.9] nfmin_db]
} -result {7 2.85102 0.59103}

case jcopt-round-trip {written rows read back equal} -body {
    set rows [stelix::jcopt_read [jcopt_case jcopt_good.csv]]
    set path [file join [tcltest::temporaryDirectory] jcopt round_trip.csv]
    stelix::jcopt_write $path $rows
    set again [stelix::jcopt_read $path]
    set handle [open $path]
    set first [gets $handle]
    close $handle
    list [expr {$again eq $rows}] $first
} -result {1 {# generated by stelix/design/jcopt.tcl from benches/design/jcopt.sp, do not edit}}

case jcopt-read-missing {a missing file fails} -body {
    stelix::jcopt_read [jcopt_case jcopt_absent.csv]
} -returnCodes error -match glob -result {stelix: *jcopt_absent.csv is missing}

case jcopt-read-no-column {a file without the f_T column fails} -body {
    stelix::jcopt_read [jcopt_case jcopt_no_column.csv]
} -returnCodes error -match glob -result {*has no column ft_ghz}

case jcopt-read-garbled {a garbled NF_min fails} -body {
    stelix::jcopt_read [jcopt_case jcopt_garbled_number.csv]
} -returnCodes error -match glob -result {*garbled nfmin_db '0.59l05'*}

case jcopt-read-nan {a nan f_T fails} -body {
    stelix::jcopt_read [jcopt_case jcopt_nan.csv]
} -returnCodes error -match glob -result {*garbled ft_ghz 'nan'*}

case jcopt-read-short-row {a row with a field missing fails} -body {
    stelix::jcopt_read [jcopt_case jcopt_short_row.csv]
} -returnCodes error -match glob -result {*15 fields where the header has 16*}

case jcopt-read-no-optimum {a device without an optimum row fails} -body {
    stelix::jcopt_read [jcopt_case jcopt_no_optimum.csv]
} -returnCodes error -match glob -result {*holds 0 optimum rows for tt npn13G2l Nx 1 le 2.5}

case jcopt-read-two-optima {a device with two optimum rows fails} -body {
    stelix::jcopt_read [jcopt_case jcopt_two_optima.csv]
} -returnCodes error -match glob -result {*holds 2 optimum rows for tt npn13G2 Nx 4 le 0.9}

case jcopt-read-bad-flag {an optimum flag other than 0 or 1 fails} -body {
    stelix::jcopt_read [jcopt_case jcopt_bad_flag.csv]
} -returnCodes error -match glob -result {*optimum must be 0 or 1*}

case jcopt-read-no-rows {a header without rows fails} -body {
    stelix::jcopt_read [jcopt_case jcopt_header_only.csv]
} -returnCodes error -match glob -result {*holds no rows}

case jcopt-optimum-absent {asking for a device the file lacks fails} -body {
    stelix::jcopt_optimum [stelix::jcopt_read [jcopt_case jcopt_good.csv]] npn13G2 10 0.9
} -returnCodes error -result {stelix: no optimum row for npn13G2 Nx 10 le 0.9 at tt}

# ==================================================================
# Short sweep under ngspice
# ==================================================================

# npn13G2 Nx 4 at tt, seven points from 0.3 to 30 mA/um2. A sweep
# that fails leaves its cases skipped, which counts as failed.
tcltest::testConstraint jcoptSweep [expr {![catch {
    set jcopt_rows [stelix::jcopt_device npn13G2 4 0.9 tt {points 7}]
    set jcopt_best [stelix::jcopt_optimum $jcopt_rows npn13G2 4 0.9]
    set jcopt_nf_opt [jcopt_noise_nf $jcopt_best tt 27 1.0]
} jcopt_sweep_error]}]
if {![tcltest::testConstraint jcoptSweep]} {
    puts "jcopt sweep failed: $jcopt_sweep_error"
}

case jcopt-sweep-rows {seven grid rows and one optimum row in density order} -constraints jcoptSweep -body {
    set densities [lmap row $jcopt_rows {dict get $row jc_ma_um2}]
    list [llength $jcopt_rows] [expr {$densities eq [lsort -real $densities]}] \
        [llength [lsearch -all -index end [lmap row $jcopt_rows {dict values $row}] 1]] \
        [format %.3f [lindex $densities 0]] [format %.2f [lindex $densities end]]
} -result {8 1 1 0.300 30.00}

case jcopt-sweep-optimum {npn13G2 Nx 4 at tt: J_C,opt 2 to 4.5 mA/um2, NF_min 0.5 to 0.7 dB, f_T 120 to 190 GHz} -constraints jcoptSweep -body {
    set jc [dict get $jcopt_best jc_ma_um2]
    set nf [dict get $jcopt_best nfmin_db]
    set ft [dict get $jcopt_best ft_ghz]
    expr {$jc > 2.0 && $jc < 4.5 && $nf > 0.5 && $nf < 0.7 && $ft > 120 && $ft < 190
        ? "ok" : "J $jc mA/um2, NF_min $nf dB, f_T $ft GHz"}
} -result ok

# Hand form f_T = g_m / (2 pi (C_pi + C_mu)), with C_pi the B-E
# charges and overlap and C_mu the intrinsic, extrinsic, parasitic
# and overlap B-C charges of the VBIC instance. It leaves out the
# charging of C_mu through r_e and r_c, so it reads about 15 % high
# near J_C,opt; 25 % still catches a factor of 2.
case jcopt-ft-hand {f_T at J_C,opt within 25 % of g_m over the junction charges} -constraints jcoptSweep -body {
    set op [jcopt_case_run jcopt_operating_point tt [dict create nx 4 vbe [dict get $jcopt_best vbe_v]]]
    set names {ic gm cbe cbex cbc cbcx cbep cbeo cbco}
    foreach name $names {
        set $name [stelix::bench_figure $op $name]
    }
    set hand [expr {$gm / (2 * acos(-1) * ($cbe + $cbex + $cbeo + $cbc + $cbcx + $cbep + $cbco)) / 1e9}]
    set ft [dict get $jcopt_best ft_ghz]
    set current [expr {$ic * 1e3 / [dict get $jcopt_best ic_ma]}]
    expr {abs($ft / $hand - 1) < 0.25 && abs($current - 1) < 1e-3
        ? "ok" : "f_T $ft GHz, hand $hand GHz, I_C ratio $current"}
} -result ok

# The .noise deck drives the device from a 290 K source resistance in
# series with an ideal reactance, at the optimum row's V_BE.
case jcopt-nf-at-zopt {.noise from Z_opt reads NF_min within 0.05 dB} -constraints jcoptSweep -body {
    set nfmin [dict get $jcopt_best nfmin_db]
    expr {abs($jcopt_nf_opt - $nfmin) < 0.05 ? "ok" : "NF $jcopt_nf_opt dB, NF_min $nfmin dB"}
} -result ok

foreach {label factor} {double 2.0 half 0.5} {
    case jcopt-nf-$label ".noise from Z_opt x $factor reads 0.15 dB over NF_min, as Rn predicts within 0.05 dB" -constraints jcoptSweep -body {
        set nf [jcopt_noise_nf $jcopt_best tt 27 $factor]
        set predicted [jcopt_predicted_nf $jcopt_best $factor]
        set nfmin [dict get $jcopt_best nfmin_db]
        expr {$nf > $nfmin + 0.15 && abs($nf - $predicted) < 0.05
            ? "ok" : "NF $nf dB, predicted $predicted dB, NF_min $nfmin dB"}
    } -result ok
}

# At 85 C the referral to 290 K moves NF_min by about 0.17 dB, so a
# missing or inverted referral fails here.
case jcopt-nf-hot {at slow_hot .noise from Z_opt reads NF_min within 0.05 dB} -body {
    set row [lindex [stelix::jcopt_sweep npn13G2 4 0.9 slow_hot {jc_min 2.8 jc_max 2.8 points 1} test] 0]
    set nf [jcopt_noise_nf $row slow_hot 85 1.0]
    set nfmin [dict get $row nfmin_db]
    expr {abs($nf - $nfmin) < 0.05 ? "ok" : "NF $nf dB, NF_min $nfmin dB"}
} -result ok
