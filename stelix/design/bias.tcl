# ------------------------------------------------------------------
# bias.tcl  Bias, enable and trim network of the LNA
# ------------------------------------------------------------------

namespace eval stelix {
    # keys every SIZES dict must hold
    variable bias_keys {q1_nx q1_count i1 q2_nx q2_count i2 q3_nx q3_count vce2}

    # Fixed design values: A, V, ohm, F. The reference is PTAT, so that
    # the g_m of Q1 and Q2 holds at 85 C, and the stack adds a V_BE to
    # its PTAT drop, so that V_CE2 stays nearly flat.
    variable bias_design {
        core_current      20e-6
        core_ratio        8
        finger_current    5e-6
        fingers_core      4
        fingers_sense     2
        degeneration      0.1
        collector_drop    0.35
        follower_current  20e-6
        vce_reference     1.2
        r_feed            2500
        r_isolation       1000
        trim_step         1.06
        r_switch          45
        c_feed            4e-12
        c_cascode         1e-12
        vbe_guess         0.80
        vgs_guess         0.87
    }

    # c_cascode holds b3 through the stack's 2 to 3 kohm. At 3 pF a kick
    # on b3 took about 6 ns to return, against the 10 ns of the ringing
    # row, while 1 pF still bypasses b3 with about 9 ohm in the band.

    # MOS sizes by use: w l (um), fingers
    variable bias_mos {
        finger    {5    1    1}
        follower  {10   0.45 2}
        switch    {40   0.45 8}
        injector  {1    1    1}
        weak      {0.5  40   1}
        logic_n   {1    0.45 1}
        logic_p   {2    0.45 1}
        clamp_n   {2    0.45 1}
        clamp_p   {2    0.45 1}
        receiver  {4    0.45 2}
        load      {0.5  20   1}
        pulldown  {0.5  80   1}
    }

    # rppd width (um) by use
    variable bias_rppd_width {default 1 ladder 2}

    # base feed to b1 and b2 (ohm), which SIZES may set: high enough to
    # keep its noise small at the stage's source admittance
    variable bias_feed_range {2000 10000}

    # tuned values and the range each must stay in (ohm)
    variable bias_ranges {
        r_core      {1000 6000}
        r_degen_q2  {200  20000}
        r_stack     {100  20000}
        r_shift_q1  {100  20000}
        r_shift_q2  {100  20000}
    }

    # rppd at tt: sheet (ohm), head of both ends (ohm um) and width
    # offset (um), as cornerRES.lib and the rppd card give them
    variable rppd_sheet      260.0
    variable rppd_heads      70.0
    variable rppd_width_bias 0.012
}

# ==================================================================
# Sizes and values
# ==================================================================

proc stelix::bias_check_sizes {sizes} {
    variable bias_keys
    variable bias_feed_range
    if {[catch {dict size $sizes}]} {
        fail bias_elements sizes "'$sizes' is not a dict"
    }
    foreach key $bias_keys {
        if {![dict exists $sizes $key]} {
            fail bias_elements $key "SIZES has no $key"
        }
    }
    foreach stage {q1 q2 q3} {
        check_integer bias_elements ${stage}_nx [dict get $sizes ${stage}_nx] 1 10
        check_integer bias_elements ${stage}_count [dict get $sizes ${stage}_count] 1 20
    }
    check_number bias_elements i1 [dict get $sizes i1] 0.2e-3 5e-3
    check_number bias_elements i2 [dict get $sizes i2] 0.2e-3 5e-3
    check_number bias_elements vce2 [dict get $sizes vce2] 0.9 1.6
    if {[dict exists $sizes r_feed]} {
        check_number bias_elements r_feed [dict get $sizes r_feed] {*}$bias_feed_range
    }

    # one-emitter reference devices and stack diodes sit at these densities
    foreach {stage current} {q1 i1 q2 i2 q3 i2} {
        set emitters [expr {[dict get $sizes ${stage}_nx] * [dict get $sizes ${stage}_count]}]
        set density [expr {[dict get $sizes $current] / $emitters}]
        if {$density < 25e-6 || $density > 300e-6} {
            fail bias_elements ${stage}_count \
                "[format %.1f [expr {$density * 1e6}]] uA an emitter is outside 25 to 300 uA"
        }
    }
}

proc stelix::bias_check_range {key value} {
    variable bias_ranges
    lassign [dict get $bias_ranges $key] low high
    if {![string is double -strict $value]} {
        fail bias_elements $key "'$value' is not a number"
    }
    if {$value < $low || $value > $high} {
        fail bias_elements $key "[format %.1f $value] ohm is outside $low to $high ohm"
    }
}

# Every element value of a SIZES dict, with first guesses where it
# holds no tuned value
proc stelix::bias_values {sizes} {
    variable bias_design
    variable bias_ranges
    bias_check_sizes $sizes
    set values [dict merge $bias_design $sizes]
    dict with values {}

    # mirror ratios and branch currents
    set ratio_q1 [expr {$q1_nx * $q1_count}]
    set ratio_q2 [expr {$q2_nx * $q2_count}]
    set ref_q1   [expr {$i1 / $ratio_q1}]
    set ref_q2   [expr {$i2 / $ratio_q2}]
    set stack    [expr {$i2 / ($q3_nx * $q3_count)}]
    dict set values ratio_q1 $ratio_q1
    dict set values ratio_q2 $ratio_q2
    dict set values ref_current_q1 $ref_q1
    dict set values ref_current_q2 $ref_q2
    dict set values stack_current $stack
    foreach {key current} [list q1 $ref_q1 q2 $ref_q2 stack $stack] {
        dict set values fingers_$key [expr {max(1, round($current / $finger_current))}]
    }

    # first guesses
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set shift [expr {$vbe_guess + $vgs_guess - $vce_reference}]
    set guesses [dict create \
        r_core     [expr {$thermal * log($core_ratio) / $core_current - $r_switch}] \
        r_degen_q2 [expr {$degeneration / ([dict get $values fingers_q2] * $finger_current)}] \
        r_stack    [expr {($vce2 - $vbe_guess) / $stack}] \
        r_shift_q1 [expr {$shift / $ref_q1}] \
        r_shift_q2 [expr {$shift / $ref_q2}]]
    dict for {key guess} $guesses {
        if {![dict exists $sizes $key]} {
            dict set values $key $guess
        }
        bias_check_range $key [dict get $values $key]
    }

    # fixed resistors
    foreach key {core q1 stack sense} {
        dict set values r_degen_$key [expr {$degeneration / ([dict get $values fingers_$key] * $finger_current)}]
    }
    dict set values r_collector_core [expr {$collector_drop / $core_current}]
    dict set values r_pulldown [expr {$vbe_guess / $follower_current}]
    dict set values r_comp_q1 [expr {$ratio_q1 * ($r_feed + $r_isolation)}]
    dict set values r_comp_q2 [expr {$ratio_q2 * ($r_feed + $r_isolation)}]

    # Trim ladder. Internal code 1 is the tuned path, and each code up
    # divides the path and its switch by trim_step.
    set total [expr {[dict get $values r_core] + $r_switch}]
    set paths {}
    foreach code {0 1 2 3} {
        lappend paths [expr {$total * pow($trim_step, 1 - $code) - $r_switch}]
    }
    lassign $paths path0 path1 path2 path3
    dict set values trim_paths $paths
    dict set values trim_segments [list \
        [expr {$path0 - $path1}] [expr {$path1 - $path2}] [expr {$path2 - $path3}] $path3]
    return $values
}

# ==================================================================
# Element lines
# ==================================================================

# rppd body length (um) of a resistance at tt, unrounded
proc stelix::rppd_body_length {resistance width} {
    variable rppd_sheet
    variable rppd_heads
    variable rppd_width_bias
    return [expr {($resistance - $rppd_heads / $width) * ($width + $rppd_width_bias) / $rppd_sheet}]
}

# rppd length (um) of a resistance at tt, on a 10 nm step
proc stelix::rppd_length {resistance width} {
    variable rppd_least
    set length [rppd_body_length $resistance $width]
    set least [dict get $rppd_least l]
    if {$length < $least} {
        error "stelix: [format %.1f $resistance] ohm needs an rppd of $width um shorter than $least um"
    }
    return [format %.2f $length]
}

proc stelix::bias_rppd {name plus minus resistance {use default}} {
    variable bias_rppd_width
    set width [dict get $bias_rppd_width $use]
    return "Xbias_$name $plus $minus vss rppd w=${width}u l=[rppd_length $resistance $width]u b=0"
}

# square unit from the area capacitance alone
proc stelix::bias_cmim {name plus minus capacitance} {
    variable mim_area
    set side [format %.2f [expr {sqrt($capacitance / $mim_area)}]]
    return "Xbias_$name $plus $minus cap_cmim w=${side}u l=${side}u"
}

proc stelix::bias_mos {name kind drain gate source bulk use {fingers 1}} {
    variable bias_mos
    lassign [dict get $bias_mos $use] w l ng
    set w [format %g [expr {$w * $fingers}]]
    set ng [expr {$ng * $fingers}]
    return "Xbias_$name $drain $gate $source $bulk sg13_hv_$kind w=${w}u l=${l}u ng=$ng"
}

proc stelix::bias_npn {name collector base emitter} {
    return "Xbias_$name $collector $base $emitter vss npn13G2 Nx=1"
}

# PMOS mirror output on the core's gate line, with its source resistor
proc stelix::bias_output {name drain fingers resistance} {
    return [list \
        [bias_rppd rs_$name vdd bias_s_$name $resistance] \
        [bias_mos mp_$name pmos $drain bias_pg bias_s_$name vdd finger $fingers]]
}

proc stelix::bias_inverter {name in out} {
    return [list \
        [bias_mos ${name}_p pmos $out $in vdd vdd logic_p] \
        [bias_mos ${name}_n nmos $out $in vss vss logic_n]]
}

# Input stage of a pin. The receiver pulls bias_in_NAME low against a
# load of about 1 uA, so its trip point is near the NMOS threshold and
# 1.2 V logic reads high. out follows the pin at full swing and outb
# is its complement. A gated stage (gate bias_enb) turns its load and
# its pull-down off and holds bias_in_NAME low while disabled, so that
# no pin level leaves a path from vdd or from the pin's driver.
proc stelix::bias_input {name pin out outb {gate ""}} {
    set node bias_in_$name
    set lines {}
    if {$gate eq ""} {
        lappend lines [bias_mos pd_$name nmos $pin vdd vss vss pulldown]
        lappend lines [bias_mos ld_$name pmos $node vss vdd vdd load]
    } else {
        lappend lines [bias_mos pd_$name nmos $pin bias_en vss vss pulldown]
        lappend lines [bias_mos ld_$name pmos $node $gate vdd vdd load]
        lappend lines [bias_mos rst_$name nmos $node $gate vss vss logic_n]
    }
    lappend lines [bias_mos rx_$name nmos $node $pin vss vss receiver]
    lappend lines {*}[bias_inverter inv_$name $node $out]
    lappend lines {*}[bias_inverter buf_$name $out $outb]
    return $lines
}

proc stelix::bias_nor {name a b out} {
    return [list \
        [bias_mos ${name}_pa pmos bias_${name}_m $a vdd vdd logic_p] \
        [bias_mos ${name}_pb pmos $out $b bias_${name}_m vdd logic_p] \
        [bias_mos ${name}_na nmos $out $a vss vss logic_n] \
        [bias_mos ${name}_nb nmos $out $b vss vss logic_n]]
}

proc stelix::bias_elements {sizes} {
    set values [bias_values $sizes]
    dict with values {}
    set lines {}

    # reference core
    lappend lines [bias_rppd rs_a vdd bias_s_a $r_degen_core]
    lappend lines [bias_mos mp_a pmos bias_pg bias_pg bias_s_a vdd finger $fingers_core]
    lappend lines [bias_rppd rc_b bias_pg bias_cb $r_collector_core]
    for {set unit 1} {$unit <= $core_ratio} {incr unit} {
        lappend lines [bias_npn qb$unit bias_cb bias_nb bias_ne]
    }
    lappend lines [bias_rppd rs_b vdd bias_s_b $r_degen_core]
    lappend lines [bias_mos mp_b pmos bias_nb bias_pg bias_s_b vdd finger $fingers_core]
    lappend lines [bias_npn qa bias_nb bias_nb vss]

    # trim ladder, one equal switch a code
    lassign $trim_segments segment0 segment1 segment2 segment3
    lappend lines [bias_rppd rt3 bias_ne bias_tap3 $segment3 ladder]
    lappend lines [bias_rppd rt2 bias_tap3 bias_tap2 $segment2 ladder]
    lappend lines [bias_rppd rt1 bias_tap2 bias_tap1 $segment1 ladder]
    lappend lines [bias_rppd rt0 bias_tap1 bias_tap0 $segment0 ladder]
    foreach code {0 1 2 3} {
        lappend lines [bias_mos sw$code nmos bias_tap$code bias_sel$code vss vss switch]
    }

    # Start-up. The injector feeds QA until the sense output lifts
    # bias_st over the weak pull-down.
    lappend lines {*}[bias_output sense bias_st $fingers_sense $r_degen_sense]
    lappend lines [bias_mos pd_st nmos bias_st bias_en vss vss weak]
    lappend lines [bias_mos mp_st pmos bias_nb bias_st vdd vdd injector]

    # Q1 and Q2 mirrors. The follower holds the reference device's
    # collector, so its base current does not load the reference, and
    # rcomp drops as much as the feed does at the stage's base current.
    foreach {stage base} {q1 b1 q2 b2} {
        set n [string index $stage 1]
        lappend lines {*}[bias_output $stage bias_g$n [set fingers_$stage] [set r_degen_$stage]]
        lappend lines [bias_rppd rsh$n bias_g$n bias_c$n [set r_shift_$stage]]
        lappend lines [bias_npn qr$n bias_c$n bias_r$n vss]
        lappend lines [bias_mos mf$n nmos vdd bias_g$n bias_e$n vss follower]
        lappend lines [bias_rppd rpd$n bias_e$n vss $r_pulldown]
        lappend lines [bias_rppd rcomp$n bias_e$n bias_r$n [set r_comp_$stage]]
        lappend lines [bias_rppd riso$n bias_e$n bias_f$n $r_isolation]
        lappend lines [bias_cmim cf$n bias_f$n vss $c_feed]
        lappend lines [bias_rppd rb$n bias_f$n $base $r_feed]
    }

    # cascode base: d1 cancels V_BE3, d2 and rstack give V_CE2
    lappend lines {*}[bias_output stack b3 $fingers_stack $r_degen_stack]
    lappend lines [bias_rppd rstack b3 bias_x2 $r_stack]
    lappend lines [bias_npn d2 bias_x2 bias_x2 bias_x1]
    lappend lines [bias_npn d1 bias_x1 bias_x1 vss]
    lappend lines [bias_cmim c3 b3 vss $c_cascode]

    # input stages of the pins
    lappend lines {*}[bias_input en en bias_en bias_enb]
    lappend lines {*}[bias_input t1 trim1 bias_t1 bias_t1n bias_enb]
    lappend lines {*}[bias_input t0 trim0 bias_t0 bias_t0n bias_enb]

    # enable
    lappend lines [bias_mos off_pg pmos bias_pg bias_en vdd vdd clamp_p]
    lappend lines [bias_mos off_st pmos bias_st bias_en vdd vdd clamp_p]
    foreach n {1 2} {
        lappend lines [bias_mos off_g$n nmos bias_g$n bias_enb vss vss clamp_n]
        lappend lines [bias_mos off_f$n nmos bias_f$n bias_enb vss vss clamp_n]
    }

    # Trim decoder, internal code = pins XOR 01. While disabled the
    # trim stages read pins 11, code 2, and the core is off.
    lappend lines {*}[bias_nor nor0 bias_t1 bias_t0n bias_sel0]
    lappend lines {*}[bias_nor nor1 bias_t1 bias_t0 bias_sel1]
    lappend lines {*}[bias_nor nor2 bias_t1n bias_t0n bias_sel2]
    lappend lines {*}[bias_nor nor3 bias_t1n bias_t0 bias_sel3]

    # collector and emitter of each HBT group
    set hbts {
        {bias_nb vss} {bias_cb bias_ne} {bias_c1 vss} {bias_c2 vss}
        {bias_x1 vss} {bias_x2 bias_x1}
    }
    return [dict merge $values [dict create lines $lines hbts $hbts]]
}

# ==================================================================
# Stand-in testbench
# ==================================================================
#
# The bias block drives DC stand-ins of the RF devices: Q1 and Q2 as
# the given npn13G2 instances and Q3 stacked on Q2. Q1's collector is
# fed through a resistor that puts V_CE near 1.2 V and Q3's through
# one that leaves Q3 about 1.2 V, or straight from vdd with -hold 1.
# The bias block has a supply source of its own.

proc stelix::bias_deck {sizes corner args} {
    set options [dict merge {-vdd 2.5 -temp "" -pins {0 0} -hold 0 -analysis op -stop 2e-6 -waveform ""} $args]
    dict with options {}
    set block [bias_elements $sizes]
    set vdd ${-vdd}
    lassign ${-pins} pin1 pin0
    if {${-analysis} ni {op off wake}} {
        error "stelix: no bias analysis ${-analysis}"
    }

    set lines [list "* stelix bias stand-in bench, $corner, ${-analysis}" [spice_header $corner ${-temp}]]
    lappend lines ".param vdd=$vdd"
    lappend lines ".subckt lna_bias vdd vss en trim1 trim0 b1 b2 b3"
    lappend lines {*}[dict get $block lines]
    lappend lines ".ends"

    # supplies and pins
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines "Vbias vddb 0 {vdd}"
    lappend lines [dict get {
        op   "Ven en 0 {vdd}"
        off  "Ven en 0 0"
        wake "Ven en 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})"
    } ${-analysis}]
    lappend lines "Vtrim1 trim1 0 [expr {$pin1 * $vdd}]"
    lappend lines "Vtrim0 trim0 0 [expr {$pin0 * $vdd}]"
    lappend lines "Xbias vddb 0 en trim1 trim0 b1 b2 b3 lna_bias"

    # stand-ins
    set i1 [dict get $sizes i1]
    set i2 [dict get $sizes i2]
    lappend lines "Rload1 vdd c1m [format %.4g [expr {($vdd - 1.2) / $i1}]]"
    lappend lines "Vsense1 c1m c1 0"
    for {set k 1} {$k <= [dict get $sizes q1_count]} {incr k} {
        lappend lines "Xq1_$k c1 b1 0 0 npn13G2 Nx=[dict get $sizes q1_nx]"
    }
    if {${-hold}} {
        lappend lines "Vsense3 vdd c3 0"
    } else {
        set drop [expr {max($vdd - [dict get $sizes vce2] - 1.2, 0.05)}]
        lappend lines "Rload3 vdd c3m [format %.4g [expr {$drop / $i2}]]"
        lappend lines "Vsense3 c3m c3 0"
    }
    for {set k 1} {$k <= [dict get $sizes q3_count]} {incr k} {
        lappend lines "Xq3_$k c3 b3 e3 0 npn13G2 Nx=[dict get $sizes q3_nx]"
    }
    lappend lines "Vsense2 e3 c2 0"
    for {set k 1} {$k <= [dict get $sizes q2_count]} {incr k} {
        lappend lines "Xq2_$k c2 b2 0 0 npn13G2 Nx=[dict get $sizes q2_nx]"
    }

    # figures
    lappend lines ".control" "set num_threads = 1" "op"
    set supply "(-i(vsupply) - i(vbias))"
    set figures {}
    switch -- ${-analysis} {
        op {
            set device "@q.xbias.xbias_%s.qnpn13g2\[%s\]"
            lappend figures \
                i1       "i(vsense1)" \
                i2       "i(vsense2)" \
                i3       "i(vsense3)" \
                iref1    [format $device qr1 ic] \
                iref2    [format $device qr2 ic] \
                icore    [format $device qa ic] \
                istack   "[format $device d1 ic] + [format $device d1 ib]" \
                vce1     "v(c1)" \
                vce2     "v(c2)" \
                vce3     "v(c3) - v(e3)" \
                vbe3     "v(b3) - v(e3)" \
                vb3      "v(b3)" \
                ve1      "v(xbias.bias_e1)" \
                ve2      "v(xbias.bias_e2)" \
                idd_bias "-i(vbias)" \
                idd      $supply
            set index 0
            foreach pair [dict get $block hbts] {
                set nodes [lmap net $pair {expr {$net eq "vss" ? "0" : "v(xbias.$net)"}}]
                lappend figures vce_bias$index "[lindex $nodes 0] - [lindex $nodes 1]"
                incr index
            }
        }
        off {
            lappend figures \
                idd_off $supply \
                vb1     "v(b1)" \
                vb2     "v(b2)" \
                vb3     "v(b3)"
        }
        wake {
            lappend figures idd_on $supply
        }
    }
    foreach {name expression} $figures {
        lappend lines "let $name = $expression" "echo \"$name = \$&$name\""
    }

    # Wake time: the last time the supply current is 1 % away from the
    # enabled operating point's, after en rises at 100 ns
    if {${-analysis} eq "wake"} {
        lappend lines "set idd_on = \$&idd_on"
        lappend lines "tran 0.5n ${-stop}"
        lappend lines "let idd_tran = $supply"
        lappend lines "let deviation = abs(idd_tran - \$idd_on) / \$idd_on"
        lappend lines "let idd_start = idd_tran\[0\]"
        lappend lines "let last = length(deviation) - 1"
        lappend lines "let deviation_end = deviation\[last\]"
        lappend lines "meas tran settled when deviation=0.01 cross=last"
        lappend lines "let wake = settled - 100n"
        foreach name {idd_start deviation_end wake} {
            lappend lines "echo \"$name = \$&$name\""
        }
        if {${-waveform} ne ""} {
            lappend lines "wrdata ${-waveform} idd_tran"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Figures of a bench's output. spice_run passes ngspice's "Error:"
# lines and failed measures, so they are caught here.
proc stelix::bias_figures {output analysis} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\y|^\s*meas\y.*\yfailed} $line]} {
            error "stelix: ngspice reported: [string trim $line]"
        }
    }
    set names [dict get {
        op   {i1 i2 i3 iref1 iref2 icore istack vce1 vce2 vce3 vbe3 idd_bias idd vce_bias0}
        off  {idd_off vb1 vb2 vb3}
        wake {idd_on idd_start deviation_end wake}
    } $analysis]
    return [spice_figures $output $names]
}

proc stelix::bias_run {sizes corner folder name args} {
    set analysis [expr {[dict exists $args -analysis] ? [dict get $args -analysis] : "op"}]
    set output [spice_run $folder $name [bias_deck $sizes $corner {*}$args]]
    return [bias_figures $output $analysis]
}

# greatest of the figures whose names match pattern
proc stelix::bias_greatest {figures pattern} {
    set found {}
    dict for {name value} $figures {
        if {[string match $pattern $name]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "stelix: no figure matches $pattern"
    }
    return [tcl::mathfunc::max {*}$found]
}

# relative step from each current to the next
proc stelix::bias_steps {currents} {
    if {[llength $currents] < 2} {
        error "stelix: steps need two currents or more, not '$currents'"
    }
    foreach current $currents {
        if {![string is double -strict $current] || $current <= 0} {
            error "stelix: '$current' is no current"
        }
    }
    set steps {}
    foreach low [lrange $currents 0 end-1] high [lrange $currents 1 end] {
        lappend steps [expr {$high / $low - 1}]
    }
    return $steps
}

# ==================================================================
# Tuning
# ==================================================================

namespace eval stelix {
    # tuning ends once every figure is this close, within this many passes
    variable bias_tolerance {current 0.01 vce2 0.01 vce_reference 0.02}
    variable bias_passes 8

    # d ln(I2) / d ln(r_degen_q2) of a degenerated PMOS output, about
    variable bias_degen_gain -0.75
}

# misses of a stand-in run against its targets: current ratios to the
# target, voltage differences from it (V)
proc stelix::bias_misses {sizes figures} {
    variable bias_design
    set target [dict get $bias_design vce_reference]
    return [dict create \
        i1   [expr {[bench_figure $figures i1] / [dict get $sizes i1] - 1}] \
        i2   [expr {[bench_figure $figures i2] / [dict get $sizes i2] - 1}] \
        vce2 [expr {[dict get $sizes vce2] - [bench_figure $figures vce2]}] \
        ref1 [expr {$target - [bench_figure $figures vce_bias2]}] \
        ref2 [expr {$target - [bench_figure $figures vce_bias3]}]]
}

proc stelix::bias_settled {misses} {
    variable bias_tolerance
    dict with bias_tolerance {}
    foreach {key limit} [list i1 $current i2 $current vce2 $vce2 ref1 $vce_reference ref2 $vce_reference] {
        if {![dict exists $misses $key]} {
            error "stelix: no $key miss"
        }
        if {abs([dict get $misses $key]) >= $limit} {
            return 0
        }
    }
    return 1
}

proc stelix::bias_tune {sizes corner folder} {
    variable bias_passes
    variable bias_degen_gain
    set tuned $sizes
    set values [bias_values $tuned]
    foreach key {r_core r_degen_q2 r_stack r_shift_q1 r_shift_q2} {
        dict set tuned $key [dict get $values $key]
    }

    for {set pass 1} {$pass <= $bias_passes} {incr pass} {
        set figures [bias_run $tuned $corner $folder bias_tune_$pass]
        set misses [bias_misses $sizes $figures]
        if {[bias_settled $misses]} {
            return $tuned
        }
        dict with misses {}

        # I1 goes as 1 / r_core, I2 / I1 with Q2's PMOS source resistor
        set ratio [expr {(1 + $i2) / (1 + $i1)}]
        dict set tuned r_core [expr {[dict get $tuned r_core] * (1 + $i1)}]
        dict set tuned r_degen_q2 [expr {[dict get $tuned r_degen_q2] * pow($ratio, -1.0 / $bias_degen_gain)}]
        dict set tuned r_stack [expr {[dict get $tuned r_stack] + $vce2 / [dict get $figures istack]}]
        dict set tuned r_shift_q1 [expr {[dict get $tuned r_shift_q1] - $ref1 / [dict get $figures iref1]}]
        dict set tuned r_shift_q2 [expr {[dict get $tuned r_shift_q2] - $ref2 / [dict get $figures iref2]}]
        bias_values $tuned
    }
    error "stelix: bias tuning at $corner did not settle in $bias_passes passes"
}
