# ------------------------------------------------------------------
# bench.test  Pair bench against a hand calculation
# ------------------------------------------------------------------

set kit_models [stelix::kit_path ngspice models]

# emission coefficient nf of a kit device's model card
proc kit_nf {device} {
    return [dict get [stelix::hbt_card $device 1 0.9 [stelix::hbt_corner hbt_typ]] nf]
}

# The pair bench with every collector current at 1 uA, where ohmic
# drops, high injection and self-heating are negligible.
proc run_pair_bench {cells} {
    set handle [open benches/pair.sp]
    set bench [read $handle]
    close $handle
    set count [regsub -all -line {^(\.param ic_\w+\s*=\s*)\S+$} $bench {\11u} bench]
    if {$count != 3} {
        error "benches/pair.sp: expected three .param ic_ lines, found $count"
    }
    set folder [tcltest::makeDirectory bench_run]
    set deck [file join $folder pair_unequal.sp]
    set handle [open $deck w]
    puts $handle "* pair bench on unequal halves"
    puts $handle ".lib $::kit_models/cornerHBT.lib hbt_typ"
    puts $handle ".temp 27"
    puts $handle ".include [file normalize $cells]"
    puts $handle [regsub {^[^\n]*\n} $bench {}]
    close $handle
    set log [exec ngspice -b $deck 2>@1]
    return [stelix::bench_figures $log]
}

set figures [run_pair_bench tests/cases/pair_unequal.spice]
set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

# The card's reverse Early voltage (ver 5.3 V) steepens V_BE against
# ln I_C by about 2.4 % at this bias, so the offset band is 5 %.
foreach {size device} {nx1 npn13G2 nx4 npn13G2 l2p5 npn13G2l} {
    set expected [expr {-[kit_nf $device] * $vt * log(2) * 1e3}]

    case bench-vos-$size "offset of a 2:1 pair within 5 % of -nf Vt ln 2" -body {
        set vos [stelix::bench_figure $figures vos_${size}_mv]
        expr {abs($vos - $expected) < 0.05 * abs($expected) ? "ok" : "vos $vos mV, hand $expected mV"}
    } -result ok

    case bench-ratio-$size "current ratio of a 2:1 pair within 3 % of 2" -body {
        set ratio [stelix::bench_figure $figures ratio_${size}]
        expr {abs($ratio - 2.0) < 0.06 ? "ok" : "ratio $ratio"}
    } -result ok
}
