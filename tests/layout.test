# ------------------------------------------------------------------
# layout.test  Drawn pairs: centroid, dummies and pin nets
# ------------------------------------------------------------------

set probe_folder [tcltest::makeDirectory layout_probe]
set ::env(STELIX_PROBE) $probe_folder
set magicrc [stelix::kit_path magic ihp-sg13g2.magicrc]
set probe_log [file join $probe_folder magic.log]
catch {exec magic -dnull -noconsole -rcfile $magicrc tests/probe_pair.tcl > $probe_log 2>@1} probe_error

source cells/primitives.tcl
foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "npn_pair"} continue
    lassign $entry - device nx le rows
    set cell [stelix::npn_pair_name $device $nx $le $rows]
    set probe [file join $probe_folder $cell.probe]

    case layout-centroid-$cell "A and B share one centroid in $cell" -body {
        set devices [stelix::read_probe $probe]
        set error [stelix::pair_centroid_error $devices]
        expr {[stelix::pair_centroid_ok $devices] ? "ok" : "centroids $error nm apart"}
    } -result ok

    case layout-ends-$cell "a dummy at every row end of $cell" -body {
        stelix::pair_row_end_faults [stelix::read_probe $probe]
    } -result {}

    case layout-roles-$cell "every device of $cell is A, B or a dummy" -body {
        set counts [dict create A 0 B 0 D 0]
        foreach one [stelix::read_probe $probe] {
            dict incr counts [stelix::device_role $one]
        }
        set counts
    } -result [dict create A [expr {2 * $rows}] B [expr {2 * $rows}] D [expr {2 * $rows}]]
}

# ==================================================================
# Guard rings: every side on the labelled net
# ==================================================================

foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "guard_ring"} continue
    lassign $entry - box width kind net
    set cell [stelix::guard_ring_name $box $width $kind $net]

    case layout-ring-$cell "every side of $cell is on net $net" -body {
        set handle [open [file join $probe_folder $cell.sides]]
        set sides [read $handle]
        close $handle
        set sides
    } -result "bottom $net\ntop $net\nleft $net\nright $net\n"
}
