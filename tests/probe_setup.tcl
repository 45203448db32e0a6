# ------------------------------------------------------------------
# probe_setup.tcl  Package, cell list and net lookup for probes
# ------------------------------------------------------------------
#
# Sourced by the probe scripts inside Magic, from the project root, with
# STELIX_PROBE set to the output folder.

lappend auto_path [file normalize stelix]
package require stelix
source cells/primitives.tcl
set out $env(STELIX_PROBE)
set stelix::kit_folder [file join $out kit]

# net under a point of the given layers, or none
proc net_at {layers x y} {
    box values [expr {$x - 0.01}]um [expr {$y - 0.01}]um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    select area $layers
    if {[catch {getnode} net] || $net eq ""} {
        set net none
    }
    select clear
    return [lindex $net 0]
}
