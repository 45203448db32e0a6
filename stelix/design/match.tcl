# ------------------------------------------------------------------
# match.tcl  Input, interstage and output matching of the LNA
# ------------------------------------------------------------------

namespace eval stelix {
    variable design_frequency  17.35e9
    variable source_resistance 50.0

    # shunt arm of the input L-match, pad and its top-up
    variable pad_capacitance   90e-15

    # DC blocks that the matches absorb
    variable input_block       1.0e-12

    # spiral widths and turns tried for each inductance
    variable spiral_widths {3 4 5 6 8 10}
    variable spiral_space  2.1
    variable spiral_turns  {1 2 3 4}

    # least self-resonance of a spiral, as a multiple of the band
    # centre, and the largest outer diameter (um) that the floorplan
    # takes
    variable spiral_resonance_margin 2.0
    variable spiral_largest 160.0

    # cap_rfcmim range of w and l (um); the cap_cmim area and
    # perimeter capacitance are the kit's mim_area and mim_perimeter
    variable rfmim_range   {7.0 75.0}
}

proc stelix::omega {{frequency ""}} {
    variable design_frequency
    if {$frequency eq ""} {
        set frequency $design_frequency
    }
    return [expr {2 * 3.141592653589793 * $frequency}]
}

# ==================================================================
# Input forms
# ==================================================================

# impedance of the 50 ohm source behind the pad capacitance
proc stelix::pad_impedance {{capacitance ""}} {
    variable pad_capacitance
    variable source_resistance
    if {$capacitance eq ""} {
        set capacitance $pad_capacitance
    }
    return [pad_impedance_at $capacitance [omega]]
}

# L-match form: pad, C_in and L_B in series. The pad sets the real
# part, so Re{Zs_opt} must equal Re{Z_pad} within tolerance.
proc stelix::input_l_match {zs_opt {tolerance 0.1}} {
    variable input_block
    set pad [pad_impedance]
    lassign $pad rpad xpad
    lassign $zs_opt ropt xopt
    if {abs($ropt / $rpad - 1) > $tolerance} {
        error [format "stelix: the L-match form reaches %.1f ohm, Re{Zs_opt} is %.1f ohm" $rpad $ropt]
    }
    set series [expr {$xopt - $xpad + 1.0 / ([omega] * $input_block)}]
    if {$series <= 0} {
        error [format "stelix: the L-match form needs a series capacitance (%.1f ohm)" $series]
    }
    return [dict create form l_match c_in $input_block l_b [expr {$series / [omega]}] c_b 0.0]
}

# pi form: pad, C_in and L_B in series, C_b shunt at the base
proc stelix::input_pi {zs_opt} {
    variable input_block
    set pad [pad_impedance]
    lassign $pad rpad xpad
    set ys_opt [/ {1.0 0.0} $zs_opt]
    lassign $ys_opt gopt bopt
    set squared [expr {$rpad / $gopt - $rpad * $rpad}]
    if {$squared <= 0} {
        error [format "stelix: the pi form cannot step %.1f ohm up to Re{1/Ys_opt} %.1f ohm" $rpad [expr {1.0 / $gopt}]]
    }
    set xa [expr {sqrt($squared)}]
    set ba [expr {-$xa / ($rpad * $rpad + $xa * $xa)}]
    set cb [expr {($bopt - $ba) / [omega]}]
    if {$cb <= 0} {
        error "stelix: the pi form needs a negative C_b"
    }
    set series [expr {$xa - $xpad + 1.0 / ([omega] * $input_block)}]
    return [dict create form pi c_in $input_block l_b [expr {$series / [omega]}] c_b $cb]
}

# source impedance that an input network presents at the base,
# ideal elements
proc stelix::input_source_impedance {network {frequency ""}} {
    variable pad_capacitance
    set w [omega $frequency]
    set z [pad_impedance_at $pad_capacitance $w]
    set z [+ $z [list 0.0 [expr {$w * [dict get $network l_b] - 1.0 / ($w * [dict get $network c_in])}]]]
    set y [+ [/ {1.0 0.0} $z] [list 0.0 [expr {$w * [dict get $network c_b]}]]]
    return [/ {1.0 0.0} $y]
}

proc stelix::pad_impedance_at {capacitance w} {
    variable source_resistance
    return [/ {1.0 0.0} [list [expr {1.0 / $source_resistance}] [expr {$w * $capacitance}]]]
}

# ==================================================================
# Interstage and output
# ==================================================================

# Shunt L then series C from a source of admittance ysource to a
# load zload, for a conjugate match at the source side. Returns
# {l c}.
proc stelix::shunt_l_series_c {ysource zload} {
    lassign $ysource gs bs
    lassign $zload rl xl
    set squared [expr {$rl / $gs - $rl * $rl}]
    if {$squared <= 0} {
        error [format "stelix: a shunt-L series-C match cannot step %.1f ohm up to %.1f ohm" $rl [expr {1.0 / $gs}]]
    }
    set xprime [expr {-sqrt($squared)}]
    set c [expr {1.0 / ([omega] * ($xl - $xprime))}]
    if {$c <= 0} {
        error "stelix: the series capacitor of the match comes out negative"
    }
    set bprime [expr {-$xprime / ($rl * $rl + $xprime * $xprime)}]
    set susceptance [expr {$bprime + $bs}]
    if {$susceptance <= 0} {
        error "stelix: the shunt arm of the match must be a capacitor, not an inductor"
    }
    return [list [expr {1.0 / ([omega] * $susceptance)}] $c]
}

# Output: shunt L_2 at the collector, series C_2A, shunt C_2B at the
# pad, to 50 ohm
proc stelix::output_match {yout c2b} {
    variable source_resistance
    set zload [/ {1.0 0.0} [list [expr {1.0 / $source_resistance}] [expr {[omega] * $c2b}]]]
    lassign [shunt_l_series_c $yout $zload] l2 c2a
    return [dict create l_2 $l2 c_2a $c2a c_2b $c2b]
}

# ==================================================================
# Spiral geometry from an inductance
# ==================================================================

# L and Q at the band centre of one geometry, at 27 C
proc stelix::spiral_at_band {w s d turns} {
    variable design_frequency
    set model [spiral_model $w $s $d $turns]
    set result [spiral_l_q $model $design_frequency]
    dict set result resonance [spiral_resonance $model]
    return $result
}

# d (um, 10 nm grid) of turns turns at w that gives inductance, or {}
# when even the least d gives more or no d up to most does. d grows in
# steps of 15 % until it brackets the value, because past its
# self-resonance a large spiral reads negative.
proc stelix::spiral_diameter {inductance w turns {most 400.0}} {
    variable spiral_space
    set low [spiral_least_diameter $w $spiral_space $turns]
    set at_low [dict get [spiral_at_band $w $spiral_space $low $turns] inductance]
    if {$at_low > $inductance || $at_low < 0} {
        return {}
    }
    set high {}
    for {set d [expr {$low * 1.15}]} {$d <= $most} {set d [expr {$d * 1.15}]} {
        set value [dict get [spiral_at_band $w $spiral_space $d $turns] inductance]
        if {$value < 0} {
            return {}
        }
        if {$value >= $inductance} {
            set high $d
            break
        }
        set low $d
    }
    if {$high eq ""} {
        return {}
    }
    for {set step 0} {$step < 40 && $high - $low > 0.01} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set value [dict get [spiral_at_band $w $spiral_space $middle $turns] inductance]
        if {$value < $inductance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [format %.2f [expr {round(($low + $high) * 50.0) / 100.0}]]
}

# The geometry of best Q at the band centre with its self-resonance
# above the margin. turns limits the choice (L_E is one turn).
proc stelix::spiral_for {name inductance {turns_allowed ""} {widths ""}} {
    variable spiral_widths
    variable spiral_space
    variable spiral_turns
    variable spiral_resonance_margin
    variable spiral_largest
    variable design_frequency
    if {$turns_allowed eq ""} {
        set turns_allowed $spiral_turns
    }
    if {$widths eq ""} {
        set widths $spiral_widths
    }
    if {!($inductance > 0)} {
        error "stelix: $name of $inductance H cannot be drawn"
    }
    set best {}
    set floor {}
    foreach turns $turns_allowed {
        foreach w $widths {
            set least [spiral_least_diameter $w $spiral_space $turns]
            set at_least [dict get [spiral_at_band $w $spiral_space $least $turns] inductance]
            if {$floor eq "" || $at_least < $floor} {
                set floor $at_least
            }
            set d [spiral_diameter $inductance $w $turns]
            if {$d eq ""} continue
            set band [spiral_at_band $w $spiral_space $d $turns]
            if {[dict get [spiral_model $w $spiral_space $d $turns] outer_diameter] > $spiral_largest} continue
            set resonance [dict get $band resonance]
            if {$resonance ne "" && $resonance < $spiral_resonance_margin * $design_frequency} continue
            if {$best eq "" || [dict get $band q] > [dict get $best q]} {
                set best [dict create w $w s $spiral_space d $d turns $turns \
                    inductance [dict get $band inductance] q [dict get $band q]]
            }
        }
    }
    if {$best eq ""} {
        if {$floor ne "" && $inductance < $floor} {
            error [format "stelix: %s of %.1f pH is under the floor of %.1f pH of the spirals tried" \
                $name [expr {$inductance * 1e12}] [expr {$floor * 1e12}]] {} {STELIX FLOOR}
        }
        error [format "stelix: no spiral of turns %s gives %s of %.1f pH" $turns_allowed $name [expr {$inductance * 1e12}]]
    }
    return $best
}

# ==================================================================
# Capacitors
# ==================================================================

# capacitance (F) of units square MIM units of side (um)
proc stelix::mim_capacitance {side {units 1}} {
    return [expr {$units * [cmim_unit_ff $side $side] * 1e-15}]
}

# Square MIM unit(s) for capacitance. Above the cap_rfcmim lower size
# the kit's RF model is used, whose series inductance matters at
# 17.35 GHz; under it the kit's cap_cmim. Large values are split into
# equal parallel units.
proc stelix::mim_for {name capacitance {rf 1}} {
    variable mim_area
    variable mim_perimeter
    variable rfmim_range
    if {!($capacitance > 0)} {
        error "stelix: $name of $capacitance F cannot be drawn"
    }
    lassign $rfmim_range least most
    set units 1
    while {1} {
        set each [expr {$capacitance / $units}]
        # mim_area w^2 + 4 mim_perimeter w = C (F, um)
        set a $mim_area
        set b [expr {4 * $mim_perimeter}]
        set side [expr {(-$b + sqrt($b * $b + 4 * $a * $each)) / (2 * $a)}]
        if {$side <= $most} break
        incr units
    }
    set side [expr {round($side * 100.0) / 100.0}]
    if {$side < 1.2} {
        error [format "stelix: %s of %.2f fF is under the least cap_cmim" $name [expr {$capacitance * 1e15}]]
    }
    set device [expr {$rf && $side >= $least ? "cap_rfcmim" : "cap_cmim"}]
    return [dict create device $device w $side l $side units $units capacitance [mim_capacitance $side $units]]
}

# ==================================================================
# Step 3 of make size
# ==================================================================

namespace eval stelix {
    # Least S21 at slow_hot on the schematic (dB): the s21_db limit of
    # the specification (signoff/lna.limits.toml), 18 dB, plus a margin
    # of 2 dB for what extraction takes from S21 at slow_hot and one of
    # 1 dB for mismatch, 18 + 2 + 1 = 21 dB.
    variable match_gain_floor 21.0

    # Q2 and Q3 sizes tried with each input form. Q3 is smaller than
    # Q2, and no denser than the 300 uA an emitter that its stack
    # diode in the bias takes.
    variable match_cascodes {
        {q2_nx 10 q2_count 1 q3_nx 8  q3_count 1}
        {q2_nx 10 q2_count 2 q3_nx 8  q3_count 1}
        {q2_nx 10 q2_count 2 q3_nx 10 q3_count 1}
        {q2_nx 10 q2_count 3 q3_nx 8  q3_count 1}
        {q2_nx 10 q2_count 3 q3_nx 10 q3_count 1}
    }
}

# Spiral figures of the drawn geometry, after the refinement moved it
proc stelix::match_finish {sizing} {
    foreach key {l_e l_b l_1 l_2} {
        set element [dict get $sizing $key]
        dict with element {}
        set band [spiral_at_band $w $s $d $turns]
        dict set element inductance [dict get $band inductance]
        dict set element q [dict get $band q]
        dict set sizing $key $element
    }
    return $sizing
}

# Designs, refines and scores one form with one cascode, by S21 at
# slow_hot and NF at tt on the schematic
proc stelix::match_candidate {writer form stage cascode folder} {
    variable lna_cascode
    set lna_cascode $cascode
    set sizing [lna_design $form [dict get $stage per_emitter] tt $folder]
    dict set sizing bias [bias_tune [dict get $sizing bias] tt $folder]
    set sizing [match_finish [lna_tune $writer $sizing tt $folder]]
    set typical [dict get $sizing tuning after]
    set hot [tune_figures $writer $sizing slow_hot $folder]
    dict set sizing score [dict create s21_slow_hot_db [dict get $hot s21_min] \
        nf_tt_db [dict get $typical nf_max] s11_tt [dict get $typical s11_max]]
    return $sizing
}

# Whether score a beats score b. A candidate whose S21 at slow_hot
# reaches match_gain_floor (the specification's s21_db limit and the
# margins for extraction and mismatch) beats one that does not; of two
# that reach it the lower NF at tt wins, of two that do not the higher
# S21.
proc stelix::match_better {a b} {
    variable match_gain_floor
    set a_gain [dict get $a s21_slow_hot_db]
    set b_gain [dict get $b s21_slow_hot_db]
    set a_meets [expr {$a_gain >= $match_gain_floor}]
    set b_meets [expr {$b_gain >= $match_gain_floor}]
    if {$a_meets != $b_meets} {
        return $a_meets
    }
    if {$a_meets} {
        return [expr {[dict get $a nf_tt_db] < [dict get $b nf_tt_db]}]
    }
    return [expr {$a_gain > $b_gain}]
}

# One candidate in a process of its own, written to out
proc stelix::match_candidate_main {noise form index out folder} {
    variable match_cascodes
    variable root
    source [file join [file dirname $root] blocks lna schematic.tcl]
    set forms [read_dict_file $noise noise_match]
    set cascode [lindex $match_cascodes $index]
    set sizing [match_candidate lna::netlist $form [dict get $forms $form] $cascode \
        [file join $folder $form$index]]
    write_dict_file $out candidate "candidate $form $index of stelix/design/match.tcl" $sizing
}

# Runs the candidates, jobs at a time, each in its own tclsh and run
# folder, and returns their sizings in the order of the list
proc stelix::match_run_candidates {noise folder jobs} {
    variable match_cascodes
    variable root
    set script [file join $root design match.tcl]
    set queue {}
    foreach form {pi l_match} {
        for {set index 0} {$index < [llength $match_cascodes]} {incr index} {
            lappend queue [list $form $index [file join $folder candidate_${form}_$index.tcl]]
        }
    }
    set running [dict create]
    set results [dict create]
    set next 0
    while {$next < [llength $queue] || [dict size $running] > 0} {
        while {$next < [llength $queue] && [dict size $running] < $jobs} {
            lassign [lindex $queue $next] form index out
            file delete $out
            set pipe [open [list | [info nameofexecutable] $script --candidate $form $index $out \
                --noise $noise --folder $folder 2>@1] r]
            dict set running $pipe [lindex $queue $next]
            incr next
        }
        set pipe [lindex [dict keys $running] 0]
        set output [read $pipe]
        set failed [catch {close $pipe} message]
        lassign [dict get $running $pipe] form index out
        dict unset running $pipe
        if {$failed || ![file exists $out]} {
            dict set results [list $form $index] [list error [string trim "$output $message"]]
        } else {
            dict set results [list $form $index] [list sizing [read_dict_file $out candidate]]
        }
    }
    return $results
}

proc stelix::match_main {arguments} {
    variable match_cascodes
    if {[lindex $arguments 0] eq "--candidate"} {
        lassign $arguments - form index out
        set options [dict create --noise build/design/noise_match.tcl --folder build/design/match]
        foreach {name value} [lrange $arguments 4 end] {
            dict set options $name $value
        }
        match_candidate_main [dict get $options --noise] $form $index $out [dict get $options --folder]
        return
    }
    set options [dict create --noise build/design/noise_match.tcl --write blocks/lna/sizing.tcl \
        --folder build/design/match --jobs 5]
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "usage: tclsh stelix/design/match.tcl ?--noise PATH? ?--write PATH? ?--folder PATH? ?--jobs N?"
        }
        dict set options $name $value
    }
    set forms [read_dict_file [dict get $options --noise] noise_match]
    file mkdir [dict get $options --folder]
    set results [match_run_candidates [file normalize [dict get $options --noise]] \
        [file normalize [dict get $options --folder]] [dict get $options --jobs]]

    set best {}
    set table {}
    foreach form {pi l_match} {
        set form_best {}
        for {set index 0} {$index < [llength $match_cascodes]} {incr index} {
            set cascode [lindex $match_cascodes $index]
            lassign [dict get $results [list $form $index]] kind sizing
            if {$kind eq "error"} {
                puts "match: $form [dict values $cascode]: [lindex [split $sizing \n] end]"
                continue
            }
            set score [dict get $sizing score]
            puts [format "match: %-7s Q2 %2d x Nx %2d  Q3 %d x Nx %2d  S21 slow_hot %.2f dB  NF tt %.2f dB  S11 tt %.3f" \
                $form [dict get $cascode q2_count] [dict get $cascode q2_nx] [dict get $cascode q3_count] \
                [dict get $cascode q3_nx] [dict get $score s21_slow_hot_db] [dict get $score nf_tt_db] [dict get $score s11_tt]]
            dict set table $form [expr {$index + 1}] [dict merge $cascode $score]
            if {$form_best eq "" || [match_better $score [dict get $form_best score]]} {
                set form_best $sizing
            }
        }
        if {$form_best eq ""} {
            error "match: no candidate of the $form form could be sized"
        }
        if {$best eq "" || [match_better [dict get $form_best score] [dict get $best score]]} {
            set best $form_best
        }
    }
    dict set best candidates $table
    dict set best noise_match [dict get $forms [dict get $best form]]
    write_dict_file [dict get $options --write] sizing \
        "generated by stelix/design/match.tcl (make size), do not edit" $best
    puts "match: kept the [dict get $best form] form, wrote [dict get $options --write]"
}

# tclsh stelix/design/match.tcl ..., from the project root
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] main.tcl]
    stelix_step_main [info script] stelix::match_main
}
