# ------------------------------------------------------------------
# probe_pad.tcl  Writes the nets of each drawn pad and its GDS
# ------------------------------------------------------------------
#
# Run inside Magic from the project root, with STELIX_PROBE set to the
# output folder. CELL.probe, CELL.grown and CELL.gds are written per
# pad entry of cells/primitives.tcl.

source tests/probe_setup.tcl

proc point_box {x y} {
    box values [expr {$x - 0.01}]um [expr {$y - 0.01}]um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
}

# net name, layers and extent (um) of the piece of layer at x, y
proc piece_at {layer x y} {
    point_box $x $y
    select clear
    select area $layer
    if {[catch {getnode} net] || $net eq ""} {
        select clear
        return none
    }
    select clear
    point_box $x $y
    select net $layer
    set layers [join [lsort [lindex [what -list] 0]] ,]
    set extent [select bbox]
    select clear
    return [list [lindex $net 0] $layers {*}$extent]
}

if {[catch {
    foreach entry $stelix_cells {
        if {[lindex $entry 0] ne "pad"} continue
        lassign $entry - size shield
        set cell [stelix::pad $size $shield]
        load $cell -silent
        select top cell
        gds write [file join $out $cell.gds]

        # the shield's own piece, before the ring's Metal1 joins it
        set middle [expr {$size / 2.0}]
        point_box $middle $middle
        select clear
        select area m1
        if {[lindex [what -list] 0] eq ""} {
            set shield_box none
        } else {
            point_box $middle $middle
            select net m1
            set shield_box [select bbox]
        }
        select clear
        write_grown $cell [dict create shield $shield_box]

        # select and getnode see the edit cell only
        flatten ${cell}_flat
        load ${cell}_flat -silent

        set margin $stelix::pad_shield_margin
        set half [expr {$stelix::pad_ring_width / 2.0}]
        set low [expr {-$margin - $half}]
        set high [expr {$size + $margin + $half}]

        set handle [open [file join $out $cell.probe] w]
        puts $handle "pad [piece_at m7 $middle $middle]"
        puts $handle "shield [piece_at m1 $middle $middle]"
        foreach {side x y} [list bottom $middle $low top $middle $high left $low $middle right $high $middle] {
            puts $handle "ring $side [net_at m1,psc $x $y]"
        }
        close $handle
    }
} message]} {
    puts stderr "probe_pad: $message"
    exit 1
}
quit -noprompt
