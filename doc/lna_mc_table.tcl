#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# lna_mc_table.tcl  Mismatch tables of the LNA datasheet
# ------------------------------------------------------------------
#
# tclsh doc/lna_mc_table.tcl FOLDER CORNER SAMPLES ?DOCUMENT?
# FOLDER is the --out folder of a signoff sim run of bench mc, which
# must hold exactly samples 1 to SAMPLES at CORNER. The table replaces
# the block between ".. mc CORNER SAMPLES begin" and ".. mc CORNER
# SAMPLES end" in DOCUMENT, doc/lna_mc.rst by default, and the list of
# failing samples the block between ".. mc CORNER SAMPLES failed begin"
# and ".. mc CORNER SAMPLES failed end". Paths are from the project
# root.

package require Tcl 8.6
package require math::statistics
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root stelix]
package require stelix

proc fail {message} {
    puts stderr "lna_mc_table: $message"
    exit 1
}

# ==================================================================
# Limits
# ==================================================================

# the four limits of a pass, from the pass lines of the bench
proc pass_limits {bench} {
    set lines [stelix::read_text $bench]
    set limits [dict create]
    foreach {name pattern} {
        s21_min_db {mc_s21_min ge ([-+0-9.eE]+)\)}
        nf_max_db  {mc_nf_max le ([-+0-9.eE]+)\)}
        s11_max_db {mc_s11_max le ([-+0-9.eE]+)\)}
        idd_ma     {mc_idd le ([-+0-9.eE]+)\)}
    } {
        if {![regexp $pattern $lines - limit] || ![string is double -strict $limit]} {
            fail "$bench: no limit for $name in its pass lines"
        }
        dict set limits $name $limit
    }
    return $limits
}

# least yield of the mc_yield row
proc yield_limit {path} {
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} [stelix::read_text $path]] \x01] 1 end] {
        if {[regexp -line {^name\s*=\s*"mc_yield"\s*$} $block]} {
            if {![regexp -line {^min\s*=\s*([-+0-9.eE]+)\s*$} $block - limit]} {
                fail "$path: row mc_yield has no min"
            }
            return $limit
        }
    }
    fail "$path: no row mc_yield"
}

# ==================================================================
# Samples
# ==================================================================

set figure_names {s21_min_db nf_max_db s11_max_db idd_ma}

# operating point figures that name a failing sample's cause and take
# no part in its pass
set vce_names {vce_q1_v vce_q3_v}

# dict from sample number to its figures at a corner, where a sample
# that printed none maps to an empty dict, and the least and greatest
# seed
proc read_samples {folder corner count} {
    set samples [dict create]
    set seeds {}
    foreach run [glob -nocomplain -directory [file join $folder spec mc] -type d ${corner}_vdd_*_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $run - sample]} {
            fail "$run: not a sample folder"
        }
        if {![regexp -line {^\.option seed=([0-9]+)} [stelix::read_text [file join $run run.sp]] - seed]} {
            fail "$run: the deck sets no seed"
        }
        lappend seeds $seed
        if {[catch {stelix::bench_figures [stelix::read_text [file join $run run.log]]} figures]} {
            fail "$run: $figures"
        }
        dict set samples $sample $figures
    }
    set expected {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend expected $sample
    }
    if {[lsort -integer [dict keys $samples]] ne $expected} {
        fail "$folder: samples [lsort -integer [dict keys $samples]] at $corner, where 1 to $count were asked for"
    }
    set seeds [lsort -integer -unique $seeds]
    if {[llength $seeds] != $count} {
        fail "$folder: $count samples with only [llength $seeds] seeds"
    }
    return [list $samples [lindex $seeds 0] [lindex $seeds end]]
}

# Checks each sample's pass against its figures and the limits, and
# returns the samples that printed no figures
proc check_samples {samples limits} {
    set missing {}
    dict for {sample figures} $samples {
        set names [concat $::figure_names pass]
        set present [lmap name $names {dict exists $figures $name}]
        if {1 ni $present} {
            lappend missing $sample
            continue
        }
        if {0 in $present} {
            fail "sample $sample printed only some of $names"
        }
        dict with figures {
            set rule [expr {$s21_min_db >= [dict get $limits s21_min_db] && $nf_max_db <= [dict get $limits nf_max_db]
                && $s11_max_db <= [dict get $limits s11_max_db] && $idd_ma <= [dict get $limits idd_ma]}]
        }
        if {[dict get $figures pass] != $rule} {
            fail "sample $sample printed pass = [dict get $figures pass] against its figures $figures"
        }
        foreach name $::vce_names {
            if {![dict exists $figures $name]} {
                fail "sample $sample printed no $name"
            }
        }
    }
    return [lsort -integer $missing]
}

# yield and verdict at a corner under signoff's rule: every sample
# must print its pass, and the mean of the passes is held to the least
# yield
proc verdict {samples missing least folder corner} {
    set passes [lmap sample [dict keys $samples] {
        expr {$sample in $missing ? 0 : [dict get $samples $sample pass]}
    }]
    set yield [math::statistics::mean $passes]
    set recorded ""
    foreach line [split [stelix::read_text [file join $folder spec values.csv]] \n] {
        set fields [csv::split $line]
        if {[lindex $fields 0] eq "mc_yield" && [lindex [lindex $fields 1] 0] eq $corner} {
            if {$recorded ne ""} {
                fail "$folder: signoff recorded mc_yield twice at $corner"
            }
            set recorded [lindex $fields 2]
        }
    }
    if {[llength $missing]} {
        if {$recorded ne ""} {
            fail "$folder: signoff recorded a yield of $recorded at $corner with samples $missing unmeasured"
        }
        return [list $yield "not measured"]
    }
    if {$recorded eq "" || abs($recorded - $yield) > 1e-9} {
        fail "$folder: signoff recorded a yield of '$recorded' at $corner, the samples give $yield"
    }
    return [list $yield [expr {$yield >= $least ? "met" : "missed"}]]
}

# ==================================================================
# Tables
# ==================================================================

# mean, sigma, least and greatest to three decimals; a statistic of
# too few samples is printed as none, never 0
proc statistics {values} {
    if {[llength $values] < 2} {
        return [lrepeat 4 none]
    }
    return [lmap value [list [math::statistics::mean $values] [math::statistics::stdev $values] \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]] {format %.3f $value}]
}

# list of the failing samples at a corner with their figures and V_CE
proc failed_list {folder corner samples missing} {
    set failing {}
    foreach sample [lsort -integer [dict keys $samples]] {
        if {$sample ni $missing && [dict get $samples $sample pass] == 0} {
            lappend failing $sample
        }
    }
    set lines [list ".. generated by doc/lna_mc_table.tcl from $folder, do not edit" ""]
    if {![llength $failing]} {
        lappend lines "Every measured sample of the run at $corner passes."
        return [join $lines \n]
    }
    if {[llength $failing] == 1} {
        lappend lines "The one failing sample of the run at $corner reads the figures below."
    } else {
        lappend lines "The [llength $failing] failing samples of the run at $corner read the figures below."
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "   :widths: 10 15 15 15 15 15 15" ""
    lappend lines "   * - sample" "     - S21 least (dB)" "     - NF greatest (dB)" "     - S11 greatest (dB)" \
        "     - supply current (mA)" "     - V_CE of Q1 (V)" "     - V_CE of Q3 (V)"
    foreach sample $failing {
        lappend lines "   * - $sample"
        foreach {name format} {s21_min_db %.2f nf_max_db %.2f s11_max_db %.2f idd_ma %.2f vce_q1_v %.3f vce_q3_v %.3f} {
            lappend lines "     - [format $format [dict get $samples $sample $name]]"
        }
    }
    return [join $lines \n]
}

# the table of figures and the list of failing samples at a corner
proc tables {folder corner count} {
    set limits [pass_limits benches/mc.sp]
    set least [yield_limit signoff/lna.limits.toml]
    lassign [read_samples $folder $corner $count] samples first_seed last_seed
    set missing [check_samples $samples $limits]
    lassign [verdict $samples $missing $least $folder $corner] yield verdict
    set measured {}
    dict for {sample figures} $samples {
        if {$sample ni $missing} {
            lappend measured $figures
        }
    }
    set passed [llength [lsearch -all [lmap figures $measured {dict get $figures pass}] 1]]

    set lines [list ".. generated by doc/lna_mc_table.tcl from $folder, do not edit" ""]
    lappend lines "At $corner, the $count samples (seeds $first_seed to $last_seed) give the\
        figures below, which are generated by doc/lna_mc_table.tcl from the logs\
        of the run. $passed samples pass, a yield of [format %.4f $yield] against a\
        least yield of $least."
    if {[llength $missing]} {
        set which [expr {[llength $missing] > 1 ? "samples" : "sample"}]
        lappend lines "" "[llength $missing] of the samples ($which [join $missing {, }]) printed no\
            figures, so the row is not measured. They are counted as failed in\
            the yield and left out of the figures."
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "   :widths: 22 12 12 12 12 12 18" ""
    lappend lines "   * - figure" "     - limit" "     - mean" "     - sigma" "     - least" "     - greatest" "     - samples failed"
    foreach {name label unit side} {
        s21_min_db "S21 least in the band" dB least
        nf_max_db  "NF greatest in the band" dB most
        s11_max_db "S11 greatest in the band" dB most
        idd_ma     "supply current" mA most
        vce_q1_v   "V_CE of Q1" V none
        vce_q3_v   "V_CE of Q3" V none
    } {
        set values [lmap figures $measured {dict get $figures $name}]
        set limit ""
        set failed ""
        if {$side ne "none"} {
            set limit [dict get {least {>= } most {<= }} $side][dict get $limits $name]
            set failed 0
            foreach value $values {
                if {$side eq "least" ? $value < [dict get $limits $name] : $value > [dict get $limits $name]} {
                    incr failed
                }
            }
        }
        lappend lines "   * - $label ($unit)" "     - $limit"
        foreach cell [statistics $values] {
            lappend lines "     - $cell"
        }
        lappend lines "     - $failed"
    }
    lappend lines "   * - yield" "     - >= $least" "     - [format %.4f $yield]" "     - " "     - " "     - " \
        "     - [expr {$count - $passed}] ($verdict)"
    return [list [join $lines \n] [failed_list $folder $corner $samples $missing]]
}

# ==================================================================
# Document
# ==================================================================

if {[llength $argv] ni {3 4} || ![regexp {^[a-z_]+$} [lindex $argv 1]]
        || ![string is integer -strict [lindex $argv 2]] || [lindex $argv 2] < 2} {
    fail "usage: tclsh doc/lna_mc_table.tcl FOLDER CORNER SAMPLES ?DOCUMENT?"
}
lassign $argv folder corner count document
if {$document eq ""} {
    set document doc/lna_mc.rst
}
cd $root
lassign [tables $folder $corner $count] text failed

# the text with the block between ".. mc KEY begin" and ".. mc KEY
# end" replaced
proc replace_block {document old key text} {
    set begin ".. mc $key begin\n"
    set end "\n.. mc $key end"
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first < 0 || $last < $first} {
        fail "$document: no block between '[string trim $begin]' and '[string trim $end]'"
    }
    return [string range $old 0 [expr {$first + [string length $begin] - 1}]]$text\n[string range $old $last end]
}

set new [replace_block $document [stelix::read_text $document] "$corner $count" $text]
set new [replace_block $document $new "$corner $count failed" $failed]
set handle [open $document w]
puts -nonewline $handle $new
close $handle
puts $text
