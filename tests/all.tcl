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

# signoff sim of a bench of signoff/lna.toml on the schematic, with
# options -corner, -at and -netlist. signoff exits 1 when a row is
# missed, which stand-ins and patched copies are meant to do, so this
# returns whether it failed, what it printed and a dict from each run
# folder to its log, and leaves the verdict to the caller.
proc lna_signoff_sim {bench args} {
    set options [dict merge {-corner "" -at "" -netlist ""} $args]
    set command [list signoff sim signoff/lna.toml $bench --schematic]
    if {[dict get $options -corner] ne ""} {
        lappend command --corner [dict get $options -corner]
    }
    if {[dict get $options -at] ne ""} {
        lappend command --at [dict get $options -at]
    }
    if {[dict get $options -netlist] ne ""} {
        lappend command -D netlist=[dict get $options -netlist]
    }
    set failed [catch {exec {*}$command 2>@1} output]
    set logs [dict create]
    set folder build/signoff/lna.sim.$bench/spec/$bench
    foreach log [lsort [glob -nocomplain -directory $folder [dict get $options -corner]*/run.log]] {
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

# tclsh tests/all.tcl NAME ... runs only tests/NAME.test, for the faults
if {[llength $argv]} {
    set files {}
    foreach name $argv {
        set file [file join $root tests $name.test]
        if {![file isfile $file]} {
            puts "FAILED: no test file $file"
            exit 1
        }
        lappend files $file
    }
} else {
    set files [lsort [glob -directory [file join $root tests] *.test]]
}
foreach file $files {
    source $file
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
