# ------------------------------------------------------------------
# spiral.test  Spiral generator, kit deck recognition, extraction
# ------------------------------------------------------------------

source [file join $root extract pex.tcl]
source [file join $root extract kpex.tcl]

set spiral_folder [tcltest::makeDirectory spiral]
set klayout_path [stelix::kit_path klayout]

proc draw_spiral_body {w s d turns name} {
    set gds [file join $::spiral_folder $name.gds]
    set pins [file join $::spiral_folder $name.tcl]
    stelix::klayout_run 0 -zz -rd w=$w -rd s=$s -rd d=$d -rd turns=$turns -rd lead=$stelix::spiral_lead \
        -rd cell=$name -rd gds=$gds -rd pins=$pins -r [file join $::root stelix layout spiral.py]
    return $gds
}

# ==================================================================
# Parameter errors
# ==================================================================

foreach {name args parameter} {
    width-under     {1.995 2.1 40 1}  w
    width-text      {wide 2.1 40 1}   w
    space-under     {5 2.095 40 1}    s
    space-text      {5 {} 40 1}       s
    turns-zero      {5 2.1 40 0}      turns
    turns-six       {5 2.1 200 6}     turns
    turns-half      {5 2.1 40 1.5}    turns
    diameter-text   {5 2.1 forty 1}   d
    diameter-grid   {5 2.1 40.005 1}  d
    width-grid      {5.002 2.1 40 1}  w
} {
    case spiral-param-$name "spiral refuses $args" -body {
        lindex [error_code_of [list stelix::spiral_check {*}$args]] 0
    } -result $parameter
}

# the least diameter holds, and 0.1 um under it is refused
foreach {w s turns} {2 2.1 1  4 2.1 1  5 2.1 2  5 2.1 3  5 3 5  10 2.5 3} {
    set least [stelix::spiral_least_diameter $w $s $turns]

    case spiral-least-$w-$s-$turns "d of $least um is accepted for $turns turns of w $w" -body {
        stelix::spiral_check $w $s $least $turns
        file exists [draw_spiral_body $w $s $least $turns least]
    } -result 1

    case spiral-under-$w-$s-$turns "d just under $least um is refused" -body {
        lindex [error_code_of [list stelix::spiral_check $w $s [format %.1f [expr {$least - 0.1}]] $turns]] 0
    } -result d
}

# ==================================================================
# Kit deck measures every drawn size
# ==================================================================

source [file join $root cells primitives.tcl]
foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "spiral"} continue
    lassign $entry - w s d turns
    set cell [stelix::spiral_name $w $s $d $turns]

    case spiral-deck-$cell "the kit deck measures w $w s $s d $d nr_r $turns" -body {
        set gds [draw_spiral_body $w $s $d $turns $cell]
        set netlist [stelix::pex::parse_deck [stelix::pex::deck_netlist $gds $cell [file join $::spiral_folder deck_$cell]] $cell]
        set devices [dict get $netlist devices]
        if {[llength $devices] != 1} {
            error "[llength $devices] devices"
        }
        set device [lindex $devices 0]
        lassign [stelix::pex::spiral_size $device] mw ms md mturns
        list [dict get $device model] [expr {abs($mw - $w) < 1e-6}] [expr {abs($ms - $s) < 1e-6}] \
            [expr {abs($md - $d) < 1e-6}] $mturns
    } -result [list inductor 1 1 1 $turns]
}

# ==================================================================
# Deck netlist reading
# ==================================================================

proc deck_case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

case pex-deck-good "a deck spiral line becomes an inductor2 instance" -body {
    set netlist [stelix::pex::parse_deck [deck_case deck_spiral.cir] stx_case]
    lindex [stelix::pex::device_lines [lindex [dict get $netlist devices] 0] 1] 0
} -result {XL1 LA LB sub inductor2 w=5u s=2.1u d=60u nr_r=2 cpar=0}

case pex-deck-continued "a port list and a spiral line continued on + lines read whole" -body {
    set netlist [stelix::pex::parse_deck [deck_case deck_spiral_continued.cir] stx_case]
    list [dict get $netlist ports] [lindex [stelix::pex::device_lines [lindex [dict get $netlist devices] 0] 1] 0]
} -result {{sub LB LA} {XL1 LA LB sub inductor2 w=5u s=2.1u d=60u nr_r=2 cpar=0}}

case pex-deck-metres "sizes written in metres read as um" -body {
    set netlist [stelix::pex::parse_deck [deck_case deck_spiral_metres.cir] stx_case]
    stelix::pex::spiral_size [lindex [dict get $netlist devices] 0]
} -result {5.0 2.1 60.0 2}

foreach {name file pattern} {
    garbled-size    deck_spiral_garbled_size.cir   {*garbled w*}
    garbled-line    deck_spiral_garbled_line.cir   {*line 4 is garbled*}
    no-nodes        deck_spiral_no_nodes.cir       {*line 5 is garbled*}
    continued-garbled deck_spiral_continued_garbled.cir {*line 5 is garbled*}
    two-nodes       deck_spiral_two_nodes.cir      {*2 nodes*}
    no-turns        deck_spiral_no_turns.cir       {*has no nr_r*}
    unclosed        deck_spiral_unclosed.cir       {*no complete .SUBCKT*}
    other-device    deck_other_device.cir          {*no rule for*}
} {
    case pex-deck-$name "pex refuses $file" -body {
        set status [catch {
            set netlist [stelix::pex::parse_deck [deck_case $file] stx_case]
            foreach device [dict get $netlist devices] {
                stelix::pex::device_lines $device 1
            }
        } message]
        expr {$status && [string match $pattern $message] ? "refused" : "status $status: $message"}
    } -result refused
}

case pex-deck-missing "a missing GDS stops the deck run" -body {
    set status [catch {stelix::pex::deck_netlist [file join $spiral_folder none.gds] none [file join $spiral_folder none]} message]
    expr {$status && [string match *wrote\ no\ netlist* $message] ? "refused" : "status $status: $message"}
} -result refused

case pex-schematic-missing "a missing schematic stops the extraction" -body {
    set status [catch {stelix::pex::schematic_ports [file join $spiral_folder none.spice] none} message]
    expr {$status && [string match *missing* $message] ? "refused" : "status $status: $message"}
} -result refused

# ==================================================================
# The project's extraction simulated with the model
# ==================================================================

set magicrc [stelix::kit_path magic ihp-sg13g2.magicrc]
set ::env(STELIX_PROBE) $spiral_folder
catch {exec magic -dnull -noconsole -rcfile $magicrc tests/draw_spirals.tcl \
    > [file join $spiral_folder magic.log] 2>@1}

# one-port impedance at 17.35 GHz of a netlist's cell, LB and sub grounded
proc spiral_impedance {netlist cell} {
    set deck [file join $::spiral_folder $cell.sp]
    set handle [open $deck w]
    puts $handle "* one-port of $cell"
    puts $handle ".include [file join $::root models inductor2.lib]"
    puts $handle ".include [file normalize $netlist]"
    puts $handle "X1 la 0 0 $cell"
    puts $handle "Idrive 0 la dc 0 ac 1"
    puts $handle ".control"
    puts $handle "set num_threads = 1"
    puts $handle "ac lin 1 17.35e9 17.35e9"
    puts $handle "let re = real(v(la))"
    puts $handle "let im = imag(v(la))"
    puts $handle {echo "re = $&re"}
    puts $handle {echo "im = $&im"}
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    set figures [stelix::bench_figures [exec ngspice -b $deck 2>@1]]
    return [list [stelix::bench_figure $figures re] [stelix::bench_figure $figures im]]
}

set cell stx_spiral_w5_s2p1_d60_n2
case spiral-extract-$cell "the netlist that extract/pex.tcl writes of $cell simulates within 3 % of the model's L and Q" -body {
    set netlist [file join $spiral_folder $cell.spice]
    stelix::pex::run $cell [file join $spiral_folder $cell.gds] [file join $root cells $cell.spice] $netlist
    lassign [spiral_impedance $netlist $cell] re im
    set omega [expr {2 * 3.141592653589793 * 17.35e9}]
    set model [stelix::spiral_l_q [stelix::spiral_model 5 2.1 60 2] 17.35e9]
    set l_error [expr {$im / $omega / [dict get $model inductance] - 1}]
    set q_error [expr {$im / $re / [dict get $model q] - 1}]
    expr {abs($l_error) < 0.03 && abs($q_error) < 0.03 ? "ok" : "L off by $l_error, Q off by $q_error"}
} -result ok

case spiral-extract-terminals "the spiral sits on the terminal nodes, its shunt network on sub" -body {
    set handle [open [file join $spiral_folder $cell.spice]]
    set text [read $handle]
    close $handle
    list [regexp -line {^XL1 spiral1_LA spiral1_LB sub inductor2 w=5u s=2.1u d=60u nr_r=2 cpar=0$} $text] \
        [regexp -all -line {^CL1_substrate_[ab] L1_[ab] sub } $text] \
        [regexp -all -line {^Rext_\d+ } $text]
} -match glob -result {1 2 [1-9]*}

# ==================================================================
# Bench measures against a hand calculation
# ==================================================================
#
# Stand-ins for the three cells: 1 nH with 5 ohm in series and 50 fF
# across. At 17.35 GHz Z = (R + jwL) / (1 - w^2 LC + jwRC), which gives
# L_eff 2.4456 nH and Q 8.820. Im(Z) falls through zero where
# w^2 = 1 / LC - R^2 / L^2, at 22.494 GHz.

case spiral-bench-hand "benches/spiral.sp reads L, Q and self-resonance of a known RLC" -body {
    set handle [open [file join $root benches spiral.sp]]
    set bench [read $handle]
    close $handle
    set deck [file join $spiral_folder spiral_hand.sp]
    set handle [open $deck w]
    puts $handle "* spiral bench on a known RLC"
    foreach name {stx_spiral_w4_s2p1_d26_n1 stx_spiral_w5_s2p1_d60_n2 stx_spiral_w5_s2p1_d66_n3} {
        puts $handle ".subckt $name LA LB sub\nR1 LA mid 5\nL1 mid LB 1n\nC1 LA LB 50f\n.ends"
    }
    puts $handle [regsub {^[^\n]*\n} $bench {}]
    close $handle
    set figures [stelix::bench_figures [exec ngspice -b $deck 2>@1]]
    set l [stelix::bench_figure $figures l_n2_nh]
    set q [stelix::bench_figure $figures q_n2]
    set srf [stelix::bench_figure $figures srf_n2_ghz]
    expr {abs($l / 2.4456 - 1) < 0.005 && abs($q / 8.820 - 1) < 0.005 && abs($srf / 22.494 - 1) < 0.005
        ? "ok" : "L $l nH, Q $q, SRF $srf GHz"}
} -result ok

# ==================================================================
# Substrate ring is no closed loop
# ==================================================================

set hole_script [file join $spiral_folder holes.py]
set handle [open $hole_script w]
puts $handle {import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
for layer in ((1, 0), (8, 0)):
    index = layout.find_layer(*layer)
    region = pya.Region(top.begin_shapes_rec(index)).merged() if index is not None else pya.Region()
    print(f"layer {layer[0]} shapes {region.count()} holes {sum(polygon.holes() for polygon in region.each())}")}
close $handle

foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "spiral"} continue
    set cell [stelix::spiral_name {*}[lrange $entry 1 end]]

    case spiral-ring-open-$cell "the Activ and Metal1 of the ring around $cell enclose no hole" -body {
        exec klayout -b -rd gds=[file join $spiral_folder $cell.gds] -r $hole_script 2>@1
    } -result "layer 1 shapes 1 holes 0\nlayer 8 shapes 1 holes 0"
}

# ==================================================================
# Model capacitance against KLayout-PEX on the bare coil
# ==================================================================
#
# With every IND layer taken away, kpex extracts the coil as one wire.
# Its capacitance to the substrate must lie within 20 % of the model's
# two C_ox. The closed form and the 2.5D engine differ by -10 to +13 %
# on the signed-off cells, and a lost fringe term would read a factor
# of 3 to 6 low.

set strip_script [file join $spiral_folder strip_ind.py]
set handle [open $strip_script w]
puts $handle {import pya
layout = pya.Layout()
layout.read(gds)
for index in list(layout.layer_indexes()):
    if layout.get_info(index).layer == 27:
        layout.clear_layer(index)
layout.write(out)}
close $handle

foreach entry $stelix_cells {
    if {[lindex $entry 0] ne "spiral"} continue
    lassign $entry - w s d turns
    set cell [stelix::spiral_name $w $s $d $turns]

    case spiral-oxide-kpex-$cell "the model's C_ox of $cell lies within 20 % of kpex on the bare coil" -body {
        set bare [file join $spiral_folder ${cell}_bare.gds]
        exec klayout -b -rd gds=[draw_spiral_body $w $s $d $turns $cell] -rd out=$bare -r $strip_script 2>@1
        set total 0.0
        foreach element [stelix::pex::kpex_extract $bare $cell [file join $spiral_folder bare_$cell] CC] {
            if {[lindex $element 0] eq "C"} {
                set total [expr {$total + [lindex $element 4]}]
            }
        }
        set model [expr {2 * [dict get [stelix::spiral_model $w $s $d $turns] c_oxide]}]
        set ratio [expr {$model / $total}]
        expr {$ratio > 0.8 && $ratio < 1.2 ? "ok" : "model [expr {$model * 1e15}] fF, kpex [expr {$total * 1e15}] fF"}
    } -result ok
}

# ==================================================================
# Wiring nodes and spiral terminals
# ==================================================================

set wiring {
    {R Rext_1 LA LA|spiral1_LA 0.001}
    {R Rext_2 LA spiral1_LA 0.0066}
    {R Rext_3 LB {LB|spiral1_LB.$4.TopMetal2} 0.002}
    {R Rext_4 {LB|spiral1_LB.$4.TopMetal2} spiral1_LB 0.002}
    {C Cext_1 {$7} sub 1e-16}
}
set spiral_device {name 1$1 nodes {LA LB sub} model inductor params {} line {1$1 LA LB sub inductor}}

case pex-nodes-names "ports and terminals keep their names, pieces are numbered by net" -body {
    set names [stelix::pex::node_names $wiring {LA LB sub}]
    lmap node {LA LA|spiral1_LA spiral1_LA {LB|spiral1_LB.$4.TopMetal2} {$7} sub} {dict get $names $node}
} -result {LA LA__1 spiral1_LA LB__2 net7__3 sub}

case pex-terminals-found "a deck spiral finds its terminals by its net names" -body {
    stelix::pex::spiral_terminals $spiral_device $wiring {LA LB sub}
} -result {spiral1_LA spiral1_LB}

case pex-terminals-none "a spiral net that meets no terminal stops the extraction" -body {
    set device [dict replace $spiral_device nodes {LA OUT sub}]
    set status [catch {stelix::pex::spiral_terminals $device $wiring {LA OUT sub}} message]
    expr {$status && [string match {*pin LB on net OUT meets 0 spiral terminals*} $message] ? "refused" : "status $status: $message"}
} -result refused

case pex-terminals-two "a spiral net that meets two terminals stops the extraction" -body {
    set doubled [linsert $wiring end {R Rext_9 LA|spiral1_LA|spiral2_LA spiral2_LA 0.001}]
    set status [catch {stelix::pex::spiral_terminals $spiral_device $doubled {LA LB sub}} message]
    expr {$status && [string match {*pin LA on net LA meets 2 spiral terminals*} $message] ? "refused" : "status $status: $message"}
} -result refused
