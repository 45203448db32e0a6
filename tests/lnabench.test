# ------------------------------------------------------------------
# lnabench.test  LNA benches on stand-ins of known figures
# ------------------------------------------------------------------

set lnabench_boltzmann 1.380649e-23
set lnabench_runs      [dict create]

proc lnabench_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Each run is made once, on first use, and a failed run fails every
# case that reads it.
proc lnabench_once {key script} {
    if {![dict exists $::lnabench_runs $key]} {
        set failed [catch {uplevel 1 $script} result]
        dict set ::lnabench_runs $key [list $failed $result]
    }
    lassign [dict get $::lnabench_runs $key] failed result
    if {$failed} {
        error $result
    }
    return $result
}

# Bench text below its title line, with $ROOT set to the project root
# as signoff sets it
proc lnabench_body {text} {
    return [string map [list {$ROOT} [pwd]] [regsub {^[^\n]*\n} $text {}]]
}

# A bench on a stand-in, written the way signoff writes a run: the
# corner's models, vdd, any further parameters, the stand-in and the
# bench below its title line.
proc lnabench_run {label bench stand_in corner {parameters {}}} {
    set lines [list "* $bench.sp on $stand_in at $corner" [stelix::spice_header $corner] ".param vdd=2.5"]
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines ".include [file normalize tests/cases/$stand_in.spice]"
    lappend lines [lnabench_body [lnabench_text benches/$bench.sp]]
    return [lnabench_spice $label $bench [join $lines \n]]
}

# stelix::spice_run in a run folder of the label; it fails on Error
# lines of the control script (case lnabench-spice-run-control-error)
proc lnabench_spice {label name deck} {
    return [stelix::spice_run [tcltest::makeDirectory lnabench_$label] $name $deck]
}

proc lnabench_figure {output name} {
    return [stelix::bench_figure [stelix::spice_figures $output [list $name]] $name]
}


# ==================================================================
# Resistor noise temperature in ngspice 45
# ==================================================================

# Each resistor drives a noiseless 1 Tohm sense, so onoise^2 / (4 k R)
# is its noise temperature in K. A plain resistor sits at .temp,
# noisy=0 is silent, and temp=16.85 lands at 290 K only on a model
# with tnom=0. ngspice 45 adds the model's tnom in Celsius (27 by
# default) to an instance temp= in the noise, which is why
# benches/noise.sp does not use temp= on its source.
proc lnabench_resistor_deck {temp} {
    set lines [list "* resistor noise temperatures at $temp C" ".temp $temp" ".model r_290k r tnom=0"]
    foreach {name options} {
        plain  {50}
        quiet  {50 noisy=0}
        temp   {50 temp=16.85}
        tnom0  {r_290k r=50 temp=16.85}
    } {
        lappend lines "V$name s_$name 0 dc 0 ac 1"
        lappend lines "R$name s_$name o_$name $options"
        lappend lines "Rsense_$name o_$name 0 1e12 noisy=0"
    }
    lappend lines .control "set num_threads = 1"
    foreach name {plain quiet temp tnom0} {
        lappend lines "noise v(o_$name) v$name lin 1 1g 1g"
        lappend lines "let t_$name = onoise_spectrum^2 / (4 * $::lnabench_boltzmann * 50)"
        lappend lines "echo \"t_${name}_k = \$&t_$name\""
    }
    lappend lines .endc .end
    return [lnabench_spice resistor_$temp resistors [join $lines \n]]
}

foreach temp {85 -40} {
    set kelvin [expr {$temp + 273.15}]
    foreach {name expected description} [list \
        plain $kelvin "a plain resistor is at the circuit temperature" \
        quiet 0.0     "noisy=0 is silent" \
        temp  317.0   "temp=16.85 on a default model is at 317 K, not 290 K" \
        tnom0 290.0   "temp=16.85 on a model with tnom=0 is at 290 K" \
    ] {
        case lnabench-resistor-$name-$temp "at $temp C, $description" -body {
            set output [lnabench_once resistors_$temp {lnabench_resistor_deck $temp}]
            near [lnabench_figure $output t_${name}_k] $expected 0.01
        } -result ok
    }
}

# ==================================================================
# Noise bench through signoff
# ==================================================================

# The matched pad of loss L = 2 at 290 K has NF = 10 log10(2) =
# 3.0103 dB at every corner. With its arms at the corner temperature
# T the figure is 1 + (L - 1) T / 290, so a bench that divides by the
# corner temperature, or counts the load or a warm source, misses it.
dict for {corner lnabench_corner} [stelix::spice_corners] {
    set temp [dict get $lnabench_corner temp]
    set cold [expr {10 * log10(2.0)}]
    set warm [expr {10 * log10(1 + ($temp + 273.15) / 290.0)}]

    foreach figure {nf_max_db nf_min_db} {
        case lnabench-noise-290k-$figure-$corner "$figure of the 290 K pad at $corner is 3.0103 dB" -body {
            set output [lnabench_once noise_290k_$corner {standin_signoff noise attenuator $corner}]
            near [lnabench_figure $output $figure] $cold 0.005
        } -result ok

        case lnabench-noise-corner-$figure-$corner "$figure of the pad at $temp C is [format %.4f $warm] dB" -body {
            set output [lnabench_once noise_corner_$corner {standin_signoff noise attenuator_corner $corner}]
            near [lnabench_figure $output $figure] $warm 0.01
        } -result ok
    }
}

# ==================================================================
# S-parameter bench
# ==================================================================

# The L-pad of 50 ohm series and 200 ohm shunt at the output sees 90
# ohm at in and 66.7 ohm at out, so S11 = 2/7 and S22 = 1/7, and
# S21 = 2 v(out) / EMF = 4/7. Its supply resistor draws 2.5 V / 1.6
# kohm. Each V_CE order puts the largest on another device.
set lnabench_orders {
    q1 {v_c1 1.4 v_e1 0.2 v_c2 0.9 v_c3 2.0}  {1.2 0.9 1.1}
    q2 {v_c1 1.0 v_e1 0.2 v_c2 1.3 v_c3 2.35} {0.8 1.3 1.05}
    q3 {v_c1 1.1 v_e1 0.3 v_c2 0.7 v_c3 2.2}  {0.8 0.7 1.5}
}

foreach {figure expected} [list \
    s21_min_db [expr {20 * log10(4 / 7.0)}] \
    s11_max_db [expr {20 * log10(2 / 7.0)}] \
    s22_max_db [expr {20 * log10(1 / 7.0)}] \
    idd_ma     [expr {2.5 / 1.6}] \
] {
    case lnabench-sp-lpad-$figure "$figure of the L-pad is [format %.4f $expected]" -body {
        set output [lnabench_once sp_lpad_q1 {lnabench_run lpad_q1 sp lnabench_lpad tt [lindex $lnabench_orders 1]}]
        near [lnabench_figure $output $figure] $expected [expr {$figure eq "idd_ma" ? 1e-4 : 0.01}]
    } -result ok
}

foreach {largest parameters values} $lnabench_orders {
    case lnabench-sp-vce-max-$largest "vce_max_v is the V_CE of $largest, the largest of three" -body {
        set output [lnabench_once sp_lpad_$largest {lnabench_run lpad_$largest sp lnabench_lpad tt $parameters}]
        near [lnabench_figure $output vce_max_v] [tcl::mathfunc::max {*}$values] 1e-6
    } -result ok

    case lnabench-sp-vce-each-$largest "vce_q1_v to vce_q3_v are read from their own nets, $largest largest" -body {
        set output [lnabench_once sp_lpad_$largest {lnabench_run lpad_$largest sp lnabench_lpad tt $parameters}]
        set read {}
        foreach device {q1 q2 q3} {
            lappend read [format %.6f [lnabench_figure $output vce_${device}_v]]
        }
        set read
    } -result [lmap value $values {format %.6f $value}]
}

# ------------------------------------------------------------------
# Band picks
# ------------------------------------------------------------------

# A series reactance x between the 50 ohm ports gives |S21|^2 =
# 1 / (1 + (x / 100)^2) and |S11|^2 = |S22|^2 = 1 - |S21|^2. The
# inductor's reactance rises over the band and the capacitor's falls,
# so the least S21 and the greatest S11 lie at the last point for one
# and at the first for the other. The two ends differ by about 0.1 dB.

# HBT nets of the runs that do not read them
set lnabench_hold {v_c1 1.4 v_e1 0.2 v_c2 0.9 v_c3 2.0}

proc lnabench_reactance {element frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    if {$element eq "l"} {
        return [expr {$omega * 0.917e-9}]
    }
    return [expr {1 / ($omega * 91.7e-15)}]
}

proc lnabench_series_db {element frequency port} {
    set ratio [expr {([lnabench_reactance $element $frequency] / 100.0) ** 2}]
    if {$port eq "s21"} {
        return [expr {10 * log10(1 / (1 + $ratio))}]
    }
    return [expr {10 * log10($ratio / (1 + $ratio))}]
}

case lnabench-sp-pick-spread {the band ends of the series stand-ins differ by over 0.05 dB} -body {
    set spreads {}
    foreach element {l c} {
        foreach port {s21 s11} {
            lappend spreads [expr {abs([lnabench_series_db $element 17.15e9 $port] - [lnabench_series_db $element 17.55e9 $port]) > 0.05}]
        }
    }
    set spreads
} -result {1 1 1 1}

foreach {element end frequency} {l last 17.55e9 c first 17.15e9} {
    foreach {figure port} {s21_min_db s21 s11_max_db s11 s22_max_db s11} {
        set expected [lnabench_series_db $element $frequency $port]

        case lnabench-sp-pick-$figure-$end "$figure of the series $element stand-in is its value at the $end point" -body {
            set output [lnabench_once sp_series_$element {lnabench_run series_$element sp lnabench_series_$element tt $lnabench_hold}]
            near [lnabench_figure $output $figure] $expected 0.01
        } -result ok
    }
}

# ==================================================================
# Stability bench
# ==================================================================

# For the L-pad, Delta = 2/49 - 16/49 = -2/7, so |S22 - Delta S11*| =
# 1/7 + 4/49 = 11/49, |S12 S21| = 16/49 and 1 - |S11|^2 = 45/49,
# which gives mu = 45/27 = 5/3. The port-swapped form reads 3/2.
# The matched pad of loss 2 has mu = 1 / |S21|^2 = 2.
case lnabench-stab-lpad {mu_min of the L-pad is 5/3} -body {
    set output [lnabench_once stab_lpad {lnabench_run stab_lpad stab lnabench_lpad tt $lnabench_hold}]
    near [lnabench_figure $output mu_min] [expr {5 / 3.0}] 1e-4
} -result ok

case lnabench-stab-pad {mu_min of the 290 K pad at fast_cold through signoff is 2} -body {
    set output [lnabench_once stab_pad {standin_signoff stab attenuator fast_cold}]
    list [near [lnabench_figure $output mu_min] 2.0 1e-4] \
        [expr {[lnabench_figure $output mu_freq_ghz] >= 0.1 && [lnabench_figure $output mu_freq_ghz] <= 120.3}]
} -result {ok 1}

# ------------------------------------------------------------------
# Sweep ends
# ------------------------------------------------------------------

# S11, S22 and S21, as {real imaginary}, of a 50 ohm series arm Z and
# a shunt arm Y of 200 ohm with 1 nH (l) or 0.5 pF (c), from the chain
# matrix A = 1 + Z Y, B = Z, C = Y, D = 1, with a frequency of 0 for the
# plain L-pad. The pad is reciprocal, so S12 = S21.
proc lnabench_lpad_s {element frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    if {$frequency == 0} {
        set shunt {200.0 0.0}
    } elseif {$element eq "l"} {
        set shunt [list 200.0 [expr {$omega * 1e-9}]]
    } else {
        set shunt [list 200.0 [expr {-1 / ($omega * 0.5e-12)}]]
    }
    set series {50.0 0.0}
    set one    {1.0 0.0}
    set y      [/ $one $shunt]
    set a      [+ $one [* $series $y]]
    set b      [/ $series {50.0 0.0}]
    set c      [* $y {50.0 0.0}]
    set d      $one

    set sum [+ [+ $a $b] [+ $c $d]]
    set s11 [/ [- [+ $a $b] [+ $c $d]] $sum]
    set s22 [/ [- [+ $b $d] [+ $a $c]] $sum]
    set s21 [/ {2.0 0.0} $sum]
    return [list $s11 $s22 $s21]
}

proc lnabench_lpad_mu {element frequency} {
    lassign [lnabench_lpad_s $element $frequency] s11 s22 s21
    set delta     [- [* $s11 $s22] [* $s21 $s21]]
    set conjugate [conj $s11]
    set rest      [- $s22 [* $delta $conjugate]]
    return [expr {(1 - [mod $s11] ** 2) / ([mod $rest] + [mod $s21] ** 2)}]
}

case lnabench-stab-lpad-hand {the hand mu of the plain L-pad is 5/3} -body {
    near [lnabench_lpad_mu l 0] [expr {5 / 3.0}] 1e-12
} -result ok

# The shunt inductor makes mu fall over the whole sweep and the shunt
# capacitor makes it rise, so the least mu lies at the last point,
# 0.1 GHz x 10^3.08 = 120.23 GHz, or at the first.
foreach {element end frequency} [list l last [expr {0.1e9 * 10 ** 3.08}] c first 0.1e9] {
    case lnabench-stab-sweep-$end "mu_min and mu_freq_ghz of the shunt $element L-pad at the $end point" -body {
        set output [lnabench_once stab_shunt_$element {lnabench_run stab_shunt_$element stab lnabench_lpad_shunt_$element tt}]
        list [near [lnabench_figure $output mu_min] [lnabench_lpad_mu $element $frequency] 1e-5] \
            [near [lnabench_figure $output mu_freq_ghz] [expr {$frequency / 1e9}] 1e-3]
    } -result {ok ok}
}

# The least mu below 10 GHz of the shunt-L pad lies at the last point
# under 10 GHz, 0.1 GHz x 10^1.99 = 9.772 GHz, and above it at the last
# point; that of the shunt-C pad lies at the first point. The point at
# 10.0 GHz counts as above.
set lnabench_low_last [expr {0.1e9 * 10 ** 1.99}]
set lnabench_last     [expr {0.1e9 * 10 ** 3.08}]
case lnabench-stab-split-falling {the shunt L-pad's least mu below 10 GHz at 9.772 GHz with 1/|S22| there, above it at 120.23 GHz} -body {
    set output [lnabench_once stab_shunt_l {lnabench_run stab_shunt_l stab lnabench_lpad_shunt_l tt}]
    set s22 [lindex [lnabench_lpad_s l $lnabench_low_last] 1]
    list [near [lnabench_figure $output mu_low_min] [lnabench_lpad_mu l $lnabench_low_last] 1e-5] \
        [near [lnabench_figure $output mu_low_freq_ghz] [expr {$lnabench_low_last / 1e9}] 1e-3] \
        [near [lnabench_figure $output mu_low_inv_s22] [expr {1 / [mod $s22]}] 1e-4] \
        [near [lnabench_figure $output mu_high_min] [lnabench_lpad_mu l $lnabench_last] 1e-5] \
        [near [lnabench_figure $output mu_high_freq_ghz] [expr {$lnabench_last / 1e9}] 1e-3]
} -result {ok ok ok ok ok}

case lnabench-stab-split-rising {the shunt C-pad's least mu below 10 GHz lies at 0.1 GHz} -body {
    set output [lnabench_once stab_shunt_c {lnabench_run stab_shunt_c stab lnabench_lpad_shunt_c tt}]
    list [near [lnabench_figure $output mu_low_min] [lnabench_lpad_mu c 0.1e9] 1e-5] \
        [near [lnabench_figure $output mu_low_freq_ghz] 0.1 1e-6] \
        [expr {[lnabench_figure $output mu_high_min] > [lnabench_figure $output mu_low_min]}]
} -result {ok ok 1}

# S21 of the shunt-L pad rises to the last point and that of the
# shunt-C pad falls from the point at 100 GHz.
foreach {element frequency} [list l $lnabench_last c 1e11] {
    case lnabench-stab-s21-top-$element "s21_top_db of the shunt $element L-pad is its S21 at [format %.2f [expr {$frequency / 1e9}]] GHz" -body {
        set output [lnabench_once stab_shunt_$element {lnabench_run stab_shunt_$element stab lnabench_lpad_shunt_$element tt}]
        set s21 [lindex [lnabench_lpad_s $element $frequency] 2]
        near [lnabench_figure $output s21_top_db] [expr {20 * log10([mod $s21])}] 1e-4
    } -result ok
}

# ------------------------------------------------------------------
# mu lines of the bench on given S-parameters
# ------------------------------------------------------------------

# Runs the mu lines on points of {frequency S11 S12 S21 S22}, each S
# a pair {real imaginary}. An S left out as {} is not defined. Every
# value is bracketed, because compose reads "-0.3 -0.5" as one
# difference.
proc lnabench_mu {label points} {
    set lines [list "* mu lines of stab.sp, $label" "Rload 1 0 1" .control "set num_threads = 1" op]
    lappend lines "compose frequency values [lmap point $points {lindex $point 0}]"
    foreach name {S_1_1 S_1_2 S_2_1 S_2_2} column {1 2 3 4} {
        if {[lindex $points 0 $column] eq ""} continue
        lappend lines "compose ${name}_re values [lmap point $points {format (%s) [lindex $point $column 0]}]"
        lappend lines "compose ${name}_im values [lmap point $points {format (%s) [lindex $point $column 1]}]"
        lappend lines "let $name = ${name}_re + j(${name}_im)"
    }
    lappend lines [bench_lines benches/stab.sp mu] .endc .end
    return [lnabench_spice mu_$label mu [join $lines \n]]
}

# One two-port by hand. S11 = -0.30 - j0.52, S12 = 0.046 + j0.0386,
# S21 = 1.37 + j3.76, S22 = 0.289 - j0.345:
#   1 - |S11|^2      = 1 - 0.3604                      = 0.6396
#   S11 S22          = -0.2661 - j0.04678
#   S12 S21          = -0.082116 + j0.225842
#   Delta            = -0.183984 - j0.272622
#   Delta S11*       =  0.196959 - j0.013885
#   |S22 - Delta S11*| = |0.092041 - j0.331115|         = 0.343670
#   |S12 S21|        = 0.240308
#   mu               = 0.6396 / 0.583978               = 1.09525
# The port-swapped form gives 1.0645 and a Delta S11 without the
# conjugate 0.724. S12 raised to 0.055 + j0.046 gives mu = 0.98864.
set lnabench_hand   {{-0.30 -0.52} {0.046 0.0386} {1.37 3.76} {0.289 -0.345}}
set lnabench_under  {{-0.30 -0.52} {0.055 0.046}  {1.37 3.76} {0.289 -0.345}}
set lnabench_higher {{-0.30 -0.52} {0.030 0.025}  {1.37 3.76} {0.289 -0.345}}

case lnabench-mu-hand {the mu lines give the hand value 1.09525} -body {
    set output [lnabench_mu hand [list [list 17.35e9 {*}$lnabench_hand]]]
    near [lnabench_figure $output mu_min] 1.09525 2e-5
} -result ok

case lnabench-mu-under-one {a two-port of mu 0.98864 reads under 1} -body {
    set mu [lnabench_figure [lnabench_mu under [list [list 17.35e9 {*}$lnabench_under]]] mu_min]
    list [expr {$mu < 1}] [near $mu 0.98864 2e-5]
} -result {1 ok}

foreach {end order frequency} [list \
    first [list $lnabench_under $lnabench_hand $lnabench_higher] 0.1 \
    last  [list $lnabench_higher $lnabench_hand $lnabench_under] 60 \
] {
    case lnabench-mu-least-$end "the least mu and its frequency at the $end point" -body {
        set points {}
        foreach frequency_hz {0.1e9 20e9 60e9} sparameters $order {
            lappend points [list $frequency_hz {*}$sparameters]
        }
        set output [lnabench_mu $end $points]
        list [near [lnabench_figure $output mu_min] 0.98864 2e-5] \
            [near [lnabench_figure $output mu_freq_ghz] $frequency 1e-9]
    } -result {ok ok}
}

case lnabench-mu-missing-s12 {the mu lines without S12 fail} -body {
    lnabench_mu missing [list [list 17.35e9 {-0.30 -0.52} {} {1.37 3.76} {0.289 -0.345}]]
} -returnCodes error -match glob -result {*ngspice*error*s_1_2*}

# ==================================================================
# LNA drive
# ==================================================================

# The LNA, its supply and its pins are typed once, in
# benches/lna_drive.inc, which the RF benches and the refinement's
# decks include.
case lnabench-drive-once {the RF benches include lna_drive.inc and type no drive of their own} -body {
    lmap bench {sp noise stab budget kick mc iip3} {
        set text [lnabench_text benches/$bench.sp]
        list $bench [string match "*\n.include \$ROOT/benches/lna_drive.inc\n*" $text] \
            [regexp -line -nocase {^(Xdut|Vsupply|Ven|Vtrim[01])\s} $text]
    }
} -result {{sp 1 0} {noise 1 0} {stab 1 0} {budget 1 0} {kick 1 0} {mc 1 0} {iip3 1 0}}

case lnabench-drive-once-tune {the refinement's sp and noise decks include the same lna_drive.inc} -body {
    set drive [file normalize benches/lna_drive.inc]
    lmap analysis {sp noise} {
        set deck [stelix::tune_deck "" tt $analysis]
        list $analysis [string match "*\n.include $drive\n*" $deck] \
            [regexp -line -nocase {^(X\S+|Vdd|Ven|Vt[01])\s} $deck]
    }
} -result {{sp 1 0} {noise 1 0}}

# ==================================================================
# Runs that must fail
# ==================================================================

case lnabench-fail-no-lna {a netlist without the lna subcircuit fails the run and prints no figure} -body {
    set refused [catch {lnabench_run no_lna noise lnabench_no_lna tt} message]
    set log [lnabench_text build/tests/lnabench_no_lna/noise.log]
    list $refused [string match {stelix: ngspice failed on *} $message] \
        [string match {*unknown subckt*} $log] [dict size [stelix::bench_figures $log]]
} -result {1 1 1 0}

case lnabench-fail-no-hbt-nets {sp.sp on a stand-in without the HBT nets fails in signoff} -body {
    standin_signoff sp attenuator tt
} -returnCodes error -match glob -result {*ngspice: Error: RHS "v(xdut.c1) - v(xdut.e1)" invalid*}

case lnabench-fail-missing-figure {stab.sp without its mu lines prints no mu_min} -body {
    set bench [lnabench_text benches/stab.sp]
    regsub {\n\* mu begin\n.*?\n\* split end\n} $bench "\n" bench
    set lines [list "* stab.sp without mu" [stelix::spice_header tt] ".param vdd=2.5" \
        ".param v_c1=1 v_e1=0 v_c2=1 v_c3=2" \
        ".include [file normalize tests/cases/lnabench_lpad.spice]" [lnabench_body $bench]]
    set output [lnabench_spice no_mu stab [join $lines \n]]
    lnabench_figure $output mu_min
} -returnCodes error -result {stelix: the bench printed no mu_min}

# A copy of the project without benches/lna_drive.inc: signoff must
# refuse the bench, and the refinement's runs must fail.
proc lnabench_copy {name paths} {
    set copy [file join [tcltest::temporaryDirectory] lnabench_$name]
    file delete -force $copy
    foreach path $paths {
        file mkdir [file join $copy [file dirname $path]]
        file copy $path [file join $copy $path]
    }
    return $copy
}

case lnabench-fail-no-drive {sp.sp without lna_drive.inc is refused by signoff} -body {
    set copy [lnabench_copy no_drive {signoff/lna.toml signoff/lna.limits.toml signoff/pending
        benches/sp.sp benches/lna_ports.inc models/inductor2.lib blocks/lna/lna.spice}]
    set here [pwd]
    cd $copy
    set failed [catch {exec signoff sim signoff/lna.toml sp --schematic --corner tt 2>@1} output]
    cd $here
    list $failed [string match "*.include in benches/sp.sp: there is no file*lna_drive.inc*" $output] \
        [regexp {row \S+, met} $output]
} -result {1 1 0}

case lnabench-fail-no-drive-tune {the refinement's runs without lna_drive.inc fail} -body {
    set copy [lnabench_copy no_drive_tune {models/inductor2.lib blocks/lna/schematic.tcl blocks/lna/sizing.tcl signoff/lna.limits.toml}]
    file copy stelix [file join $copy stelix]
    set script [file join $copy tune.tcl]
    set handle [open $script w]
    puts $handle [join [list "cd [list $copy]" "lappend auto_path stelix" "package require stelix" \
        "source blocks/lna/schematic.tcl" \
        "stelix::tune_figures lna::netlist \[lna::read_sizing blocks/lna/sizing.tcl\] tt run"] \n]
    close $handle
    exec tclsh $script
} -returnCodes error -match glob -result {*ngspice failed on *tune_sp.sp*lna_drive.inc*}

# signoff voids a run on any ngspice error, and the direct runs need
# stelix::spice_run to do the same.
case lnabench-spice-run-control-error {stelix::spice_run fails on an Error line of the control script} -body {
    set deck [join {"* control error" "Rload 1 0 1" .control op "let broken = v(nowhere)" .endc .end} \n]
    stelix::spice_run [tcltest::makeDirectory lnabench_control_error] broken $deck
} -returnCodes error -match glob -result {stelix: ngspice reported errors on *}
