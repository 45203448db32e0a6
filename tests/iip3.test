# ------------------------------------------------------------------
# iip3.test  Two-tone bench: its intercept lines, a cubic and the LNA
# ------------------------------------------------------------------

set iip3_runs [dict create]

# dBm into 50 ohm as a peak amplitude, and as the peak EMF of a 50 ohm
# source of that available power ("off" for none)
proc iip3_amplitude {dbm} {
    return [expr {sqrt(2 * 50 * 1e-3 * pow(10, $dbm / 10.0))}]
}

proc iip3_emf {dbm} {
    if {$dbm eq "off"} {
        return 0
    }
    return [expr {sqrt(8 * 50 * 1e-3 * pow(10, $dbm / 10.0))}]
}

# ==================================================================
# The intercept lines on spectra of known levels
# ==================================================================

# Runs the iip3 lines of iip3.sp on spectra at the 28 bins from 16.0
# to 18.7 GHz and returns the figures printed. Options:
#   -levels  dBm at 17.2, 17.3, 17.4 and 17.5 GHz
#   -tones   available dBm of the 17.3 and 17.4 GHz tones
#   -floor   bin and dBm pairs over the -130 dBm of the floor bins
#   -early   bin and dB pairs by which the window before differs
#   -end     seconds by which the run falls short of its stop
#   -bins    bins in the output spectrum
#   -omit    a vector left out
# Bins 7 to 11 and 16 to 20 hold the higher products at -70 dBm,
# within 20 dB of the IM3 levels, so a floor that took them in would
# stop every figure.
proc iip3_lines {label args} {
    set options [dict merge {-levels {-60 -15 -15.5 -58} -tones {-40 -40} -floor {} -early {}
        -end 0 -bins 28 -omit ""} $args]
    set out {}
    for {set bin 0} {$bin < 28} {incr bin} {
        lappend out [expr {$bin <= 6 || $bin >= 21 ? -130 : -70}]
    }
    foreach bin {12 13 14 15} level [dict get $options -levels] {
        lset out $bin $level
    }
    dict for {bin level} [dict get $options -floor] {
        lset out $bin $level
    }
    set early $out
    dict for {bin offset} [dict get $options -early] {
        lset early $bin [expr {[lindex $early $bin] + $offset}]
    }
    set source [lrepeat 28 0]
    lset source 13 [iip3_emf [lindex [dict get $options -tones] 0]]
    lset source 14 [iip3_emf [lindex [dict get $options -tones] 1]]

    set vectors [dict create \
        out_spectrum    [lrange [lmap level $out {iip3_amplitude $level}] 0 [dict get $options -bins]-1] \
        early_spectrum  [lmap level $early {iip3_amplitude $level}] \
        source_spectrum $source]
    set lines [list "* iip3 lines of iip3.sp, $label" "Rload 1 0 1" .control "set num_threads = 1" op \
        "let run_stop = 60e-9" "let run_end = [expr {60e-9 - [dict get $options -end]}]"]
    dict for {name values} $vectors {
        if {$name ne [dict get $options -omit]} {
            lappend lines "compose $name values [lmap value $values {format %.12g $value}]"
        }
    }
    lappend lines [bench_lines benches/iip3.sp iip3] .endc .end
    return [stelix::bench_figures [stelix::spice_run [tcltest::makeDirectory iip3_$label] iip3 [join $lines \n]]]
}

# figures of a run to four places, "none" for one not printed
proc iip3_format {figures names} {
    set read {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend read [format %.4f [dict get $figures $name]]
        } else {
            lappend read none
        }
    }
    return $read
}

# Tones of -40 and -40.4 dBm, so that a side read with the other
# side's tone is seen. Lower side -40 + (fund - im3) / 2, upper side
# -40.4 + (fund - im3) / 2:
#   upper worse  -40 + (-15 + 60) / 2 = -17.5,  -40.4 + (-15.5 + 58) / 2 = -19.15
#   lower worse  -40 + (-15 + 57) / 2 = -19.0,  -40.4 + (-15.5 + 61) / 2 = -17.65
foreach {name levels result} {
    upper-worse {-60 -15 -15.5 -58} {-19.1500 -17.5000 -19.1500 -40.4000 -15.5000 -58.0000}
    lower-worse {-57 -15 -15.5 -61} {-19.0000 -19.0000 -17.6500 -40.0000 -15.0000 -57.0000}
} {
    case iip3-lines-$name "iip3_dbm is the lower side's intercept, $name" -body {
        iip3_format [iip3_lines $name -levels $levels -tones {-40 -40.4}] \
            {iip3_dbm iip3_low_dbm iip3_high_dbm pin_dbm fund_dbm im3_dbm}
    } -result $result
}

case iip3-lines-bins {each of 17.2 to 17.5 GHz is printed at its own name} -body {
    iip3_format [iip3_lines bins -levels {-61 -16 -17 -62}] {im3_low_dbm fund_low_dbm fund_high_dbm im3_high_dbm}
} -result {-61.0000 -16.0000 -17.0000 -62.0000}

# the floor is the greatest of bins 0 to 6 and 21 to 27
foreach {name bin} {
    lower-group 3
    upper-group 25
    first-bin   0
    last-bin    27
} {
    case iip3-lines-floor-$name "the floor is the greatest floor bin, here bin $bin" -body {
        iip3_format [iip3_lines floor_$name -floor [list $bin -100 [expr {$bin < 14 ? 24 : 4}] -110]] floor_dbm
    } -result -100.0000
}

# Each output level must stand more than 20 dB over a floor of -100
# dBm. Just inside, the sides read
#   lower IM3 at -79.99  -40 + (-15 + 79.99) / 2 = -7.505,  -40 + (-15.5 + 70) / 2 = -12.75
#   upper IM3 at -79.99  -40 + (-15 + 70) / 2 = -12.5,      -40 + (-15.5 + 79.99) / 2 = -7.755
proc iip3_floor_at {level} {
    set floor {}
    foreach bin {0 1 2 3 4 5 6 21 22 23 24 25 26 27} {
        lappend floor $bin $level
    }
    return $floor
}

foreach {name levels result} {
    im3-low-inside  {-79.99 -15 -15.5 -70}  -12.7500
    im3-low-past    {-80.01 -15 -15.5 -70}  none
    im3-high-inside {-70 -15 -15.5 -79.99}  -12.5000
    im3-high-past   {-70 -15 -15.5 -80.01}  none
    fund-past       {-70 -15 -80.01 -70}    none
} {
    case iip3-lines-margin-$name "levels $levels dBm over a -100 dBm floor" -body {
        iip3_format [iip3_lines margin_$name -levels $levels -floor [iip3_floor_at -100]] iip3_dbm
    } -result $result
}

# The four levels must agree within 0.1 dB with the window before.
foreach {name early result} {
    rise-inside {12 0.099}  ok
    rise-past   {12 0.101}  none
    fall-inside {15 -0.099} ok
    fall-past   {15 -0.101} none
    tone-past   {13 0.101}  none
    skirt-bin   {10 3.0}    ok
} {
    case iip3-lines-drift-$name "an earlier window off by [lindex $early 1] dB at bin [lindex $early 0]" -body {
        set figures [iip3_lines drift_$name -early $early]
        expr {[dict exists $figures iip3_dbm] ? "ok" : "none"}
    } -result $result
}

# drift_db is the greatest change, taken first and last
foreach {name early} {
    greatest-first {12 0.08 15 -0.05}
    greatest-last  {12 0.05 15 -0.08}
} {
    case iip3-lines-drift-$name "drift_db is the greatest change, $name" -body {
        iip3_format [iip3_lines drift_$name -early $early] drift_db
    } -result 0.0800
}

case iip3-lines-short-run {a run that stopped 1 ps short prints no figure} -body {
    iip3_format [iip3_lines short -end 1e-12] {iip3_dbm pin_dbm floor_dbm}
} -result {none none none}

case iip3-lines-short-spectrum {an output spectrum of 27 bins prints no figure} -body {
    iip3_format [iip3_lines bins27 -bins 27] {iip3_dbm}
} -result none

case iip3-lines-no-tone {a source without its upper tone prints no figure} -body {
    iip3_format [iip3_lines no_tone -tones {-40 off}] {iip3_dbm}
} -result none

case iip3-lines-no-source {the iip3 lines without a source spectrum fail} -body {
    iip3_lines no_source -omit source_spectrum
} -returnCodes error -match glob -result {*ngspice*source_spectrum*}

# ==================================================================
# The whole bench on stand-ins, through signoff
# ==================================================================

# signoff sim of iip3.sp at tt, once for each netlist and tone level
# (dBm, "" for the deck's own): the figures of its one run, the
# verdict of the row and what signoff printed
proc iip3_sim {netlist {level ""}} {
    set key [list $netlist $level]
    if {![dict exists $::iip3_runs $key]} {
        set at [expr {$level eq "" ? "" : "pin_dbm=$level"}]
        lassign [lna_signoff_sim iip3 -corner tt -netlist $netlist -at $at] failed output logs
        if {[dict size $logs] != 1} {
            error "iip3: [dict size $logs] runs at tt where one was made: $output"
        }
        set verdict [row_verdict $output iip3_dbm]
        dict set ::iip3_runs $key [list [stelix::bench_figures [lindex [dict values $logs] 0]] $verdict $output]
    }
    return [dict get $::iip3_runs $key]
}

# A memoryless cubic behind a matched input: x = v(in), drive = a1 x +
# a3 x^3 with a1 = 7.5 and a3 = -1000, sent to out through 50 ohm, so
# the 50 ohm load sees half the drive.
proc iip3_cubic {label a3} {
    set lines [list "* iip3 stand-in $label, a cubic of a3 = $a3" \
        ".subckt lna in out vdd vss en trim1 trim0" \
        "Rin    in    vss 50" \
        "Bdrive drive vss V = 7.5 * v(in, vss) + ($a3) * v(in, vss) * v(in, vss) * v(in, vss)" \
        "Rdrive drive out 50" .ends]
    return [file join build tests [file tail [tcltest::makeFile [join $lines \n] iip3_$label.spice]]]
}

# Hand check. Two tones of amplitude A at x give IM3 of 3/4 |a3| A^3
# against a1 A, equal where A^2 = 4/3 |a1 / a3| = 4/3 * 7.5 / 1000 =
# 0.01, so A = 0.1 V. Rin matches the 50 ohm source, so x carries the
# available power, 0.1^2 / (2 * 50) = 1e-4 W or -10 dBm. Both tones
# also compress each fundamental by 9/4 a3 A^2 / a1 = 0.3 % at -40
# dBm, which moves the reading by 0.013 dB.
case iip3-hand-cubic {a cubic of IIP3 -10 dBm reads within 0.5 dB on both sides} -body {
    lassign [iip3_sim [iip3_cubic hand -1000]] figures verdict
    set read [iip3_format $figures {iip3_dbm iip3_low_dbm iip3_high_dbm pin_dbm}]
    puts "    cubic: iip3 [lindex $read 0] dBm, sides [lrange $read 1 2] dBm, tones [lindex $read 3] dBm,\
        floor [iip3_format $figures floor_dbm] dBm"
    list [near [lindex $read 0] -10 0.5] [near [lindex $read 1] -10 0.5] [near [lindex $read 2] -10 0.5] \
        [near [lindex $read 3] -40 0.05] $verdict
} -result {ok ok ok ok met}

# With a3 = 0 the IM3 bins hold only numerical noise.
case iip3-hand-linear {a linear stand-in prints no iip3_dbm and the row is not measured} -body {
    lassign [iip3_sim [iip3_cubic linear 0]] figures verdict
    list [iip3_format $figures iip3_dbm] $verdict
} -result {none {not measured}}

# ==================================================================
# The LNA at tt
# ==================================================================

# From -50 to -40 dBm a tone, each fundamental must rise 1 +- 0.05 dB
# a dB and each IM3 product 3 +- 0.3 dB a dB.
case iip3-lna-slopes {fundamentals rise with slope 1 and IM3 with slope 3 from -50 to -40 dBm} -body {
    set low [lindex [iip3_sim "" -50] 0]
    set high [lindex [iip3_sim "" ""] 0]
    set step [expr {[dict get $high pin_dbm] - [dict get $low pin_dbm]}]
    set faults {}
    set slopes {}
    foreach {name expected tolerance} {fund_low_dbm 1 0.05 fund_high_dbm 1 0.05 im3_low_dbm 3 0.3 im3_high_dbm 3 0.3} {
        set slope [expr {([dict get $high $name] - [dict get $low $name]) / $step}]
        lappend slopes "[string map {_dbm ""} $name] [format %.3f $slope]"
        if {[near $slope $expected $tolerance] ne "ok"} {
            lappend faults "$name slope [format %.3f $slope]"
        }
    }
    puts "    slopes over [format %.3f $step] dB at tt: [join $slopes {, }]"
    set faults
} -result {}

# A stretch row, printed for the record
case iip3-lna-tt {the bench measures the LNA at tt} -body {
    lassign [iip3_sim "" ""] figures verdict
    set read [iip3_format $figures {iip3_dbm iip3_low_dbm iip3_high_dbm fund_dbm im3_dbm floor_dbm drift_db}]
    puts "    LNA at tt: iip3 [lindex $read 0] dBm (lower side [lindex $read 1], upper [lindex $read 2]),\
        fundamental [lindex $read 3] dBm, IM3 [lindex $read 4] dBm, floor [lindex $read 5] dBm,\
        drift [lindex $read 6] dB, row $verdict"
    expr {"none" in $read ? "not measured" : "measured"}
} -result measured
