# ------------------------------------------------------------------
# suite.test  The test runner on small suites of its own
# ------------------------------------------------------------------

# exit status and the verdict lines of all.tcl run in a child tclsh
# on test files of tests/cases
proc suite_run {args} {
    set failed [catch {exec [info nameofexecutable] tests/all.tcl --folder tests/cases {*}$args 2>@1} output]
    return [list $failed [lsearch -all -inline -regexp [split $output \n] {^(FAILED|listed miss|==== \S+ stopped|\d+ passed)}]]
}

case suite-setup-error {a file that fails outside its cases is a failed case, and the next file runs} -body {
    suite_run suite_setup_error suite_after
} -result {1 {{==== suite_setup_error.test stopped outside a case: set-up of a missing netlist} {FAILED: suite_setup_error.test} {2 passed, 1 failed}}}

case suite-clean {the file after it passes when run alone} -body {
    suite_run suite_after
} -result {0 {{1 passed, 0 failed}}}
