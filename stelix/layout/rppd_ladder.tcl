# ------------------------------------------------------------------
# rppd_ladder.tcl  Tapped rppd resistor ladder with dummies
# ------------------------------------------------------------------

namespace eval stelix {
    # Segment limits in um. The least values are the kit's rppd_least.
    # The largest are the project's, so that a row stays within one
    # ring of sensible size.
    variable ladder_limits [dict create \
        w_min [dict get $::stelix::rppd_least w] w_max 10.0 l_min [dict get $::stelix::rppd_least l] l_max 50.0 \
        segments_min 2 segments_max 32]

    # Drawing in nm: space between resistor bodies, which keeps the
    # SalBlock of neighbours 0.6 um apart (Sal.b asks 0.42), margin from
    # the kit cells to the ring, and the ring width
    variable ladder_gap         1000
    variable ladder_ring_margin 800
    variable ladder_ring_width  0.8
}

# ==================================================================
# Parameters
# ==================================================================

proc stelix::rppd_ladder_check {w l segments {taps all}} {
    variable ladder_limits

    dict with ladder_limits {}
    check_number rppd_ladder w $w $w_min $w_max
    check_number rppd_ladder l $l $l_min $l_max
    foreach parameter {w l} {
        if {[catch {nm [set $parameter]}]} {
            fail rppd_ladder $parameter "[set $parameter] um is off the 5 nm grid"
        }
    }
    check_integer rppd_ladder segments $segments $segments_min $segments_max
    rppd_ladder_taps $segments $taps
    return
}

# The listed joints in rising order. all stands for every joint.
proc stelix::rppd_ladder_taps {segments taps} {
    set last [expr {$segments - 1}]
    if {$taps eq "all"} {
        set joints {}
        for {set joint 1} {$joint <= $last} {incr joint} {
            lappend joints $joint
        }
        return $joints
    }
    if {[catch {llength $taps} count]} {
        fail rppd_ladder taps "'$taps' is not a list of joint numbers"
    }
    if {$count == 0} {
        fail rppd_ladder taps "the list holds no joint"
    }
    foreach joint $taps {
        if {![string is integer -strict $joint]} {
            fail rppd_ladder taps "'$joint' is not a whole joint number"
        }
        if {$joint < 1 || $joint > $last} {
            fail rppd_ladder taps "joint $joint is outside 1 to $last"
        }
    }
    set joints [lsort -integer [lmap joint $taps {expr {$joint}}]]
    if {[llength [lsort -unique $joints]] != [llength $joints]} {
        fail rppd_ladder taps "'$taps' names a joint twice"
    }
    return $joints
}

proc stelix::rppd_ladder_name {w l segments {taps all}} {
    set joints [rppd_ladder_taps $segments $taps]
    set name "stx_rppd_ladder_w[tag $w]_l[tag $l]_n$segments"
    if {[llength $joints] != $segments - 1} {
        append name _t[join $joints _]
    }
    return $name
}

proc stelix::rppd_ladder_ports {segments {taps all}} {
    set ports {a b}
    foreach joint [rppd_ladder_taps $segments $taps] {
        lappend ports t$joint
    }
    return [lappend ports sub]
}

# ==================================================================
# Generator
# ==================================================================
#
# Segment k (1 to segments) is counted from b, and joint k joins
# segment k to segment k + 1, so that t<k> sits k / segments of the
# way from b to a. The row runs from a dummy at the left over
# segment 1 to segment N and a dummy at the right. Odd joints are
# at the top heads and even joints at the bottom heads.

proc stelix::rppd_ladder {w l segments {taps all}} {
    variable ladder_gap
    variable ladder_ring_margin
    variable ladder_ring_width

    rppd_ladder_check $w $l $segments $taps
    need_magic rppd_ladder
    set cell [rppd_ladder_name $w $l $segments $taps]
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }
    set joints [rppd_ladder_taps $segments $taps]

    set kit [kit_device rppd "stx_kit_rppd_w[tag $w]_l[tag $l]" [dict create w $w l $l]]
    lassign [dict get $kit A] ax1 ay1 ax2 ay2
    lassign [dict get $kit B] bx1 by1 bx2 by2
    set pitch [expr {[nm $w] + $ladder_gap}]

    load $cell -silent
    set shapes {}

    # dummies at positions 0 and segments + 1
    for {set position 0} {$position <= $segments + 1} {incr position} {
        set x [expr {$position * $pitch}]
        if {$position == 0 || $position == $segments + 1} {
            set name d$position
        } else {
            set name r$position
        }
        place [dict get $kit name] $x 0 $name
        lappend shapes [shift [dict get $kit bbox] $x 0]
    }

    # joints, head to head
    for {set joint 1} {$joint < $segments} {incr joint} {
        set left [expr {$joint * $pitch}]
        set right [expr {($joint + 1) * $pitch}]
        if {$joint % 2 == 1} {
            set strap [list [expr {$left + $bx1}] $by1 [expr {$right + $bx2}] $by2]
        } else {
            set strap [list [expr {$left + $ax1}] $ay1 [expr {$right + $ax2}] $ay2]
        }
        if {$joint in $joints} {
            port_label t$joint m1 $strap
        } else {
            paint_box m1 $strap
        }
    }

    # ends: b below segment 1, a on the free head of segment N
    port_label b m1 [shift [dict get $kit A] $pitch 0]
    set last [expr {$segments * $pitch}]
    if {$segments % 2 == 0} {
        port_label a m1 [shift [dict get $kit A] $last 0]
    } else {
        port_label a m1 [shift [dict get $kit B] $last 0]
    }

    # substrate ring, with both heads of each dummy strapped out to it
    set inside [grow [bound $shapes] $ladder_ring_margin]
    lassign $inside ix1 iy1 ix2 iy2
    set ring_nm [nm $ladder_ring_width]
    set ring [guard_ring [lmap value $inside {um $value}] $ladder_ring_width ptap sub]
    load $cell -silent
    place $ring $ix1 $iy1 ring
    set right_dummy [expr {($segments + 1) * $pitch}]
    foreach head [list [dict get $kit A] [dict get $kit B]] {
        lassign $head hx1 hy1 hx2 hy2
        paint_box m1 [list [expr {$ix1 - $ring_nm / 2}] $hy1 $hx2 $hy2]
        paint_box m1 [list [expr {$right_dummy + $hx1}] $hy1 [expr {$ix2 + $ring_nm / 2}] $hy2]
    }
    port_label sub m1 [list [expr {$ix1 - $ring_nm}] [expr {$iy1 - $ring_nm}] \
        [expr {$ix1 + $ring_nm}] $iy1]

    return $cell
}

# ==================================================================
# Drawn ladder checks
# ==================================================================
#
# One line per kit rppd of a drawn ladder, as written by
# tests/probe_ladder.tcl:
#   resistor NAME X1 Y1 X2 Y2 low NET high NET      (box in um)
# low and high are the nets on the bottom and top heads.

proc stelix::read_ladder_probe {path} {
    return [parse_ladder_probe [read_text $path] $path]
}

proc stelix::parse_ladder_probe {text {where probe}} {
    return [parse_boxes $text $where resistor {low high}]
}

# Everything that differs from a ladder of segments with the listed
# taps: the count, a dummy at each row end with both heads on sub,
# b and a on the first and last segment, and each joint on its own net,
# t<k> where listed and an unlabelled one elsewhere.
proc stelix::ladder_faults {resistors segments taps} {
    set joints [rppd_ladder_taps $segments $taps]
    set ports [rppd_ladder_ports $segments $taps]
    set count [llength $resistors]
    if {$count != $segments + 2} {
        return [list "$count resistors, expected $segments segments and 2 dummies"]
    }

    set row {}
    foreach resistor $resistors {
        lassign [dict get $resistor box] x1 - x2
        lappend row [list [expr {($x1 + $x2) / 2.0}] $resistor]
    }
    set row [lmap entry [lsort -real -index 0 $row] {lindex $entry 1}]

    set faults {}
    foreach end [list [lindex $row 0] [lindex $row end]] {
        if {[dict get $end low] ne "sub" || [dict get $end high] ne "sub"} {
            lappend faults "[dict get $end name] at a row end is not a dummy on sub"
        }
    }

    # nets along the chain from b, which must close at a
    set segment_list [lrange $row 1 end-1]
    set first [lindex $segment_list 0]
    set heads [list [dict get $first low] [dict get $first high]]
    if {"b" ni $heads} {
        return [lappend faults "segment 1 ([dict get $first name]) has no head on b"]
    }
    set net [lindex $heads [expr {1 - [lsearch -exact $heads b]}]]
    set seen [dict create b 1]
    for {set index 1} {$index <= $segments} {incr index} {
        set resistor [lindex $segment_list [expr {$index - 1}]]
        set heads [list [dict get $resistor low] [dict get $resistor high]]
        if {$index > 1} {
            set joint [expr {$index - 1}]
            set wanted [expr {$joint in $joints ? "t$joint" : ""}]
            if {$net ni $heads} {
                return [lappend faults "segment $index ([dict get $resistor name]) is not joined to segment $joint"]
            }
            if {$wanted ne "" && $net ne $wanted} {
                lappend faults "joint $joint is on net $net, expected $wanted"
            } elseif {$wanted eq "" && ($net in $ports || [regexp {^t[0-9]+$} $net])} {
                lappend faults "joint $joint is on net $net, expected an unlabelled net"
            }
            if {[dict exists $seen $net]} {
                lappend faults "joint $joint shares net $net with another joint"
            }
            dict set seen $net 1
            set position [lsearch -exact $heads $net]
            set net [lindex $heads [expr {1 - $position}]]
        }
    }
    if {$net ne "a"} {
        lappend faults "the last segment ends on net $net, expected a"
    }
    return $faults
}
