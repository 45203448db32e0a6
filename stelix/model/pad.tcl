# ------------------------------------------------------------------
# pad.tcl  Capacitance of the signal pad to ground
# ------------------------------------------------------------------

namespace eval stelix {
    # The kit's layer stack in libs.tech, the file that KLayout-PEX
    # and the capacitance tables of Magic's tech file come from
    variable pad_itf {parasitics itf sg13g2_typ.itf}

    # stacks read so far, by path
    variable itf_read [dict create]
}

# ==================================================================
# Kit layer stack
# ==================================================================

proc stelix::pad_itf_path {} {
    variable pad_itf
    return [kit_path {*}$pad_itf]
}

# Layers of an ITF file from the top down, as {kind name thickness er
# rpsq} with thickness in um, er empty for a conductor and rpsq (ohm/sq)
# empty where the file gives none.
proc stelix::itf_stack {{path ""}} {
    variable itf_read
    if {$path eq ""} {
        set path [pad_itf_path]
    }
    if {[dict exists $itf_read $path]} {
        return [dict get $itf_read $path]
    }
    if {![file isfile $path]} {
        error "stelix: no layer stack at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set stack {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*(DIELECTRIC|CONDUCTOR)\s} $line - kind]} {
            continue
        }
        if {![regexp {^\s*\S+\s+(\S+)\s*\{([^\}]*)\}\s*$} $line - name body]} {
            error "stelix: $path line $number: cannot read '$line'"
        }
        set fields [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $body] {
            dict set fields $key $value
        }
        set wanted [expr {$kind eq "DIELECTRIC" ? {THICKNESS ER} : {THICKNESS}}]
        foreach key $wanted {
            if {![dict exists $fields $key] || ![string is double -strict [dict get $fields $key]]
                    || [dict get $fields $key] <= 0} {
                error "stelix: $path line $number: $name has no positive $key"
            }
        }
        set er [expr {$kind eq "DIELECTRIC" ? [dict get $fields ER] : ""}]
        set rpsq [expr {[dict exists $fields RPSQ] ? [dict get $fields RPSQ] : ""}]
        lappend stack [list $kind $name [dict get $fields THICKNESS] $er $rpsq]
    }
    if {![llength $stack]} {
        error "stelix: $path holds no layers"
    }
    dict set itf_read $path $stack
    return $stack
}

proc stelix::itf_conductor {stack name} {
    set index [lsearch -exact -index 1 $stack $name]
    if {$index < 0 || [lindex $stack $index 0] ne "CONDUCTOR"} {
        error "stelix: the layer stack has no conductor $name"
    }
    return $index
}

# Height (m) and plate capacitance per area (F/m^2) from the underside
# of conductor upper down to a face of conductor lower: its top, or
# with face bottom the plane it stands on. Each conductor sits at the
# bottom of the dielectric listed above it, so the lower one's
# thickness comes off that dielectric for its top face. Activ stands
# on the silicon, so its bottom face is the substrate.
proc stelix::itf_gap {stack upper lower face} {
    variable eps0
    set start [itf_conductor $stack $upper]
    set end [itf_conductor $stack $lower]
    if {$end <= $start} {
        error "stelix: $lower is not below $upper in the layer stack"
    }
    set height 0.0
    set series 0.0
    set last ""
    foreach layer [lrange $stack $start+1 $end-1] {
        lassign $layer kind - thickness er
        if {$kind eq "DIELECTRIC"} {
            set height [expr {$height + $thickness}]
            set series [expr {$series + $thickness / $er}]
            set last $er
        }
    }
    if {$last eq ""} {
        error "stelix: no dielectric between $upper and $lower"
    }
    switch -- $face {
        top {
            set thickness [lindex $stack $end 2]
            set height [expr {$height - $thickness}]
            set series [expr {$series - $thickness / $last}]
        }
        bottom {}
        default {
            error "stelix: face '$face' is neither top nor bottom"
        }
    }
    if {$height <= 0} {
        error "stelix: $upper does not clear the $face of $lower"
    }
    return [dict create height [expr {$height * 1e-6}] cap [expr {$eps0 / ($series * 1e-6)}]]
}

# ==================================================================
# Pad capacitance
# ==================================================================
#
# The pad is a square plate of TopMetal2 over a ground plane: the top
# of the Metal1 shield, or without the shield the silicon through the
# whole stack. Its capacitance is the plate term and the fringe of the
# four edges of the line formula of Sakurai and Tamaru, as the spiral
# model takes it for TopMetal2 over the substrate. The shield reaches
# 10 um beyond the pad, about one height, so the fringe is taken onto
# the shield alone.
#
# Keys of pad_model (size in um, SI units otherwise):
#   height       m     TopMetal2 underside to the plane
#   cap          F/m2  plate capacitance per area
#   thickness    m     TopMetal2
#   plate        F     cap times the area, with no fringe
#   fringe       F/m   of one edge
#   capacitance  F     line_plate * plate + 4 size * fringe

proc stelix::pad_model {size shield {path ""}} {
    variable line_plate
    pad_check pad_capacitance $size $shield
    set stack [itf_stack $path]
    if {$shield} {
        set gap [itf_gap $stack TopMetal2 Metal1 top]
    } else {
        set gap [itf_gap $stack TopMetal2 Activ bottom]
    }
    set cap [dict get $gap cap]
    set height [dict get $gap height]
    set thickness [expr {[lindex $stack [itf_conductor $stack TopMetal2] 2] * 1e-6}]
    set side [expr {$size * 1e-6}]

    set fringe [expr [spiral_tcl_text [line_fringe_text cap height thickness]]]
    set plate [expr {$cap * $side * $side}]
    return [dict create height $height cap $cap thickness $thickness plate $plate fringe $fringe \
        capacitance [expr {$line_plate * $plate + 4 * $side * $fringe}]]
}

proc stelix::pad_capacitance {size shield} {
    return [dict get [pad_model $size $shield] capacitance]
}
