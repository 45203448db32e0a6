# ------------------------------------------------------------------
# control.test  Tile register under Icarus, and its planted faults
# ------------------------------------------------------------------

# Runs tests/control_tb.v on a register source under Icarus. Returns
# the count of failed checks; a build error or a run without its
# summary line is an error.
proc control_icarus {source folder} {
    file mkdir $folder
    set image [file join $folder control_tb.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image tests/control_tb.v $source 2>@1} message]} {
        error "control: iverilog failed on $source: $message"
    }
    set output [exec vvp -n $image 2>@1]
    if {![regexp -line {^control_tb: (\d+) checks, (\d+) failed$} $output - checks failed]} {
        error "control: no summary line from the testbench on $source"
    }
    set verdict [expr {$failed == 0 ? "PASS" : "FAIL"}]
    if {![regexp -line "^control_tb: $verdict\$" $output]} {
        error "control: the testbench's verdict does not follow its count on $source"
    }
    return $failed
}

# the register with a patch of tests/faults applied, in a copy
proc control_patched {name} {
    set folder [file join [tcltest::temporaryDirectory] control_$name]
    file delete -force $folder
    file mkdir [file join $folder blocks lna]
    file copy blocks/lna/control.v [file join $folder blocks lna control.v]
    exec patch -s -p1 -d $folder -i [file normalize tests/faults/control_$name.patch]
    return [file join $folder blocks lna control.v]
}

# ==================================================================
# Register as committed
# ==================================================================

case control-icarus {the testbench passes every check on blocks/lna/control.v} -body {
    control_icarus blocks/lna/control.v [file join [tcltest::temporaryDirectory] control_clean]
} -result 0

# ==================================================================
# Planted faults
# ==================================================================

foreach name {reset_word level_load dropped_bit} {
    case control-fault-$name "the testbench fails the register with $name" -body {
        set failed [control_icarus [control_patched $name] [file join [tcltest::temporaryDirectory] control_run_$name]]
        expr {$failed > 0}
    } -result 1
}

# ==================================================================
# Missing and garbled inputs
# ==================================================================

case control-missing {a missing register source stops the run} -body {
    control_icarus tests/cases/nothing_here.v [file join [tcltest::temporaryDirectory] control_missing]
} -returnCodes error -match glob -result {control: iverilog failed on tests/cases/nothing_here.v:*}

case control-garbled {a register that does not compile stops the run} -body {
    set source [tcltest::makeFile "module control (input wire reset; endmodule" control_garbled.v]
    control_icarus $source [file join [tcltest::temporaryDirectory] control_garbled]
} -returnCodes error -match glob -result {control: iverilog failed on *}

case control-no-summary {a register that ends the run early leaves no summary and stops it} -body {
    set text [string map {"endmodule" "initial #5 \$finish;\nendmodule"} [stelix::read_text blocks/lna/control.v]]
    set source [tcltest::makeFile $text control_early.v]
    control_icarus $source [file join [tcltest::temporaryDirectory] control_early]
} -returnCodes error -match glob -result {control: no summary line*}

# ==================================================================
# d_cosim library
# ==================================================================

# make test builds build/control/control.so first. gcc 12 miscompiles
# under -march=native on some hosts, so no compile line may carry it.
case control-library {make control built the library without -march=native} -body {
    set log [stelix::read_text build/control/vlnggen.log]
    list [file isfile build/control/control.so] [regexp {(?m)^c\+\+ } $log] [string match *-march=native* $log]
} -result {1 1 0}
