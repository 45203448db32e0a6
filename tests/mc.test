# ------------------------------------------------------------------
# mc.test  Mismatch bench: pass lines, stand-ins, row and LNA
# ------------------------------------------------------------------

package require math::statistics
package require csv

set mc_runs [dict create]

# Runs the lines of mc.sp between "* MARKER begin" and "* MARKER end"
# on vectors of its own, a dict from name to values, followed by the
# lines in after. A value nan or inf puts that number at its point,
# and absent leaves the vector out. Returns whether ngspice reported
# an error, and the figures printed.
proc mc_lines {marker label vectors {after {}}} {
    set lines [list "* $marker lines of mc.sp, $label" "Rload 1 0 1" .control "set num_threads = 1" op \
        "let mc_inf = 1e308 * 10" "let mc_nan = mc_inf - mc_inf"]
    dict for {name values} $vectors {
        if {$values eq "absent"} continue
        lappend lines "compose $name values [lmap value $values {format (%s) [expr {$value in {nan inf} ? 0 : $value}]}]"
        foreach index [lsearch -all -regexp $values {^(nan|inf)$}] {
            lappend lines "let $name\[$index\] = mc_[lindex $values $index]"
        }
    }
    lappend lines [bench_lines benches/mc.sp $marker] {*}$after .endc .end
    set folder [tcltest::makeDirectory mc_${marker}_$label]
    set failed [catch {stelix::spice_run $folder $marker [join $lines \n]} output]
    if {$failed} {
        set output [stelix::read_text [file join $folder $marker.log]]
    }
    return [list $failed [stelix::bench_figures $output]]
}

# The pass lines on band vectors in dB, a supply current in mA and
# the held flag of the operating point
proc mc_pass {label s21 s11 nf idd {held 1}} {
    mc_lines pass $label [dict create mc_s21_db $s21 mc_s11_db $s11 mc_nf_db $nf mc_idd_ma $idd mc_held $held]
}

# the five figures of mc_pass to three decimals, or "none" for each
# one that was not printed; an ngspice error fails the caller
proc mc_pass_figures {label s21 s11 nf idd} {
    lassign [mc_pass $label $s21 $s11 $nf $idd] failed figures
    if {$failed} {
        error "mc: ngspice reported an error on the pass lines, $label"
    }
    return [lmap name {s21_min_db s11_max_db nf_max_db idd_ma pass} {
        if {![dict exists $figures $name]} {
            string cat none
        } else {
            format %.3f [dict get $figures $name]
        }
    }]
}

# lna_signoff_sim of each bench into a folder of its own, build/tests/
# mc_LABEL for one bench and mc_LABEL_BENCH for several. Returns whether
# any failed, what they printed, a dict from BENCH/RUN to each run's log
# and the folder of the first bench.
proc mc_signoff {label benches args} {
    set failed 0
    set printed {}
    set logs [dict create]
    set folders {}
    foreach bench $benches {
        set out build/tests/mc_$label
        if {[llength $benches] > 1} {
            append out _$bench
        }
        lassign [lna_signoff_sim $bench {*}$args -out $out] bench_failed output bench_logs
        set failed [expr {$failed || $bench_failed}]
        lappend printed $output
        dict for {run log} $bench_logs {
            dict set logs $bench/$run $log
        }
        lappend folders $out
    }
    return [list $failed [join $printed \n] $logs [lindex $folders 0]]
}

# mc_signoff once for each label
proc mc_signoff_once {label benches args} {
    if {![dict exists $::mc_runs $label]} {
        dict set ::mc_runs $label [mc_signoff $label $benches {*}$args]
    }
    return [dict get $::mc_runs $label]
}

# the value of mc_yield at a corner that signoff wrote in full to
# spec/values.csv of a run folder, or "none"
proc mc_yield {out corner} {
    set value none
    foreach line [split [stelix::read_text $out/spec/values.csv] \n] {
        set fields [csv::split $line]
        if {[lindex $fields 0] eq "mc_yield" && [lindex [lindex $fields 1] 0] eq $corner} {
            set value [lindex $fields 2]
        }
    }
    return $value
}

# the stand-in with half its supply draw from the npn13G2, 4.0 to
# 4.5 mA at slow_hot, inside every limit at the three corners
proc mc_met {} {
    mc_signoff_once met mc -samples 4 -netlist [mc_stand_in met {"Vsense 4" "Vsense 2"}]
}

# The stand-in of tests/cases with some lines replaced, as a netlist
# for -netlist
proc mc_stand_in {label replacements} {
    set text [stelix::read_text tests/cases/mc_amplifier.spice]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "mc: mc_amplifier.spice has no line '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    return [file join build tests [file tail [tcltest::makeFile $text mc_$label.spice]]]
}

# ==================================================================
# Pass lines on vectors of known worst
# ==================================================================

# five points a band, the worst of each in the middle
set mc_s21 {20.5 20 19 22 21}
set mc_s11 {-14 -13 -12 -15 -16}
set mc_nf  {2.1 2.3 2.4 2.2 2.0}

case mc-pass-good {the worst of each band and the supply current, and a pass} -body {
    mc_pass_figures good $mc_s21 $mc_s11 $mc_nf 5
} -result {19.000 -12.000 2.400 5.000 1.000}

# Just past each limit, with the worst point first and then last, the
# other points unequal; and just inside, in the middle of the band.
foreach {name s21 s11 nf idd result} {
    s21-past-first  {14.999 20 19 22 21}   - - 5  {14.999 -12.000 2.400 5.000 0.000}
    s21-past-last   {20.5 20 19 22 14.999} - - 5  {14.999 -12.000 2.400 5.000 0.000}
    s21-inside      {20.5 20 15.001 22 21} - - 5  {15.001 -12.000 2.400 5.000 1.000}
    nf-past-first   - - {4.001 2.3 2.4 2.2 2.0} 5 {19.000 -12.000 4.001 5.000 0.000}
    nf-past-last    - - {2.1 2.3 2.4 2.2 4.001} 5 {19.000 -12.000 4.001 5.000 0.000}
    nf-inside       - - {2.1 2.3 3.999 2.2 2.0} 5 {19.000 -12.000 3.999 5.000 1.000}
    s11-past-first  - {-9.999 -13 -12 -15 -16} - 5 {19.000 -9.999 2.400 5.000 0.000}
    s11-past-last   - {-14 -13 -12 -15 -9.999} - 5 {19.000 -9.999 2.400 5.000 0.000}
    s11-inside      - {-14 -13 -10.001 -15 -16} - 5 {19.000 -10.001 2.400 5.000 1.000}
    idd-past        - - - 6.001                   {19.000 -12.000 2.400 6.001 0.000}
    idd-inside      - - - 5.999                   {19.000 -12.000 2.400 5.999 1.000}
} {
    foreach band {s21 s11 nf} {
        if {[set $band] eq "-"} {
            set $band [set mc_$band]
        }
    }
    case mc-pass-$name "pass lines, $name" -body [list mc_pass_figures $name $s21 $s11 $nf $idd] -result $result
}

# Missing and garbled input: no figure and no pass. An absent vector
# is also an ngspice error, which voids a run under signoff.
foreach {name s21 s11 nf idd result} {
    no-s21        absent - - 5            {1 {}}
    no-s11        - absent - 5            {1 {}}
    no-nf         - - absent 5            {1 {}}
    no-current    - - - absent            {1 {}}
    nan-nf        - - {2.1 2.3 nan 2.2 2.0} 5 {0 {}}
    nan-s11-last  - {-14 -13 -12 -15 nan} - 5 {0 {}}
    inf-s21-first {inf 20 19 22 21} - - 5 {0 {}}
    nan-current   - - - nan               {0 {}}
    short-nf      - - {2.1 2.3 2.4 2.2} 5 {0 {}}
    two-currents  - - - {5 5}             {0 {}}
    zero-current  - - - 0                 {0 {}}
    negative-current - - - -5             {0 {}}
} {
    foreach band {s21 s11 nf} {
        if {[set $band] eq "-"} {
            set $band [set mc_$band]
        }
    }
    case mc-pass-$name "pass lines print nothing, $name" -body {
        lassign [mc_pass $name $s21 $s11 $nf $idd] failed figures
        list $failed [dict keys $figures]
    } -result $result
}

# An operating point that is not the held state prints no figure and
# no pass, whatever the band gives
foreach {name held result} {
    not-held    0      {0 {}}
    held-nan    nan    {0 {}}
    held-absent absent {1 {}}
} {
    case mc-pass-$name "pass lines print nothing, $name" -body {
        lassign [mc_pass $name $mc_s21 $mc_s11 $mc_nf 5 $held] failed figures
        list $failed [dict keys $figures]
    } -result $result
}

# ==================================================================
# Held-state lines on vectors of known worst
# ==================================================================

# The held lines on node voltages at the end of the transient and at
# the operating point, and on each node's greatest move over the last
# 200 ns, all in V. Returns the offset and drift in mV to three
# decimals and held_ok, or "none" for each that was not printed.
proc mc_held_figures {label end op move} {
    lassign [mc_lines held $label [dict create held_end $end held_op $op held_move $move] \
        {{echo "held_ok = $&held_ok"}}] failed figures
    if {$failed} {
        error "mc: ngspice reported an error on the held lines, $label"
    }
    return [lmap name {held_offset_mv held_drift_mv held_ok} {
        if {![dict exists $figures $name]} {
            string cat none
        } else {
            format %.3f [dict get $figures $name]
        }
    }]
}

# three nodes, settled and close to the operating point
set mc_end  {0.8 0.6 1.2}
set mc_op   {0.8002 0.6003 1.1999}
set mc_move {1e-6 2e-6 0}

case mc-held-good {offset and drift of a held state, and held} -body {
    mc_held_figures good $mc_end $mc_op $mc_move
} -result {0.300 0.002 1.000}

# Just past each limit of 1 mV, with the worst node first and then
# last, above and below, the other nodes unequal; and just inside.
foreach {name op move result} {
    offset-past-first {0.801001 0.6003 1.1999}    -  {1.001 0.002 0.000}
    offset-past-last  {0.8002 0.6003 1.201001}    -  {1.001 0.002 0.000}
    offset-past-below {0.8002 0.598999 1.1999}    -  {1.001 0.002 0.000}
    offset-inside     {0.8002 0.6003 1.200999}    -  {0.999 0.002 1.000}
    drift-past-first  - {0.001001 2e-6 1e-6}         {0.300 1.001 0.000}
    drift-past-last   - {1e-6 2e-6 0.001001}         {0.300 1.001 0.000}
    drift-inside      - {1e-6 0.000999 2e-6}         {0.300 0.999 1.000}
} {
    if {$op eq "-"} {
        set op $mc_op
    }
    if {$move eq "-"} {
        set move $mc_move
    }
    case mc-held-$name "held lines, $name" -body [list mc_held_figures $name $mc_end $op $move] -result $result
}

# Missing and garbled input: no figure and not held
foreach {name end op move result} {
    nan-end     {0.8 nan 1.2}  -              -            {none none 0.000}
    nan-op      -              {0.8002 0.6003 nan} -       {none none 0.000}
    inf-move    -              -              {inf 2e-6 0} {none none 0.000}
    short-op    -              {0.8002 0.6003} -           {none none 0.000}
    short-move  -              -              {1e-6 2e-6}  {none none 0.000}
} {
    foreach vector {end op move} {
        if {[set $vector] eq "-"} {
            set $vector [set mc_$vector]
        }
    }
    case mc-held-$name "held lines print no figure, $name" -body [list mc_held_figures $name $end $op $move] -result $result
}

# A nodeset whose node is not in held_nodes would stay at 0 V and go
# unchecked, and a node that the LNA lacks draws only a warning.
case mc-held-nodes {the parameters, nodesets and node list of mc.sp name the same nodes of the LNA} -body {
    set text [string map {"\n+" " "} [stelix::read_text benches/mc.sp]]
    regexp -line {^\.param (held_.*)$} $text - params
    regexp -line {^\.nodeset (.*)$} $text - nodesets
    regexp -line {^set held_nodes = \( (.*) \)$} $text - listed
    set declared [lsort [lmap {name value} [regexp -all -inline {held_(\w+)\s*=\s*0\s} "$params "] {set value}]]
    set faults {}
    set steered {}
    foreach {- node parameter} [regexp -all -inline {v\(xdut\.(\w+)\)\s*=\s*\{held_(\w+)\}} $nodesets] {
        if {$node ne $parameter} {
            lappend faults "nodeset of $node reads held_$parameter"
        }
        lappend steered $node
    }
    set netlist [regsub -all {\s\S+=\S+} [stelix::read_text blocks/lna/lna.spice] { }]
    set nodes [lsort -unique [concat {*}[lmap line [split $netlist \n] {
        expr {[string match -nocase x* $line] ? [lrange $line 1 end-1] : {}}
    }]]]
    foreach node $listed {
        if {$node ni $nodes} {
            lappend faults "$node is no node of the LNA"
        }
    }
    list [llength $listed] [expr {[lsort $steered] eq [lsort $listed]}] [expr {$declared eq [lsort $listed]}] $faults
} -result {25 1 1 {}}

case mc-held-absent {an absent vector is an ngspice error, which voids a run} -body {
    lindex [mc_lines held absent [dict create held_end $mc_end held_op absent held_move $mc_move]] 0
} -result 1

# ==================================================================
# The bench on a stand-in of known figures
# ==================================================================

case mc-stand-in-hand {S21, S11 and NF of the stand-in at tt agree with the hand values within 0.01 dB} -body {
    lassign [mc_signoff_once hand mc -corner tt -samples 0 -netlist tests/cases/mc_amplifier.spice] failed output logs
    list [near [run_figure $logs mc/tt s21_min_db] 20 0.01] \
        [near [run_figure $logs mc/tt s11_max_db] [expr {20 * log10(0.2)}] 0.01] \
        [near [run_figure $logs mc/tt nf_max_db] [expr {10 * log10(1 + 2 / 3.0 + 0.01)}] 0.01] \
        [run_figure $logs mc/tt pass]
} -result {ok ok ok 1}

# The stand-in holds c1 at 1.0 V, e1 at 0.1 V, c2 at 0.6 V and c3 at
# 1.7 V, so a node read the wrong way round or at the wrong device
# shows.
case mc-stand-in-vce {V_CE of Q1 and Q3 on the stand-in are 0.9 and 1.1 V} -body {
    lassign [mc_signoff_once hand mc -corner tt -samples 0 -netlist tests/cases/mc_amplifier.spice] failed output logs
    list [near [run_figure $logs mc/tt vce_q1_v] 0.9 1e-6] [near [run_figure $logs mc/tt vce_q3_v] 1.1 1e-6]
} -result {ok ok}

# A node whose transient ends 0.1 V from its dc value is one that the
# operating point cannot reach, and a node still moving 2 mV over the
# last 200 ns has not settled; either leaves the sample without a pass.
foreach {name source offset drift} {
    not-held {dc 0 pwl(0 0 500n 0 600n 0.1)}          100.000 0.000
    drifting {dc 0 pwl(0 0 850n 0.002 1u 0)}          0.000   2.000
} {
    case mc-stand-in-$name "the stand-in with f1 $name prints no pass" -body {
        set netlist [mc_stand_in $name [list "Rheld_f1         f1       vss    1k" "Vheld_f1 f1 vss $source"]]
        lassign [mc_signoff_once $name mc -corner tt -samples 0 -netlist $netlist] failed output logs
        list [format %.3f [run_figure $logs mc/tt held_offset_mv]] [format %.3f [run_figure $logs mc/tt held_drift_mv]] \
            [run_figure $logs mc/tt pass]
    } -result [list $offset $drift none]
}

case mc-one-instance {the bench and the drive it includes hold one LNA and set no seed} -body {
    set circuit [regsub {(?s)\n\.control\n.*} [stelix::read_text benches/mc.sp] {}]
    if {![string match "*\n.include \$ROOT/benches/lna_drive.inc\n*" $circuit]} {
        error "mc: benches/mc.sp does not include lna_drive.inc"
    }
    append circuit \n [stelix::read_text benches/lna_drive.inc]
    list [regexp -all -line -nocase {^x\S*\s.*\slna\s*$} $circuit] [regexp -all -line -nocase {^x} $circuit] \
        [regexp -nocase {setseed|seed\s*=} [stelix::read_text benches/mc.sp]]
} -result {1 1 0}

# ==================================================================
# Row mc_yield through signoff, on stand-ins
# ==================================================================

# The row names the three corners, here 4 samples at each and 2.25 V
# with every sample inside.
case mc-row-met {a stand-in inside every limit meets the row at tt, slow_hot and fast_cold} -body {
    lassign [mc_met] failed output logs out
    set runs {}
    foreach corner {tt slow_hot fast_cold} {
        foreach sample {1 2 3 4} {
            lappend runs mc/${corner}_vdd_2.25_sample_$sample
        }
    }
    list $failed [row_verdict $output mc_yield] [lmap corner {tt slow_hot fast_cold} {mc_yield $out $corner}] \
        [expr {[lsort [dict keys $logs]] eq [lsort $runs]}]
} -result {0 met {1.0 1.0 1.0} 1}

# Gamp of 0.16 S gives S21 = 4.8 (13.6 dB) in every sample
case mc-row-s21-past {a stand-in under 15 dB of S21 misses the row with a yield of 0} -body {
    set netlist [mc_stand_in s21_low {"in vss 0.333333333333" "in vss 0.16"}]
    lassign [mc_signoff_once s21_low mc -samples 4 -netlist $netlist] failed output logs out
    list $failed [row_verdict $output mc_yield] [lmap corner {tt slow_hot fast_cold} {mc_yield $out $corner}]
} -result {1 missed {0.0 0.0 0.0}}

# A supply current of about 6 mA at tt, so that the npn13G2's area
# draw decides each sample. The yield must be the mean of the samples'
# passes, and each pass must follow its current.
case mc-row-split {a stand-in near 6 mA: the yield is the share of passing samples} -body {
    set netlist [mc_stand_in split {"Vsense 4" "Vsense 6.25"}]
    lassign [mc_signoff_once split mc -corner tt -samples 8 -netlist $netlist] failed output logs out
    set passes {}
    set faults {}
    dict for {run log} $logs {
        set pass [run_figure $logs $run pass]
        set current [run_figure $logs $run idd_ma]
        lappend passes $pass
        if {$pass != ($current <= 6)} {
            lappend faults "$run: pass $pass at $current mA"
        }
    }
    set verdict [row_verdict $output mc_yield]
    set value [mc_yield $out tt]
    puts "    stand-in near 6 mA: passes $passes, row $verdict at $value"
    list [llength $passes] [expr {0 < $value && $value < 1}] [near $value [math::statistics::mean $passes] 1e-12] $verdict $faults
} -result {8 1 ok missed {}}

# Without its supply draw the stand-in takes no current, which is no
# figure of the LNA, so no sample prints a pass.
case mc-row-no-current {a stand-in that draws no supply current leaves the row not measured} -body {
    set netlist [mc_stand_in no_current {"Rsupply  vdd    vss    1k" "" "Vsense 4" "Vsense 0"}]
    lassign [mc_signoff_once no_current mc -corner tt -samples 2 -netlist $netlist] failed output logs out
    list $failed [row_verdict $output mc_yield] [mc_yield $out tt] [run_figure $logs mc/tt_vdd_2.25_sample_1 pass]
} -result {1 {not measured} none none}

# ==================================================================
# Table generator on the stand-in runs
# ==================================================================

# doc/lna_mc_table.tcl on a run folder at a corner, writing into a
# copy of the two table blocks. Returns what it printed, or its error.
proc mc_table {folder corner samples} {
    set key "$corner $samples"
    set document [tcltest::makeFile ".. mc $key begin\n\n.. mc $key end\n\n.. mc $key failed begin\n\n.. mc $key failed end\n" \
        mc_table_${corner}_$samples.rst]
    return [exec tclsh doc/lna_mc_table.tcl $folder $corner $samples [file join build tests [file tail $document]] 2>@1]
}

# rows of the table as lists of cells
proc mc_table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line - cell]} {
            lappend rows [list $cell]
        } elseif {[regexp {^     - ?(.*)$} $line - cell]} {
            lset rows end [concat [lindex $rows end] [list $cell]]
        }
    }
    return $rows
}

case mc-table-split {the table counts the stand-in's supply current failures and its yield} -body {
    mc_signoff_once split mc -corner tt -samples 8 -netlist [mc_stand_in split {"Vsense 4" "Vsense 6.25"}]
    lmap row [lrange [mc_table_rows [mc_table build/tests/mc_split tt 8]] 1 end] {list [lindex $row 0] [lindex $row end]}
} -result {{{S21 least in the band (dB)} 0} {{NF greatest in the band (dB)} 0} {{S11 greatest in the band (dB)} 0} {{supply current (mA)} 3} {{V_CE of Q1 (V)} {}} {{V_CE of Q3 (V)} {}} {yield {3 (missed)}}}

# the failing samples' block of the table's document, as rows of cells
proc mc_table_failed {corner samples} {
    set text [stelix::read_text build/tests/mc_table_${corner}_$samples.rst]
    if {![regexp ".. mc $corner $samples failed begin\n(.*)\n.. mc $corner $samples failed end" $text - block]} {
        error "mc: no failed block in mc_table_${corner}_$samples.rst"
    }
    return [mc_table_rows $block]
}

# Each failing sample of the split run is one that drew more than
# 6 mA, with the stand-in's V_CE of 0.9 and 1.1 V.
case mc-table-failed {the failing samples' list holds exactly the samples over 6 mA, with their V_CE} -body {
    lassign [mc_signoff_once split mc -corner tt -samples 8 -netlist [mc_stand_in split {"Vsense 4" "Vsense 6.25"}]] failed output logs
    mc_table build/tests/mc_split tt 8
    set expected {}
    dict for {run log} $logs {
        if {[run_figure $logs $run idd_ma] > 6} {
            regexp {_sample_([0-9]+)$} $run - sample
            lappend expected [list $sample 0.900 1.100]
        }
    }
    set found [lmap row [lrange [mc_table_failed tt 8] 1 end] {list [lindex $row 0] [lindex $row 5] [lindex $row 6]}]
    expr {$found eq [lsort -integer -index 0 $expected] ? "ok" : "found $found, expected $expected"}
} -result ok

case mc-table-no-vce {a sample log without V_CE of Q1 stops the generator} -body {
    mc_met
    set copy build/tests/mc_met_no_vce
    file delete -force $copy
    file copy build/tests/mc_met $copy
    set log $copy/spec/mc/tt_vdd_2.25_sample_2/run.log
    set text [stelix::read_text $log]
    regsub -line {^vce_q1_v = .*$} $text {} text
    set handle [open $log w]
    puts -nonewline $handle $text
    close $handle
    mc_table $copy tt 4
} -returnCodes error -match glob -result {*sample 2 printed no vce_q1_v*}

case mc-table-statistics {mean and sigma of the supply current in the table are those of the logs} -body {
    lassign [mc_signoff_once split mc -corner tt -samples 8 -netlist [mc_stand_in split {"Vsense 4" "Vsense 6.25"}]] failed output logs
    set currents [lmap run [dict keys $logs] {run_figure $logs $run idd_ma}]
    set read [lrange [lindex [mc_table_rows [mc_table build/tests/mc_split tt 8]] 4] 2 5]
    set expected [lmap value [list [math::statistics::mean $currents] [math::statistics::stdev $currents] \
        [tcl::mathfunc::min {*}$currents] [tcl::mathfunc::max {*}$currents]] {format %.3f $value}]
    expr {$read eq $expected ? "ok" : "read $read, expected $expected"}
} -result ok

case mc-table-not-measured {samples without figures leave the table's row not measured} -body {
    mc_signoff_once no_current mc -corner tt -samples 2 -netlist [mc_stand_in no_current {"Rsupply  vdd    vss    1k" "" "Vsense 4" "Vsense 0"}]
    lindex [mc_table_rows [mc_table build/tests/mc_no_current tt 2]] end end
} -result {2 (not measured)}

case mc-table-wrong-count {a run of 4 samples read as 8 stops the generator} -body {
    mc_met
    mc_table build/tests/mc_met tt 8
} -returnCodes error -match glob -result {*samples 1 2 3 4 at tt, where 1 to 8 were asked for*}

case mc-table-pass-against-figures {a sample whose pass contradicts its figures stops the generator} -body {
    mc_met
    set copy build/tests/mc_met_garbled
    file delete -force $copy
    file copy build/tests/mc_met $copy
    set log $copy/spec/mc/tt_vdd_2.25_sample_3/run.log
    set text [stelix::read_text $log]
    regsub -line {^idd_ma = .*$} $text {idd_ma = 6.5} text
    set handle [open $log w]
    puts -nonewline $handle $text
    close $handle
    mc_table $copy tt 4
} -returnCodes error -match glob -result {*sample 3 printed pass = 1 against its figures*}

# The split stand-in at the three corners passes some samples at tt,
# none at slow_hot and all at fast_cold, so each corner's table must
# read its own samples and the yield that signoff recorded there.
case mc-table-corners {the table at each corner holds that corner's yield and failures} -body {
    lassign [mc_signoff_once split3 mc -samples 4 -netlist [mc_stand_in split3 {"Vsense 4" "Vsense 6.25"}]] failed output logs out
    lmap corner {fast_cold slow_hot tt} {
        set rows [mc_table_rows [mc_table $out $corner 4]]
        set failures 0
        foreach sample {1 2 3 4} {
            incr failures [expr {[run_figure $logs mc/${corner}_vdd_2.25_sample_$sample pass] == 0}]
        }
        set count [expr {$failures ? "$failures (missed)" : "0 (met)"}]
        list $corner [near [lindex $rows end 2] [mc_yield $out $corner] 1e-4] [expr {[lindex $rows end end] eq $count}] \
            [regexp -line "^At $corner, " [stelix::read_text build/tests/mc_table_${corner}_4.rst]]
    }
} -result {{fast_cold ok 1 1} {slow_hot ok 1 1} {tt ok 1 1}}

case mc-table-twice {a values.csv that holds the corner's yield twice stops the generator} -body {
    mc_met
    set copy build/tests/mc_met_twice
    file delete -force $copy
    file copy build/tests/mc_met $copy
    set csv $copy/spec/values.csv
    set text [stelix::read_text $csv]
    regexp -line {^mc_yield,"tt .*$} $text line
    set handle [open $csv a]
    puts $handle $line
    close $handle
    mc_table $copy tt 4
} -returnCodes error -match glob -result {*signoff recorded mc_yield twice at tt*}

case mc-table-no-corner {a corner with no samples in the run stops the generator} -body {
    mc_met
    mc_table build/tests/mc_met nokit_cold 4
} -returnCodes error -match glob -result {*samples  at nokit_cold, where 1 to 4 were asked for*}

case mc-table-garbled-corner {a corner name that is no word stops the generator} -body {
    mc_met
    mc_table build/tests/mc_met {tt vdd} 4
} -returnCodes error -match glob -result {*usage: tclsh doc/lna_mc_table.tcl FOLDER CORNER SAMPLES*}

# ==================================================================
# The LNA
# ==================================================================

# tt at 2.5 V with no mismatch: one run of each bench
case mc-lna-agrees {at tt, 2.5 V and no mismatch the bench agrees with sp.sp and noise.sp} -body {
    lassign [mc_signoff_once agree {mc sp noise} -corner tt -at vdd=2.5 -samples 0] failed output logs
    set run tt_vdd_2.5
    foreach name {s21_min_db s11_max_db nf_max_db idd_ma pass} {
        set $name [run_figure $logs mc/$run $name]
    }
    puts "    mc at tt, 2.5 V: S21 $s21_min_db dB, S11 $s11_max_db dB, NF $nf_max_db dB, $idd_ma mA, pass $pass"
    list [near $s21_min_db [run_figure $logs sp/$run s21_min_db] 0.01] \
        [near $s11_max_db [run_figure $logs sp/$run s11_max_db] 0.01] \
        [near $nf_max_db [run_figure $logs noise/$run nf_max_db] 0.01] \
        [near $idd_ma [run_figure $logs sp/$run idd_ma] [expr {1e-3 * $idd_ma}]]
} -result {ok ok ok ok}

# A few samples of the row's own conditions. The samples must differ,
# and the row's value must be the mean of their passes.
case mc-lna-samples {three mismatch samples of the LNA at tt and 2.25 V give the row its yield} -body {
    lassign [mc_signoff_once samples mc -corner tt -samples 3] failed output logs out
    set passes {}
    set currents {}
    dict for {run log} $logs {
        set figures [lmap name {s21_min_db s11_max_db nf_max_db idd_ma pass} {run_figure $logs $run $name}]
        puts "    $run: S21, S11, NF, mA, pass: $figures"
        lappend passes [lindex $figures end]
        lappend currents [lindex $figures 3]
    }
    set verdict [row_verdict $output mc_yield]
    set value [mc_yield $out tt]
    list [dict keys $logs] [llength [lsort -unique $currents]] [near $value [math::statistics::mean $passes] 1e-12] \
        [expr {$verdict eq ($value >= 0.95 ? "met" : "missed")}]
} -result {{mc/tt_vdd_2.25_sample_1 mc/tt_vdd_2.25_sample_2 mc/tt_vdd_2.25_sample_3} 3 ok 1}

# The circuit of a sample's deck from a run folder without its
# nodesets, and a folder of its own that holds the deck's cells, to
# run again with the deck's seed, so that every device draws the same
# mismatch
proc mc_sample_circuit {folder corner sample label} {
    set run $folder/spec/mc/${corner}_vdd_2.25_sample_$sample
    set deck [stelix::read_text $run/run.sp]
    set cut [string first "\n.control" $deck]
    if {$cut < 0 || ![regexp -line {^\.option seed=} $deck]} {
        error "mc: $run/run.sp holds no control block or no seed"
    }
    if {![regsub {\n\.nodeset [^\n]*(\n\+[^\n]*)*} [string range $deck 0 $cut] {} circuit]} {
        error "mc: $run/run.sp holds no nodeset"
    }
    set check [tcltest::makeDirectory mc_${label}_${corner}_$sample]
    file copy -force $run/cells.spice $check/cells.spice
    return [list $circuit $check]
}

# V_CE of Q1 of a plain operating point of a sample's deck at tt
proc mc_sample_op {folder sample} {
    lassign [mc_sample_circuit $folder tt $sample op] circuit check
    set lines [list $circuit .control "set num_threads = 1" op \
        {let collector = v(xdut.c1)} {let emitter = v(xdut.e1)} {echo "collector = $&collector"} \
        {echo "emitter = $&emitter"} .endc .end]
    set figures [stelix::bench_figures [stelix::spice_run $check op [join $lines \n]]]
    return [expr {[dict get $figures collector] - [dict get $figures emitter]}]
}

case mc-lna-vce-op {the printed V_CE of Q1 of a sample is that of an operating point of its deck within 1 mV} -body {
    lassign [mc_signoff_once samples mc -corner tt -samples 3] failed output logs out
    set printed [run_figure $logs mc/tt_vdd_2.25_sample_2 vce_q1_v]
    set own [mc_sample_op $out 2]
    set other [run_figure $logs mc/tt_vdd_2.25_sample_1 vce_q1_v]
    puts "    V_CE of Q1, sample 2: printed $printed V, operating point $own V; sample 1 printed $other V"
    list [near $printed $own 1e-3] [expr {abs($printed - $other) > 1e-3}]
} -result {ok 1}

# Supply current and V_CE of Q1 of a sample at the end of a 2 us
# transient of its own deck, in which vdd and en ramp up from 0 V in
# 10 ns. The transient starts from the operating point at zero supply,
# so nothing steers the state it ends in. Gear integration, because
# with the trapezoidal rule the supply current of sample 6 still reads
# 0.16 % low after 2 us.
proc mc_sample_settled {folder corner sample} {
    lassign [mc_sample_circuit $folder $corner $sample settled] circuit check
    foreach source {Vsupply Ven} {
        if {![regsub -line "^($source\\s+\\S+\\s+\\S+\\s+)dc \\{vdd\\}\\s*$" $circuit "\\1pwl(0 0 10n {vdd})" circuit]} {
            error "mc: the deck of sample $sample at $corner has no $source at dc {vdd}"
        }
    }
    set lines [list $circuit .control "set num_threads = 1" "option method = gear" "tran 1n 2u" {let last = length(time) - 1} \
        {let collector = v(xdut.c1)[last] - v(xdut.e1)[last]} {let supply = -i(vsupply)[last] * 1e3} \
        {echo "vce_q1_v = $&collector"} {echo "idd_ma = $&supply"} .endc .end]
    set figures [stelix::bench_figures [stelix::spice_run $check settled [join $lines \n]]]
    return [list [dict get $figures vce_q1_v] [dict get $figures idd_ma]]
}

# Sample 6 at tt and 2.25 V is one whose plain operating point has Q1
# saturated at about 6 mA, a state that the circuit leaves within
# picoseconds. The bench must read the state that the sample holds.
case mc-lna-held-sample-6 {sample 6 at tt and 2.25 V is read at the state that a ramped supply settles to} -body {
    lassign [mc_signoff_once six mc -corner tt -samples 6] failed output logs out
    set run mc/tt_vdd_2.25_sample_6
    set vce [run_figure $logs $run vce_q1_v]
    set current [run_figure $logs $run idd_ma]
    lassign [mc_sample_settled $out tt 6] settled_vce settled_current
    puts "    sample 6: bench V_CE of Q1 $vce V at $current mA, ramped supply $settled_vce V at $settled_current mA"
    list [expr {$vce > 0.5}] [run_figure $logs $run pass] [near $vce $settled_vce 1e-3] \
        [near $current $settled_current [expr {1e-3 * $settled_current}]]
} -result {1 1 ok ok}

# ==================================================================
# Mismatch of the kit devices
# ==================================================================

# Many instances of each kit device of the LNA in one run, with the
# mismatch sections of the kit: the spread of each, as a share of its
# nominal. rppd is 2 x 4.74 um, the cap_cmim and cap_rfcmim 6.04 um
# square and the MOS devices 1 x 0.45 um.
proc mc_kit_deck {count mismatch} {
    set models [stelix::kit_path ngspice models]
    set end [expr {$mismatch ? "_mismatch" : ""}]
    set lines [list "* kit devices, mismatch $mismatch" ".lib $models/cornerMOShv.lib mos_tt$end" \
        ".lib $models/cornerRES.lib res_typ$end" ".lib $models/cornerCAP.lib cap_typ$end" \
        ".lib $models/cornerHBT.lib hbt_typ$end" ".option seed=5" ".temp 27" "Vbase base 0 0.85"]
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "Vq$k q$k 0 1.2" "Xq$k q$k base 0 0 npn13G2 Nx=1" \
            "Vr$k r$k 0 1" "Xr$k r$k 0 0 rppd w=2u l=4.74u b=0" \
            "Vn$k n$k 0 1" "Xn$k n$k n$k 0 0 sg13_hv_nmos w=1u l=0.45u ng=1" \
            "Vp$k p$k 0 -1" "Xp$k p$k p$k 0 0 sg13_hv_pmos w=1u l=0.45u ng=1" \
            "Vc$k c$k 0 dc 0 ac 1" "Xc$k c$k 0 cap_cmim w=6.04u l=6.04u" \
            "Vf$k f$k 0 dc 0 ac 1" "Xf$k f$k 0 0 cap_rfcmim w=6.04u l=6.04u"
    }
    lappend lines .control "set num_threads = 1" op
    for {set k 0} {$k < $count} {incr k} {
        foreach {name value} [list q -i(vq$k) r -1/i(vr$k) n -i(vn$k) p i(vp$k)] {
            lappend lines "let value = $value" "echo \"${name}_$k = \$&value\""
        }
    }
    lappend lines "ac lin 1 1g 1g"
    for {set k 0} {$k < $count} {incr k} {
        foreach {name source} [list c vc$k f vf$k] {
            lappend lines "let value = imag(-i($source)) / (2 * pi * 1e9)" "echo \"${name}_$k = \$&value\""
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# relative shift of the mean from the nominal, and relative sigma, in
# % for each device
proc mc_kit_spread {count} {
    set folder [tcltest::makeDirectory mc_kit]
    set nominal [stelix::bench_figures [stelix::spice_run $folder plain [mc_kit_deck 1 0]]]
    set drawn [stelix::bench_figures [stelix::spice_run $folder drawn [mc_kit_deck $count 1]]]
    set spread {}
    foreach device {q r c f n p} {
        set values {}
        for {set k 0} {$k < $count} {incr k} {
            lappend values [dict get $drawn ${device}_$k]
        }
        set base [dict get $nominal ${device}_0]
        dict set spread $device [list [expr {100 * ([math::statistics::mean $values] / $base - 1)}] \
            [expr {100 * [math::statistics::stdev $values] / abs($base)}]]
    }
    return $spread
}

# Expected sigmas: npn13G2 collector current at a fixed V_BE, 10 % as
# the emitter area; rppd from its r3_cmc local variation, 0.54 % with
# the contact resistance held; each MIM capacitor 1 % / 6.04. rppd's
# mean is expected one local sigma high, 0.40 %, because the kit draws
# its number of standard deviations with a mean of 1.
case mc-kit-mismatch {every kit device of the LNA draws its own mismatch, with the sigmas of its model} -body {
    set spread [mc_kit_spread 200]
    dict for {device pair} $spread {
        puts "    $device: mean [format %+.3f [lindex $pair 0]] %, sigma [format %.3f [lindex $pair 1]] %"
    }
    set faults {}
    foreach {device low high} {q 8 12 r 0.43 0.65 c 0.13 0.2 f 0.13 0.2 n 1 100 p 1 100} {
        set sigma [lindex [dict get $spread $device] 1]
        if {$sigma < $low || $sigma > $high} {
            lappend faults "$device sigma $sigma %"
        }
    }
    set shift [lindex [dict get $spread r] 0]
    if {$shift < 0.25 || $shift > 0.55} {
        lappend faults "rppd mean shift $shift %"
    }
    set faults
} -result {}
