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

# Files of an earlier run would stand in for the cells that this run
# fails to write, so they are removed first.
foreach stale [glob -nocomplain -directory $out *.probe *.grown *.sides *.gds] {
    file delete $stale
}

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

# box (um) of the instance inst of the loaded cell
proc instance_box {inst} {
    select cell $inst
    set box [box values]
    select clear
    return $box
}

# bounding box (um) of the loaded cell's own paint on layers, or none
proc own_paint_box {layers} {
    select top cell
    select clear
    select area $layers
    set types [lindex [what -list] 0]
    set box [select bbox]
    select clear
    return [expr {$types eq "" ? "none" : $box}]
}

# bounding box (um) of the kit cells found by kit_instances, each at
# its placement with the box that the kit's pin file gives, and of
# the boxes in extra
proc kit_bound {found kit {extra {}}} {
    lassign [dict get $kit bbox] kx1 ky1 kx2 ky2
    set boxes $extra
    foreach item $found {
        lassign $item - - - - - ox oy
        lappend boxes [list [expr {$ox + $kx1 / 1000.0}] [expr {$oy + $ky1 / 1000.0}] \
            [expr {$ox + $kx2 / 1000.0}] [expr {$oy + $ky2 / 1000.0}]]
    }
    set columns [lmap index {0 1 2 3} {lmap box $boxes {lindex $box $index}}]
    return [list [tcl::mathfunc::min {*}[lindex $columns 0]] [tcl::mathfunc::min {*}[lindex $columns 1]] \
        [tcl::mathfunc::max {*}[lindex $columns 2]] [tcl::mathfunc::max {*}[lindex $columns 3]]]
}

# Stops the probe when a kit device of the loaded cell reaches into
# the band of its ring instance, of width (um). getnode on such a
# layout can run without end (Magic 8.3 in SimTreeCopyConnect), so
# the nets must not be traced.
proc ring_clear {cell found width} {
    lassign [instance_box ring] x1 y1 x2 y2
    set inner [list [expr {$x1 + $width}] [expr {$y1 + $width}] [expr {$x2 - $width}] [expr {$y2 - $width}]]
    lassign $inner ix1 iy1 ix2 iy2
    set reaching {}
    foreach item $found {
        lassign $item inst dx1 dy1 dx2 dy2
        if {$dx1 < $ix1 - 1e-6 || $dy1 < $iy1 - 1e-6 || $dx2 > $ix2 + 1e-6 || $dy2 > $iy2 + 1e-6} {
            lappend reaching $inst
        }
    }
    if {[llength $reaching]} {
        error "devices of $cell reach into its ring, whose inside is [lmap value $inner {format %.3f $value}] um: $reaching"
    }
}

# lines NAME X1 Y1 X2 Y2 (um), or NAME none, of the boxes that the
# generators grow, one file CELL.grown a cell
proc write_grown {cell boxes} {
    global out
    set handle [open [file join $out $cell.grown] w]
    dict for {name box} $boxes {
        puts $handle "$name $box"
    }
    close $handle
}
