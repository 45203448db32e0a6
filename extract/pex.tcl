# ------------------------------------------------------------------
# pex.tcl  The project's extraction of cells that hold spirals
# ------------------------------------------------------------------
#
# Run from the project root:
#   tclsh extract/pex.tcl CELL GDS SCHEMATIC OUT
# Devices and their measured sizes come from the kit's KLayout LVS
# deck, the wiring from KLayout-PEX, and each spiral's shunt network
# from the spiral model, written as elements.

namespace eval stelix::pex {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ==================================================================
# Kit deck
# ==================================================================

proc stelix::pex::deck_netlist {gds top folder} {
    file mkdir $folder
    set netlist [file normalize [file join $folder $top.cir]]
    set log [file normalize [file join $folder deck.log]]
    file delete -force $netlist
    set deck [stelix::kit_path klayout tech lvs sg13g2.lvs]
    if {![file exists $deck]} {
        error "pex: the kit's LVS deck is missing ($deck)"
    }

    # The deck writes relative paths beside its input, so every path is
    # made absolute.
    set status [catch {exec klayout -b -r $deck -rd input=[file normalize $gds] -rd topcell=$top \
        -rd target_netlist=$netlist -rd report=[file normalize [file join $folder deck.lvsdb]] \
        -rd run_mode=flat -rd net_only=true -rd no_simplify=true -rd top_lvl_pins=true \
        -rd thr=1 > $log 2>@1} message]
    if {$status || ![file exists $netlist]} {
        error "pex: the kit's LVS deck wrote no netlist for $top; see $log"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    return $text
}

# One subcircuit of the deck's netlist as a dict: ports, and devices
# each with name, nodes, model and params.
proc stelix::pex::parse_deck {text top} {
    set ports {}
    set devices {}
    set inside 0

    # statements with their continuations joined, each numbered by the
    # file line it starts on
    foreach {number line} [kpex_statements $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT"} {
            if {[string equal -nocase [lindex $words 1] $top]} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ENDS"} {
            if {$inside} {
                set inside 0
                set found 1
            }
            continue
        }
        if {!$inside} continue

        # name nodes... model key=value...
        set params [dict create]
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $word - key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params]} {
                error "pex: deck netlist line $number is garbled: $line"
            } else {
                lappend plain [string map {\\ {}} $word]
            }
        }
        if {[llength $plain] < 2} {
            error "pex: deck netlist line $number is garbled: $line"
        }
        lappend devices [dict create name [lindex $words 0] nodes [lrange $plain 0 end-1] \
            model [string tolower [lindex $plain end]] params $params line $line]
    }
    if {![info exists found]} {
        error "pex: the deck netlist holds no complete .SUBCKT $top"
    }
    return [dict create ports $ports devices $devices]
}

# ==================================================================
# Devices
# ==================================================================

# um value of a deck parameter such as 5u or 2.1e-06
proc stelix::pex::microns {device key} {
    set params [dict get $device params]
    if {![dict exists $params $key]} {
        error "pex: [dict get $device name] has no $key in '[dict get $device line]'"
    }
    set text [dict get $params $key]
    if {[regexp {^([-+0-9.eE]+)u$} $text - value] && [string is double -strict $value]} {
        return [expr {round($value * 1e6) / 1e6}]
    }
    if {[string is double -strict $text]} {
        return [expr {round($text * 1e12) / 1e6}]
    }
    error "pex: [dict get $device name] has a garbled $key in '[dict get $device line]'"
}

proc stelix::pex::spiral_size {device} {
    set nodes [dict get $device nodes]
    if {[llength $nodes] != 3} {
        error "pex: inductor [dict get $device name] has [llength $nodes] nodes, not LA LB and substrate: [dict get $device line]"
    }
    set params [dict get $device params]
    if {![dict exists $params nr_r]} {
        error "pex: inductor [dict get $device name] has no nr_r: [dict get $device line]"
    }
    set turns [dict get $params nr_r]
    if {![string is integer -strict $turns] || $turns < 1} {
        error "pex: inductor [dict get $device name] has a garbled nr_r: [dict get $device line]"
    }
    return [list [microns $device w] [microns $device s] [microns $device d] $turns]
}

# The deck writes a spiral as an unprefixed inductor line, which
# ngspice rejects. It becomes an instance of the model subcircuit with
# its capacitors left out, since they are written as elements.
# nodes, when given, replace the deck's {LA LB substrate}
proc stelix::pex::device_lines {device index {nodes {}}} {
    set model [dict get $device model]
    if {$model ne "inductor"} {
        error "pex: no rule for the deck's $model device [dict get $device name]: [dict get $device line]"
    }
    lassign [spiral_size $device] w s d turns
    lassign [dict get $device nodes] la lb substrate
    if {[llength $nodes]} {
        lassign $nodes la lb substrate
    }
    set name L$index
    set lines [list [format "X%s %s %s %s inductor2 w=%gu s=%gu d=%gu nr_r=%d cpar=0" \
        $name $la $lb $substrate $w $s $d $turns]]

    set model [stelix::spiral_model $w $s $d $turns]
    set series    [dict get $model c_series]
    set oxide     [dict get $model c_oxide]
    set bulk      [dict get $model c_substrate]
    set resistive [dict get $model r_substrate]
    lappend lines [format "C%s_series %s %s %.6g" $name $la $lb $series]
    foreach side {a b} node [list $la $lb] {
        set inner ${name}_$side
        lappend lines [format "C%s_oxide_%s %s %s %.6g" $name $side $node $inner $oxide]
        lappend lines [format "C%s_substrate_%s %s %s %.6g" $name $side $inner $substrate $bulk]
        lappend lines [format "R%s_substrate_%s %s %s %.6g" $name $side $inner $substrate $resistive]
    }
    return $lines
}

# ==================================================================
# Wiring
# ==================================================================
#
# kpex names a node by its net's label, by the labels of a net that
# has several joined with |, or by NET.$N.LAYER inside a split net.
# The clipped layout carries a label spiral<k>_LA or spiral<k>_LB where
# each spiral pin leaves its marker.

proc stelix::pex::node_labels {node} {
    return [split [kpex_node_net $node] |]
}

proc stelix::pex::is_terminal {label} {
    return [regexp {^spiral[0-9]+_L[AB]$} $label]
}

# SPICE node for each kpex node: ports and terminals keep their names,
# every other node becomes NET__N after its net.
proc stelix::pex::node_names {elements ports} {
    set names [dict create]
    set count 0
    foreach element $elements {
        foreach node [lrange $element 2 3] {
            if {[dict exists $names $node]} continue
            set port [lsearch -inline -exact -nocase $ports $node]
            if {$port ne ""} {
                dict set names $node $port
                continue
            }
            if {[is_terminal $node]} {
                dict set names $node $node
                continue
            }
            set base ""
            foreach label [node_labels $node] {
                set port [lsearch -inline -exact -nocase $ports $label]
                if {$port ne ""} {
                    set base $port
                    break
                }
            }
            if {$base eq ""} {
                set label [lindex [node_labels $node] 0]
                set base [regsub -all {[^A-Za-z0-9_]} [regsub {^\$} $label net] _]
            }
            dict set names $node ${base}__[incr count]
        }
    }
    return $names
}

# The kpex terminal nodes of one deck spiral, found by the deck's net
# names among the labels of each terminal's net.
proc stelix::pex::spiral_terminals {device elements ports} {
    set terminals {}
    foreach pin {LA LB} net [lrange [dict get $device nodes] 0 1] {
        set found {}
        foreach element $elements {
            foreach node [lrange $element 2 3] {
                set labels [node_labels $node]
                if {[lsearch -exact -nocase $labels $net] < 0} continue
                foreach label $labels {
                    if {[is_terminal $label] && [string match *_$pin $label]} {
                        lappend found $label
                    }
                }
            }
        }
        set found [lsort -unique $found]
        if {[llength $found] != 1} {
            error "pex: [dict get $device name] pin $pin on net $net meets [llength $found] spiral terminals in the wiring ([join $found {, }]); every net at a spiral needs a label"
        }
        lappend terminals [lindex $found 0]
    }
    return $terminals
}

# ==================================================================
# Netlist
# ==================================================================

proc stelix::pex::schematic_ports {path cell} {
    if {![file readable $path]} {
        error "pex: schematic $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            return [lrange $words 2 end]
        }
    }
    error "pex: $path has no .subckt $cell"
}

proc stelix::pex::netlist {cell ports lines} {
    set text "* $cell, extracted by extract/pex.tcl\n"
    append text ".subckt $cell [join $ports]\n"
    foreach line $lines {
        append text $line\n
    }
    append text ".ends $cell\n"
    return $text
}

proc stelix::pex::run {cell gds schematic out} {
    set folder [file join [file dirname $out] $cell]
    set ports [schematic_ports $schematic $cell]
    set deck [parse_deck [deck_netlist $gds $cell $folder] $cell]

    set missing {}
    foreach port $ports {
        if {[lsearch -exact -nocase [dict get $deck ports] $port] < 0} {
            lappend missing $port
        }
    }
    if {[llength $missing]} {
        error "pex: the layout of $cell has no port [join $missing {, }]"
    }

    # wiring outside the spirals
    set clipped [kpex_clip_inductors $gds $cell [file join $folder clipped.gds]]
    set elements [kpex_extract $clipped $cell [file join $folder kpex] RC]
    set names [node_names $elements $ports]

    set lines {}
    set index 0
    foreach device [dict get $deck devices] {
        incr index
        if {[dict get $device model] ne "inductor"} {
            error "pex: no rule for the deck's [dict get $device model] device [dict get $device name]: [dict get $device line]"
        }
        set terminals [lmap node [spiral_terminals $device $elements $ports] {dict get $names $node}]
        set net [lindex [dict get $device nodes] 2]
        set substrate [lsearch -inline -exact -nocase $ports $net]
        if {$substrate eq ""} {
            error "pex: the substrate net $net of [dict get $device name] is not a port of $cell"
        }
        lappend lines {*}[device_lines $device $index [list {*}$terminals $substrate]]
    }
    foreach element $elements {
        lassign $element kind name first second value
        lappend lines [format "%s %s %s %.6g" $name [dict get $names $first] [dict get $names $second] $value]
    }

    set handle [open $out w]
    puts -nonewline $handle [netlist $cell $ports $lines]
    close $handle
}

# ==================================================================
# Command line
# ==================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join $stelix::pex::root stelix]
    package require stelix
    source [file join $stelix::pex::root extract kpex.tcl]
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh extract/pex.tcl CELL GDS SCHEMATIC OUT"
        exit 2
    }
    if {[catch {stelix::pex::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
