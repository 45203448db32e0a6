# ------------------------------------------------------------------
# all.tcl  Test suite of stelix
# ------------------------------------------------------------------
#
# Run from the project root: tclsh tests/all.tcl ?NAME ...?
# A failing case that signoff/pending lists as stelix:miss:NAME is
# counted but does not fail the run; a listed miss that passes does.

package require tcltest 2.5

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/tests
tcltest::configure -verbose {error} -tmpdir [file join $root build tests]
lappend auto_path [file join $root stelix]
package require stelix

# complex arithmetic on {real imaginary}, as in the package
namespace import ::math::complexnumbers::+ ::math::complexnumbers::- \
    ::math::complexnumbers::* ::math::complexnumbers::/ \
    ::math::complexnumbers::conj ::math::complexnumbers::mod

# Case bodies run at global level, so these names must not be
# ones that a body may set.
set case_passed {}
set case_failed {}

proc case {name description args} {
    set failures $::tcltest::numTests(Failed)
    set skips $::tcltest::numTests(Skipped)
    uplevel 1 [list tcltest::test $name $description {*}$args]
    if {$::tcltest::numTests(Failed) > $failures || $::tcltest::numTests(Skipped) > $skips} {
        lappend ::case_failed $name
    } else {
        lappend ::case_passed $name
    }
}

# errorcode parameter and message of a script, or "no error"
proc error_code_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lindex [dict get $options -errorcode] 2] $message]
}

# figure NAME of run RUN in a dict from run to log, or "none" when the
# run printed no such figure; an unknown run is an error
proc run_figure {logs run name} {
    if {![dict exists $logs $run]} {
        error "no run $run (runs [dict keys $logs])"
    }
    set figures [stelix::bench_figures [dict get $logs $run]]
    if {![dict exists $figures $name]} {
        return none
    }
    return [dict get $figures $name]
}

# verdict of a row in what signoff printed: met, missed or not
# measured; a row with no verdict is an error
proc row_verdict {output row} {
    if {![regexp "row $row, (met|missed|not measured)" $output - verdict]} {
        error "no verdict for $row in: $output"
    }
    return $verdict
}

proc row_verdicts {output args} {
    lmap row $args {row_verdict $output $row}
}

# The LNA netlist written from a copy of the package and the block with
# tests/faults/lna_NAME.patch applied
proc lna_patched_netlist {name} {
    set copy [file join [tcltest::temporaryDirectory] lna_$name]
    file delete -force $copy
    file mkdir [file join $copy blocks]
    file copy stelix [file join $copy stelix]
    file copy blocks/lna [file join $copy blocks lna]
    exec patch -s -p1 -d $copy -i [file normalize tests/faults/lna_$name.patch]
    set netlist [file join $copy blocks lna lna.spice]
    exec tclsh [file join $copy blocks lna schematic.tcl] [file join $copy blocks lna sizing.tcl] $netlist
    return [file join build tests [file tail $copy] blocks lna lna.spice]
}

# signoff sim of a bench of signoff/lna.toml on the schematic, with
# options -corner, -at, -netlist, -samples and -out (the run folder,
# build/signoff/lna.sim.BENCH by default). signoff exits 1 when a row
# is missed, which stand-ins and patched copies are meant to do, so
# this returns whether it failed, what it printed and a dict from each
# run folder to its log, and leaves the verdict to the caller.
proc lna_signoff_sim {bench args} {
    set options [dict merge {-corner "" -at "" -netlist "" -samples "" -out ""} $args]
    set command [list signoff sim signoff/lna.toml $bench --schematic]
    foreach {option flag} {-corner --corner -at --at -samples --samples -out --out} {
        if {[dict get $options $option] ne ""} {
            lappend command $flag [dict get $options $option]
        }
    }
    if {[dict get $options -netlist] ne ""} {
        lappend command -D netlist=[dict get $options -netlist]
    }
    set failed [catch {exec {*}$command 2>@1} output]
    set out [dict get $options -out]
    if {$out eq ""} {
        set out build/signoff/lna.sim.$bench
    }
    set logs [dict create]
    foreach log [lsort -dictionary [glob -nocomplain -directory $out/spec/$bench [dict get $options -corner]*/run.log]] {
        dict set logs [file tail [file dirname $log]] [stelix::read_text $log]
    }
    return [list $failed $output $logs]
}

# "ok", or what was read against what was expected; a figure that was
# not printed reads "none"
proc near {read expected tolerance} {
    if {$read ne "none" && abs($read - $expected) <= $tolerance} {
        return ok
    }
    return "read $read, expected $expected within $tolerance"
}

# box NAME (um) that a probe wrote to CELL.grown in folder, or none
proc grown_box {folder cell name} {
    set path [file join $folder $cell.grown]
    if {![file exists $path]} {
        error "the probe wrote no $path"
    }
    foreach line [split [stelix::read_text $path] \n] {
        if {[lindex $line 0] ne $name} continue
        set box [lrange $line 1 end]
        if {$box eq "none"} {
            return none
        }
        if {[llength $box] != 4 || ![tcl::mathop::& {*}[lmap value $box {string is double -strict $value}]]} {
            error "$path: garbled line: $line"
        }
        return $box
    }
    error "$path has no $name line"
}

# box (um) grown by (um) on every side
proc widened {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# "ok", or the box found against the one expected, with every
# coordinate within 1 nm
proc box_near {found expected} {
    if {[llength $found] == 4} {
        set apart 0
        foreach a $found b $expected {
            if {abs($a - $b) > 0.001} {
                set apart 1
            }
        }
        if {!$apart} {
            return ok
        }
    }
    return "found $found, expected $expected"
}

# Log of a bench of signoff/lna.toml's benches run through signoff on
# the stand-in tests/cases/lnabench_STAND_IN.spice at one corner; the
# run must exit 0
proc standin_signoff {bench stand_in corner} {
    exec signoff sim tests/cases/lnabench_attenuator.toml $bench --schematic \
        --corner $corner -D stand_in=$stand_in 2>@1
    return [stelix::read_text build/signoff/lnabench_attenuator.sim.$bench/spec/$bench/$corner/run.log]
}

# lines of a bench between "* MARKER begin" and "* MARKER end", which
# tests run on vectors of their own
proc bench_lines {bench marker} {
    if {![regexp "\n\\* $marker begin\n(.*?)\n\\* $marker end\n" [stelix::read_text $bench] - lines]} {
        error "$bench: no lines between * $marker begin and * $marker end"
    }
    return $lines
}

# Head of a deck on the LNA schematic at 2.5 V with 50 ohm ports, for
# operating points at pin levels of a test's own
proc lna_deck_head {title corner {temp ""}} {
    return [list "* $title" [stelix::spice_header $corner $temp] \
        ".include [file normalize blocks/lna/lna.spice]" \
        "Xdut in out vdd 0 en trim1 trim0 lna" "Vsupply vdd 0 2.5" "Rin in 0 50" "Rout out 0 50"]
}

# ==================================================================
# Run every test file
# ==================================================================

# tclsh tests/all.tcl NAME ... runs only tests/NAME.test, for the
# faults. --folder DIR ahead of the names takes them from DIR instead,
# for the runner's own cases.
set folder [file join $root tests]
if {[lindex $argv 0] eq "--folder"} {
    set folder [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {[llength $argv]} {
    set files {}
    foreach name $argv {
        set file [file join $folder $name.test]
        if {![file isfile $file]} {
            puts "FAILED: no test file $file"
            exit 1
        }
        lappend files $file
    }
} else {
    set files [lsort [glob -directory $folder *.test]]
}

# A file that stops outside its cases counts as one failed case named
# after the file, and the files after it still run.
foreach file $files {
    if {[catch {uplevel #0 [list source $file]} message options]} {
        set name [file tail $file]
        puts "==== $name stopped outside a case: $message"
        puts [dict get $options -errorinfo]
        lappend case_failed $name
    }
}

# ==================================================================
# Listed misses
# ==================================================================

set misses {}
set handle [open [file join $root signoff pending]]
foreach line [split [read $handle] \n] {
    if {[regexp {^stelix:miss:(\S+)} $line - name] && $name ne "*"} {
        lappend misses $name
    }
}
close $handle

set fatal 0
foreach name $case_failed {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        puts "FAILED: $name"
        set fatal 1
    }
}
foreach name $misses {
    if {$name in $case_passed} {
        puts "FAILED: $name passes but signoff/pending still lists it as a miss"
        set fatal 1
    }
}

puts "[llength $case_passed] passed, [llength $case_failed] failed"
exit $fatal
