# ------------------------------------------------------------------
# design.test  Sizing steps 2 and 3 against hand and ngspice
# ------------------------------------------------------------------

set design_frequency 17.35e9
set design_runs      [dict create]

# port-2 load of the first-stage runs (ohm), one a form
set design_load {pi 25.0 l_match 10.0}

# Each run is made once, on first use, and a failed run fails every
# case that reads it.
proc design_once {key script} {
    if {![dict exists $::design_runs $key]} {
        set failed [catch {uplevel 1 $script} result]
        dict set ::design_runs $key [list $failed $result]
    }
    lassign [dict get $::design_runs $key] failed result
    if {$failed} {
        error $result
    }
    return $result
}

proc design_folder {name} {
    return [file join [tcltest::temporaryDirectory] design $name]
}

proc design_case {name} {
    return [file join tests cases design_$name]
}

proc design_distance {a b} {
    return [mod [- $a $b]]
}

proc design_close {a b tolerance} {
    return [expr {[design_distance $a $b] <= $tolerance}]
}

proc design_format {z} {
    return [format "%.4g%+.4gj" {*}$z]
}

# ==================================================================
# Hand calculations
# ==================================================================

set design_4k [expr {4 * $stelix::boltzmann}]

proc design_noise {elements {temperature 290.0}} {
    return [stelix::noise_parameters [stelix::two_port $elements $::design_frequency $temperature {p1 p2}]]
}

# Rn and Rn Gn - Ci^2 of a refusal for want of an optimum
proc design_refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![regexp {no real optimum \(Rn (\S+), Rn Gn - Ci\^2 (\S+)\)} $message - rn radicand]} {
        return $message
    }
    return [list [format %.6g $rn] [format %.3g $radicand]]
}

# Every case below ends in a lossless gain element (a transconductance
# from x to p2) whose own noise is nil.
set design_gain {vccs p2 0 0.05 x 0}

case design-noise-series-resistor {a lone series resistor has Rn = R, Gn = 0 and its optimum at an open source} -body {
    design_refusal {design_noise {{r p1 p2 100.0 thermal}}}
} -result {100 0}

case design-noise-series-resistor-hot {at 580 K the resistor's Rn, referred to 290 K, doubles} -body {
    design_refusal {design_noise {{r p1 p2 100.0 thermal}} 580.0}
} -result {200 0}

# The capacitor keeps the input finite. Gn is nil to rounding, so
# either a refusal or NF_min 0 dB at G_s,opt 0 is the right answer.
case design-noise-resistor-gain {a series resistor before a lossless gain element has Rn = R and NF_min 0 dB} -body {
    set elements [list {r p1 x 100.0 thermal} {c x 0 1e-13} $design_gain]
    if {[catch {design_noise $elements} noise]} {
        design_refusal {error $noise}
    } else {
        set rn  [dict get $noise rn]
        set gn  [dict get $noise gn]
        set nf  [dict get $noise nfmin_db]
        set gs  [dict get $noise gsopt]
        expr {abs($rn / 100.0 - 1) < 1e-9 && abs($gn) * 100.0 < 1e-12 && $nf < 1e-6 && $gs * 100.0 < 1e-6
            ? {100 0} : "Rn $rn, Gn $gn, NF_min $nf dB, G_s,opt $gs"}
    }
} -result {100 0}

case design-noise-shunt-conductance {a lone shunt conductance has Rn = 0 and its optimum at a shorted source} -body {
    design_refusal {design_noise [list [list g p1 0 1e-3 [expr {$design_4k * 290 * 1e-3}]] {vccs p2 0 0.05 p1 0}]}
} -result {0 0}

# With R before G, e_n = v_R + R i_G and i_n = i_G, so Gn = G,
# Rn = R (1 + R G) and C = R G. With G before R, e_n = v_R and
# i_n = i_G + G v_R, so Rn = R, Gn = G (1 + R G) and C = R G. Both give
# F_min = 1 + 2 (R G + sqrt(R G (1 + R G))), and G_s,opt = sqrt(Gn / Rn)
# tells them apart.
set design_r 10.0
set design_g 1e-3
set design_g_noise [expr {$design_4k * 290 * $design_g}]
set design_rg [expr {$design_r * $design_g}]
set design_fmin [expr {1 + 2 * ($design_rg + sqrt($design_rg * (1 + $design_rg)))}]

# the noise parameters named in hand, each within 1e-9
proc design_noise_check {noise hand} {
    set faults {}
    dict for {name want} $hand {
        set got [dict get $noise $name]
        if {abs($got - $want) > 1e-9 * max(abs($want), 1e-3)} {
            lappend faults "$name $got, hand $want"
        }
    }
    return [expr {$faults eq {} ? "ok" : [join $faults "; "]}]
}

case design-noise-series-shunt {series R then shunt G give Gn = G and Rn = R (1 + R G)} -body {
    set noise [design_noise [list [list r p1 x $design_r thermal] [list g x 0 $design_g $design_g_noise] $design_gain]]
    set rn [expr {$design_r * (1 + $design_rg)}]
    design_noise_check $noise [dict create rn $rn gn $design_g cr $design_rg ci 0.0 \
        fmin $design_fmin gsopt [expr {sqrt($design_g / $rn)}] bsopt 0.0]
} -result ok

case design-noise-shunt-series {shunt G then series R give Rn = R and Gn = G (1 + R G)} -body {
    set noise [design_noise [list [list g p1 0 $design_g $design_g_noise] [list r p1 x $design_r thermal] $design_gain]]
    set gn [expr {$design_g * (1 + $design_rg)}]
    design_noise_check $noise [dict create rn $design_r gn $gn cr $design_rg ci 0.0 \
        fmin $design_fmin gsopt [expr {sqrt($gn / $design_r)}] bsopt 0.0]
} -result ok

# With R and L in series before G, e_n = v_R + (R + j w L) i_G, so
# C = (R + j w L) G and B_s,opt = w L G / Rn is capacitive, to cancel L.
set design_l 0.3e-9
set design_wl [expr {[stelix::omega] * $design_l}]
set design_reactive [list [list r p1 y $design_r thermal] [list l y x $design_l] \
    [list g x 0 $design_g $design_g_noise] $design_gain]

# noise factor of the reactive case from a source Z_s = 1 / Y_s
proc design_reactive_factor {ys} {
    lassign [/ {1.0 0.0} $ys] rs xs
    set series [expr {($rs + $::design_r) ** 2 + ($xs + $::design_wl) ** 2}]
    return [expr {1 + ($::design_r + $::design_g * $series) / $rs}]
}

case design-noise-reactive {series R and L then G give Ci = w L G, a capacitive optimum and the hand F_min} -body {
    set noise [design_noise $design_reactive]
    set rn [expr {$design_r + ($design_r ** 2 + $design_wl ** 2) * $design_g}]
    set ci [expr {$design_wl * $design_g}]
    set result [design_noise_check $noise [dict create rn $rn gn $design_g cr $design_rg ci $ci bsopt [expr {$ci / $rn}]]]
    set hand [design_reactive_factor [dict get $noise ysopt]]
    set bsopt [dict get $noise bsopt]
    expr {$result eq "ok" && $bsopt > 0 && abs([dict get $noise fmin] - $hand) < 1e-9
        ? "ok" : "$result; B_s,opt $bsopt, F_min [dict get $noise fmin], hand F at Y_s,opt $hand"}
} -result ok

case design-noise-factor {noise_factor equals the hand noise factor at Y_s,opt and at 20 + j10 mS} -body {
    set noise [design_noise $design_reactive]
    set faults {}
    foreach ys [list [dict get $noise ysopt] {0.02 0.01}] {
        set got [stelix::noise_factor $noise $ys]
        set hand [design_reactive_factor $ys]
        if {abs($got - $hand) > 1e-9} {
            lappend faults "at $ys: $got, hand $hand"
        }
    }
    expr {$faults eq {} ? "ok" : [join $faults "; "]}
} -result ok

case design-pad-impedance {50 ohm behind 90 fF at 17.35 GHz} -body {
    lmap part [stelix::pad_impedance] {format %.2f $part}
} -result {40.30 -19.77}

case design-bar-inductance {TopMetal2 bar of 50 x 10 x 3 um} -body {
    format %.1f [expr {[stelix::bar_inductance 50e-6 10e-6 3e-6] * 1e12}]
} -result 26.0

# The whole design at tt, at the density of the committed sizing
proc design_lna {} {
    design_once lna_design {
        set committed [stelix::read_dict_file blocks/lna/sizing.tcl sizing]
        stelix::lna_design pi [dict get $committed q1_per_emitter] tt [design_folder lna_design]
    }
}

# 30 um feed of 10 by 3 um, l w t in m:
# 2e-7 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l] = 12.757 pH
case design-feed-inductance {lna_design takes the 30 by 10 um feed bar off L_E} -body {
    set l 30e-6
    set perimeter 13e-6
    set hand [expr {2e-7 * $l * (log(2 * $l / $perimeter) + 0.5 + 0.2235 * $perimeter / $l)}]
    set feed [dict get [design_lna] predicted l_e_feed]
    expr {abs($feed / $hand - 1) < 1e-6 ? "ok" : "feed $feed H, hand $hand H"}
} -result ok

# ==================================================================
# Input networks
# ==================================================================

set design_pad_real [lindex [stelix::pad_impedance] 0]

# the L-match reaches Re{Z_pad} only, so Zs_opt takes that real part
foreach {label zs_opt} [list inductive [list $design_pad_real 60.0] capacitive [list $design_pad_real -10.0]] {
    case design-l-match-$label "the L-match form presents Zs_opt $zs_opt at the base" -body {
        set network [stelix::input_l_match $zs_opt]
        set presented [stelix::input_source_impedance $network]
        expr {[design_close $presented $zs_opt 0.1] && [dict get $network c_b] == 0
            ? "ok" : "presents [design_format $presented] ohm"}
    } -result ok
}

foreach {label zs_opt} {inductive {126.1 132.0} capacitive {80.0 -20.0}} {
    case design-pi-$label "the pi form presents Zs_opt $zs_opt at the base" -body {
        set network [stelix::input_pi $zs_opt]
        set presented [stelix::input_source_impedance $network]
        expr {[design_close $presented $zs_opt 0.1] && [dict get $network c_b] > 0
            ? "ok" : "presents [design_format $presented] ohm"}
    } -result ok
}

proc design_accepted {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

foreach {label factor result} {
    over-past    1.101 refused
    over-inside  1.099 accepted
    under-inside 0.901 accepted
    under-past   0.899 refused
} {
    case design-l-match-real-$label "Re{Zs_opt} at $factor x Re{Z_pad}" -body {
        set outcome [design_accepted {stelix::input_l_match [list [expr {$factor * $design_pad_real}] 30.0]}]
        expr {$outcome eq "accepted" ? $outcome : [string match {*the L-match form reaches 40.3 ohm*} $outcome] ? "refused" : $outcome}
    } -result $result
}

# L_B is zero where Im{Zs_opt} = X_pad - 1 / (w C_in)
set design_least_reactance [expr {[lindex [stelix::pad_impedance] 1] - 1.0 / ([stelix::omega] * $stelix::input_block)}]

foreach {label offset result} {past -0.01 refused inside 0.01 accepted} {
    case design-l-match-series-$label "Im{Zs_opt} $offset ohm from the least reactance" -body {
        design_accepted {stelix::input_l_match [list $design_pad_real [expr {$design_least_reactance + $offset}]]}
    } -result [expr {$result eq "accepted" ? "accepted" : [format "stelix: the L-match form needs a series capacitance (%.1f ohm)" $offset]}]
}

foreach {label factor result} {past 0.999 refused inside 1.001 accepted} {
    case design-pi-step-$label "the pi form from Zs_opt of $factor x Re{Z_pad}, real" -body {
        set outcome [design_accepted {stelix::input_pi [list [expr {$factor * $design_pad_real}] 0.0]}]
        expr {$outcome eq "accepted" ? $outcome : [string match {*cannot step 40.3 ohm up*} $outcome] ? "refused" : $outcome}
    } -result $result
}

# under Re{Z_pad} with a large reactance C_b turns inductive
case design-pi-negative-cb {Zs_opt 30 + j100 ohm needs a negative C_b} -body {
    stelix::input_pi {30.0 100.0}
} -returnCodes error -result {stelix: the pi form needs a negative C_b}

# C_in is the 1 pF DC block in both forms and L_B takes up what is
# left in series: X_L = X_opt - X_pad + 1 / (w C_in) in the L-match,
# with X_a = sqrt(R_pad / G_opt - R_pad^2) for X_opt in the pi form.
# Z_pad is 50 ohm behind 90 fF.
proc design_hand_pad {} {
    set w [expr {2 * 3.141592653589793 * 17.35e9}]
    set b [expr {$w * 90e-15}]
    set d [expr {0.02 ** 2 + $b ** 2}]
    return [list $w [expr {0.02 / $d}] [expr {-$b / $d}]]
}

proc design_hand_network {network c_in l_b} {
    set found [list [dict get $network c_in] [dict get $network l_b]]
    if {abs([lindex $found 0] / $c_in - 1) < 1e-9 && abs([lindex $found 1] / $l_b - 1) < 1e-6} {
        return ok
    }
    return "C_in and L_B $found, hand $c_in $l_b"
}

case design-l-match-hand {C_in and L_B of the L-match form for Zs_opt of R_pad + j60 ohm} -body {
    lassign [design_hand_pad] w rpad xpad
    set l_b [expr {(60.0 - $xpad + 1.0 / ($w * 1e-12)) / $w}]
    design_hand_network [stelix::input_l_match [list $rpad 60.0]] 1e-12 $l_b
} -result ok

case design-pi-hand {C_in and L_B of the pi form for Zs_opt of 126.1 + j132 ohm} -body {
    lassign [design_hand_pad] w rpad xpad
    set gopt [expr {126.1 / (126.1 ** 2 + 132.0 ** 2)}]
    set xa [expr {sqrt($rpad / $gopt - $rpad ** 2)}]
    set l_b [expr {($xa - $xpad + 1.0 / ($w * 1e-12)) / $w}]
    design_hand_network [stelix::input_pi {126.1 132.0}] 1e-12 $l_b
} -result ok

# ==================================================================
# Shunt-L series-C match
# ==================================================================

# Y_s 10 + j5 mS into 25 + j10 ohm. X' = -sqrt(25 / 0.01 - 25^2),
# C = 1 / (w (10 - X')), L = 1 / (w (-X' / 2500 + 0.005)).
case design-shunt-l-series-c-hand {hand L and C, and the match is conjugate at the source} -body {
    set ysource {0.01 0.005}
    set zload {25.0 10.0}
    lassign [stelix::shunt_l_series_c $ysource $zload] l c
    set w [stelix::omega]
    set xprime [expr {-sqrt(1875.0)}]
    set hand_c [expr {1.0 / ($w * (10.0 - $xprime))}]
    set hand_l [expr {1.0 / ($w * (-$xprime / 2500.0 + 0.005))}]
    set branch [/ {1.0 0.0} [+ $zload [list 0.0 [expr {-1.0 / ($w * $c)}]]]]
    set seen [+ $branch [list 0.0 [expr {-1.0 / ($w * $l)}]]]
    expr {abs($l / $hand_l - 1) < 1e-9 && abs($c / $hand_c - 1) < 1e-9
        && [design_close $seen [conj $ysource] 1e-9]
        ? [format "%.4f nH %.2f fF" [expr {$l * 1e9}] [expr {$c * 1e15}]] : "L $l, C $c, the network shows [design_format $seen] S"}
} -result {0.4110 nH 172.10 fF}

foreach {label load result} {
    past   {100.1 10.0} {stelix: a shunt-L series-C match cannot step 100.1 ohm up to 100.0 ohm}
    inside {99.9 10.0}  accepted
} {
    case design-shunt-l-series-c-step-$label "a load of $load ohm from 100 ohm" -body {
        design_accepted {stelix::shunt_l_series_c {0.01 0.0} $load}
    } -result $result
}

case design-shunt-l-series-c-shunt-c {a source too capacitive for a shunt L} -body {
    stelix::shunt_l_series_c {0.01 -0.02} {25.0 10.0}
} -returnCodes error -result {stelix: the shunt arm of the match must be a capacitor, not an inductor}

case design-shunt-l-series-c-negative-c {a load too capacitive for a series C} -body {
    stelix::shunt_l_series_c {0.01 0.005} {25.0 -50.0}
} -returnCodes error -result {stelix: the series capacitor of the match comes out negative}

# ==================================================================
# Emitter count
# ==================================================================

proc design_count {wanted args} {
    set count [stelix::emitter_count 2e-3 [expr {2e-3 / $wanted}] {*}$args]
    return [list [dict get $count nx] [dict get $count instances] [dict get $count emitters]]
}

# 4 x Nx 10 is 4.8 % short of 42, where 6 x Nx 7 and 7 x Nx 6 are exact
case design-count-largest {the largest Nx within 5 % is taken before an exact count} -body {
    design_count 42.0
} -result {10 4 40}

case design-count-tolerance-inside {40 emitters for 42.08, 4.94 % short} -body {
    design_count 42.08
} -result {10 4 40}

case design-count-tolerance-past {42 emitters for 42.12, where 40 is 5.03 % short} -body {
    design_count 42.12
} -result {7 6 42}

# For 7.4 no count is within 5 %. The loop meets 4 x Nx 2, 8.1 % over,
# before 7 x Nx 1, 5.4 % under.
case design-count-nearest {the nearest count when none is within 5 %} -body {
    design_count 7.4
} -result {1 7 7}

# Within 1 %, 4 x Nx 9 and 5 x Nx 7 lie either side of 35.5.
foreach {wanted result} {35.6 {9 4 36} 35.4 {7 5 35}} {
    case design-count-nearest-$wanted "the nearest of two counts either side, for $wanted" -body {
        design_count $wanted 4 0.01
    } -result $result
}

case design-count-least-instances {20 emitters as 4 x Nx 5, not 2 x Nx 10} -body {
    design_count 20.0
} -result {5 4 20}

case design-count-least-instances-few {3 emitters wanted still give four instances} -body {
    design_count 3.0
} -result {1 4 4}

foreach {label budget per_emitter result} {
    budget-least      1e-5     1e-6     accepted
    budget-under      0.999e-5 1e-6     budget
    budget-most       0.05     0.01     accepted
    budget-over       0.0501   0.01     budget
    per-emitter-least 2e-3     1e-6     accepted
    per-emitter-under 2e-3     0.999e-6 per_emitter
    per-emitter-most  2e-3     0.01     accepted
    per-emitter-over  2e-3     0.01001  per_emitter
    budget-text       2mA      1e-4     budget
    per-emitter-text  2e-3     {}       per_emitter
} {
    case design-count-limit-$label "emitter_count of $budget A at $per_emitter A an emitter" -body {
        set code [error_code_of {stelix::emitter_count $budget $per_emitter}]
        expr {$code eq "no error" ? "accepted" : [lindex $code 0]}
    } -result $result
}

# ==================================================================
# Spirals
# ==================================================================

set design_widths $stelix::spiral_widths

foreach widths {{4 8} {8 4}} {
    case design-spiral-best-q-[join $widths -] "the better Q of widths $widths for 0.6 nH in two turns" -body {
        set stelix::spiral_widths 4
        set narrow [stelix::spiral_for L_B 0.6e-9 2]
        set stelix::spiral_widths $widths
        set best [stelix::spiral_for L_B 0.6e-9 2]
        expr {[dict get $best w] == 8 && [dict get $best q] > [dict get $narrow q]
            && abs([dict get $best inductance] / 0.6e-9 - 1) < 1e-3
            ? "ok" : "picked $best over $narrow"}
    } -cleanup {
        set stelix::spiral_widths $design_widths
    } -result ok
}

# least one-turn inductance of the widths tried
proc design_spiral_floor {} {
    set floor {}
    foreach w $stelix::spiral_widths {
        set d [stelix::spiral_least_diameter $w $stelix::spiral_space 1]
        set inductance [dict get [stelix::spiral_at_band $w $stelix::spiral_space $d 1] inductance]
        if {$floor eq "" || $inductance < $floor} {
            set floor $inductance
        }
    }
    return $floor
}

case design-spiral-floor-past {L_E 0.1 % under the one-turn floor is refused with STELIX FLOOR} -body {
    set request [expr {0.999 * [design_spiral_floor]}]
    catch {stelix::spiral_for L_E $request 1} message options
    list [dict get $options -code] [dict get $options -errorcode] [string match {*under the floor*} $message]
} -result {1 {STELIX FLOOR} 1}

case design-spiral-floor-inside {L_E 0.1 % over the floor is drawn at its own value, not clamped} -body {
    set request [expr {1.001 * [design_spiral_floor]}]
    set spiral [stelix::spiral_for L_E $request 1]
    set inductance [dict get $spiral inductance]
    expr {[dict get $spiral turns] == 1 && abs($inductance / $request - 1) < 5e-4
        ? "ok" : "asked $request H, drew $spiral"}
} -result ok

case design-spiral-none {3 nH in one turn fails, but not as a floor} -body {
    catch {stelix::spiral_for L_E 3e-9 1} message options
    list [dict get $options -errorcode] $message
} -result {NONE {stelix: no spiral of turns 1 gives L_E of 3000.0 pH}}

case design-spiral-zero {0 H is refused} -body {
    stelix::spiral_for L_E 0 1
} -returnCodes error -result {stelix: L_E of 0 H cannot be drawn}

# ==================================================================
# Nelder-Mead
# ==================================================================

proc design_quadratic {centre point} {
    lassign $centre a b
    lassign $point x y
    return [expr {($x - $a) ** 2 + 3 * ($y - $b) ** 2 + 0.5 * ($x - $a) * ($y - $b)}]
}

foreach centre {{1.0 -2.0} {-3.0 0.5}} {
    case design-nelder-mead-[join $centre _] "a quadratic with its minimum at $centre" -body {
        lassign [stelix::nelder_mead [list design_quadratic $centre] {0.0 0.0} {0.5 0.5} 400 1e-14] point value count
        expr {[design_distance $point $centre] < 1e-5 && $value < 1e-10 && $count <= 400
            ? "ok" : "point $point, value $value, $count evaluations"}
    } -result ok
}

case design-nelder-mead-limit {20 evaluations stop the search with the least point seen} -body {
    set seen {}
    proc design_logged {point} {
        lappend ::seen [design_quadratic {1.0 -2.0} $point]
        return [lindex $::seen end]
    }
    lassign [stelix::nelder_mead design_logged {0.0 0.0} {0.5 0.5} 20] point value count
    expr {$count <= 22 && $count == [llength $seen] && $value == [tcl::mathfunc::min {*}$seen]
        ? "ok" : "$count evaluations, [llength $seen] seen, value $value"}
} -result ok

# shifted bowl in three variables, least value 2 at {0.3 -1.7 2.2},
# off the lattice of the first steps
proc design_bowl {point} {
    lassign $point x y z
    set dx [expr {$x - 0.3}]
    set dy [expr {$y + 1.7}]
    set dz [expr {$z - 2.2}]
    return [expr {2.0 + $dx ** 2 + 2 * $dy ** 2 + 0.5 * $dz ** 2 + 0.4 * $dx * $dz}]
}

proc design_bowl_distance {point} {
    lassign $point x y z
    return [expr {hypot(hypot($x - 0.3, $y + 1.7), $z - 2.2)}]
}

# every evaluation of design_counted is logged in ::seen
proc design_counted {point} {
    lappend ::seen [design_bowl $point]
    return [lindex $::seen end]
}

case design-nelder-mead-bowl {a shifted bowl in three variables is found to 1e-5} -body {
    lassign [stelix::nelder_mead design_bowl {0.0 0.0 0.0} {0.25 0.25 0.25} 1000 1e-14] point value count
    expr {[design_bowl_distance $point] < 1e-5 && $value - 2.0 < 1e-10 && $count <= 1000
        ? "ok" : "point $point, value $value, $count evaluations"}
} -result ok

case design-nelder-mead-tolerance {a loose tolerance ends the search before the evaluation limit} -body {
    lassign [stelix::nelder_mead design_bowl {0.0 0.0 0.0} {0.25 0.25 0.25} 2000 1e-6] point value count
    expr {$count < 2000 && $value - 2.0 < 1e-4 ? "ok" : "point $point, value $value, $count evaluations"}
} -result ok

# 1 and 3 stop inside the first simplex of four points
foreach limit {1 3 4 25 60} {
    case design-nelder-mead-limit-$limit "the bowl is evaluated exactly $limit times and the least point seen is returned" -body {
        set seen {}
        lassign [stelix::nelder_mead design_counted {0.0 0.0 0.0} {0.25 0.25 0.25} $limit] point value count
        expr {$count == $limit && [llength $seen] == $limit && $value == [tcl::mathfunc::min {*}$seen]
            && [design_bowl $point] == $value
            ? "ok" : "$count evaluations, [llength $seen] seen, value $value at $point"}
    } -result ok
}

foreach {label limit} {zero 0 negative -5 word ten fraction 2.5} {
    case design-nelder-mead-limit-$label "an evaluation limit of $limit is refused" -body {
        stelix::nelder_mead design_bowl {0.0 0.0 0.0} {0.25 0.25 0.25} $limit
    } -returnCodes error -result "stelix: nelder_mead needs a whole number of evaluations above 0, not $limit"
}

case design-nelder-mead-cost-error {an error of the cost ends the search with that error and leaves no state} -body {
    proc design_failing {point} {
        if {[lindex $point 0] > 0.1} {
            error "no figure at $point" {} {DESIGN COST}
        }
        return [design_bowl $point]
    }
    set failed [catch {stelix::nelder_mead design_failing {0.0 0.0 0.0} {0.25 0.25 0.25} 100} message options]
    list $failed [dict get $options -errorcode] [string match "no figure at *" $message] \
        [info vars ::stelix::search\[0-9\]*]
} -result {1 {DESIGN COST} 1 {}}

# ==================================================================
# Complex solve
# ==================================================================

proc design_solution {x expected} {
    foreach z $x want $expected {
        if {![design_close $z $want 1e-12]} {
            return "x [lmap z $x {design_format $z}]"
        }
    }
    return ok
}

# (1 + j) x1 + 2 x2 = 6 + 2j and 3 x1 + (4 - j) x2 = 12 - j for
# x = {1 - j, 2 + j}
case design-solve-hand {a 2 x 2 complex system against its hand solution} -body {
    design_solution [stelix::complex_solve {{{1.0 1.0} {2.0 0.0}} {{3.0 0.0} {4.0 -1.0}}} \
        {{6.0 2.0} {12.0 -1.0}}] {{1.0 -1.0} {2.0 1.0}}
} -result ok

# (1 + j) x2 = 1 - j and 2 x1 + x2 = 2 - j for x = {1, -j}
case design-solve-pivot {a zero on the diagonal is pivoted away} -body {
    design_solution [stelix::complex_solve {{{0.0 0.0} {1.0 1.0}} {{2.0 0.0} {1.0 0.0}}} \
        {{1.0 -1.0} {2.0 -1.0}}] {{1.0 0.0} {0.0 -1.0}}
} -result ok

# the second row is (1 - j) times the first
case design-solve-singular {a singular matrix is refused} -body {
    stelix::complex_solve {{{1.0 1.0} {2.0 0.0}} {{2.0 0.0} {2.0 -2.0}}} {{1.0 0.0} {1.0 0.0}}
} -returnCodes error -result {stelix: singular nodal matrix at column 1}

case design-solve-zero-column {a matrix with a zero first column is refused} -body {
    stelix::complex_solve {{{0.0 0.0} {1.0 0.0}} {{0.0 0.0} {2.0 0.0}}} {{1.0 0.0} {1.0 0.0}}
} -returnCodes error -result {stelix: singular nodal matrix at column 0}

# Row 2 is the first pivot, and 0.3 - (0.1 / 0.3) 0.9 leaves -5.6e-17,
# not 0.
case design-solve-singular-rounding {a matrix singular but for rounding is refused} -body {
    stelix::complex_solve {{{0.1 0.0} {0.3 0.0}} {{0.3 0.0} {0.9 0.0}}} {{1.0 0.0} {1.0 0.0}}
} -returnCodes error -result {stelix: singular nodal matrix at column 1}

# The least pivot is 1e-12 of the largest entry. Scaling the whole
# matrix moves no pivot across it.
foreach {label pivot scale expected} {
    inside      1.1e-12 1.0   ok
    past        0.9e-12 1.0   {stelix: singular nodal matrix at column 1}
    inside-tiny 1.1e-12 1e-15 ok
    past-tiny   0.9e-12 1e-15 {stelix: singular nodal matrix at column 1}
} {
    case design-solve-pivot-$label "a second pivot of $pivot of the first, the matrix scaled by $scale" -body {
        set matrix [list [list [list $scale 0.0] {0.0 0.0}] [list {0.0 0.0} [list [expr {$pivot * $scale}] 0.0]]]
        set rhs [list [list $scale 0.0] [list [expr {$pivot * $scale}] 0.0]]
        if {[catch {stelix::complex_solve $matrix $rhs} x]} {
            return $x
        }
        design_solution $x {{1.0 0.0} {1.0 0.0}}
    } -result $expected
}

# ==================================================================
# Capacitors and resistors
# ==================================================================

# 1.5 w^2 + 0.16 w fF for a square unit of side w um
proc design_mim_capacitance {side} {
    return [expr {$stelix::mim_area * $side ** 2 + 4 * $stelix::mim_perimeter * $side}]
}

proc design_mim {capacitance {rf 1}} {
    set mim [stelix::mim_for C $capacitance $rf]
    return [list [dict get $mim device] [format %.2f [dict get $mim w]] [dict get $mim units]]
}

foreach {side rf result} {
    6.99  1 {cap_cmim 6.99 1}
    7.00  1 {cap_rfcmim 7.00 1}
    7.01  1 {cap_rfcmim 7.01 1}
    7.01  0 {cap_cmim 7.01 1}
    75.00 1 {cap_rfcmim 75.00 1}
} {
    case design-mim-$side-$rf "a unit of side $side um, RF $rf" -body {
        design_mim [design_mim_capacitance $side] $rf
    } -result $result
}

case design-mim-split-two {just over one 75 um unit splits into two equal units} -body {
    set capacitance [design_mim_capacitance 75.05]
    set mim [stelix::mim_for C $capacitance]
    list [dict get $mim units] [expr {abs([dict get $mim capacitance] / $capacitance - 1) < 1e-3}]
} -result {2 1}

case design-mim-split-three {just over two 75 um units splits into three} -body {
    dict get [stelix::mim_for C [expr {2 * [design_mim_capacitance 75.05]}]] units
} -result 3

foreach {label capacitance result} [list \
    zero     0.0                           {stelix: C of 0.0 F cannot be drawn} \
    negative -1e-15                        {stelix: C of -1e-15 F cannot be drawn} \
    under    [design_mim_capacitance 1.19] [format "stelix: C of %.2f fF is under the least cap_cmim" [expr {[design_mim_capacitance 1.19] * 1e15}]] \
    inside   [design_mim_capacitance 1.21] accepted] {
    case design-mim-least-$label "mim_for of $capacitance F" -body {
        design_accepted {stelix::mim_for C $capacitance}
    } -result $result
}

# l = (R - 70 / w) (w + 0.012) / 260 = 4.7592 um, on a 10 nm grid.
# The 12 nm of width is what ngspice's rppd reads: 647.55 ohm for w 2,
# l 4.74 um against 647.52 by this form.
case design-rppd-hand {650 ohm at w 2 um} -body {
    dict get [stelix::rppd_for R 650.0 2.0] l
} -result 4.76

foreach {label resistance result} {
    past     198.3  {stelix: R of 198.3 ohm needs an rppd under 0.5 um long at w 1 um}
    inside   198.6  accepted
    negative -100.0 {stelix: R of -100.0 ohm needs an rppd under 0.5 um long at w 1 um}
} {
    case design-rppd-least-$label "rppd_for of $resistance ohm at w 1 um" -body {
        design_accepted {stelix::rppd_for R $resistance}
    } -result $result
}

# ==================================================================
# Files
# ==================================================================

case design-dict-round-trip {a dict written by write_dict_file reads back equal} -body {
    set value {budget 2.0e-3 pi {nx 1 instances 11 zs_opt {127.4 129.0}}}
    set path [file join [design_folder files] round_trip.tcl]
    stelix::write_dict_file $path noise_match "written by tests/design.test" $value
    set read [stelix::read_dict_file $path noise_match]
    expr {[dict keys $read] eq [dict keys $value] && [dict values $read] eq [dict values $value]}
} -result 1

case design-dict-good {a good case file reads} -body {
    dict get [stelix::read_dict_file [design_case dict_good.tcl] noise_match] pi instances
} -result 11

case design-dict-missing {a missing file fails} -body {
    stelix::read_dict_file [design_case dict_absent.tcl] noise_match
} -returnCodes error -match glob -result {stelix: no file *design_dict_absent.tcl}

case design-dict-odd {a dict with a key and no value fails} -body {
    stelix::read_dict_file [design_case dict_odd.tcl] noise_match
} -returnCodes error -match glob -result {stelix: *design_dict_odd.tcl does not hold a dict noise_match}

case design-dict-unclosed {a file cut off before its closing brace fails} -body {
    stelix::read_dict_file [design_case dict_unclosed.tcl] noise_match
} -returnCodes error -match glob -result {*missing close-brace*}

case design-dict-other {a file that sets another variable fails} -body {
    stelix::read_dict_file [design_case dict_other.tcl] noise_match
} -returnCodes error -match glob -result {stelix: *design_dict_other.tcl*noise_match*}

case design-jcopt-missing {a missing jcopt file fails} -body {
    stelix::jcopt_read [design_case jcopt_absent.csv]
} -returnCodes error -match glob -result {stelix: *design_jcopt_absent.csv is missing}

case design-jcopt-cut {a jcopt file cut in the middle of a row fails} -body {
    stelix::jcopt_read [design_case jcopt_cut.csv]
} -returnCodes error -match glob -result {*8 fields where the header has 16*}

case design-jcopt-dict-file {a noise-match file read as jcopt fails} -body {
    stelix::jcopt_read [design_case dict_good.tcl]
} -returnCodes error -match glob -result {*has no column*}

# ==================================================================
# Second simulations
# ==================================================================
#
# ngspice's .sp noise is normalised to 4kT at the circuit temperature
# (300.15 K at tt), so the decks refer NF_min to 290 K as
# 1 + (F - 1) T / 290. The equations normalise to 4k x 290 with every
# resistor at the device temperature.

# A deck of tests/cases after its title line gets the tt models and
# any extra lines, and its .param lines take the values given. The
# bias loop must land on the collector current and 1.2 V.
proc design_simulate {case name params {lines {}}} {
    set text [split [stelix::read_text [design_case $case.sp]] \n]
    set body [join [lrange $text 1 end] \n]
    dict for {param value} $params {
        set body [stelix::jcopt_set_param $body $param $value]
    }
    set deck [join [list [lindex $text 0] [stelix::spice_header tt] {*}$lines $body] \n]
    set output [stelix::spice_run [design_folder spice] $name $deck]
    set figures [stelix::spice_figures $output {ic_a vce_v kelvin nfmin_db sopt_re sopt_im}]
    set ic [dict get $figures ic_a]
    set vce [dict get $figures vce_v]
    if {abs($ic / [dict get $params ic] - 1) > 1e-3 || abs($vce - $stelix::design_vce) > 5e-3} {
        error "design: $name ran at I_C $ic A, V_CE $vce V"
    }
    return $figures
}

proc design_complex {figures name} {
    return [list [dict get $figures ${name}_re] [dict get $figures ${name}_im]]
}

# Y = (I - S)(I + S)^-1 / z0, in closed form
proc design_s_to_y {s z0} {
    lassign $s row1 row2
    lassign $row1 s11 s12
    lassign $row2 s21 s22
    set one {1.0 0.0}
    set cross [* $s12 $s21]
    set scale [* [- [* [+ $one $s11] [+ $one $s22]] $cross] [list $z0 0.0]]
    set y11 [* [- $one $s11] [+ $one $s22]]
    set y22 [* [+ $one $s11] [- $one $s22]]
    set y11 [/ [+ $y11 $cross] $scale]
    set y12 [/ [* $s12 {-2.0 0.0}] $scale]
    set y21 [/ [* $s21 {-2.0 0.0}] $scale]
    set y22 [/ [+ $y22 $cross] $scale]
    return [list [list $y11 $y12] [list $y21 $y22]]
}

case design-s-to-y {a 50 ohm series resistor between 50 ohm ports} -body {
    set y [design_s_to_y [list [list {0.333333333333333 0} {0.666666666666667 0}] [list {0.666666666666667 0} {0.333333333333333 0}]] 50.0]
    lmap row $y {lmap entry $row {format %.6f [lindex $entry 0]}}
} -result {{0.020000 -0.020000} {-0.020000 0.020000}}

# ------------------------------------------------------------------
# Pi model of one device
# ------------------------------------------------------------------

proc design_device {} {
    design_once device {
        set op [stelix::hbt_operating_point 10 2e-3 tt [design_folder operating_points]]
        set model [stelix::hbt_noise $op 1 $::design_frequency]
        set figures [design_simulate device device {nx 10 ic 2e-3 vce 1.2}]
        set s {}
        foreach row {1 2} {
            lappend s [lmap column {1 2} {design_complex $figures s${row}_$column}]
        }
        dict create model $model figures $figures y [design_s_to_y $s 50.0]
    }
}

# the error is taken on the complex entry, so it bounds the magnitude
foreach {entry row column} {y11 0 0 y12 0 1 y21 1 0 y22 1 1} {
    case design-device-$entry "$entry of npn13G2 Nx 10 at 2 mA within 5 % of ngspice" -body {
        set device [design_device]
        set simulated [lindex [dict get $device y] $row $column]
        set model [lindex [dict get $device model y] $row $column]
        set error [expr {[design_distance $model $simulated] / [mod $simulated]}]
        expr {$error < 0.05 ? "ok" : "model [design_format $model] S, ngspice [design_format $simulated] S"}
    } -result ok
}

case design-device-nfmin {NF_min of the Pi model within 0.1 dB of ngspice} -body {
    set device [design_device]
    set model [dict get $device model nfmin_db]
    set simulated [dict get $device figures nfmin_db]
    expr {abs($model - $simulated) < 0.1 ? "ok" : "model $model dB, ngspice $simulated dB"}
} -result ok

# The operating point reads the device at its own temperature, the
# ambient of the corner plus the dissipation times R_th.
foreach {corner celsius} {tt 27 slow_hot 85} {
    case design-device-temperature-$corner "npn13G2 Nx 10 at 2 mA and $corner sits at $celsius C + P R_th within 0.1 K" -body {
        set op [stelix::hbt_operating_point 10 2e-3 $corner [design_folder operating_points]]
        set rise [expr {[dict get $op p] * [dict get $op card_rth]}]
        set hand [expr {$celsius + 273.15 + $rise}]
        expr {abs([dict get $op tdev] - $hand) < 0.1 && $rise > 1.0
            ? "ok" : "T_dev [dict get $op tdev] K, hand $hand K"}
    } -result ok
}

# 3.26 kohm (4 / Nx)^0.9 on the kit's card
case design-device-rth {R_th of npn13G2 Nx 10 is the kit's card value} -body {
    set op [stelix::hbt_operating_point 10 2e-3 tt [design_folder operating_points]]
    format %.1f [dict get $op card_rth]
} -result [format %.1f [expr {3260 * (4 / 10.0) ** 0.9}]]

case design-device-sopt {S_opt of the Pi model within 0.1 of ngspice} -body {
    set device [design_device]
    set model [stelix::reflection [/ {1.0 0.0} [dict get $device model ysopt]]]
    set simulated [design_complex [dict get $device figures] sopt]
    expr {[design_close $model $simulated 0.1] ? "ok" : "model [design_format $model], ngspice [design_format $simulated]"}
} -result ok

# ------------------------------------------------------------------
# First stage with its input network
# ------------------------------------------------------------------
#
# L_E is set for the same collector load as port 2 of the run. A scan
# of that load with the equations found a simultaneous match at both
# budgets for the pi form at 25 ohm and for the L-match form at 10 ohm.
# At 25 ohm the S_opt of the L-match form lies about 0.2 from S11*.

# Current per emitter at J_C,opt, from the sweep of npn13G2 Nx 10 run
# here, so that the test does not need make size first
proc design_jc_per_emitter {} {
    design_once jcopt {
        set rows [stelix::jcopt_device npn13G2 10 0.9 tt]
        expr {[dict get [stelix::jcopt_optimum $rows npn13G2 10 0.9] ic_per_emitter_ma] * 1e-3}
    }
}

# reflection at port 1 of the input network with z at the base
proc design_port_reflection {network z} {
    set w [stelix::omega]
    set y [+ [/ {1.0 0.0} $z] [list 0.0 [expr {$w * [dict get $network c_b]}]]]
    set z [+ [/ {1.0 0.0} $y] \
        [list 0.0 [expr {$w * [dict get $network l_b] - 1.0 / ($w * [dict get $network c_in])}]]]
    set y [+ [/ {1.0 0.0} $z] [list 0.0 [expr {$w * $stelix::pad_capacitance}]]]
    return [stelix::reflection [/ {1.0 0.0} $y]]
}

proc design_first_stage {form budget} {
    design_once stage-$form-$budget {
        set load [dict get $::design_load $form]
        set yl [list [expr {1.0 / $load}] 0.0]
        set folder [design_folder operating_points]
        set density [design_jc_per_emitter]
        if {$form eq "l_match"} {
            set density [stelix::l_match_density $budget $density tt $folder $yl]
        }
        set stage [stelix::first_stage $budget $density tt $folder $yl]
        set zs_opt [dict get $stage zs_opt]
        set network [expr {$form eq "pi" ? [stelix::input_pi $zs_opt] : [stelix::input_l_match $zs_opt]}]

        # A lossless network takes the source at the base back to the
        # port as the conjugate of what the port sees with Zs_opt* at
        # the base.
        set zin [/ {1.0 0.0} [stelix::input_admittance [dict get $stage noise y] $yl]]
        set s11 [design_port_reflection $network $zin]
        set sopt [conj [design_port_reflection $network [conj $zs_opt]]]

        set instances {}
        for {set k 1} {$k <= [dict get $stage instances]} {incr k} {
            lappend instances "Xq1_$k c1 b1 e1 0 npn13G2 Nx=[dict get $stage nx]"
        }
        set params [dict create l_e [dict get $stage l_e] c_pad $stelix::pad_capacitance \
            c_in [dict get $network c_in] l_b [dict get $network l_b] c_b [dict get $network c_b] \
            ic $budget z2 $load]
        set name [string map {. p} first_stage_${form}_[format %.1f [expr {$budget * 1e3}]]]
        set figures [design_simulate first_stage $name $params $instances]
        dict create density $density stage $stage network $network \
            s11 $s11 sopt $sopt figures $figures
    }
}

set design_budgets {2.0e-3 1.2e-3}

case design-count-pi-scaling {the pi form's emitter count scales with the budget within one instance} -body {
    set high [dict get [design_first_stage pi 2.0e-3] stage]
    set low  [dict get [design_first_stage pi 1.2e-3] stage]
    set gap [expr {[dict get $high emitters] - [dict get $low emitters] * 2.0 / 1.2}]
    set instance [expr {max([dict get $high nx], [dict get $low nx])}]
    expr {abs($gap) <= $instance ? "ok" : "[dict get $high emitters] and [dict get $low emitters] emitters"}
} -result ok

foreach form {pi l_match} {
    foreach budget $design_budgets {
        set label $form-[string map {. p} [format %.1f [expr {$budget * 1e3}]]]

        # At the L-match density Re{Zs_opt} sets the count more than the
        # budget does, so its count is held to budget over density.
        case design-count-$label "the $form count at [expr {$budget * 1e3}] mA is budget over density within one instance" -body {
            set run [design_first_stage $form $budget]
            set stage [dict get $run stage]
            set wanted [expr {$budget / [dict get $run density]}]
            expr {abs([dict get $stage emitters] - $wanted) <= [dict get $stage nx]
                ? "ok" : "[dict get $stage emitters] emitters for $wanted"}
        } -result ok

        case design-sopt-s11-$label "simulated S_opt within 0.1 of S11*, $form form at [expr {$budget * 1e3}] mA" -body {
            set figures [dict get [design_first_stage $form $budget] figures]
            set sopt [design_complex $figures sopt]
            set s11 [conj [design_complex $figures s11]]
            expr {[design_close $sopt $s11 0.1] ? "ok" : "S_opt [design_format $sopt], S11* [design_format $s11]"}
        } -result ok

        case design-sopt-equations-$label "simulated S_opt within 0.1 of the equations', $form form at [expr {$budget * 1e3}] mA" -body {
            set run [design_first_stage $form $budget]
            set sopt [design_complex [dict get $run figures] sopt]
            expr {[design_close $sopt [dict get $run sopt] 0.1]
                ? "ok" : "ngspice [design_format $sopt], equations [design_format [dict get $run sopt]]"}
        } -result ok

        case design-s11-equations-$label "simulated S11 within 0.05 of the equations', $form form at [expr {$budget * 1e3}] mA" -body {
            set run [design_first_stage $form $budget]
            set s11 [design_complex [dict get $run figures] s11]
            expr {[design_close $s11 [dict get $run s11] 0.05]
                ? "ok" : "ngspice [design_format $s11], equations [design_format [dict get $run s11]]"}
        } -result ok

        case design-nfmin-$label "simulated NF_min within 0.15 dB of the equations', $form form at [expr {$budget * 1e3}] mA" -body {
            set run [design_first_stage $form $budget]
            set simulated [dict get $run figures nfmin_db]
            set equations [dict get $run stage noise nfmin_db]
            expr {abs($simulated - $equations) < 0.15 ? "ok" : "ngspice $simulated dB, equations $equations dB"}
        } -result ok
    }
}

# ------------------------------------------------------------------
# L_E without a root
# ------------------------------------------------------------------

proc design_le_search {low high} {
    set stage [dict get [design_first_stage pi 2.0e-3] stage]
    set yl [list [expr {1.0 / [dict get $::design_load pi]}] 0.0]
    return [stelix::emitter_inductance [dict get $stage op] [dict get $stage instances] \
        $::design_frequency $low $high $yl]
}

proc design_le_root {} {
    return [dict get [design_first_stage pi 2.0e-3] stage l_e]
}

case design-le-high-past {a search that ends 0.1 % under the root fails} -body {
    design_le_search 2e-12 [expr {0.999 * [design_le_root]}]
} -returnCodes error -match glob -result {stelix: Re{Z_in} stays under Re{Zs_opt} up to L_E *}

case design-le-low-past {a search that starts 0.1 % over the root fails} -body {
    design_le_search [expr {1.001 * [design_le_root]}] 2e-9
} -returnCodes error -match glob -result {stelix: Re{Z_in} already exceeds Re{Zs_opt} at L_E *}

case design-le-low-inside {a search that starts 0.1 % under the root finds it} -body {
    set le_root [design_le_root]
    expr {abs([design_le_search [expr {0.999 * $le_root}] 2e-9] / $le_root - 1) < 1e-6}
} -result 1

# From 5 % under the root the first 10 % step passes the upper end,
# 0.1 % over the root.
case design-le-high-inside {a search that ends 0.1 % over the root finds it} -body {
    set le_root [design_le_root]
    expr {abs([design_le_search [expr {$le_root / 1.05}] [expr {1.001 * $le_root}]] / $le_root - 1) < 1e-6}
} -result 1

# ==================================================================
# Restarted search
# ==================================================================

# every point given to design_tallied is logged in ::tally
proc design_tallied {point} {
    lappend ::tally $point
    return [design_bowl $point]
}

# first point of the least value in a list of points of the bowl
proc design_least_point {points} {
    set values [lmap point $points {design_bowl $point}]
    return [lindex $points [lsearch -exact -real $values [tcl::mathfunc::min {*}$values]]]
}

# 12 evaluations end every run long before the tolerance would
foreach restarts {1 2 3} {
    case design-restarts-count-$restarts "a search of $restarts x 12 evaluations calls the cost [expr {12 * $restarts}] times and counts them" -body {
        set tally {}
        lassign [stelix::restarted_search design_tallied {0.0 0.0 0.0} {0.25 0.25 0.25} 12 $restarts] point value count
        expr {[llength $tally] == 12 * $restarts && $count == [llength $tally]
            ? "ok" : "[llength $tally] calls, $count counted"}
    } -result ok
}

case design-restarts-first-start {the first run starts at the given point} -body {
    set tally {}
    stelix::restarted_search design_tallied {0.1 -0.2 0.3} {0.25 0.25 0.25} 12 2
    lindex $tally 0
} -result {0.1 -0.2 0.3}

case design-restarts-second-start {the second run starts at the least point of the first, with a fresh simplex of the given step} -body {
    set tally {}
    stelix::restarted_search design_tallied {0.0 0.0 0.0} {0.25 0.25 0.25} 12 2
    set least [design_least_point [lrange $tally 0 11]]
    set expected [list $least]
    foreach axis {0 1 2} {
        lappend expected [lreplace $least $axis $axis [expr {[lindex $least $axis] + 0.25}]]
    }
    set simplex [lrange $tally 12 15]
    set far 0.0
    foreach point $simplex want $expected {
        set far [expr {max($far, [tcl::mathfunc::max {*}[lmap x $point y $want {expr {abs($x - $y)}}]])}]
    }
    expr {$least ne "0.0 0.0 0.0" && $far < 1e-12 ? "ok" : "simplex $simplex, least of the first run $least"}
} -result ok

case design-restarts-least {the least point and value of all runs are returned} -body {
    set tally {}
    lassign [stelix::restarted_search design_tallied {0.0 0.0 0.0} {0.25 0.25 0.25} 12 3] point value count
    set least [design_least_point $tally]
    expr {$point eq $least && $value == [design_bowl $least]
        ? "ok" : "returned $value at $point, least [design_bowl $least] at $least"}
} -result ok

foreach {label restarts} {zero 0 negative -1 word two fraction 1.5 empty {}} {
    case design-restarts-refused-$label "a run count of '$restarts' is refused before any evaluation" -body {
        set tally {}
        set failed [catch {stelix::restarted_search design_tallied {0.0 0.0 0.0} {0.25 0.25 0.25} 12 $restarts} message]
        list $failed $message [llength $tally]
    } -result [list 1 "stelix: restarted_search needs a whole number of restarts above 0, not $restarts" 0]
}

case design-restarts-evaluations-refused {an evaluation limit of 0 is refused by the search} -body {
    stelix::restarted_search design_bowl {0.0 0.0 0.0} {0.25 0.25 0.25} 0 2
} -returnCodes error -result {stelix: nelder_mead needs a whole number of evaluations above 0, not 0}
