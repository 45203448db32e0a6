# ------------------------------------------------------------------
# probe_ladder.tcl  Writes ladder head nets and the ladder GDS
# ------------------------------------------------------------------
#
# Run inside Magic from the project root, with STELIX_PROBE set to the
# output folder. For each rppd_ladder entry of cells/primitives.tcl it
# writes CELL.probe, CELL.grown and CELL.gds.

source tests/probe_setup.tcl

proc centre_um {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$dx + ($x1 + $x2) / 2000.0}] [expr {$dy + ($y1 + $y2) / 2000.0}]]
}

# A failure ends Magic with a message, because Magic would otherwise
# wait for commands on its input.
if {[catch {
    foreach entry $stelix_cells {
        if {[lindex $entry 0] ne "rppd_ladder"} continue
        set cell [stelix::rppd_ladder {*}[lrange $entry 1 end]]
        lassign $entry - w l
        set kit [stelix::kit_device rppd "stx_kit_rppd_w[stelix::tag $w]_l[stelix::tag $l]" [dict create w $w l $l]]
        load $cell -silent
        select top cell
        gds write [file join $out $cell.gds]

        set found [kit_instances $cell $kit]
        write_grown $cell [dict create ring [instance_box ring] core [kit_bound $found $kit]]
        ring_clear $cell $found $stelix::ladder_ring_width

        set handle [open [file join $out $cell.probe] w]
        foreach item $found {
            lassign $item inst x1 y1 x2 y2 ox oy
            set low [net_at m1 {*}[centre_um [dict get $kit A] $ox $oy]]
            set high [net_at m1 {*}[centre_um [dict get $kit B] $ox $oy]]
            puts $handle "resistor $inst $x1 $y1 $x2 $y2 low $low high $high"
        }
        close $handle
    }
    puts "probe_ladder: done"
} message]} {
    puts stderr "probe_ladder: $message"
    exit 1
}
quit -noprompt
