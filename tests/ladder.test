# ------------------------------------------------------------------
# ladder.test  rppd ladder parameters, drawn layout and bench
# ------------------------------------------------------------------

proc ladder_probe_case {name} {
    return [stelix::read_ladder_probe [file join tests cases ladder_$name.probe]]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ==================================================================
# Parameter errors
# ==================================================================

foreach {name args parameter} {
    w-under        {0.495 4 8}          w
    w-over         {10.005 4 8}         w
    w-text         {wide 4 8}           w
    w-grid         {1.002 4 8}          w
    l-under        {1 0.495 8}          l
    l-over         {1 50.005 8}         l
    l-text         {1 {} 8}             l
    l-grid         {1 4.001 8}          l
    segments-one   {1 4 1}              segments
    segments-over  {1 4 33}             segments
    segments-half  {1 4 8.5}            segments
    segments-text  {1 4 eight}          segments
    taps-zero      {1 4 8 {0 3}}        taps
    taps-last      {1 4 8 {3 8}}        taps
    taps-twice     {1 4 8 {3 5 3}}      taps
    taps-half      {1 4 8 {2.5}}        taps
    taps-text      {1 4 8 {two}}        taps
    taps-garbled   {1 4 8 "\{3 5"}      taps
    taps-empty     {1 4 8 {}}           taps
} {
    case ladder-param-$name "rppd_ladder refuses $args" -body {
        lindex [error_code_of [list stelix::rppd_ladder {*}$args]] 0
    } -result $parameter
}

case ladder-param-message {the message names generator and parameter} -body {
    lindex [error_code_of {stelix::rppd_ladder 1 4 8 {3 8}}] 1
} -result {stelix::rppd_ladder: parameter taps: joint 8 is outside 1 to 7}

case ladder-param-accepted {the range ends pass the checks} -body {
    stelix::rppd_ladder_check 0.5 0.5 2 {1}
    stelix::rppd_ladder_check 10 50 32 {31}
    stelix::rppd_ladder_check 1 4 8
} -result {}

# The least sizes must stay those of the kit PCell.
case ladder-kit-limits {w_min and l_min are the PCell's rppd_minW and rppd_minL} -body {
    set json [read_text [stelix::kit_path klayout python sg13g2_pycell_lib sg13g2_tech.json]]
    set found {}
    foreach key {rppd_minW rppd_minL} {
        if {![regexp "\"$key\": \"(\[0-9.\]+)u\"" $json - value]} {
            error "sg13g2_tech.json has no $key"
        }
        lappend found [expr {$value + 0.0}]
    }
    set limits $stelix::ladder_limits
    list $found [list [dict get $limits w_min] [dict get $limits l_min]]
} -result {{0.5 0.5} {0.5 0.5}}

# ==================================================================
# Names and ports
# ==================================================================

case ladder-name-every {every joint tapped gives no suffix} -body {
    list [stelix::rppd_ladder_name 1 4 8] [stelix::rppd_ladder_name 1 4 8 {1 2 3 4 5 6 7}]
} -result {stx_rppd_ladder_w1_l4_n8 stx_rppd_ladder_w1_l4_n8}

case ladder-name-taps {a tap list is named in rising order} -body {
    list [stelix::rppd_ladder_name 2 10 16 {13 14 15}] [stelix::rppd_ladder_name 2 10 16 {15 13 14}]
} -result {stx_rppd_ladder_w2_l10_n16_t13_14_15 stx_rppd_ladder_w2_l10_n16_t13_14_15}

case ladder-name-fraction {fractional sizes are tagged} -body {
    stelix::rppd_ladder_name 0.5 12.25 4
} -result stx_rppd_ladder_w0p5_l12p25_n4

case ladder-ports {ports in the order of the schematics} -body {
    list [stelix::rppd_ladder_ports 4] [stelix::rppd_ladder_ports 16 {15 13 14}]
} -result {{a b t1 t2 t3 sub} {a b t13 t14 t15 sub}}

# ==================================================================
# Ladder checks on planted probe files
# ==================================================================

foreach {name segments taps result} {
    row                4 all {}
    row_reversed       4 all {}
    unlabelled         4 2   {}
    unlisted_labelled  4 2   {{joint 1 is on net t1, expected an unlabelled net}}
    dummy_left         4 all {{r1 at a row end is not a dummy on sub} {segment 1 (d0) has no head on b}}
    dummy_right        4 all {{d5 at a row end is not a dummy on sub}}
    sense_swapped      4 all {{segment 1 (r1) has no head on b}}
    taps_exchanged     4 all {{joint 1 is on net t3, expected t1} {joint 3 is on net t1, expected t3}}
    joints_shorted     4 all {{joint 2 is on net t1, expected t2} {joint 2 shares net t1 with another joint}}
    open_joint         4 all {{segment 3 (r3) is not joined to segment 2}}
    lost_segment       4 all {{5 resistors, expected 4 segments and 2 dummies}}
} {
    case ladder-check-$name "ladder check of ladder_$name.probe" -body {
        stelix::ladder_faults [ladder_probe_case $name] $segments $taps
    } -result $result
}

case ladder-check-taps-unlisted {the check refuses a joint list that the generator would} -body {
    stelix::ladder_faults [ladder_probe_case row] 4 {0 2}
} -returnCodes error -match glob -result {*parameter taps: joint 0 is outside 1 to 3}

case ladder-probe-missing {a missing probe file fails} -body {
    stelix::read_ladder_probe tests/cases/ladder_nothing_here.probe
} -returnCodes error -match glob -result {*is missing}

case ladder-probe-fields {a line with a lost field fails} -body {
    ladder_probe_case garbled_fields
} -returnCodes error -match glob -result {*line 4 is garbled*}

case ladder-probe-number {a line with a bad coordinate fails} -body {
    ladder_probe_case garbled_number
} -returnCodes error -match glob -result {*line 4 has a bad coordinate*}

case ladder-probe-empty {a probe with no resistor fails} -body {
    stelix::parse_ladder_probe "# nothing\n"
} -returnCodes error -match glob -result {*holds no resistor}

# ==================================================================
# Drawn ladders
# ==================================================================

set ladder_folder [tcltest::makeDirectory ladder_probe]
set ::env(STELIX_PROBE) $ladder_folder
set ladder_magicrc [stelix::kit_path magic ihp-sg13g2.magicrc]
catch {exec magic -dnull -noconsole -rcfile $ladder_magicrc tests/probe_ladder.tcl \
    > [file join $ladder_folder magic.log] 2>@1}

case ladder-probe-run {the probe of the drawn ladders ran to its end} -body {
    set log [file join $ladder_folder magic.log]
    if {![file exists $log]} {
        error "Magic wrote no $log"
    }
    regexp -all -inline -line {^probe_ladder: .*$} [read_text $log]
} -result {{probe_ladder: done}}

source cells/primitives.tcl
foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "rppd_ladder"} continue
    lassign $entry - w l segments taps
    if {$taps eq ""} {
        set taps all
    }
    set cell [stelix::rppd_ladder_name $w $l $segments $taps]
    set probe [file join $ladder_folder $cell.probe]

    # 800 nm margin and the 0.8 um ring
    case ladder-layout-grown-ring-$cell "the ring of $cell is 0.8 um clear of its resistors" -body {
        box_near [grown_box $ladder_folder $cell ring] [widened [grown_box $ladder_folder $cell core] 1.6]
    } -result ok

    case ladder-layout-count-$cell "$cell holds $segments segments and two dummies" -body {
        set counts [dict create segment 0 dummy 0]
        foreach resistor [stelix::read_ladder_probe $probe] {
            if {[dict get $resistor low] eq "sub" && [dict get $resistor high] eq "sub"} {
                dict incr counts dummy
            } else {
                dict incr counts segment
            }
        }
        set counts
    } -result [dict create segment $segments dummy 2]

    case ladder-layout-joints-$cell "every listed tap of $cell on its own joint net" -body {
        stelix::ladder_faults [stelix::read_ladder_probe $probe] $segments $taps
    } -result {}

    case ladder-layout-extblock-$cell "EXTBlock covers every resistor in the GDS of $cell" -body {
        set gds [file join $ladder_folder $cell.gds]
        if {![file exists $gds]} {
            error "no GDS written for $cell"
        }
        set report [stelix::klayout_run 0 -zz -rd gds=$gds -r [file join $root tests ladder_gds.py]]
        if {![regexp {bodies (\d+)\s+uncovered (\d+)} $report - bodies uncovered]} {
            error "ladder_gds.py printed no count: $report"
        }
        list $bodies $uncovered
    } -result [list [expr {$segments + 2}] 0]
}

# ==================================================================
# Bench against a hand calculation
# ==================================================================
#
# The bench is run on the schematics at the typical corner and 27 C,
# where each segment is rsh l / (w + dw) with the head resistance
# rzspec / w at both ends. rsh, dw and rzspec are read from the kit.

set ladder_models [stelix::kit_path ngspice models]

proc kit_rppd_constants {} {
    set corners [read_text [file join $::ladder_models cornerRES.lib]]
    if {![regexp {(?s)\.LIB res_typ\n.*?\.param rsh_rppd\s*=\s*([0-9.]+)\s*\n} $corners - rsh]} {
        error "cornerRES.lib has no rsh_rppd in res_typ"
    }
    set models [read_text [file join $::ladder_models resistors_mod.lib]]
    if {![regexp {(?s)\.subckt rppd .*?\.ends rppd} $models subckt]} {
        error "resistors_mod.lib has no rppd subcircuit"
    }
    foreach {key pattern} {weff {\+weff=w\+(\S+)} rzspec {\+rzspec=(\S+)} xw {\+xw=(\S+)}} {
        if {![regexp $pattern $subckt - value($key)]} {
            error "the rppd subcircuit has no $key"
        }
    }
    # weff is in m, the card's xw in um
    set dw [expr {$value(weff) * 1e6 + $value(xw)}]
    return [dict create rsh $rsh dw $dw rzspec $value(rzspec)]
}

proc run_ladder_bench {} {
    set folder [tcltest::makeDirectory ladder_bench]
    stelix::spice_init $folder
    set bench [read_text benches/ladder.sp]
    set deck [file join $folder ladder_schematic.sp]
    set handle [open $deck w]
    puts $handle "* ladder bench on the schematics"
    puts $handle ".lib $::ladder_models/cornerRES.lib res_typ"
    puts $handle ".temp 27"
    foreach cell {stx_rppd_ladder_w1_l4_n8 stx_rppd_ladder_w2_l10_n16_t13_14_15} {
        puts $handle ".include [file normalize cells/$cell.spice]"
    }
    puts $handle [regsub {^[^\n]*\n} $bench {}]
    close $handle
    set log [exec env SPICE_USERINIT_DIR=$folder ngspice -b $deck 2>@1]
    return [stelix::bench_figures $log]
}

set ladder_figures [run_ladder_bench]
set ladder_kit [kit_rppd_constants]

proc hand_ladder_ohm {w l segments} {
    dict with ::ladder_kit {}
    set body [expr {$rsh * $l / ($w + $dw)}]
    set heads [expr {2.0 * $rzspec / ($w * 1e-6)}]
    return [expr {$segments * ($body + $heads)}]
}

case ladder-kit-constants {rsh, width offset and head resistance as the kit gives them} -body {
    dict with ladder_kit {}
    list $rsh [format %.4f $dw] $rzspec
} -result {260.0 0.0120 35e-6}

foreach {size w l segments} {n8 1 4 8 n16 2 10 16} {
    set hand [hand_ladder_ohm $w $l $segments]

    case ladder-bench-r-$size "total resistance within 0.1 % of the hand value [format %.1f $hand] ohm" -body {
        set ohm [stelix::bench_figure $ladder_figures r_${size}_ohm]
        expr {abs($ohm - $hand) < 1e-3 * $hand ? "ok" : "r $ohm ohm, hand $hand ohm"}
    } -result ok
}

# k / N, which a ladder counted from a would turn into 1 - k / N
foreach {name segments joint} {n8_t1 8 1 n8_t3 8 3 n8_t6 8 6 n16_t13 16 13 n16_t14 16 14 n16_t15 16 15} {
    set hand [expr {double($joint) / $segments}]

    case ladder-bench-ratio-$name "tap ratio within 1e-4 of $joint / $segments" -body {
        set ratio [stelix::bench_figure $ladder_figures ratio_$name]
        expr {abs($ratio - $hand) < 1e-4 ? "ok" : "ratio $ratio, hand $hand"}
    } -result ok
}
