# ------------------------------------------------------------------
# model.test  Spiral model against ngspice and hand figures
# ------------------------------------------------------------------

set model_library [file normalize models/inductor2.lib]

# Sizes the project draws or sizes with (w, s, d in um, turns)
set model_sizes {
    {5 2.1 30 1}  {4 2.1 26 1}  {5 2.1 60 2}  {5 2.1 65 2}   {5 2.1 66 3}
    {5 2.1 90 3}  {2 2.1 40 2}  {10 2.1 120 2} {5 2.1 120 4} {5 2.1 150 5}
}

# one turn, two turns and three turns as the LNA uses them
set model_ac_sizes {{5 2.1 30 1} {5 2.1 65 2} {5 2.1 90 3}}

# TC1RSTM2 of the SG13G2 Process Specification (Section 2.13), 1/K
set model_tc_tm2 3800e-6

# ==================================================================
# ngspice runs
# ==================================================================

# Writes a deck with one one-port per spiral (LB and sub grounded) and
# returns the ngspice log. A spiral is {w s d turns cpar}, control is
# the body of the .control block.
proc model_ngspice {name spirals temperature control} {
    set folder [tcltest::makeDirectory model_run]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* $name  inductor2 one-ports at $temperature C"
    puts $handle ".include $::model_library"
    puts $handle ".temp $temperature"
    set index 0
    foreach spiral $spirals {
        lassign $spiral w s d turns cpar
        incr index
        puts $handle "Vport$index port$index 0 dc 0 ac 1"
        puts $handle "Xspiral$index port$index 0 0 inductor2 w=${w}u s=${s}u d=${d}u nr_r=$turns cpar=$cpar"
    }
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle $control
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return [exec ngspice -b $deck 2>@1]
}

# Y11 {real imaginary} of each size at one frequency
proc model_ngspice_admittance {name sizes frequency temperature cpar} {
    set control "ac lin 1 $frequency $frequency"
    for {set index 1} {$index <= [llength $sizes]} {incr index} {
        append control "\nlet y$index = -i(vport$index)\nprint real(y$index) imag(y$index)"
    }
    set spirals {}
    foreach size $sizes {
        lappend spirals [list {*}$size $cpar]
    }
    set log [model_ngspice $name $spirals $temperature $control]
    set result {}
    for {set index 1} {$index <= [llength $sizes]} {incr index} {
        if {![regexp "real\\(y$index\\) = (\\S+)\\s+imag\\(y$index\\) = (\\S+)" $log - re im]} {
            error "no Y11 of [lindex $sizes $index-1] in the ngspice log"
        }
        lappend result [list $re $im]
    }
    return $result
}

# L_eff and Q of one Y11
proc model_l_q {admittance frequency} {
    lassign [/ {1.0 0.0} $admittance] re im
    return [list [expr {$im / (2 * 3.141592653589793 * $frequency)}] [expr {$im / $re}]]
}

proc model_within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ==================================================================
# Current sheet against Greenhouse
# ==================================================================

foreach size $model_sizes {
    case model-greenhouse-[join $size _] "current-sheet L within 10 % of the Greenhouse sum" -body {
        set model [stelix::spiral_model {*}$size]
        set sheet [dict get $model inductance]
        set greenhouse [dict get $model greenhouse]
        if {[model_within $sheet $greenhouse 0.10]} {
            return ok
        }
        format "current sheet %.1f pH, Greenhouse %.1f pH" [expr {$sheet * 1e12}] [expr {$greenhouse * 1e12}]
    } -result ok
}

# ==================================================================
# Tcl model against ngspice
# ==================================================================

foreach temperature {27 85} {
    case model-ngspice-$temperature "ngspice L_eff within 2 % and Q within 5 % of the Tcl model at 17.35 GHz, $temperature C" -body {
        set frequency 17.35e9
        set failures {}
        foreach size $model_ac_sizes admittance [model_ngspice_admittance ac_$temperature $model_ac_sizes $frequency $temperature 1] {
            lassign [model_l_q $admittance $frequency] inductance q
            set expected [stelix::spiral_l_q [stelix::spiral_model {*}$size $temperature] $frequency]
            if {![model_within $inductance [dict get $expected inductance] 0.02]
                    || ![model_within $q [dict get $expected q] 0.05]} {
                lappend failures [format "%s: ngspice %.1f pH Q %.2f, Tcl %.1f pH Q %.2f" $size \
                    [expr {$inductance * 1e12}] $q [expr {[dict get $expected inductance] * 1e12}] [dict get $expected q]]
            }
        }
        expr {$failures eq {} ? "ok" : [join $failures "; "]}
    } -result ok
}

case model-ngspice-cpar-series "with cpar=0 ngspice Y11 is the series branch alone" -body {
    set frequency 17.35e9
    set failures {}
    foreach size $model_ac_sizes admittance [model_ngspice_admittance series $model_ac_sizes $frequency 27 0] {
        set expected [/ {1.0 0.0} [stelix::spiral_series [stelix::spiral_model {*}$size] $frequency]]
        foreach part {0 1} {
            if {![model_within [lindex $admittance $part] [lindex $expected $part] 1e-4]} {
                lappend failures "$size: ngspice $admittance, series branch $expected"
            }
        }
    }
    expr {$failures eq {} ? "ok" : [join $failures "; "]}
} -result ok

case model-ngspice-cpar-resonance "cpar=0 has no self-resonance below 200 GHz, cpar=1 resonates where the Tcl model does" -body {
    set size {5 2.1 90 3}
    set control "ac dec 200 1e9 200e9\nlet b1 = imag(-i(vport1))\nlet b2 = imag(-i(vport2))\nmeas ac resonance when b1=0 cross=1\nprint vecmax(b2)"
    set log [model_ngspice resonance [list [list {*}$size 1] [list {*}$size 0]] 27 $control]
    if {![regexp {resonance\s+=\s+(\S+)} $log - resonance] || ![regexp {vecmax\(b2\) = (\S+)} $log - largest]} {
        error "no resonance or vecmax in the ngspice log"
    }
    set expected [stelix::spiral_resonance [stelix::spiral_model {*}$size]]
    list [expr {$largest < 0}] [model_within $resonance $expected 0.02]
} -result {1 1}

# ==================================================================
# Temperature
# ==================================================================

case model-temperature-tcl "r_dc at 85 C over 27 C is 1 + TC1RSTM2 x 58 K for one turn" -body {
    set ratio [expr {[dict get [stelix::spiral_model 5 2.1 30 1 85] r_dc] / [dict get [stelix::spiral_model 5 2.1 30 1 27] r_dc]}]
    expr {[model_within $ratio [expr {1 + $model_tc_tm2 * 58}] 0.005] ? "ok" : "ratio $ratio"}
} -result ok

case model-temperature-ngspice "ngspice resistance at 1 MHz, 85 C over 27 C, is 1 + TC1RSTM2 x 58 K for one turn" -body {
    set size {{5 2.1 30 1}}
    set hot [lindex [model_ngspice_admittance hot $size 1e6 85 0] 0]
    set cold [lindex [model_ngspice_admittance cold $size 1e6 27 0] 0]
    set ratio [expr {[lindex [/ {1.0 0.0} $hot] 0] / [lindex [/ {1.0 0.0} $cold] 0]}]
    expr {[model_within $ratio [expr {1 + $model_tc_tm2 * 58}] 0.005] ? "ok" : "ratio $ratio"}
} -result ok

# ==================================================================
# Ladder and hand figures
# ==================================================================

case model-ladder-fit "the ladder meets R_s exactly at 6.3 and 17.35 GHz" -body {
    set failures {}
    foreach size $model_ac_sizes {
        set model [stelix::spiral_model {*}$size]
        foreach frequency {6.3e9 17.35e9} key {r_low r_high} {
            set re [lindex [stelix::spiral_series $model $frequency] 0]
            if {![model_within $re [dict get $model $key] 1e-9]} {
                lappend failures "$size $frequency: $re ohm, R_s [dict get $model $key] ohm"
            }
        }
    }
    expr {$failures eq {} ? "ok" : [join $failures "; "]}
} -result ok

case model-ladder-law "the ladder's R_s lies within 5 % of the skin law from 1 to 60 GHz" -body {
    set failures {}
    foreach size $model_ac_sizes {
        set model [stelix::spiral_model {*}$size]
        foreach frequency {1e9 3e9 10e9 30e9 60e9} {
            set re [lindex [stelix::spiral_series $model $frequency] 0]
            set law [stelix::spiral_skin_resistance {*}$size $frequency]
            if {![model_within $re $law 0.05]} {
                lappend failures "$size [expr {$frequency / 1e9}] GHz: $re ohm, law $law ohm"
            }
        }
    }
    expr {$failures eq {} ? "ok" : [join $failures "; "]}
} -result ok

case model-ladder-inductance "the ladder holds the current-sheet L at 17.35 GHz" -body {
    set model [stelix::spiral_model 5 2.1 60 2]
    set omega [expr {2 * 3.141592653589793 * 17.35e9}]
    set im [lindex [stelix::spiral_series $model 17.35e9] 1]
    expr {[model_within [expr {$im / $omega}] [dict get $model inductance] 1e-9] ? "ok" : "[expr {$im / $omega}] H"}
} -result ok

# One turn, w 5, s 2.1, d 30: centre apothem 17.5 um, octagon
# perimeter 16 x 17.5 x tan(22.5 deg) = 115.98 um, less the one-pitch
# break (7.1 um) gives 108.88 um, and two leads of 10 + 2.5 um add
# 25 um. 133.88 um x 0.011 ohm / 5 um = 0.2945 ohm.
case model-hand-resistance "DC resistance of one turn against the hand figure" -body {
    set r_dc [dict get [stelix::spiral_model 5 2.1 30 1] r_dc]
    expr {[model_within $r_dc 0.2945 0.001] ? "ok" : "r_dc $r_dc ohm"}
} -result ok

# (mu0 50 um / 2 pi) [ln(100 / 13) + 0.5 + 0.2235 x 13 / 50] = 26.0 pH
case model-hand-bar "bar inductance of a 50 by 10 um TopMetal2 wire is 26.0 pH" -body {
    set inductance [stelix::bar_inductance 50e-6 10e-6 3e-6]
    expr {[model_within $inductance 26.0e-12 0.01] ? "ok" : "[expr {$inductance * 1e12}] pH"}
} -result ok

case model-hand-split-bar "the Greenhouse sum of a bar cut in two halves is the bar" -body {
    set halves {{0 0 25e-6 0 0 10e-6 3e-6} {25e-6 0 50e-6 0 0 10e-6 3e-6}}
    set inductance [stelix::greenhouse $halves]
    expr {[model_within $inductance [stelix::bar_inductance 50e-6 10e-6 3e-6] 0.02] ? "ok" : "[expr {$inductance * 1e12}] pH"}
} -result ok

# Two crossings of 5 by 5 um at CATOPMET2, 13 aF/um^2 (Section 2.17
# of the process specification): 2 x 25 x 13 aF = 0.65 fF.
case model-hand-crossing "crossing capacitance of three turns against the kit's area capacitance" -body {
    set c_series [dict get [stelix::spiral_model 5 2.1 90 3] c_series]
    expr {[model_within $c_series 0.65e-15 0.01] ? "ok" : "c_series $c_series F"}
} -result ok

# ==================================================================
# Parameter limits
# ==================================================================

proc model_error_parameter {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [lindex [dict get $options -errorcode] 2]
}

foreach {name script parameter} {
    w-narrow      {stelix::spiral_model 1.995 2.1 30 1}    w
    w-garbled     {stelix::spiral_model 5um 2.1 30 1}      w
    s-close       {stelix::spiral_model 5 2.095 30 1}      s
    s-garbled     {stelix::spiral_model 5 2,1 30 1}        s
    d-zero        {stelix::spiral_model 5 2.1 0 1}         d
    d-garbled     {stelix::spiral_model 5 2.1 3o 1}        d
    turns-zero    {stelix::spiral_model 5 2.1 30 0}        turns
    turns-six     {stelix::spiral_model 5 2.1 200 6}       turns
    turns-half    {stelix::spiral_model 5 2.1 30 1.5}      turns
    temp-hot      {stelix::spiral_model 5 2.1 30 1 130}    temp_c
    shunt-w       {stelix::spiral_shunt 1.995 2.1 30 1}    w
} {
    case model-limit-$name "$script is refused on $parameter" -body {
        model_error_parameter $script
    } -result $parameter
}

case model-limits-accepted "the range ends pass the checks" -body {
    stelix::spiral_model_check 2.0 2.1 0.01 1
    stelix::spiral_model_check 50 50 400 5
} -result {}

# ==================================================================
# Library
# ==================================================================

case model-library-current "models/inductor2.lib is what the Tcl model writes" -body {
    set handle [open $model_library]
    set text [read $handle]
    close $handle
    expr {$text eq [stelix::spiral_library] ? "ok" : "stale, rerun tclsh stelix/model/spiral.tcl --write models/inductor2.lib"}
} -result ok

case model-library-shunt "the shunt dict holds the model's per-port elements" -body {
    set model [stelix::spiral_model 5 2.1 65 2]
    set shunt [stelix::spiral_shunt 5 2.1 65 2]
    set failures {}
    foreach name {c_series c_oxide c_substrate r_substrate} {
        if {[dict get $shunt $name] != [dict get $model $name]} {
            lappend failures $name
        }
    }
    join $failures
} -result {}
