# ------------------------------------------------------------------
# pad.test  Signal pad parameters, model, bench and drawn nets
# ------------------------------------------------------------------

source [file join $root extract kpex.tcl]

set pad_eps0 8.8541878128e-12

# ==================================================================
# Parameters
# ==================================================================

foreach {name size shield parameter} {
    size-small     49.995  1    size
    size-large     120.005 1    size
    size-text      big     1    size
    size-off-grid  60.0025 1    size
    shield-two     60      2    shield
    shield-text    60      yes  shield
} {
    case pad-param-$name "stelix::pad refuses size $size shield $shield" -body {
        lindex [error_code_of {stelix::pad $size $shield}] 0
    } -result $parameter

    case pad-model-param-$name "stelix::pad_capacitance refuses size $size shield $shield" -body {
        lindex [error_code_of {stelix::pad_capacitance $size $shield}] 0
    } -result $parameter
}

case pad-param-message {the error names the generator and the parameter} -body {
    lindex [error_code_of {stelix::pad 40 1}] 1
} -result {stelix::pad: parameter size: 40 is below the least allowed value 50}

foreach size {50 120} {
    case pad-param-limit-$size "size $size um passes the checks" -body {
        stelix::pad_check pad $size 1
    } -result {}
}

case pad-param-needs-magic {good parameters reach the drawing, which needs Magic} -body {
    stelix::pad 80 0
} -returnCodes error -match glob -result {stelix::pad: drawing needs Magic*}

# ==================================================================
# Layer stack
# ==================================================================

# The two-metal stack has unequal permittivities, so a slip in which
# dielectric the Metal1 thickness comes off shows.
case pad-stack-metal {TopMetal2 to the top of Metal1 in the two-metal stack} -body {
    set gap [stelix::itf_gap [stelix::itf_stack tests/cases/pad_stack.itf] TopMetal2 Metal1 top]
    list [format %.3e [dict get $gap height]] [format %.4e [dict get $gap cap]]
} -result [list 8.000e-06 [format %.4e [expr {$pad_eps0 / 2.5e-6}]]]

case pad-stack-silicon {TopMetal2 to the silicon under Activ in the two-metal stack} -body {
    set gap [stelix::itf_gap [stelix::itf_stack tests/cases/pad_stack.itf] TopMetal2 Activ bottom]
    list [format %.3e [dict get $gap height]] [format %.4e [dict get $gap cap]]
} -result [list 1.100e-05 [format %.4e [expr {$pad_eps0 / 3.5e-6}]]]

case pad-stack-order {a plane above the pad is refused} -body {
    stelix::itf_gap [stelix::itf_stack tests/cases/pad_stack.itf] Metal1 TopMetal2 top
} -returnCodes error -result {stelix: TopMetal2 is not below Metal1 in the layer stack}

foreach {name file pattern} {
    missing       pad_stack_none.itf          {stelix: no layer stack at *pad_stack_none.itf}
    garbled       pad_stack_garbled.itf       {*line 5: lower has no positive ER}
    unbraced      pad_stack_unbraced.itf      {*line 4: cannot read *}
} {
    case pad-stack-$name "a $name layer stack fails" -body {
        stelix::itf_stack tests/cases/$file
    } -returnCodes error -match glob -result $pattern
}

case pad-stack-no-topmetal2 {a stack without TopMetal2 fails in the model} -body {
    stelix::pad_model 80 1 tests/cases/pad_stack_no_topmetal2.itf
} -returnCodes error -result {stelix: the layer stack has no conductor TopMetal2}

# ==================================================================
# Formula
# ==================================================================

# Parallel plate by hand from sg13g2_typ.itf. Shield: 9.73 um of oxide
# (er 4.1) from TopMetal2 down to the top of the 0.42 um Metal1, which
# stands in the 0.92 um ox1 under ox2 to ox4 (1.03 um each), ox5
# (1.34 um) and oxTopMetal1 (4.8 um). Without it: 10.79 um of oxide
# from dummyOx up, over nitride (0.04 um, er 6.5) and fox (0.4 um,
# er 3.95).
foreach {shield series} [list 1 [expr {9.73 / 4.1}] 0 [expr {10.79 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95}]] {
    set hand [expr {$pad_eps0 * 80e-6 * 80e-6 / ($series * 1e-6)}]

    case pad-formula-plate-sh$shield "plate term of an 80 um pad within 0.1 % of the hand value, shield $shield" -body {
        set plate [dict get [stelix::pad_model 80 $shield] plate]
        expr {abs($plate - $hand) < 1e-3 * $hand ? "ok" : "model $plate F, hand $hand F"}
    } -result ok

    case pad-formula-bound-sh$shield "80 um pad above its plate alone and under twice it, shield $shield" -body {
        set capacitance [stelix::pad_capacitance 80 $shield]
        expr {$capacitance > $hand && $capacitance < 2 * $hand ? "ok" : "model $capacitance F, plate $hand F"}
    } -result ok
}

case pad-formula-shield-closer {the shield raises the capacitance of an 80 um pad} -body {
    expr {[stelix::pad_capacitance 80 1] > [stelix::pad_capacitance 80 0]}
} -result 1

# ==================================================================
# Bench
# ==================================================================

# benches/pad.sp on stand-in pads of 12, 34 (with a 2 kohm loss) and
# 27 fF, unequal so that a swapped figure shows
proc pad_bench {} {
    set handle [open benches/pad.sp]
    set bench [read $handle]
    close $handle
    set folder [tcltest::makeDirectory pad_bench]
    set deck [file join $folder pad_known.sp]
    set handle [open $deck w]
    puts $handle "* pad bench on stand-in pads"
    puts $handle ".include [file normalize tests/cases/pad_known.spice]"
    puts $handle [regsub {^[^\n]*\n} $bench {}]
    close $handle
    return [stelix::bench_figures [exec ngspice -b $deck 2>@1]]
}

set pad_bench_figures [pad_bench]
foreach {figure value} {c_w60_sh1_ff 12 c_w80_sh1_ff 34 c_w80_sh0_ff 27} {
    case pad-bench-$figure "the bench reads $value fF as $figure" -body {
        set read [stelix::bench_figure $pad_bench_figures $figure]
        expr {abs($read - $value) < 1e-3 * $value ? "ok" : "read $read fF"}
    } -result ok
}

# ==================================================================
# Drawn pads
# ==================================================================

set pad_probe_folder [tcltest::makeDirectory pad_probe]
set ::env(STELIX_PROBE) $pad_probe_folder
set pad_magicrc [stelix::kit_path magic ihp-sg13g2.magicrc]
catch {exec magic -dnull -noconsole -rcfile $pad_magicrc tests/probe_pad.tcl \
    < /dev/null > [file join $pad_probe_folder magic.log] 2>@1}

source cells/primitives.tcl
foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "pad"} continue
    lassign $entry - size shield
    set cell [stelix::pad_name $size $shield]

    case pad-probe-$cell "$cell is one piece on net pad, its shield and ring on net sub" -body {
        stelix::pad_probe_faults [stelix::read_pad_probe [file join $pad_probe_folder $cell.probe]] $size $shield
    } -result {}

    # shield over the ring, 10 um margin and the 1 um ring
    case pad-grown-shield-$cell "the shield of $cell is its own Metal1 square over the ring" -body {
        set found [grown_box $pad_probe_folder $cell shield]
        if {$shield} {
            box_near $found [list -11 -11 [expr {$size + 11}] [expr {$size + 11}]]
        } else {
            set found
        }
    } -result [expr {$shield ? "ok" : "none"}]

    # The 2.5D engine of kpex 0.6.12 read 15 % under the formula on
    # these pads, as Magic's tables do. The formula takes one dielectric
    # all round the pad, where the kit's stack has air 3.4 um above the
    # TopMetal2 underside.
    case pad-kpex-$cell "kpex on $cell within 25 % of the formula" -body {
        set elements [stelix::pex::kpex_extract [file join $pad_probe_folder $cell.gds] $cell \
            [file join $pad_probe_folder kpex_$cell] CC]
        set extracted 0.0
        foreach element $elements {
            lassign $element kind - first second value
            if {$kind eq "C" && [lsort [list $first $second]] eq {pad sub}} {
                set extracted [expr {$extracted + $value}]
            }
        }
        set formula [stelix::pad_capacitance $size $shield]
        set ratio [expr {$extracted / $formula}]
        expr {$ratio > 0.75 && $ratio < 1.25 ? "ok" : "kpex $extracted F, formula $formula F"}
    } -result ok
}

# ==================================================================
# Probe checks
# ==================================================================

foreach {name shield pattern} {
    good       1  {}
    touching   1  {{the pad is on net sub} {the pad's net holds metal1, metal7, *} {the pad's piece spans *} {the shield's net holds *}}
    split      1  {{the pad's piece spans 0 0 80 40, not 0 0 80 80}}
    ring_open  1  {{the ring's top side is on net none}}
    good       0  {{Metal1 under a pad drawn without a shield}}
    unshielded 0  {}
    unshielded 1  {{no shield under the pad}}
} {
    case pad-check-$name-sh$shield "probe pad_$name.probe against an 80 um pad, shield $shield" -body {
        stelix::pad_probe_faults [stelix::read_pad_probe tests/cases/pad_$name.probe] 80 $shield
    } -match glob -result $pattern
}

foreach {name pattern} {
    garbled       {*line 2 has a bad coordinate*}
    no_ring_side  {*has no ring right line}
    none          {stelix: *pad_none.probe is missing}
} {
    case pad-check-$name "a $name probe file fails" -body {
        stelix::read_pad_probe tests/cases/pad_$name.probe
    } -returnCodes error -match glob -result $pattern
}
