# ------------------------------------------------------------------
# wake.test  Wake bench: its measure, stand-ins and the start-up path
# ------------------------------------------------------------------

set wake_runs [dict create]

# signoff sim of wake.sp on a netlist at one corner, once for each
# netlist and corner. Returns what signoff printed and a dict from run
# folder to its log.
proc wake_sim {netlist corner} {
    set key [list $netlist $corner]
    if {![dict exists $::wake_runs $key]} {
        dict set ::wake_runs $key [lrange [lna_signoff_sim wake -corner $corner -netlist $netlist] 1 2]
    }
    return [dict get $::wake_runs $key]
}

# ==================================================================
# The wake lines on waveforms of known settling
# ==================================================================

# Runs the wake lines on a supply current waveform: times in ns,
# deviations from the enabled current on (A) as signed shares, the en
# edge at edge ns. Returns wake_ns, or "none" when none is printed.
proc wake_measure {label times deviations on {edge 0}} {
    set lines [list "* wake lines of wake.sp, $label" "Rload 1 0 1" .control "set num_threads = 1" op]
    lappend lines "compose time values [lmap time $times {format (%s) [expr {$time * 1e-9}]}]"
    lappend lines "compose idd values [lmap deviation $deviations {format (%s) [expr {(1 + $deviation) * $on}]}]"
    lappend lines "let en_edge = [expr {$edge * 1e-9}]"
    lappend lines "set idd_on = $on"
    lappend lines [bench_lines benches/wake.sp wake] .endc .end
    set output [stelix::spice_run [tcltest::makeDirectory wake_$label] wake [join $lines \n]]
    set figures [stelix::bench_figures $output]
    if {![dict exists $figures wake_ns]} {
        return none
    }
    return [dict get $figures wake_ns]
}

# Points 1 ns apart. The last point outside 1 % is followed by one
# inside, and the crossing lies between them on a straight line: from
# a deviation d1 to d2 the share of the step is (d1 - 0.01) / (d1 - d2).
set wake_times {0 1 2 3 4 5 6 7}

case wake-lines-step {a plain rise is timed at its 1 % crossing} -body {
    # 0.02 to 0.005 crosses 0.01 at 2/3 of the step from 3 ns
    near [wake_measure step $wake_times {-1 -0.5 -0.1 -0.02 -0.005 0 0 0} 4e-3] 3.66667 1e-4
} -result ok

case wake-lines-edge {the time runs from the en edge} -body {
    near [wake_measure edge $wake_times {-1 -0.5 -0.1 -0.02 -0.005 0 0 0} 4e-3 0.5] 3.16667 1e-4
} -result ok

# two excursions after the first entry into the band, the larger one
# first and then last; either way the last one sets the time
foreach {name deviations expected} {
    larger-first {-1 0 0.03 0 -0.015 0 0 0} 4.33333
    larger-last  {-1 0 0.015 0 -0.03 0 0 0} 4.66667
} {
    case wake-lines-last-$name "the last excursion sets the time, $name" -body {
        near [wake_measure $name $wake_times $deviations 4e-3] $expected 1e-4
    } -result ok
}

# the 1 % band itself
foreach {name deviation expected} {
    inside 0.0099 0.994975
    past   0.0101 4.009901
} {
    case wake-lines-band-$name "a late deviation of $deviation is $name the band" -body {
        set deviations [list -1 -0.005 0 0 $deviation 0 0 0]
        near [wake_measure band_$name $wake_times $deviations 4e-3] $expected 1e-5
    } -result ok
}

case wake-lines-end-outside {a run that ends outside 1 % prints no wake_ns} -body {
    wake_measure end_outside $wake_times {-1 -0.5 -0.1 -0.02 -0.005 0 0 -0.02} 4e-3
} -result none

# The enabled operating point must draw 1 mA or more, or it is the
# dead state of the reference.
foreach {name on expected} {
    under 0.999e-3 none
    over  1.001e-3 3.66667
} {
    case wake-lines-floor-$name "an enabled current of $on A" -body {
        set read [wake_measure floor_$name $wake_times {-1 -0.5 -0.1 -0.02 -0.005 0 0 0} $on]
        expr {$read eq "none" ? "none" : [near $read $expected 1e-4]}
    } -result [expr {$name eq "under" ? "none" : "ok"}]
}

case wake-lines-no-current {the wake lines without a current vector fail} -body {
    set lines [list "* wake lines without idd" "Rload 1 0 1" .control "set num_threads = 1" op \
        "compose time values 0 1e-9" "let en_edge = 0" "set idd_on = 4e-3" [bench_lines benches/wake.sp wake] .endc .end]
    stelix::spice_run [tcltest::makeDirectory wake_no_current] wake [join $lines \n]
} -returnCodes error -match glob -result {*ngspice*idd*}

# ==================================================================
# The whole bench on stand-ins, through signoff
# ==================================================================

# Hand check: an RC step of tau = 100 ns comes within 1 % at tau
# ln(100) = 460.5 ns, and the stand-in's 1 Mohm leak draws 2.5 uA off
case wake-hand-rc {an RC current step of 100 ns reads tau ln 100 within 5 %} -body {
    lassign [wake_sim tests/cases/wake_rc.spice tt] output logs
    list [near [run_figure $logs tt wake_ns] [expr {100 * log(100)}] [expr {0.05 * 100 * log(100)}]] \
        [near [run_figure $logs tt idd_off_ua] 2.5 0.01]
} -result {ok ok}

# a time constant of 1 us needs 4.6 us, past the end of the run
case wake-never {a stand-in that settles after the run prints no wake_ns} -body {
    set text [string map {"Ctau     rc     vss  100p" "Ctau     rc     vss  1n"} [stelix::read_text tests/cases/wake_rc.spice]]
    set netlist [tcltest::makeFile $text wake_slow.spice]
    lassign [wake_sim [file join build tests [file tail $netlist]] tt] output logs
    list [run_figure $logs tt wake_ns] [string match "*row wake_ns, not measured*" $output]
} -result {none 1}

# A copy of the project without the register library: signoff must
# report the ngspice error and judge no row.
case wake-missing-library {a missing Verilator library stops the bench with an ngspice error} -body {
    set copy [file join [tcltest::temporaryDirectory] wake_copy]
    file delete -force $copy
    foreach path {signoff/lna.toml signoff/lna.limits.toml signoff/pending benches/wake.sp
            models/inductor2.lib tests/cases/wake_rc.spice} {
        file mkdir [file join $copy [file dirname $path]]
        file copy $path [file join $copy $path]
    }
    set here [pwd]
    cd $copy
    catch {exec signoff sim signoff/lna.toml wake --schematic --corner tt \
        -D netlist=tests/cases/wake_rc.spice 2>@1} output
    cd $here
    list [string match "*d_cosim failed to load*" $output] \
        [regexp {row (off_current_ua|wake_ns|wake_cold_low_supply_ns), met} $output]
} -result {1 0}

# ==================================================================
# Off current: the worst disabled word, and the row's limit
# ==================================================================

# A stand-in whose disabled supply current at each word 000 to 011 is
# given in uA, read at a 0.6 V threshold; enabled, it is the RC step of
# wake_rc.spice.
proc wake_off_stand_in {label currents} {
    lassign $currents word0 word1 word2 word3
    set off "(1 - v(p1)) * (1 - v(p0)) * $word0 + (1 - v(p1)) * v(p0) * $word1 + v(p1) * (1 - v(p0)) * $word2 + v(p1) * v(p0) * $word3"
    set lines [list "* wake off stand-in $label" ".subckt lna in out vdd vss en trim1 trim0" \
        "Rin in vss 50" "Rout out vss 50" \
        "Bpin1 p1 vss V = v(trim1, vss) > 0.6 ? 1 : 0" \
        "Bpin0 p0 vss V = v(trim0, vss) > 0.6 ? 1 : 0" \
        "Benable drive vss V = v(en, vss) > 0.6 ? 1 : 0" \
        "Rtau drive rc 1k" "Ctau rc vss 100p" "Gsupply vdd vss rc vss 2m" \
        "Boff vdd vss I = (1 - v(drive)) * 1e-6 * ($off)" .ends]
    return [file join build tests [file tail [tcltest::makeFile [join $lines \n] wake_off_$label.spice]]]
}

foreach {name currents greatest} {
    word1-greatest {1.0 3.0 2.0 0.5} 3.0
    word3-greatest {0.5 2.0 1.0 3.0} 3.0
    word0-greatest {4.0 1.0 2.0 3.0} 4.0
} {
    case wake-off-$name "idd_off_ua is the greatest of the disabled words $currents uA" -body {
        lassign [wake_sim [wake_off_stand_in $name $currents] tt] output logs
        near [run_figure $logs tt idd_off_ua] $greatest 1e-4
    } -result ok
}

foreach {name current verdict} {
    past   10.01 missed
    inside  9.99 met
} {
    case wake-off-row-$name "an off current of $current uA on one word is $verdict" -body {
        lassign [wake_sim [wake_off_stand_in row_$name [list 0.1 0.1 $current 0.1]] tt] output logs
        regexp {row off_current_ua, (met|missed)} $output - read
        set read
    } -result $verdict
}

# ==================================================================
# Planted faults of the LNA's bias, on patched copies
# ==================================================================

# The operating point reaches the enabled state, the transient from
# reset does not, so wake_ns is not printed and the row fails.
case wake-no-startup {without the start-up injector the wake rows fail at slow_hot, -40 C and 2.25 V} -body {
    lassign [wake_sim [lna_patched_netlist no_startup] slow_hot] output logs
    list [run_figure $logs slow_hot_temp_-40_vdd_2.25 wake_ns] \
        [expr {[run_figure $logs slow_hot_temp_-40_vdd_2.25 idd_on_ma] > 1}] \
        [regexp {row wake_cold_low_supply_ns, not measured} $output] \
        [regexp {row off_current_ua, met} $output]
} -result {none 1 1 1}

# 2.5 V gates on the raw trim pins are half on at 1.2 V
case wake-raw-trim-pins {a decoder on the raw trim pins fails the off row at tt} -body {
    lassign [wake_sim [lna_patched_netlist raw_trim_pins] tt] output logs
    list [expr {[run_figure $logs tt idd_off_ua] > 10}] [regexp {row off_current_ua, missed} $output]
} -result {1 1}

# ==================================================================
# Off current of the LNA at every pin level
# ==================================================================

# en low or open, each trim pin low, open, 1.2 V or 2.5 V, at 2.5 V.
# An open pin hangs from its source through 1 Tohm. Prints the supply
# current and the current that the pin sources give, for each case.
# With every branch off a first Newton step finds a singular matrix at
# floating nodes, so each node gets 10 Tohm to ground, which adds
# about 0.05 nA in all. 1000 Tohm left most operating points at
# fast_cold without a solution and 1 Tohm met singular matrices at
# slow_hot.
proc wake_pins_deck {corner} {
    set lines [lna_deck_head "off current at every pin level, $corner" $corner]
    lappend lines ".option rshunt=1e13"
    foreach pin {en trim1 trim0} {
        lappend lines "V$pin ${pin}_s 0 dc 0" "R$pin ${pin}_s $pin 1"
    }
    lappend lines .control "set num_threads = 1"
    set levels {low {0 1} open {0 1e12} 1v2 {1.2 1} 2v5 {2.5 1}}
    foreach en {low open} {
        foreach trim1 {low open 1v2 2v5} {
            foreach trim0 {low open 1v2 2v5} {
                foreach pin {en trim1 trim0} {
                    lassign [dict get $levels [set $pin]] volts ohms
                    lappend lines "alter v$pin dc = $volts" "alter r$pin resistance = $ohms"
                }
                lappend lines op "let supply = -i(vsupply) * 1e6" \
                    "let pins = -(i(ven) + i(vtrim1) + i(vtrim0)) * 1e6" \
                    "echo \"off_${en}_${trim1}_${trim0}_ua = \$&supply\"" \
                    "echo \"pins_${en}_${trim1}_${trim0}_ua = \$&pins\""
            }
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

foreach corner {tt slow_hot fast_cold} {
    case wake-pins-off-$corner "with en low or open no trim pin level draws 10 uA from vdd, $corner" -body {
        set output [stelix::spice_run [tcltest::makeDirectory wake_pins] off_$corner [wake_pins_deck $corner]]
        set figures [stelix::bench_figures $output]
        set faults {}
        set count 0
        dict for {name value} $figures {
            if {![string match off_* $name]} continue
            incr count
            if {$value >= 10} {
                lappend faults "$name $value"
            }
        }
        set greatest [stelix::bias_greatest $figures off_*]
        set pins [stelix::bias_greatest $figures pins_*]
        puts "    off current at most [format %.3g $greatest] uA, pin sources at most [format %.3g $pins] uA, $corner"
        list $count $faults
    } -result {32 {}}
}
