# ------------------------------------------------------------------
# trim.test  Trim bench: its step lines, rows and stand-ins
# ------------------------------------------------------------------

# Runs the step lines on supply currents (mA) at internal codes 0 to 3
proc trim_steps {label currents} {
    set values [lmap current $currents {format (%s) [expr {$current * 1e-3}]}]
    set lines [list "* step lines of trim.sp, $label" "Rload 1 0 1" .control "set num_threads = 1" op \
        "compose idd_code values $values" [bench_lines benches/trim.sp steps] .endc .end]
    set output [stelix::spice_run [tcltest::makeDirectory trim_$label] trim [join $lines \n]]
    return [stelix::spice_figures $output {step_min_pct step_max_pct monotonic}]
}

proc trim_format {figures} {
    return [lmap name {step_min_pct step_max_pct monotonic} {format %.4f [dict get $figures $name]}]
}

# A stand-in LNA whose supply current at each pin code is given (mA),
# read at a 0.6 V threshold; internal code = pins XOR 01.
proc trim_stand_in {label currents} {
    lassign $currents code0 code1 code2 code3
    set lines [list "* trim stand-in $label" ".subckt lna in out vdd vss en trim1 trim0" \
        "Rin in vss 50" "Rout out vss 50" \
        "Bpin1 p1 vss V = v(trim1, vss) > 0.6 ? 1 : 0" \
        "Bpin0 p0 vss V = v(trim0, vss) > 0.6 ? 1 : 0" \
        "Bsupply vdd vss I = 1e-3 * ((1 - v(p1)) * v(p0) * $code0 + (1 - v(p1)) * (1 - v(p0)) * $code1 + v(p1) * v(p0) * $code2 + v(p1) * (1 - v(p0)) * $code3)" \
        ".ends"]
    return [tcltest::makeFile [join $lines \n] trim_$label.spice]
}

# signoff sim of trim.sp on a stand-in at tt: what signoff printed
proc trim_sim {label currents} {
    set netlist [file join build tests [file tail [trim_stand_in $label $currents]]]
    return [lindex [lna_signoff_sim trim -corner tt -netlist $netlist] 1]
}

# verdicts of the three trim rows in what signoff printed
proc trim_verdicts {output} {
    row_verdicts $output trim_monotonic trim_step_least_pct trim_step_greatest_pct
}

# ==================================================================
# Step lines
# ==================================================================

# 1.00, 1.06, 1.12 and 1.18 mA: three steps of 0.06 / 1.06
case trim-steps-equal {three equal steps of 5.6604 % of the code 1 current} -body {
    trim_format [trim_steps equal {1.00 1.06 1.12 1.18}]
} -result {5.6604 5.6604 1.0000}

# steps as a share of the code 1 current of 1 mA
foreach {name currents result} {
    least-first    {0.96 1.00 1.07 1.13}  {4.0000 7.0000 1.0000}
    least-last     {0.93 1.00 1.06 1.10}  {4.0000 7.0000 1.0000}
    greatest-first {0.92 1.00 1.05 1.10}  {5.0000 8.0000 1.0000}
    greatest-last  {0.95 1.00 1.05 1.13}  {5.0000 8.0000 1.0000}
    falling        {0.95 1.00 0.99 1.05}  {-1.0000 6.0000 0.0000}
    flat           {0.95 1.00 1.00 1.05}  {0.0000 5.0000 0.0000}
} {
    case trim-steps-$name "least and greatest step and the monotonic flag, $name" -body {
        trim_format [trim_steps $name $currents]
    } -result $result
}

case trim-steps-three-codes {three currents give no steps} -body {
    trim_steps three {1.0 1.06 1.12}
} -returnCodes error -result {stelix: the bench printed no step_min_pct}

# ==================================================================
# Rows through signoff
# ==================================================================

# Just past and just inside each step limit, with a code 1 current of
# 1 mA; the other steps are 6 %.
foreach {name currents verdicts} {
    good         {0.94 1.00 1.06 1.12}     {met met met}
    least-past   {0.9601 1.00 1.06 1.12}   {met missed met}
    least-inside {0.9599 1.00 1.06 1.12}   {met met met}
    most-past    {0.94 1.00 1.06 1.1401}   {met met missed}
    most-inside  {0.94 1.00 1.06 1.1399}   {met met met}
    falling      {0.94 1.00 0.99 1.05}     {missed missed met}
} {
    case trim-rows-$name "trim rows on currents $currents mA" -body {
        trim_verdicts [trim_sim $name $currents]
    } -result $verdicts
}

case trim-rows-no-current {a stand-in that draws no supply current meets no trim row} -body {
    set netlist [tcltest::makeFile ".subckt lna in out vdd vss en trim1 trim0\nRin in vss 50\n.ends" trim_empty.spice]
    set output [lindex [lna_signoff_sim trim -corner tt -netlist [file join build tests [file tail $netlist]]] 1]
    expr {"met" in [trim_verdicts $output]}
} -result 0

# ==================================================================
# The LNA
# ==================================================================

# Each internal code at pin levels of 1.2 and 2.5 V, and open pins
# against pins 00, on the LNA at tt: the supply currents must agree
# within 0.1 %.
proc trim_levels_deck {} {
    set lines [lna_deck_head "trim codes at 1.2 and 2.5 V" tt]
    lappend lines "Ven en 0 dc 1.2" "Vtrim1 trim1_s 0 dc 0" "Rtrim1 trim1_s trim1 1" "Vtrim0 trim0_s 0 dc 0" "Rtrim0 trim0_s trim0 1" \
        .control "set num_threads = 1"
    foreach {code pins} {0 {0 1} 1 {0 0} 2 {1 1} 3 {1 0}} {
        foreach level {1.2 2.5} {
            lassign $pins pin1 pin0
            lappend lines "alter ven dc = $level" "alter vtrim1 dc = [expr {$pin1 * $level}]" \
                "alter vtrim0 dc = [expr {$pin0 * $level}]" op "let idd = -i(vsupply) * 1e3" \
                "echo \"code${code}_[string map {. v} $level]_ma = \$&idd\""
        }
    }
    lappend lines "alter ven dc = 1.2" "alter vtrim1 dc = 0" "alter vtrim0 dc = 0" \
        "alter rtrim1 resistance = 1e12" "alter rtrim0 resistance = 1e12" op \
        "let idd = -i(vsupply) * 1e3" "echo \"open_ma = \$&idd\"" .endc .end
    return [join $lines \n]
}

case trim-lna-levels {1.2 and 2.5 V pins give the same code, and open pins give code 1} -body {
    set figures [stelix::bench_figures [stelix::spice_run [tcltest::makeDirectory trim_levels] levels [trim_levels_deck]]]
    set faults {}
    foreach code {0 1 2 3} {
        set low [dict get $figures code${code}_1v2_ma]
        set high [dict get $figures code${code}_2v5_ma]
        if {abs($high / $low - 1) > 1e-3} {
            lappend faults "code $code: $low mA at 1.2 V, $high mA at 2.5 V"
        }
    }
    if {abs([dict get $figures open_ma] / [dict get $figures code1_1v2_ma] - 1) > 1e-3} {
        lappend faults "open pins [dict get $figures open_ma] mA"
    }
    set faults
} -result {}

# Every pin at 1.2 V with the LNA enabled: each pin's source carries
# its pull-down alone, which must be present and weak.
proc trim_pulldown_deck {corner temp} {
    set lines [lna_deck_head "pull-down currents at $corner, $temp C" $corner $temp]
    lappend lines "Ven en 0 dc 1.2" "Vtrim1 trim1 0 dc 1.2" "Vtrim0 trim0 0 dc 1.2" \
        .control "set num_threads = 1" op
    foreach pin {en trim1 trim0} {
        lappend lines "let pin = -i(v$pin) * 1e6" "echo \"pulldown_${pin}_ua = \$&pin\""
    }
    lappend lines .endc .end
    return [join $lines \n]
}

case trim-lna-pulldown {each pull-down draws 0.3 to 3 uA from a pin at 1.2 V} -body {
    set faults {}
    set read {}
    foreach {corner temp} {tt 27 slow_hot -40 slow_hot 85 fast_cold -40 fast_cold 85} {
        set output [stelix::spice_run [tcltest::makeDirectory trim_pulldown] ${corner}_$temp [trim_pulldown_deck $corner $temp]]
        dict for {name value} [stelix::spice_figures $output {pulldown_en_ua pulldown_trim1_ua pulldown_trim0_ua}] {
            lappend read $value
            if {$value < 0.3 || $value > 3} {
                lappend faults "$name $value at $corner, $temp C"
            }
        }
    }
    puts "    pull-downs draw [format %.3f [tcl::mathfunc::min {*}$read]] to [format %.3f [tcl::mathfunc::max {*}$read]] uA at 1.2 V"
    set faults
} -result {}

# Second simulation: the en pin's current at tt against the pull-down
# device alone, drain at 1.2 V and gate at 2.5 V
case trim-lna-pulldown-device {the en pin current at tt is its pull-down's within 1 %} -body {
    set output [stelix::spice_run [tcltest::makeDirectory trim_pulldown] lna_tt [trim_pulldown_deck tt 27]]
    set lna [dict get [stelix::spice_figures $output pulldown_en_ua] pulldown_en_ua]
    set line [lsearch -inline [split [stelix::read_text blocks/lna/lna.spice] \n] {Xbias_pd_en *}]
    set deck [join [list "* en pull-down alone" [stelix::spice_header tt] \
        [string map {" en vdd vss vss " " d g 0 0 "} $line] "Vd d 0 1.2" "Vg g 0 2.5" \
        .control "set num_threads = 1" op "let device = -i(vd) * 1e6" "echo \"device_ua = \$&device\"" .endc .end] \n]
    set device [dict get [stelix::spice_figures [stelix::spice_run [tcltest::makeDirectory trim_pulldown] device $deck] device_ua] device_ua]
    expr {abs($lna / $device - 1) < 0.01 ? "ok" : "pin $lna uA, device $device uA"}
} -result ok
