# ------------------------------------------------------------------
# draw.tcl  Magic drawing helpers and kit PCell import
# ------------------------------------------------------------------

namespace eval stelix {
    # where kit PCells are written, relative to the working folder
    variable kit_folder build/kit
    variable kit_loaded {}
}

proc stelix::in_magic {} {
    return [expr {[info commands ::magic::paint] ne ""}]
}

proc stelix::need_magic {generator} {
    if {![in_magic]} {
        error "stelix::$generator: drawing needs Magic; only the parameter checks run in tclsh"
    }
}

# ==================================================================
# Painting, boxes in nm
# ==================================================================

proc stelix::set_box {rect} {
    lassign $rect x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "stelix: empty box $rect"
    }
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
}

proc stelix::paint_box {layer rect} {
    set_box $rect
    paint $layer
}

# a port label on metal, in the current edit cell
proc stelix::port_label {name layer rect} {
    set_box $rect
    paint $layer
    label $name c $layer
    port make
}

proc stelix::grow {rect by} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc stelix::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc stelix::bound {rects} {
    set first [lindex $rects 0]
    lassign $first x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# place a cell with its origin at (x, y) nm and give the instance a name
proc stelix::place {cell x y name} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    getcell $cell child 0 0 parent [um $x]um [um $y]um
    identify $name
    select clear
}

# ==================================================================
# Kit PCells
# ==================================================================

# Runs a KLayout script, with the kit's PCell library only when asked.
# The library writes its preprocessed modules under fixed names in the
# temporary folder and deletes them again, so two KLayout runs at once
# can take each other's files away. Each build tree therefore gets a
# temporary folder of its own.
proc stelix::klayout_run {with_kit args} {
    variable kit_folder
    set scratch [file normalize [file join $kit_folder tmp]]
    file mkdir $scratch
    if {$with_kit} {
        set command [list env KLAYOUT_PATH=[kit_path klayout]]
    } else {
        set command [list env -u KLAYOUT_PATH]
    }
    return [exec {*}$command TMPDIR=$scratch klayout {*}$args 2>@1]
}

# Key and value lines written beside a GDS by the KLayout scripts.
# Boxes of four um values and single um values come back in nm.
proc stelix::read_pins {path keys} {
    set info [dict create]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {$line eq "" || [string match #* $line]} continue
        lassign $line key value
        if {[llength $value] == 4} {
            set value [lmap number $value {nm $number}]
        } else {
            set value [nm $value]
        }
        dict set info $key $value
    }
    close $handle
    foreach key $keys {
        if {![dict exists $info $key]} {
            error "stelix: $path has no $key"
        }
    }
    return $info
}

proc stelix::kit_cell_name {device nx le} {
    return "stx_kit_${device}_nx${nx}_le[tag $le]"
}

# Pin keys that kit_pcell.py writes for each device kind
proc stelix::kit_pin_keys {device} {
    switch -- $device {
        cmim    {return {bbox MIM PLUS MINUS}}
        rppd    {return {bbox A B body}}
        default {return {bbox ring ring_width C B E}}
    }
}

# Writes the kit PCell to GDS with KLayout, reads it into Magic
# read-only and returns its pin boxes in nm. sizes are the -rd
# parameters of kit_pcell.py (nx and le, or w and l in um).
proc stelix::kit_device {device cell sizes} {
    variable kit_folder
    variable kit_loaded
    variable root

    if {[dict exists $kit_loaded $cell]} {
        return [dict get $kit_loaded $cell]
    }

    file mkdir $kit_folder
    set gds [file join $kit_folder $cell.gds]
    set pins [file join $kit_folder $cell.tcl]
    set defines {}
    dict for {key value} $sizes {
        lappend defines -rd $key=$value
    }
    klayout_run 1 -zz -rd device=$device {*}$defines -rd cell=$cell \
        -rd gds=$gds -rd pins=$pins -r [file join $root layout kit_pcell.py]

    set info [dict merge [dict create name $cell] [read_pins $pins [kit_pin_keys $device]]]

    gds readonly true
    gds read $gds
    dict set kit_loaded $cell $info
    return $info
}

proc stelix::kit_cell {device nx le} {
    return [kit_device $device [kit_cell_name $device $nx $le] [dict create nx $nx le $le]]
}
