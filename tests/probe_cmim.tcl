# ------------------------------------------------------------------
# probe_cmim.tcl  Writes unit boxes and plate nets of the arrays
# ------------------------------------------------------------------
#
# Run inside Magic from the project root, with STELIX_PROBE set to the
# output folder. One file CELL.probe is written per cmim_array entry
# of cells/primitives.tcl. Nets are read from a flattened copy,
# because getnode sees no paint inside the read-only kit cells.

source tests/probe_setup.tcl

foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "cmim_array"} continue
    lassign $entry - w l rows columns dummies
    set cell [stelix::cmim_array $w $l $rows $columns $dummies]
    set kit [stelix::cmim_kit $w $l]
    lassign [dict get $kit bbox] bx1 by1
    lassign [dict get $kit MIM] mx1 my1 mx2 my2

    # MIM boxes from the placed kit cells
    load $cell -silent
    set units {}
    foreach inst [cellname list childinst $cell] {
        if {[instance list celldef $inst] ne [dict get $kit name]} continue
        select cell $inst
        lassign [box values] x1 y1
        select clear
        set ox [expr {$x1 - $bx1 / 1000.0}]
        set oy [expr {$y1 - $by1 / 1000.0}]
        lappend units [list $inst [expr {$ox + $mx1 / 1000.0}] [expr {$oy + $my1 / 1000.0}] \
            [expr {$ox + $mx2 / 1000.0}] [expr {$oy + $my2 / 1000.0}]]
    }

    flatten ${cell}_flat
    load ${cell}_flat -silent
    set handle [open [file join $out $cell.probe] w]
    foreach unit $units {
        lassign $unit inst x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set top [net_at mimcap,mimcc $x $y]
        set bot [net_at m5 $x $y]
        puts $handle [format "unit %s %.3f %.3f %.3f %.3f top %s bot %s" $inst $x1 $y1 $x2 $y2 $top $bot]
    }
    close $handle
}
quit -noprompt
