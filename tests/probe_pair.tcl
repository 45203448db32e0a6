# ------------------------------------------------------------------
# probe_pair.tcl  Writes device boxes, pin nets and ring side nets
# ------------------------------------------------------------------
#
# Run inside Magic from the project root, with STELIX_PROBE set to the
# output folder. One file CELL.probe is written per npn_pair and
# hbt_mirror entry of cells/primitives.tcl, and CELL.sides per
# guard_ring entry, each with CELL.grown. Each npn_pair also gets
# CELL.gds.

source tests/probe_setup.tcl

# One line a kit device of cell, after its ring and the bounds of the
# devices and Metal3 and Metal4 inside it are written
proc probe_devices {cell kit out} {
    lassign [dict get $kit C] cx1 cy1 cx2 cy2
    lassign [dict get $kit B] bx1 by1 bx2 by2
    lassign [dict get $kit E] ex1 ey1 ex2 ey2
    set strap [expr {($cx1 + $cx2) / 2000.0}]

    set found [kit_instances $cell $kit]
    set metal [own_paint_box m3,m4]
    write_grown $cell [dict create ring [instance_box ring] core [kit_bound $found $kit [list $metal]]]
    ring_clear $cell $found $stelix::hbt_ring_width

    set handle [open [file join $out $cell.probe] w]
    foreach item $found {
        lassign $item inst x1 y1 x2 y2 ox oy
        set c [net_at via1 [expr {$ox + $strap}] [expr {$oy + ($cy1 + $cy2) / 2000.0}]]
        set b [net_at via1 [expr {$ox + $strap}] [expr {$oy + ($by1 + $by2) / 2000.0}]]
        set e [net_at via2 [expr {$ox + ($ex1 + $ex2) / 2000.0}] [expr {$oy + ($ey1 + $ey2) / 2000.0}]]
        puts $handle "device $inst $x1 $y1 $x2 $y2 c $c b $b e $e"
    }
    close $handle
}

# A failure ends Magic with a message, because Magic would otherwise
# wait for commands on its input.
if {[catch {
    foreach entry $stelix_cells {
        switch -- [lindex $entry 0] {
            guard_ring {
                lassign $entry - box width kind
                set cell [stelix::guard_ring {*}[lrange $entry 1 end]]
                load $cell -silent
                write_grown $cell [dict create nwell [own_paint_box nwell]]
                lassign $box x1 y1 x2 y2
                set w [expr {$x2 - $x1}]
                set h [expr {$y2 - $y1}]
                set half [expr {$width / 2.0}]
                set handle [open [file join $out $cell.sides] w]
                foreach {side x y} [list bottom [expr {$w / 2}] -$half top [expr {$w / 2}] [expr {$h + $half}] \
                                        left -$half [expr {$h / 2}] right [expr {$w + $half}] [expr {$h / 2}]] {
                    puts $handle "$side [net_at m1,psc,nsc $x $y]"
                }
                close $handle
            }
            npn_pair {
                lassign $entry - device nx le rows
                set cell [stelix::npn_pair $device $nx $le $rows]
                load $cell -silent
                select top cell
                gds write [file join $out $cell.gds]
                probe_devices $cell [stelix::kit_cell $device $nx $le] $out
            }
            hbt_mirror {
                lassign $entry - device nx le ratio
                set cell [stelix::hbt_mirror $device $nx $le $ratio]
                probe_devices $cell [stelix::kit_cell $device $nx $le] $out
            }
        }
    }
} message]} {
    puts stderr "probe_pair: $message"
    exit 1
}
quit -noprompt
