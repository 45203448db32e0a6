# ------------------------------------------------------------------
# pins.test  Input level bench on stand-ins of known levels
# ------------------------------------------------------------------

# A stand-in LNA whose internal signals rise linearly with their pins:
# bias_X is 0 below low, vdd above high and a straight line between,
# so it passes 10 % of vdd at low + 0.1 (high - low) and 90 % at
# low + 0.9 (high - low). Each level pair is {low high} in V; a stage
# given as {} is left out.
proc pins_stand_in {label en trim1 trim0} {
    set lines [list "* pins stand-in $label" ".subckt lna in out vdd vss en trim1 trim0" \
        "Rin in vss 50" "Rout out vss 50" "Rsupply vdd vss 10k"]
    foreach {net pin levels} [list bias_en en $en bias_t1 trim1 $trim1 bias_t0 trim0 $trim0] {
        if {$levels eq ""} continue
        lassign $levels low high
        lappend lines "B$net $net vss V = v(vdd, vss) * min(max((v($pin, vss) - $low) / ($high - $low), 0), 1)"
        lappend lines "R$net $net vss 1meg"
    }
    lappend lines .ends
    return [tcltest::makeFile [join $lines \n] pins_$label.spice]
}

# signoff sim of pins.sp on a stand-in at tt: what signoff printed,
# and the vil_v and vih_v of every run of the rows' temperatures and
# supplies
proc pins_sim {label en trim1 trim0} {
    set netlist [file join build tests [file tail [pins_stand_in $label $en $trim1 $trim0]]]
    lassign [lna_signoff_sim pins -corner tt -netlist $netlist] failed output logs
    set figures {}
    foreach log [dict values $logs] {
        set run [stelix::bench_figures $log]
        foreach name {vil_v vih_v} {
            if {[dict exists $run $name]} {
                dict lappend figures $name [format %.3f [dict get $run $name]]
            }
        }
    }
    return [list $output $figures]
}

proc pins_verdicts {output} {
    row_verdicts $output input_low_v input_high_v
}

# ==================================================================
# Levels and their picks
# ==================================================================

# en from 0.5 to 0.7 V passes 10 % at 0.52 V and 90 % at 0.68 V; the
# least low level and the greatest high level lie on different
# stages, in both orders
foreach {name en trim1 trim0 low high} {
    low-en-high-t0 {0.5 0.7}  {0.55 0.65} {0.6 0.8}   0.520 0.780
    low-t0-high-en {0.6 0.8}  {0.55 0.65} {0.5 0.7}   0.520 0.780
    low-t1-high-t1 {0.6 0.7}  {0.45 0.85} {0.55 0.75} 0.490 0.810
} {
    case pins-levels-$name "vil_v $low and vih_v $high, $name" -body {
        lassign [pins_sim $name $en $trim1 $trim0] output figures
        list [lsort -unique [dict get $figures vil_v]] [lsort -unique [dict get $figures vih_v]] \
            [llength [dict get $figures vil_v]]
    } -result [list $low $high 4]
}

# ==================================================================
# Rows just past and just inside their limits
# ==================================================================

# en at {0.5 0.9457} passes 90 % at 0.9011 V and {0.5 0.9432} at
# 0.8989 V. en at {0.2889 0.3889} passes 10 % at 0.2989 V and
# {0.2911 0.3911} at 0.3011 V. The trim stages stay at 0.52 and 0.68 V.
foreach {name levels verdicts} {
    high-past    {0.5 0.9457}    {met missed}
    high-inside  {0.5 0.9432}    {met met}
    low-past     {0.2889 0.3889} {missed met}
    low-inside   {0.2911 0.3911} {met met}
} {
    case pins-rows-$name "input rows with en at $levels" -body {
        lassign [pins_sim rows_$name $levels {0.5 0.7} {0.5 0.7}] output figures
        pins_verdicts $output
    } -result $verdicts
}

case pins-missing-stage {a stand-in without bias_t0 leaves the rows unmeasured} -body {
    lassign [pins_sim missing {0.5 0.7} {0.5 0.7} {}] output figures
    list [pins_verdicts $output] [dict size $figures]
} -result {{{not measured} {not measured}} 0}
