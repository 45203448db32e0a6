# ------------------------------------------------------------------
# main.tcl  Command-line entry of the sizing steps
# ------------------------------------------------------------------

# Runs command with the script's arguments, once. The package's own
# source of the step file comes back here, and returns at once.
proc stelix_step_main {script command} {
    if {[info exists ::stelix_step_running]} {
        return
    }
    set ::stelix_step_running 1
    lappend ::auto_path [file dirname [file dirname [file dirname [file normalize $script]]]]
    package require stelix
    if {[catch {$command $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
