# ------------------------------------------------------------------
# lna.test  LNA schematic against its rows and design cases
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. blocks lna schematic.tcl]

set lna_runs [dict create]

# signoff sim of one bench on the schematic, once for each set of
# arguments. Returns a dict from run folder to its figures.
proc lna_sim {bench corner {at ""} {netlist ""}} {
    set key [list $bench $corner $at $netlist]
    if {![dict exists $::lna_runs $key]} {
        # a patched copy is meant to miss rows, so only a run that
        # printed no figures fails
        lassign [lna_signoff_sim $bench -corner $corner -at $at -netlist $netlist] failed output logs
        if {$failed && [string match "*Not a sign-off.*" $output]
                && ![string match "*ngspice: ERROR*" $output]} {
            set failed 0
        }
        set runs [dict create]
        if {!$failed} {
            dict for {run log} $logs {
                dict set runs $run [stelix::bench_figures $log]
            }
            if {[dict size $runs] == 0} {
                set failed 1
                set output "no run folder for $bench at $corner"
            }
        }
        dict set ::lna_runs $key [list $failed $output $runs]
    }
    lassign [dict get $::lna_runs $key] failed output runs
    if {$failed} {
        error "lna: signoff sim $bench at $corner failed: [string range $output end-400 end]"
    }
    return $runs
}

proc lna_figure {runs run name} {
    if {![dict exists $runs $run]} {
        error "lna: no run $run (runs [dict keys $runs])"
    }
    return [stelix::bench_figure [dict get $runs $run] $name]
}

# ==================================================================
# Netlist
# ==================================================================

case lna-netlist-current {blocks/lna/lna.spice is what schematic.tcl writes from sizing.tcl} -body {
    expr {[lna::netlist [lna::read_sizing blocks/lna/sizing.tcl]] eq [stelix::read_text blocks/lna/lna.spice]}
} -result 1

case lna-netlist-no-multiplier {no instance of the LNA carries m=} -body {
    regexp -line -nocase {^X.*\ym=} [stelix::read_text blocks/lna/lna.spice]
} -result 0

case lna-sizing-missing-key {a sizing file without L_E stops the writer} -body {
    set path [tcltest::makeFile "set sizing {form pi q1_nx 1}" lna_short_sizing.tcl]
    lna::read_sizing $path
} -returnCodes error -match glob -result {*holds no q1_count*}

case lna-sizing-missing-file {a missing sizing file stops the writer} -body {
    lna::read_sizing tests/cases/nothing_here.tcl
} -returnCodes error -match glob -result {*no sizing file*}

# Every HBT group of the netlist has its V_CE line in sp.sp, so that
# vce_max_v sees each one.
case lna-sp-every-hbt {sp.sp reads V_CE of every HBT group of the LNA} -body {
    set bench [stelix::read_text benches/sp.sp]
    set sizing [lna::read_sizing blocks/lna/sizing.tcl]
    set pairs {{c1 e1} {c2 vss} {c3 c2}}
    lappend pairs {*}[dict get [stelix::bias_elements [dict get $sizing bias]] hbts]
    set missing {}
    foreach pair $pairs {
        lassign $pair collector emitter
        set text [expr {$emitter eq "vss" ? "v(xdut.$collector)\n" : "v(xdut.$collector) - v(xdut.$emitter)\n"}]
        if {[string first $text $bench] < 0} {
            lappend missing $pair
        }
    }
    set missing
} -result {}

case lna-sp-every-hbt-netlist {every npn13G2 of the netlist sits in one of those groups} -body {
    set sizing [lna::read_sizing blocks/lna/sizing.tcl]
    set pairs {{c1 e1} {c2 vss} {c3 c2}}
    lappend pairs {*}[dict get [stelix::bias_elements [dict get $sizing bias]] hbts]
    set strays {}
    foreach line [split [stelix::read_text blocks/lna/lna.spice] \n] {
        if {![regexp {^(X\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+npn13G2\y} $line - name collector emitter]} continue
        if {[list $collector $emitter] ni $pairs} {
            lappend strays $name
        }
    }
    set strays
} -result {}

# ==================================================================
# Design cases on the schematic
# ==================================================================

# The first stage's inductive load gives a negative input resistance
# below the band, which R_d and the loss path must hold off at the
# fastest corner.
case lna-stab-fast-cold {mu at fast_cold stays at or above 1, with its frequency printed} -body {
    set runs [lna_sim stab fast_cold]
    set mu [lna_figure $runs fast_cold mu_min]
    set frequency [lna_figure $runs fast_cold mu_freq_ghz]
    puts "    mu_min $mu at $frequency GHz, fast_cold"
    expr {$mu >= 1.0 && $frequency >= 0.1 && $frequency <= 120.3}
} -result 1

# Cascode headroom at 2.25 V that the V_BE stack of the cascode base
# must keep at every corner
foreach corner {tt slow_hot fast_cold} {
    case lna-vce-cascode-$corner "Q2 and Q3 keep 0.7 V each at $corner, 2.25 V" -body {
        set runs [lna_sim sp $corner vdd=2.5,2.25]
        set q2 [lna_figure $runs ${corner}_vdd_2.25 vce_q2_v]
        set q3 [lna_figure $runs ${corner}_vdd_2.25 vce_q3_v]
        puts "    vce_q2_v $q2 vce_q3_v $q3 at $corner, 2.25 V"
        expr {$q2 >= 0.7 && $q3 >= 0.7}
    } -result 1
}

# The emitter_length fault halves Q1 in the sizing file alone,
# leaving the match as designed, and must fail s11_db
case lna-q1-halved {a copy with Q1's count halved reads s11_max_db above -10 dB} -body {
    set sizing [lna::read_sizing blocks/lna/sizing.tcl]
    set count [dict get $sizing q1_count]
    dict set sizing q1_count [expr {$count / 2}]
    set folder [file normalize build/tests/lna]
    file mkdir $folder
    lna::write $sizing $folder/lna_q1_halved.spice
    set runs [lna_sim sp tt "" $folder/lna_q1_halved.spice]
    set s11 [lna_figure $runs tt s11_max_db]
    puts "    s11_max_db $s11 with Q1 at $count / 2 instances"
    expr {$s11 > -10}
} -result 1

# ==================================================================
# Refinement on the schematic
# ==================================================================

proc lna_tune_figures {} {
    return [lnabench_once_lna tune {
        stelix::tune_figures lna::netlist [lna::read_sizing blocks/lna/sizing.tcl] tt \
            [tcltest::makeDirectory lna_tune]
    }]
}

proc lnabench_once_lna {key script} {
    if {![dict exists $::lna_runs $key]} {
        set failed [catch {uplevel 1 $script} result]
        dict set ::lna_runs $key [list $failed $result]
    }
    lassign [dict get $::lna_runs $key] failed result
    if {$failed} {
        error $result
    }
    return $result
}

# The refinement's NF is the .noise figure of benches/noise.sp. The
# noise-enabled .sp refers NF to the circuit temperature instead of
# 290 K (tests/spnoise.test).
case lna-tune-nf-noise-bench {the refinement's NF equals noise.sp's nf_max at tt within 0.05 dB} -body {
    set tuned [dict get [lna_tune_figures] nf_max]
    set bench [lna_figure [lna_sim noise tt] tt nf_max_db]
    puts "    refinement NF $tuned dB, noise.sp $bench dB"
    expr {abs($tuned - $bench) <= 0.05}
} -result 1

case lna-s21-peak-in-band {S21 at the band centre exceeds S21 at 15.5 and at 19.2 GHz at tt} -body {
    set figures [lna_tune_figures]
    dict with figures {}
    puts "    S21 $s21_below / $s21_centre / $s21_above dB at 15.5 / 17.35 / 19.2 GHz"
    expr {$s21_centre > $s21_below && $s21_centre > $s21_above}
} -result 1

case lna-rfcmim-range {every cap_rfcmim of the netlist lies within the kit model's 7 to 75 um} -body {
    set outside {}
    foreach line [split [stelix::read_text blocks/lna/lna.spice] \n] {
        if {![regexp {^(X\S+).*\ycap_rfcmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line - name w l]} continue
        if {$w < 7 || $w > 75 || $l < 7 || $l > 75} {
            lappend outside $name
        }
    }
    set outside
} -result {}

case lna-tune-least-diameter {the refinement refuses a spiral under its least diameter, and does not clamp it} -body {
    set sizing [lna::read_sizing blocks/lna/sizing.tcl]
    stelix::tune_apply $sizing {{l_e d}} {-3.0}
} -returnCodes error -match glob -result {*l_e falls under the least diameter*}

case lna-tune-inside-least-diameter {a spiral just over its least diameter is drawn as asked} -body {
    set sizing [lna::read_sizing blocks/lna/sizing.tcl]
    set element [dict get $sizing l_e]
    set least [stelix::spiral_least_diameter [dict get $element w] [dict get $element s] [dict get $element turns]]
    set factor [expr {log(($least + 0.05) / [dict get $element d])}]
    set drawn [dict get [stelix::tune_apply $sizing {{l_e d}} [list $factor]] l_e d]
    expr {abs($drawn - ($least + 0.05)) < 0.006}
} -result 1

# ==================================================================
# Gain budget by stage
# ==================================================================

case lna-budget-sum {the stage gains of budget.sp add up to its S21 at tt} -body {
    set runs [lna_sim budget tt]
    set sum 0.0
    foreach name {input_db first_db interstage_db cascode_db output_db} {
        set sum [expr {$sum + [lna_figure $runs tt $name]}]
    }
    expr {abs($sum - [lna_figure $runs tt total_db]) < 1e-3}
} -result 1

case lna-budget-against-sp {budget.sp's S21 at 17.35 GHz equals the .sp figure of the refinement within 0.05 dB} -body {
    set total [lna_figure [lna_sim budget tt] tt total_db]
    set centre [dict get [lna_tune_figures] s21_centre]
    puts "    budget.sp $total dB, .sp $centre dB at 17.35 GHz"
    expr {abs($total - $centre) <= 0.05}
} -result 1

# ==================================================================
# Choice of the candidate
# ==================================================================

proc lna_score {gain nf} {
    return [dict create s21_slow_hot_db $gain nf_tt_db $nf s11_tt 0.15]
}

foreach {label first second expected} {
    floor-both-lower-nf      {21.5 2.0}   {23.0 2.2}   1
    floor-both-lower-nf-swap {23.0 2.2}   {21.5 2.0}   0
    floor-one-reaches        {21.0 3.0}   {20.99 1.0}  1
    floor-one-reaches-swap   {20.99 1.0}  {21.0 3.0}   0
    floor-neither-gain       {20.5 3.0}   {20.0 1.0}   1
    floor-neither-gain-swap  {20.0 1.0}   {20.5 3.0}   0
} {
    case lna-choice-$label "match_better on S21 $first against $second" -body {
        stelix::match_better [lna_score {*}$first] [lna_score {*}$second]
    } -result $expected
}

case lna-choice-garbled {a score without its S21 stops the choice} -body {
    stelix::match_better [dict create nf_tt_db 2.0] [lna_score 22.0 2.0]
} -returnCodes error -match glob -result {*s21_slow_hot_db*}

# ==================================================================
# Noise source study
# ==================================================================
#
# A series resistor R at the device temperature T adds R T / 290 to
# R_n, so the resistors' shares of R_n at 1 GHz follow by hand from
# the operating point, and the shares of each column add up to 100 %.

proc lna_study {} {
    return [lnabench_once_lna study {
        set sizing [lna::read_sizing blocks/lna/sizing.tcl]
        set count [dict get $sizing q1_count]
        set op [stelix::hbt_operating_point [dict get $sizing q1_nx] \
            [expr {[dict get $sizing i1] / $count}] tt [tcltest::makeDirectory lna_study]]
        list $op $count [stelix::noise_contributions $op $count 1e9]
    }]
}

foreach resistor {rbi rbx re} {
    case lna-study-$resistor "the $resistor share of R_n at 1 GHz is $resistor T / 290 over R_n" -body {
        lassign [lna_study] op count study
        set hand [expr {100 * [dict get $op $resistor] / $count * [dict get $op tdev] / 290.0
            / [dict get $study all rn]}]
        expr {abs([dict get $study shares $resistor rn] - $hand) < 0.01 * $hand}
    } -result 1
}

foreach column {fmin rn} {
    case lna-study-sum-$column "the shares of $column add up to 100 %" -body {
        set sum 0.0
        dict for {source share} [dict get [lindex [lna_study] 2] shares] {
            set sum [expr {$sum + [dict get $share $column]}]
        }
        expr {abs($sum - 100) < 1e-6}
    } -result 1
}

# Every noise source of the Pi model holds its own share, above zero
# in both columns at 1 GHz. Base shot noise reaches R_n too, because
# with the input shorted its current still flows through r_b and r_e.
foreach column {fmin rn} {
    case lna-study-every-source-$column "every noise source holds a share of $column above zero" -body {
        set shares [dict get [lindex [lna_study] 2] shares]
        set wrong {}
        foreach source [lsort -unique [concat $stelix::noise_sources [dict keys $shares]]] {
            if {![dict exists $shares $source $column]} {
                lappend wrong "$source none"
            } elseif {[dict get $shares $source $column] <= 0} {
                lappend wrong "$source [dict get $shares $source $column]"
            }
        }
        set wrong
    } -result {}
}

case lna-study-keys {the shares are exactly those of the noise sources} -body {
    set keys [dict keys [dict get [lindex [lna_study] 2] shares]]
    list [lsort $keys] [llength $keys]
} -result [list [lsort $stelix::noise_sources] [llength $stelix::noise_sources]]

case lna-study-model-sources {the study's sources are every noise source of the Pi model} -body {
    info default stelix::hbt_pi_elements sources model
    expr {[lsort $stelix::noise_sources] eq [lsort $model] ? "ok" : "study $stelix::noise_sources, model $model"}
} -result ok

case lna-study-missing {the study of a missing sizing file stops} -body {
    stelix::noise_study tests/cases/nothing_here.tcl [tcltest::makeDirectory lna_study_missing]
} -returnCodes error -match glob -result {*no file*}
