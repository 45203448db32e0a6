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
