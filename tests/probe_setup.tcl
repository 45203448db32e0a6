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

# each instance of the kit cell in cell: name, box (um) and its offset
# from the kit cell's own origin
proc kit_instances {cell kit} {
    load [dict get $kit name] -silent
    select top cell
    lassign [box values] kx1 ky1
    load $cell -silent
    set found {}
    foreach inst [cellname list childinst $cell] {
        if {[instance list celldef $inst] ne [dict get $kit name]} continue
        select cell $inst
        lassign [box values] x1 y1 x2 y2
        select clear
        lappend found [list $inst $x1 $y1 $x2 $y2 [expr {$x1 - $kx1}] [expr {$y1 - $ky1}]]
    }
    return $found
}
