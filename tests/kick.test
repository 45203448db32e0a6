# ------------------------------------------------------------------
# kick.test  Kick bench: its ring lines, stand-ins and the LNA
# ------------------------------------------------------------------

set kick_runs [dict create]

# signoff sim of kick.sp on a netlist at one corner, once for each
# netlist and corner. Returns what signoff printed and a dict from run
# folder to its log.
proc kick_sim {netlist corner} {
    set key [list $netlist $corner]
    if {![dict exists $::kick_runs $key]} {
        dict set ::kick_runs $key [lrange [lna_signoff_sim kick -corner $corner -netlist $netlist] 1 2]
    }
    return [dict get $::kick_runs $key]
}

# figures rounded to four places, "none" for those not printed
proc kick_format {figures names} {
    lmap name $names {
        if {[dict exists $figures $name]} {
            format %.4f [dict get $figures $name]
        } else {
            string cat none
        }
    }
}

# ==================================================================
# The ring lines on waveforms of known deviation
# ==================================================================

# points 0.1 ns apart from 0 to 10 ns
set kick_times {}
for {set point 0} {$point <= 100} {incr point} {
    lappend kick_times [expr {$point / 10.0}]
}

# deviations (V) at times (ns), zero but at the given peaks
proc kick_wave {times peaks} {
    lmap time $times {
        set deviation 0
        foreach {at value} $peaks {
            if {abs($time - $at) < 1e-6} {
                set deviation $value
            }
        }
        set deviation
    }
}

# Runs the ring lines on c1 and b3 waveforms, given as peaks of their
# deviation from operating points c1_op and b3_op (V), at times in ns.
# Returns the figures printed.
proc kick_measure {label c1_peaks b3_peaks args} {
    set options [dict merge [list -times $::kick_times -c1_op 1.2 -b3_op 2.0] $args]
    set times [dict get $options -times]
    set lines [list "* ring lines of kick.sp, $label" "Rload 1 0 1" .control "set num_threads = 1" op]
    lappend lines "compose time values [lmap time $times {format (%.6g) [expr {$time * 1e-9}]}]"
    foreach net {c1 b3} {
        set op [dict get $options -${net}_op]
        set wave [kick_wave $times [set ${net}_peaks]]
        lappend lines "compose ring_$net values [lmap deviation $wave {format (%.10g) [expr {$op + $deviation}]}]"
    }
    lappend lines [bench_lines benches/kick.sp ring] .endc .end
    set output [stelix::spice_run [tcltest::makeDirectory kick_$label] kick [join $lines \n]]
    return [stelix::bench_figures $output]
}

set kick_ratios {ring_ratio_c1 ring_ratio_b3 ring_ratio}

# early deviations of 1 and 0.2 mV at 0.5 ns, late ones at 9.5 ns
foreach {name c1_peaks b3_peaks result} {
    c1-worse {0.5 1e-3 9.5 3e-4}  {0.5 -2e-4 9.5 -4e-5}  {0.3000 0.2000 0.3000}
    b3-worse {0.5 1e-3 9.5 2e-4}  {0.5 -2e-4 9.5 -6e-5}  {0.2000 0.3000 0.3000}
} {
    case kick-lines-$name "ring_ratio is the greater node's ratio, $name" -body {
        kick_format [kick_measure $name $c1_peaks $b3_peaks] $kick_ratios
    } -result $result
}

case kick-lines-figures {early and late deviations in mV and the operating points} -body {
    kick_format [kick_measure figures {0.5 1e-3 9.5 3e-4} {0.5 -2e-4 9.5 -4e-5} -c1_op 0.95 -b3_op 2.08] \
        {c1_op_v b3_op_v c1_early_mv c1_late_mv b3_early_mv b3_late_mv}
} -result {0.9500 2.0800 1.0000 0.3000 0.2000 0.0400}

# several peaks in each window, either sign: the largest of each counts
case kick-lines-largest {the largest deviation of either sign in each window counts} -body {
    kick_format [kick_measure largest {0.2 4e-4 0.7 -1e-3 9.1 1e-4 9.8 -2.5e-4} {0.3 2e-4 0.6 -1e-4 9.2 -2e-5 9.9 3e-5}] \
        $kick_ratios
} -result {0.2500 0.1500 0.2500}

# The windows are 0 to 1 ns and 9 to 10 ns, ends included. Peaks of
# 5 mV at 1.1 and 8.9 ns lie outside both.
foreach {name c1_peaks} {
    ends    {1.0 1e-3 9.0 2e-4}
    outside {0.5 1e-3 1.1 5e-3 8.9 5e-3 9.5 2e-4}
    last    {0.0 0 0.5 1e-3 10.0 2e-4}
} {
    case kick-lines-window-$name "window ends, c1 peaks $c1_peaks" -body {
        kick_format [kick_measure window_$name $c1_peaks {0.5 1e-3 9.5 1e-4}] ring_ratio_c1
    } -result 0.2000
}

# a run that stops early, or windows of one point, print nothing
foreach {name times} {
    short       {0 0.5 1 2 5 9 9.5}
    late-single {0 0.5 1 2 5 8.9 10}
    early-single {0 1.5 2 5 9 9.5 10}
    late-start  {0.1 0.5 1 2 5 9 9.5 10}
} {
    case kick-lines-$name "times $times ns give no figures" -body {
        dict size [kick_measure $name {0.5 1e-3 9.5 1e-4} {0.5 1e-3 9.5 1e-4} -times $times]
    } -result 0
}

# the 1 uV floor under which the kick did not land
foreach {name early result} {
    flat   0        {none 0.2000 none}
    under  0.99e-6  {none 0.2000 none}
    over   1.01e-6  {0.1000 0.2000 0.2000}
} {
    case kick-lines-floor-$name "an early c1 deviation of $early V" -body {
        set late [expr {$early * 0.1}]
        kick_format [kick_measure floor_$name [list 0.5 $early 9.5 $late] {0.5 1e-3 9.5 2e-4}] $kick_ratios
    } -result $result
}

# a kick source on a net that the LNA lacks sits at 0 V
foreach {name op count} {
    zero   0     0
    under  0.099 0
    over   0.101 9
} {
    case kick-lines-bias-$name "a b3 operating point of $op V" -body {
        dict size [kick_measure bias_$name {0.5 1e-3 9.5 1e-4} {0.5 1e-3 9.5 1e-4} -b3_op $op]
    } -result $count
}

case kick-lines-no-vector {the ring lines without a b3 vector fail} -body {
    set lines [list "* ring lines without ring_b3" "Rload 1 0 1" .control "set num_threads = 1" op \
        "compose time values 0 1e-9 9e-9 1e-8" "compose ring_c1 values 1.2 1.201 1.2001 1.2" \
        [bench_lines benches/kick.sp ring] .endc .end]
    stelix::spice_run [tcltest::makeDirectory kick_no_vector] kick [join $lines \n]
} -returnCodes error -match glob -result {*ngspice*ring_b3*}

# ==================================================================
# Hand check: a parallel RLC tank at c1 and at b3
# ==================================================================

# A kick of charge q into a parallel RLC sets it ringing from q / C,
# and every half period the deviation peaks again under an envelope
# exp(-t pi f / Q). The late window's first peak comes exactly 9 ns,
# 45 periods at 5 GHz, after the early one, so late / early is
# exp(-pi f 9 ns / Q). With C = 1 pF, L = 1 / ((2 pi f)^2 C) and R =
# Q sqrt(L / C):
#   c1  f = 5 GHz  Q = 150  L = 1.0132 nH  R = 4775 ohm  exp(-0.9425) = 0.3897
#   b3  f = 5 GHz  Q = 100  L = 1.0132 nH  R = 3183 ohm  exp(-1.4137) = 0.2432
# The 50 uA pulse, 4 ps flat with 1 ps edges, holds 0.25 fC, so c1
# first swings by 0.25 mV. Each tank hangs from a source at a bias like
# the LNA's, 1.2 V at c1 and 2.0 V at b3.
set kick_tanks {c1 {5e9 150 1.2} b3 {5e9 100 2.0}}

proc kick_tank_ratio {net} {
    lassign [dict get $::kick_tanks $net] frequency quality
    return [expr {exp(-acos(-1) * $frequency * 9e-9 / $quality)}]
}

# stand-in with the two tanks, on the nets named for c1 and b3
proc kick_tank_stand_in {label {c1_net c1} {b3_net b3}} {
    set lines [list "* kick tank stand-in $label" ".subckt lna in out vdd vss en trim1 trim0"]
    set capacitance 1e-12
    dict for {net tank} $::kick_tanks {
        lassign $tank frequency quality bias
        set node [set ${net}_net]
        set inductance [expr {1 / ((2 * acos(-1) * $frequency) ** 2 * $capacitance)}]
        set resistance [expr {$quality * sqrt($inductance / $capacitance)}]
        lappend lines "Vbias_$net rail_$net vss $bias" \
            [format "L%s %s rail_%s %.6g" $net $node $net $inductance] \
            [format "C%s %s rail_%s %.6g" $net $node $net $capacitance] \
            [format "R%s %s rail_%s %.6g" $net $node $net $resistance]
    }
    lappend lines .ends
    return [file join build tests [file tail [tcltest::makeFile [join $lines \n] kick_$label.spice]]]
}

case kick-hand-tank {two RLC tanks read exp(-pi f 9 ns / Q) within 10 %, and the kick leaves 0.25 fC} -body {
    lassign [kick_sim [kick_tank_stand_in tank] tt] output logs
    set c1 [kick_tank_ratio c1]
    set b3 [kick_tank_ratio b3]
    puts "    tanks read [lmap name {ring_ratio_c1 ring_ratio_b3 c1_early_mv} {run_figure $logs tt $name}],\
        expected [format %.4f $c1] [format %.4f $b3] 0.25"
    list [near [run_figure $logs tt ring_ratio_c1] $c1 [expr {0.1 * $c1}]] \
        [near [run_figure $logs tt ring_ratio_b3] $b3 [expr {0.1 * $b3}]] \
        [near [run_figure $logs tt ring_ratio] $c1 [expr {0.1 * $c1}]] \
        [near [run_figure $logs tt c1_early_mv] 0.25 0.0125]
} -result {ok ok ok ok}

# ==================================================================
# The row through signoff, on stand-ins
# ==================================================================

# Stand-in whose c1 and b3 are sources: c1 rises 1 mV from 1.2 V and
# b3 falls 1 mV from 2.0 V from 0.45 to 0.55 ns, and again by ratio
# times that from 9.45 to 9.55 ns. A kick into a source moves nothing.
proc kick_source_stand_in {label c1_ratio b3_ratio} {
    set lines [list "* kick source stand-in $label" ".subckt lna in out vdd vss en trim1 trim0"]
    foreach {net op sign ratio} [list c1 1.2 1 $c1_ratio b3 2.0 -1 $b3_ratio] {
        set early [expr {$op + $sign * 1e-3}]
        set late [expr {$op + $sign * 1e-3 * $ratio}]
        lappend lines "V$net $net vss pwl(0 $op 0.4n $op 0.45n $early 0.55n $early 0.6n $op\
            9.4n $op 9.45n $late 9.55n $late 9.6n $op)"
    }
    lappend lines .ends
    return [file join build tests [file tail [tcltest::makeFile [join $lines \n] kick_$label.spice]]]
}

foreach {name c1 b3 verdict} {
    c1-past   0.1001 0.05   missed
    c1-inside 0.0999 0.05   met
    b3-past   0.05   0.1001 missed
    b3-inside 0.05   0.0999 met
} {
    case kick-row-$name "ratios $c1 at c1 and $b3 at b3 are $verdict" -body {
        lassign [kick_sim [kick_source_stand_in row_$name $c1 $b3] tt] output logs
        list [kick_format [stelix::bench_figures [dict get $logs tt]] $kick_ratios] [row_verdict $output ringing_decay]
    } -result [list [list [format %.4f $c1] [format %.4f $b3] [format %.4f [expr {max($c1, $b3)}]]] $verdict]
}

# a tank on a net of another name leaves the kick on a dangling node
foreach {name nets} {
    no-c1 {c1x b3}
    no-b3 {c1 b3x}
} {
    case kick-row-$name "a stand-in without [string range $name 3 end] prints no figure and misses the row" -body {
        lassign [kick_sim [kick_tank_stand_in $name {*}$nets] tt] output logs
        list [dict size [stelix::bench_figures [dict get $logs tt]]] [row_verdict $output ringing_decay]
    } -result {0 {not measured}}
}

# ==================================================================
# Planted fault: a negative resistance on the interstage node
# ==================================================================

# Admittance of c1 to vss at tt from an AC current into c1: the first
# rising zero of its susceptance from 10 to 30 GHz is the parallel
# resonance of the tank, and the conductance there its loss.
proc kick_tank_conductance {label netlist} {
    set lines [list "* tank at c1, $label" [stelix::spice_header tt] ".include [file normalize $netlist]" \
        "Xdut in out vdd 0 en trim1 trim0 lna" "Vsupply vdd 0 2.5" "Ven en 0 2.5" \
        "Vtrim1 trim1 0 0" "Vtrim0 trim0 0 0" "Rin in 0 50" "Rout out 0 50" \
        "Iprobe 0 xdut.c1 dc 0 ac 1" .control "set num_threads = 1" "ac lin 2001 10g 30g" \
        "let tank_y = 1 / v(xdut.c1)" "let tank_b = imag(tank_y)" "let tank_g = real(tank_y)" \
        "meas ac tank_f when tank_b=0 rise=1" "meas ac tank_g_at find tank_g at=\$&tank_f" \
        "let tank_f_ghz = tank_f / 1e9" "let tank_g_ms = tank_g_at * 1e3" \
        "echo \"tank_f_ghz = \$&tank_f_ghz\"" "echo \"tank_g_ms = \$&tank_g_ms\"" .endc .end]
    set output [stelix::spice_run [tcltest::makeDirectory kick_tank] $label [join $lines \n]]
    return [stelix::spice_figures $output {tank_f_ghz tank_g_ms}]
}

set kick_fault_netlist [lna_patched_netlist interstage_negative_r]

# The branch must beat the loss of the tank at c1: the LNA's tank has
# a positive conductance at its resonance and the patched copy's is
# negative at its own.
case kick-fault-conductance {the planted branch turns the loss of the tank at c1 negative at tt} -body {
    set built [kick_tank_conductance built blocks/lna/lna.spice]
    set patched [kick_tank_conductance patched $::kick_fault_netlist]
    puts "    tank at c1: [format %.3f [dict get $built tank_g_ms]] mS at [format %.2f [dict get $built tank_f_ghz]] GHz,\
        planted [format %.3f [dict get $patched tank_g_ms]] mS at [format %.2f [dict get $patched tank_f_ghz]] GHz"
    list [expr {[dict get $built tank_g_ms] > 0}] [expr {[dict get $patched tank_g_ms] < 0}]
} -result {1 1}

case kick-fault-negative-r {the patched copy keeps its operating point and misses the row at tt} -body {
    lassign [kick_sim $::kick_fault_netlist tt] output logs
    lassign [kick_sim blocks/lna/lna.spice tt] - built
    set ratio [run_figure $logs tt ring_ratio]
    puts "    planted fault: ring_ratio $ratio (c1 [run_figure $logs tt ring_ratio_c1], b3 [run_figure $logs tt ring_ratio_b3]) at tt"
    list [expr {$ratio ne "none" && $ratio > 0.1}] [row_verdict $output ringing_decay] \
        [near [run_figure $logs tt c1_op_v] [run_figure $built tt c1_op_v] 1e-4]
} -result {1 missed ok}

# ==================================================================
# The LNA
# ==================================================================

# signoff's own run holds the row at all three corners; tt here
case kick-lna-tt {the LNA schematic rings down to 0.1 or less at tt} -body {
    lassign [kick_sim blocks/lna/lna.spice tt] output logs
    set figures [stelix::bench_figures [dict get $logs tt]]
    puts "    LNA at tt: [join [lmap name {ring_ratio ring_ratio_c1 ring_ratio_b3 c1_early_mv c1_late_mv b3_early_mv b3_late_mv} {
        expr {[dict exists $figures $name] ? "$name [dict get $figures $name]" : "$name none"}}] {, }]"
    set ratio [expr {[dict exists $figures ring_ratio] ? [dict get $figures ring_ratio] : "none"}]
    expr {$ratio ne "none" && $ratio <= 0.1 ? "ok" : "ring_ratio $ratio, at most 0.1 allowed"}
} -result ok
