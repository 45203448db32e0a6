# ------------------------------------------------------------------
# pad.tcl  TopMetal2 signal pad over a Metal1 ground shield
# ------------------------------------------------------------------

namespace eval stelix {
    # Pad side in um. A 50 um pad leaves an opening of 45.8 um, taken
    # as the least for an RF probe tip and its skate. At 120 um the
    # shielded pad reaches 81 fF, close to the 90 fF shunt arm of the
    # LNA's input match that it is part of.
    variable pad_size_min 50
    variable pad_size_max 120

    # TopMetal2 enclosure of the opening (Pas.c), in um
    variable pad_enclosure 2.1

    # Shield and ring beyond the pad edge, in um. The Metal1 shield must
    # leave dfpad by at least 7 um (Pad.fR_M1), and the ring's Activ
    # must keep 11.2 um from the opening (Pad.d1R).
    variable pad_shield_margin 10.0
    variable pad_ring_width    1.0
}

# ==================================================================
# Parameters
# ==================================================================

proc stelix::pad_check {generator size shield} {
    variable pad_size_min
    variable pad_size_max

    check_number $generator size $size $pad_size_min $pad_size_max
    if {[catch {nm $size}]} {
        fail $generator size "$size um is off the 5 nm grid"
    }
    check_choice $generator shield $shield {0 1}
}

proc stelix::pad_name {size shield} {
    return "stx_pad_w[tag $size]_sh$shield"
}

# ==================================================================
# Generator
# ==================================================================
#
# The TopMetal2 square, its dfpad marker and the opening are drawn by
# stelix/layout/pad.py and read into Magic read-only, because Magic
# writes dfpad only where it writes the opening. The cell around it
# adds the shield, the ring and the port labels. The shield is one
# solid Metal1 square over the ring. The kit's deck exempts metal under
# dfpad from slits (Slt.c) and flags a slit there (Slt.e), and the part
# outside dfpad is 11 um wide, well under the 30 um that needs one.

proc stelix::pad {size {shield 1}} {
    variable kit_folder
    variable root
    variable pad_enclosure
    variable pad_shield_margin
    variable pad_ring_width

    pad_check pad $size $shield
    need_magic pad
    set cell [pad_name $size $shield]
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }

    # body
    file mkdir $kit_folder
    set body ${cell}_body
    set gds [file join $kit_folder $body.gds]
    file delete -force $gds
    klayout_run 0 -zz -rd size=$size -rd enclosure=$pad_enclosure -rd cell=$body \
        -rd gds=$gds -r [file join $root layout pad.py]
    if {![file exists $gds]} {
        error "stelix::pad: pad.py wrote no $gds"
    }
    gds readonly true
    gds read $gds

    # ring around the shield
    set side [nm $size]
    set margin [nm $pad_shield_margin]
    set ring_nm [nm $pad_ring_width]
    set inside [list -$margin -$margin [expr {$side + $margin}] [expr {$side + $margin}]]
    set ring [guard_ring [lmap value $inside {um $value}] $pad_ring_width ptap sub]

    load $cell -silent
    place $body 0 0 body
    place $ring -$margin -$margin ring
    if {$shield} {
        paint_box m1 [grow $inside $ring_nm]
    }

    # ports
    set middle [expr {$side / 10 * 5}]
    port_label pad m7 [list [expr {$middle - 1000}] [expr {$middle - 1000}] \
        [expr {$middle + 1000}] [expr {$middle + 1000}]]
    lassign $inside ix1 iy1
    port_label sub m1 [list [expr {$ix1 - $ring_nm}] [expr {$iy1 - $ring_nm}] $ix1 $iy1]
    return $cell
}

# ==================================================================
# Checks on a drawn pad
# ==================================================================
#
# A probe file, as tests/probe_pad.tcl writes it, holds the piece of
# TopMetal2 and of Metal1 at the pad's centre, as net, layers and
# extent in um, and the net of each ring side:
#   pad NET LAYER,LAYER X1 Y1 X2 Y2
#   shield NET LAYER,LAYER X1 Y1 X2 Y2      or  shield none
#   ring SIDE NET                           for bottom, top, left, right

proc stelix::read_pad_probe {path} {
    return [parse_pad_probe [read_text $path] $path]
}

proc stelix::parse_pad_probe {text {where probe}} {
    set probe [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {[catch {llength $line} count]} {
            error "stelix: $where line $number is garbled: $line"
        }
        set key [lindex $line 0]
        if {$key in {pad shield} && $count == 2 && [lindex $line 1] eq "none"} {
            dict set probe $key none
        } elseif {$key in {pad shield} && $count == 7} {
            lassign $line - net layers x1 y1 x2 y2
            foreach value [list $x1 $y1 $x2 $y2] {
                if {![string is double -strict $value]} {
                    error "stelix: $where line $number has a bad coordinate: $line"
                }
            }
            dict set probe $key [dict create net $net layers [split $layers ,] box [list $x1 $y1 $x2 $y2]]
        } elseif {$key eq "ring" && $count == 3 && [lindex $line 1] in {bottom top left right}} {
            dict set probe ring [lindex $line 1] [lindex $line 2]
        } else {
            error "stelix: $where line $number is garbled: $line"
        }
    }
    foreach key {pad shield ring} {
        if {![dict exists $probe $key]} {
            error "stelix: $where has no $key line"
        }
    }
    foreach side {bottom top left right} {
        if {![dict exists $probe ring $side]} {
            error "stelix: $where has no ring $side line"
        }
    }
    return $probe
}

proc stelix::pad_same_box {first second} {
    foreach a $first b $second {
        if {abs($a - $b) > 0.001} {
            return 0
        }
    }
    return 1
}

# Faults of a probed pad against its parameters, empty when the pad is
# one piece of TopMetal2 on net pad and the shield and ring are on net
# sub without touching it
proc stelix::pad_probe_faults {probe size shield} {
    variable pad_shield_margin
    variable pad_ring_width

    set faults {}
    set pad [dict get $probe pad]
    if {$pad eq "none"} {
        return [list "no TopMetal2 at the pad's centre"]
    }
    if {[dict get $pad net] ne "pad"} {
        lappend faults "the pad is on net [dict get $pad net]"
    }
    if {[dict get $pad layers] ne "metal7"} {
        lappend faults "the pad's net holds [join [dict get $pad layers] {, }]"
    }
    if {![pad_same_box [dict get $pad box] [list 0 0 $size $size]]} {
        lappend faults "the pad's piece spans [dict get $pad box], not 0 0 $size $size"
    }

    set reach [expr {$pad_shield_margin + $pad_ring_width}]
    set outer [list -$reach -$reach [expr {$size + $reach}] [expr {$size + $reach}]]
    set found [dict get $probe shield]
    if {!$shield && $found ne "none"} {
        lappend faults "Metal1 under a pad drawn without a shield"
    }
    if {$shield && $found eq "none"} {
        lappend faults "no shield under the pad"
    }
    if {$shield && $found ne "none"} {
        if {[dict get $found net] ne "sub"} {
            lappend faults "the shield is on net [dict get $found net]"
        }
        if {"metal1" ni [dict get $found layers] || "metal7" in [dict get $found layers]} {
            lappend faults "the shield's net holds [join [dict get $found layers] {, }]"
        }
        if {![pad_same_box [dict get $found box] $outer]} {
            lappend faults "the shield spans [dict get $found box], not the ring's $outer"
        }
    }
    dict for {side net} [dict get $probe ring] {
        if {$net ne "sub"} {
            lappend faults "the ring's $side side is on net $net"
        }
    }
    return $faults
}
