# ------------------------------------------------------------------
# bias.test  LNA bias network: sizes, elements, tuning, benches
# ------------------------------------------------------------------

# SIZES from a case file of key value lines, # for comments
proc bias_case {name} {
    set lines {}
    foreach line [split [stelix::read_text [file join tests cases bias_$name.sizes]] \n] {
        if {![string match #* [string trim $line]]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# parameter that a script's error names, or accepted
proc bias_refusal {script} {
    set code [uplevel 1 [list error_code_of $script]]
    if {$code eq "no error"} {
        return accepted
    }
    return [lindex $code 0]
}

proc bias_output_case {name} {
    return [stelix::read_text [file join tests cases bias_$name.out]]
}

set bias_sizes [bias_case budget_2p0]

# ==================================================================
# Sizes
# ==================================================================

foreach key $stelix::bias_keys {
    case bias-key-missing-$key "SIZES without $key is refused" -body {
        error_code_of {stelix::bias_elements [dict remove $bias_sizes $key]}
    } -result [list $key "stelix::bias_elements: parameter $key: SIZES has no $key"]
}

case bias-key-missing-case {the case file without vce2 is refused} -body {
    lindex [error_code_of {stelix::bias_elements [bias_case no_vce2]}] 0
} -result vce2

case bias-sizes-garbled {sizes that are no dict are refused} -body {
    lindex [error_code_of {stelix::bias_elements [bias_case garbled]}] 0
} -result sizes

foreach {name key value} {
    i1-text       i1        two
    i1-low        i1        0.1999e-3
    i2-high       i2        5.001e-3
    vce2-low      vce2      0.899
    vce2-high     vce2      1.601
    nx-eleven     q1_nx     11
    nx-half       q2_nx     2.5
    count-zero    q3_count  0
    feed-low      r_feed    1999
    feed-high     r_feed    10001
    feed-text     r_feed    2k5
} {
    case bias-sizes-$name "$key $value is refused" -body {
        lindex [error_code_of {stelix::bias_elements [dict replace $bias_sizes $key $value]}] 0
    } -result $key
}

case bias-feed-own {a base feed of SIZES' own sets rb and rcomp} -body {
    set block [stelix::bias_elements [dict replace $bias_sizes r_feed 5000]]
    list [dict get $block r_feed] [dict get $block r_comp_q1] \
        [lindex [lsearch -inline [dict get $block lines] {Xbias_rb1 *}] 6]
} -result [list 5000 120000 l=[stelix::rppd_length 5000 1]u]

# one-emitter reference devices and stack diodes take 25 to 300 uA
foreach {name changes result} {
    q1-over    {q1_count 1 i1 1.5005e-3}          q1_count
    q1-inside  {q1_count 1 i1 1.4995e-3}          accepted
    q1-under   {q1_nx 10 q1_count 8 i1 1.996e-3}  q1_count
    q1-above   {q1_nx 10 q1_count 8 i1 2.004e-3}  accepted
    q2-under   {q2_nx 10 q2_count 8 i2 1.996e-3}  q2_count
    q3-over    {q3_nx 6 q3_count 1 i2 1.8006e-3}  q3_count
} {
    case bias-density-$name "density with $changes" -body {
        bias_refusal {stelix::bias_check_sizes [dict replace $bias_sizes {*}$changes]}
    } -result $result
}

# ==================================================================
# Tuned values out of range
# ==================================================================

dict for {key range} $stelix::bias_ranges {
    lassign $range low high
    foreach {name value result} [list \
        under [expr {$low * 0.999}] $key \
        low   $low accepted \
        high  $high accepted \
        over  [expr {$high * 1.001}] $key] {
        case bias-range-$key-$name "$key at $value" -body {
            bias_refusal {stelix::bias_values [dict replace $bias_sizes $key $value]}
        } -result $result
    }
}

case bias-range-message {the message names the value and its range} -body {
    lindex [error_code_of {stelix::bias_elements [dict replace $bias_sizes r_stack 25000]}] 1
} -result {stelix::bias_elements: parameter r_stack: 25000.0 ohm is outside 100 to 20000 ohm}

case bias-range-garbled {a tuned value that is no number is refused} -body {
    error_code_of {stelix::bias_elements [dict replace $bias_sizes r_core 2k7]}
} -result {r_core {stelix::bias_elements: parameter r_core: '2k7' is not a number}}

case bias-tune-range {tuning from a value out of range stops with its name} -body {
    lindex [error_code_of {stelix::bias_tune [dict replace $bias_sizes r_shift_q1 50] tt build/tests/bias_never}] 0
} -result r_shift_q1

# ==================================================================
# Element lines
# ==================================================================

set bias_block [stelix::bias_elements $bias_sizes]
set bias_shared {vdd vss en trim1 trim0 b1 b2 b3}

# model and nets of an element line
proc bias_line_parts {line} {
    set words {}
    foreach word $line {
        if {![string match *=* $word]} {
            lappend words $word
        }
    }
    return [list [lindex $words end] [lrange $words 1 end-1]]
}

case bias-lines-kit {every element is a kit device named Xbias_} -body {
    set faults {}
    foreach line [dict get $bias_block lines] {
        lassign [bias_line_parts $line] model
        if {![string match Xbias_* [lindex $line 0]]
                || $model ni {npn13G2 rppd cap_cmim sg13_hv_nmos sg13_hv_pmos}
                || [regexp {\ym=} $line]} {
            lappend faults $line
        }
    }
    set faults
} -result {}

case bias-lines-names {instance names are unique} -body {
    set names [lmap line [dict get $bias_block lines] {lindex $line 0}]
    expr {[llength $names] - [llength [lsort -unique $names]]}
} -result 0

case bias-lines-nets {every net is shared or starts with bias_} -body {
    set faults {}
    foreach line [dict get $bias_block lines] {
        foreach net [lindex [bias_line_parts $line] 1] {
            if {$net ni $bias_shared && ![string match bias_* $net]} {
                lappend faults "[lindex $line 0] $net"
            }
        }
    }
    set faults
} -result {}

case bias-lines-rppd {every resistor is rppd with b=0 on vss} -body {
    set faults {}
    foreach line [dict get $bias_block lines] {
        if {[lindex [bias_line_parts $line] 0] ne "rppd"} continue
        if {[lindex $line 3] ne "vss" || [lindex $line end] ne "b=0"} {
            lappend faults $line
        }
    }
    set faults
} -result {}

case bias-lines-npn {every HBT is a one-emitter npn13G2 on vss, eight QB units} -body {
    set units 0
    set faults {}
    foreach line [dict get $bias_block lines] {
        if {[lindex [bias_line_parts $line] 0] ne "npn13G2"} continue
        if {[lindex $line 4] ne "vss" || [lindex $line end] ne "Nx=1"} {
            lappend faults $line
        }
        if {[string match Xbias_qb* [lindex $line 0]]} {
            incr units
        }
    }
    list $units $faults
} -result {8 {}}

case bias-hbts {hbts holds the collector and emitter of every HBT, once a group} -body {
    set pairs {}
    foreach line [dict get $bias_block lines] {
        if {[lindex [bias_line_parts $line] 0] eq "npn13G2"} {
            lappend pairs [list [lindex $line 1] [lindex $line 3]]
        }
    }
    list [lsort -unique $pairs] [llength [dict get $bias_block hbts]]
} -result [list [lsort [dict get $bias_block hbts]] 6]

case bias-trim-paths {each code divides path and switch by 1.06} -body {
    set switch [dict get $bias_block r_switch]
    set paths [dict get $bias_block trim_paths]
    lmap high [lrange $paths 0 end-1] low [lrange $paths 1 end] {
        format %.6f [expr {($high + $switch) / ($low + $switch)}]
    }
} -result {1.060000 1.060000 1.060000}

case bias-trim-default {code 1, the pins' default, is the tuned path} -body {
    expr {abs([lindex [dict get $bias_block trim_paths] 1] - [dict get $bias_block r_core]) < 1e-6}
} -result 1

case bias-rppd-short {a resistance under half a micron of rppd is refused} -body {
    stelix::rppd_length 100 1
} -returnCodes error -match glob -result {*100.0 ohm needs an rppd of 1 um shorter than 0.5 um}

# ==================================================================
# Measurement helpers
# ==================================================================

case bias-greatest-first {the greatest comes first} -body {
    stelix::bias_greatest {vce_bias0 1.45 vce_bias1 1.2 i1 3.0} vce_bias*
} -result 1.45

case bias-greatest-last {the greatest comes last} -body {
    stelix::bias_greatest {vce_bias0 1.2 i1 3.0 vce_bias1 1.45} vce_bias*
} -result 1.45

case bias-greatest-none {no matching figure is an error} -body {
    stelix::bias_greatest {i1 3.0} vce_bias*
} -returnCodes error -result {stelix: no figure matches vce_bias*}

case bias-steps {steps are relative to the lower current} -body {
    lmap step [stelix::bias_steps {1.0 1.06 1.0}] {format %.4f $step}
} -result {0.0600 -0.0566}

case bias-steps-one {one current gives no step} -body {
    stelix::bias_steps {1.0}
} -returnCodes error -match glob -result {*need two currents*}

case bias-steps-garbled {a current that is no number is an error} -body {
    stelix::bias_steps {1.0 x1.1}
} -returnCodes error -result {stelix: 'x1.1' is no current}

case bias-steps-zero {a zero current is an error} -body {
    stelix::bias_steps {1.0 0}
} -returnCodes error -result {stelix: '0' is no current}

# the current limit is 1 %, V_CE2 10 mV, the reference devices 20 mV
set bias_settled_base {i1 0 i2 0 vce2 0 ref1 0 ref2 0}
foreach {name key value result} {
    i1-inside    i1    0.0099  1
    i1-past      i1    0.0101  0
    i1-low       i1   -0.0101  0
    i2-inside    i2   -0.0099  1
    i2-past      i2    0.0101  0
    vce2-inside  vce2  0.0099  1
    vce2-past    vce2 -0.0101  0
    ref1-past    ref1  0.0201  0
    ref2-inside  ref2 -0.0199  1
    ref2-past    ref2  0.0201  0
} {
    case bias-settled-$name "a $key miss of $value" -body {
        stelix::bias_settled [dict replace $bias_settled_base $key $value]
    } -result $result
}

case bias-settled-both {either current off leaves the tuning unsettled} -body {
    list [stelix::bias_settled {i1 0.02 i2 0 vce2 0 ref1 0 ref2 0}] \
        [stelix::bias_settled {i1 0 i2 0.02 vce2 0 ref1 0 ref2 0}]
} -result {0 0}

case bias-settled-missing {a miss left out is an error} -body {
    stelix::bias_settled {i1 0 i2 0 vce2 0 ref1 0}
} -returnCodes error -result {stelix: no ref2 miss}

case bias-figures-off {the off figures are read} -body {
    dict get [stelix::bias_figures [bias_output_case off] off] idd_off
} -result 5.32671E-10

case bias-figures-error {an ngspice error line fails the figures} -body {
    stelix::bias_figures [bias_output_case error_line] off
} -returnCodes error -match glob -result {*Error: no such vector*}

case bias-figures-meas {a failed measure fails the figures} -body {
    stelix::bias_figures [bias_output_case meas_failed] wake
} -returnCodes error -match glob -result {*cross=last failed!}

case bias-figures-garbled {a garbled figure fails} -body {
    stelix::bias_figures [bias_output_case off_garbled] off
} -returnCodes error -match glob -result {*garbled figure*}

case bias-figures-missing {a figure not printed fails} -body {
    stelix::bias_figures [string map {"vb2 =" "vbx ="} [bias_output_case off]] off
} -returnCodes error -result {stelix: the bench printed no vb2}

case bias-tune-passes {tuning that cannot settle in its passes is an error} -body {
    set saved $stelix::bias_passes
    set stelix::bias_passes 1
    set result [catch {stelix::bias_tune $bias_sizes tt build/tests/bias_passes} message]
    set stelix::bias_passes $saved
    list $result $message
} -result {1 {stelix: bias tuning at tt did not settle in 1 passes}}

# ==================================================================
# Stand-in benches at two current budgets
# ==================================================================

set bias_corners {tt slow_hot fast_cold}

foreach budget {2p0 1p2} {
    set sizes [bias_case budget_$budget]
    set folder [file join build tests bias_$budget]
    file mkdir $folder
    set tuned [stelix::bias_tune $sizes tt $folder]
    set block [stelix::bias_elements $tuned]
    set bias_tuned($budget) $tuned

    foreach corner $bias_corners {
        set bias_op($corner) [stelix::bias_run $tuned $corner $folder op_$corner]
        set bias_low($corner) [stelix::bias_run $tuned $corner $folder low_$corner -vdd 2.25 -hold 1]
        set bias_high($corner) [stelix::bias_run $tuned $corner $folder high_$corner -vdd 2.75 -hold 1]
        set bias_off($corner) [stelix::bias_run $tuned $corner $folder off_$corner -analysis off]
        set bias_wake($corner) [stelix::bias_run $tuned $corner $folder wake_$corner -analysis wake]
    }
    set bias_wake(cold_low) [stelix::bias_run $tuned slow_hot $folder wake_cold_low \
        -analysis wake -temp -40 -vdd 2.25]
    set codes {}
    foreach pins {{0 1} {0 0} {1 1} {1 0}} {
        lappend codes [stelix::bias_run $tuned tt $folder trim_[join $pins {}] -pins $pins]
    }
    set bias_ops($budget) [array get bias_op]
    set bias_codes($budget) $codes

    case bias-$budget-tt "I1 and I2 within 5 % of target at tt" -body {
        set faults {}
        foreach {figure target} [list i1 [dict get $sizes i1] i2 [dict get $sizes i2]] {
            set ratio [expr {[dict get $bias_op(tt) $figure] / $target}]
            if {abs($ratio - 1) > 0.05} {
                lappend faults "$figure [format %.4f $ratio]"
            }
        }
        set faults
    } -result {}

    foreach corner {slow_hot fast_cold} {
        case bias-$budget-ratio-$corner "I1 / I_ref and I2 / I_ref within 10 % at $corner" -body {
            set faults {}
            foreach {figure reference ratio} [list i1 iref1 [dict get $block ratio_q1] i2 iref2 [dict get $block ratio_q2]] {
                set error [expr {[dict get $bias_op($corner) $figure] / ($ratio * [dict get $bias_op($corner) $reference]) - 1}]
                if {abs($error) > 0.1} {
                    lappend faults "$figure [format %.4f $error]"
                }
            }
            set faults
        } -result {}
    }

    foreach corner $bias_corners {
        case bias-$budget-vce2-$corner "V_CE2 within 0.1 V of vce2 at $corner" -body {
            set miss [expr {[dict get $bias_op($corner) vce2] - [dict get $sizes vce2]}]
            expr {abs($miss) <= 0.1 ? "ok" : "V_CE2 off by [format %.3f $miss] V"}
        } -result ok

        case bias-$budget-headroom-$corner "V_CE2 and V_CE3 at least 0.7 V at 2.25 V, $corner" -body {
            set faults {}
            foreach figure {vce2 vce3} {
                if {[dict get $bias_low($corner) $figure] < 0.7} {
                    lappend faults "$figure [dict get $bias_low($corner) $figure]"
                }
            }
            set faults
        } -result {}

        case bias-$budget-vce-high-$corner "bias HBTs, V_CE2 and V_CE3 at most 1.6 V at 2.75 V, $corner" -body {
            set faults {}
            set greatest [stelix::bias_greatest $bias_high($corner) vce_bias*]
            foreach {name value} [list bias $greatest vce2 [dict get $bias_high($corner) vce2] vce3 [dict get $bias_high($corner) vce3]] {
                if {$value > 1.6} {
                    lappend faults "$name $value"
                }
            }
            set faults
        } -result {}

        case bias-$budget-supply-$corner "the core current moves under 2 % from 2.25 to 2.75 V, $corner" -body {
            set ratio [expr {[dict get $bias_high($corner) icore] / [dict get $bias_low($corner) icore]}]
            expr {abs($ratio - 1) < 0.02 ? "ok" : "ratio [format %.4f $ratio]"}
        } -result ok

        case bias-$budget-off-$corner "under 10 uA with en low at 2.5 V and b1, b2 low, $corner" -body {
            set faults {}
            if {[dict get $bias_off($corner) idd_off] >= 10e-6} {
                lappend faults "idd_off [dict get $bias_off($corner) idd_off]"
            }
            foreach figure {vb1 vb2} {
                if {[dict get $bias_off($corner) $figure] > 0.05} {
                    lappend faults "$figure [dict get $bias_off($corner) $figure]"
                }
            }
            set faults
        } -result {}
    }

    foreach label [concat $bias_corners cold_low] {
        case bias-$budget-wake-$label "start-up from en low reaches the enabled current, $label" -body {
            set figures $bias_wake($label)
            set faults {}
            if {[dict get $figures idd_start] >= 10e-6} {
                lappend faults "starts at [dict get $figures idd_start] A"
            }
            if {[dict get $figures deviation_end] >= 0.01} {
                lappend faults "ends [dict get $figures deviation_end] off"
            }
            if {[dict get $figures wake] <= 0 || [dict get $figures wake] >= 1e-6} {
                lappend faults "wake [dict get $figures wake] s"
            }
            set faults
        } -result {}
    }

    case bias-$budget-trim "the four codes rise with steps of 4 to 8 %" -body {
        set faults {}
        foreach figure {icore i1 i2} {
            foreach step [stelix::bias_steps [lmap figures $codes {dict get $figures $figure}]] {
                if {$step < 0.04 || $step > 0.08} {
                    lappend faults "$figure [format %.4f $step]"
                }
            }
        }
        set faults
    } -result {}

    case bias-$budget-trim-default "pins 00 give the tuned currents" -body {
        expr {[dict get [lindex $codes 1] i1] == [dict get $bias_op(tt) i1]}
    } -result 1

    case bias-$budget-supply "bias supply current 0.4 to 0.6 mA at tt" -body {
        set current [dict get $bias_op(tt) idd_bias]
        expr {$current >= 0.4e-3 && $current <= 0.6e-3 ? "ok" : "$current A"}
    } -result ok
}

# ==================================================================
# Figures against hand calculations and second runs
# ==================================================================
#
# On budget 2p0 at tt. The core current is n_F V_T ln(8) over the
# ladder path and its switch, with n_F read from the kit's npn13G2 card.

set bias_tt [dict get $bias_ops(2p0) tt]
set bias_hand_block [stelix::bias_elements $bias_tuned(2p0)]

proc bias_kit_nf {} {
    set card [stelix::read_text [stelix::kit_path ngspice models sg13g2_hbt_mod.lib]]
    if {![regexp {\.subckt npn13G2 .*?\n\+ nf = ([0-9.]+)\n} $card - nf]} {
        error "the kit card has no nf for npn13G2"
    }
    return $nf
}

case bias-hand-core {the core current within 3 % of n_F V_T ln(8) / R} -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set resistance [expr {[dict get $bias_hand_block r_core] + [dict get $bias_hand_block r_switch]}]
    set hand [expr {[bias_kit_nf] * $thermal * log(8) / $resistance}]
    set ratio [expr {[dict get $bias_tt icore] / $hand}]
    expr {abs($ratio - 1) < 0.03 ? "ok" : "ratio [format %.4f $ratio]"}
} -result ok

# Each branch current from its own device: two core branches, the two
# reference devices, the stack, the followers' pull-downs and the
# stages' base currents, which the followers carry too.
case bias-hand-supply {the bias supply current within 3 % of its branches} -body {
    dict with bias_tt {}
    set pulldown [dict get $bias_hand_block r_pulldown]
    set hand [expr {2 * $icore + $iref1 + $iref2 + $istack + ($ve1 + $ve2) / $pulldown
        + ($i1 + $i2) / 820.0}]
    set ratio [expr {$idd_bias / $hand}]
    expr {abs($ratio - 1) < 0.03 ? "ok" : "ratio [format %.4f $ratio]"}
} -result ok

case bias-hand-trim {core steps within 0.5 % of the ladder's path ratios} -body {
    set switch [dict get $bias_hand_block r_switch]
    set paths [dict get $bias_hand_block trim_paths]
    set simulated [stelix::bias_steps [lmap figures $bias_codes(2p0) {dict get $figures icore}]]
    set faults {}
    foreach high [lrange $paths 0 end-1] low [lrange $paths 1 end] step $simulated {
        set hand [expr {($high + $switch) / ($low + $switch) - 1}]
        if {abs($step - $hand) > 0.005} {
            lappend faults "[format %.4f $step] against [format %.4f $hand]"
        }
    }
    set faults
} -result {}

# The wake measure against the waveform's last 1 % excursion, found
# here from the written data, and the start against the off run.
set bias_wave_file [file normalize [file join build tests bias_2p0 wake_wave.txt]]
set bias_wave [stelix::bias_run $bias_tuned(2p0) tt [file join build tests bias_2p0] wake_wave \
    -analysis wake -waveform $bias_wave_file]

case bias-hand-wake {the wake measure within 2 ns of the waveform's} -body {
    set on [dict get $bias_wave idd_on]
    set last ""
    foreach line [split [stelix::read_text $bias_wave_file] \n] {
        if {[llength $line] != 2} continue
        lassign $line time current
        if {abs($current - $on) / $on > 0.01} {
            set last $time
        }
    }
    set found [expr {$last - 100e-9}]
    expr {abs($found - [dict get $bias_wave wake]) < 2e-9 ? "ok" : "waveform $found, measure [dict get $bias_wave wake]"}
} -result ok

case bias-hand-start {the wake run starts at the off run's current} -body {
    set off [dict get [stelix::bias_run $bias_tuned(2p0) tt [file join build tests bias_2p0] off_tt -analysis off] idd_off]
    set ratio [expr {[dict get $bias_wave idd_start] / $off}]
    expr {abs($ratio - 1) < 0.01 ? "ok" : "ratio $ratio"}
} -result ok

# one rppd of the block simulated alone against its resistance
case bias-hand-rppd {rcomp1 and rs_q1 within 0.5 % of their values} -body {
    set faults {}
    foreach {name key} {rcomp1 r_comp_q1 rs_q1 r_degen_q1} {
        set line [lsearch -inline [dict get $bias_hand_block lines] "Xbias_$name *"]
        set deck [join [list "* rppd $name" [stelix::spice_header tt] \
            [string map {" vss rppd" " 0 rppd"} [lreplace $line 1 2 a 0]] "Vr a 0 1" \
            ".control" "set num_threads = 1" "op" "let r = -1 / i(vr)" "echo \"r = \$&r\"" ".endc" ".end"] \n]
        set figures [stelix::spice_figures [stelix::spice_run [file join build tests bias_rppd] $name $deck] r]
        set ratio [expr {[dict get $figures r] / [dict get $bias_hand_block $key]}]
        if {abs($ratio - 1) > 0.005} {
            lappend faults "$name [format %.4f $ratio]"
        }
    }
    set faults
} -result {}

# ==================================================================
# Start-up path
# ==================================================================
#
# A copy of the block without the injector must never reach the
# enabled current at ss, -40 C and 2.25 V, and so must fail the wake
# figure.

case bias-no-startup {without the injector the wake figure fails} -body {
    set deck [stelix::bias_deck $bias_tuned(2p0) slow_hot -analysis wake -temp -40 -vdd 2.25]
    set deck [regsub -line {^Xbias_mp_st .*$} $deck {}]
    set stopped [catch {stelix::spice_run [file join build tests bias_2p0] no_startup $deck} message]
    set output [stelix::read_text [file join build tests bias_2p0 no_startup.log]]
    regexp -line {^deviation_end = (\S+)} $output - deviation
    list $stopped [string match {*settled*failed*} $message] [expr {$deviation > 0.9}] \
        [catch {stelix::bias_figures $output wake}]
} -result {1 1 1 1}
