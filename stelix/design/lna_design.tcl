# ------------------------------------------------------------------
# lna_design.tcl  Sizes of the LNA from the noise and match steps
# ------------------------------------------------------------------

namespace eval stelix {
    # stage currents at tt, default trim (A)
    variable lna_budget {i1 2.0e-3 i2 1.9e-3}

    # Q2 and Q3 as instances of Nx emitters. Q2 runs at a higher
    # density than Q1, Q3 higher still for its f_T.
    variable lna_cascode {q2_nx 10 q2_count 2 q3_nx 8 q3_count 1}

    # DC targets at tt and 2.5 V. The R_f1 drop follows the PTAT stage
    # current, so it is least at fast_cold, where V_CE1 at 2.75 V must
    # still stay under 1.6 V; 1.06 V at tt leaves it near 1.57 V there.
    variable lna_supply 2.5
    variable lna_vce1   1.06
    variable lna_vce2   1.25

    # Widths of the one-turn L_E (um). Narrow lines keep the one-turn
    # floor well under L_E, so that the refinement can move it both ways.
    variable lna_emitter_widths {3 4 5 6}

    # wire from the Q1 emitters to L_E (um), which L_E includes
    variable lna_emitter_feed {length 30.0 width 10.0 thickness 3.0}

    # bypass and de-Q elements of the interstage and supply
    variable lna_bypass {c_f1 1.0e-12 c_d 4.0e-12 r_d 30.0 c_dd 4.0e-12}

    # DC block between the stages when no conjugate match exists
    variable interstage_block 0.5e-12

    # Q of the output match. R_2 across L_2 sets the collector
    # resistance to 50 (1 + Q^2), because Q3 alone is tens of kohm.
    variable lna_output_q 2.0

    # least shunt capacitance at the output pad (F), the pad's own
    variable lna_output_shunt 40e-15

    # DC return of the output pad (ohm). It also keeps |S22| under 1
    # far below the band, where the blocked ports alone leave mu at 1.
    variable lna_output_return 1000.0
}

# rppd of resistance r at width w (um), b = 0
proc stelix::rppd_for {name resistance {w 1.0}} {
    variable rppd_least
    set l [rppd_body_length $resistance $w]
    set least [dict get $rppd_least l]
    if {$l < $least} {
        error [format "stelix: %s of %.1f ohm needs an rppd under %g um long at w %g um" $name $resistance $least $w]
    }
    return [dict create w $w l [format %.2f $l] resistance $resistance]
}

# ==================================================================
# First stage
# ==================================================================

# Q1 at a current per emitter: instances, operating point, L_E and
# the noise parameters with L_E
proc stelix::first_stage {budget per_emitter corner folder {yl {0.0 0.0}}} {
    variable design_frequency
    set count [emitter_count $budget $per_emitter]
    set nx [dict get $count nx]
    set instances [dict get $count instances]
    set op [hbt_operating_point $nx [expr {$budget / $instances}] $corner $folder]
    set le [emitter_inductance $op $instances $design_frequency 2e-12 2e-9 $yl]
    set parameters [hbt_noise $op $instances $design_frequency $le]
    return [dict create nx $nx instances $instances emitters [dict get $count emitters] \
        per_emitter [expr {$budget / [dict get $count emitters]}] op $op l_e $le \
        noise $parameters zs_opt [/ {1.0 0.0} [dict get $parameters ysopt]]]
}

# Current per emitter below start where Re{Zs_opt} of the first stage
# falls to the pad's real part, by bisection on log density
proc stelix::l_match_density {budget start corner folder {yl {0.0 0.0}}} {
    set target [lindex [pad_impedance] 0]
    set high $start
    set low [expr {$start / 8.0}]
    set at_high [lindex [dict get [first_stage $budget $high $corner $folder $yl] zs_opt] 0]
    set at_low [lindex [dict get [first_stage $budget $low $corner $folder $yl] zs_opt] 0]
    if {!($at_high > $target && $at_low < $target)} {
        error [format "stelix: Re{Zs_opt} runs %.1f to %.1f ohm over the densities tried, not across %.1f ohm" \
            $at_low $at_high $target]
    }
    for {set step 0} {$step < 20} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set value [lindex [dict get [first_stage $budget $middle $corner $folder $yl] zs_opt] 0]
        if {$value > $target} {
            set high $middle
        } else {
            set low $middle
        }
        if {$high / $low < 1.002} break
    }
    return [expr {sqrt($low * $high)}]
}

# ==================================================================
# Cascode
# ==================================================================

proc stelix::cascode_network {op2 count2 op3 count3} {
    variable noise_sources
    set elements [hbt_scale_elements [hbt_pi_elements $op2 $noise_sources q2 {b2 x 0}] $count2]
    lappend elements {*}[hbt_scale_elements [hbt_pi_elements $op3 $noise_sources q3 {0 c3 x}] $count3]
    return $elements
}

proc stelix::cascode_two_port {op2 count2 op3 count3} {
    variable design_frequency
    return [two_port [cascode_network $op2 $count2 $op3 $count3] $design_frequency [dict get $op2 tdev] {b2 c3}]
}

# output admittance of a two-port whose input sees ys
proc stelix::output_admittance {y ys} {
    lassign $y row1 row2
    lassign $row1 y11 y12
    lassign $row2 y21 y22
    return [- $y22 [/ [* $y12 $y21] [+ $y11 $ys]]]
}

# ==================================================================
# Whole design of one input form
# ==================================================================

proc stelix::lna_design {form per_emitter corner folder {budget ""}} {
    variable lna_budget
    variable lna_cascode
    variable lna_supply
    variable lna_vce1
    variable lna_vce2
    variable lna_emitter_feed
    variable lna_emitter_widths
    variable lna_bypass
    variable lna_output_shunt
    variable interstage_block
    variable lna_output_q
    variable lna_output_return
    variable source_resistance
    variable pad_capacitance
    variable design_frequency
    if {$budget eq ""} {
        set budget $lna_budget
    }
    set i1 [dict get $budget i1]
    set i2 [dict get $budget i2]
    set w [omega]

    # cascode small-signal model
    dict with lna_cascode {}
    set op2 [hbt_operating_point $q2_nx [expr {$i2 / $q2_count}] $corner $folder $lna_vce2]
    set op3 [hbt_operating_point $q3_nx [expr {$i2 / $q3_count}] $corner $folder [expr {$lna_supply - $lna_vce2}]]
    set cascode [cascode_two_port $op2 $q2_count $op3 $q3_count]
    set y2 [dict get $cascode y]
    set zin2 [/ {1.0 0.0} [input_admittance $y2]]

    # first stage at its density, then the interstage from its output
    if {$form ni {pi l_match}} {
        error "stelix: no input form $form (pi or l_match)"
    }
    set stage [first_stage $i1 $per_emitter $corner $folder]
    set y1 [dict get $stage noise y]
    set yout1 [output_admittance $y1 [dict get $stage noise ysopt]]
    if {[catch {shunt_l_series_c $yout1 $zin2} result]} {
        # Q2's input is more capacitive than a conjugate match allows,
        # so C_1 stays a DC block and L_1 resonates the collector node
        set c_1 $interstage_block
        set zseries [+ $zin2 [list 0.0 [expr {-1.0 / ($w * $c_1)}]]]
        set bload [lindex [/ {1.0 0.0} $zseries] 1]
        set l_shunt [expr {1.0 / ($w * ($bload + [lindex $yout1 1]))}]
        set interstage resonant
    } else {
        lassign $result l_shunt c_1
        set interstage conjugate
    }
    set c_f1 [dict get $lna_bypass c_f1]
    set l_1 [expr {$l_shunt + 1.0 / ($w * $w * $c_f1)}]

    set zs_opt [dict get $stage zs_opt]
    if {$form eq "pi"} {
        set input [input_pi $zs_opt]
    } else {
        set input [input_l_match $zs_opt]
    }

    # L_E less its feed wire, one turn
    dict with lna_emitter_feed {}
    set feed [bar_inductance [expr {$length * 1e-6}] [expr {$width * 1e-6}] [expr {$thickness * 1e-6}]]
    set spiral_le [expr {[dict get $stage l_e] - $feed}]
    set l_e [spiral_for L_E $spiral_le 1 $lna_emitter_widths]

    # output: cascode output with the interstage as its source
    set ysource2 [/ {1.0 0.0} [+ [list 0.0 [expr {-1.0 / ($w * $c_1)}]] \
        [/ {1.0 0.0} [+ $yout1 [list 0.0 [expr {-1.0 / ($w * $l_shunt)}]]]]]]
    set yout3 [output_admittance $y2 $ysource2]
    set r_2 [expr {$source_resistance * (1 + $lna_output_q ** 2)}]
    set output [output_match [+ $yout3 [list [expr {1.0 / $r_2}] 0.0]] $lna_output_shunt]

    # elements
    set sizing [dict create form $form \
        q1_nx [dict get $stage nx] q1_count [dict get $stage instances] i1 $i1 \
        q1_per_emitter [dict get $stage per_emitter] \
        q2_nx $q2_nx q2_count $q2_count q3_nx $q3_nx q3_count $q3_count i2 $i2]
    dict set sizing l_e $l_e
    dict set sizing l_b [spiral_for L_B [dict get $input l_b]]
    dict set sizing c_pad [mim_for C_pad $pad_capacitance]
    dict set sizing c_in [mim_for C_in [dict get $input c_in]]
    if {$form eq "pi"} {
        dict set sizing c_b [mim_for C_b [dict get $input c_b]]
    }
    dict set sizing l_1 [spiral_for L_1 $l_1]
    dict set sizing c_1 [mim_for C_1 $c_1]
    dict set sizing r_f1 [rppd_for R_f1 [expr {($lna_supply - $lna_vce1) / $i1}] 2.0]
    dict set sizing c_f1 [mim_for C_f1 $c_f1 0]
    dict set sizing r_d [rppd_for R_d [dict get $lna_bypass r_d] 10.0]
    dict set sizing c_d [mim_for C_d [dict get $lna_bypass c_d] 0]
    dict set sizing l_2 [spiral_for L_2 [dict get $output l_2]]
    dict set sizing r_2 [rppd_for R_2 $r_2 2.0]
    dict set sizing c_2a [mim_for C_2A [dict get $output c_2a]]
    dict set sizing c_2b [mim_for C_2B [dict get $output c_2b]]
    dict set sizing r_out [rppd_for R_out $lna_output_return 1.0]
    dict set sizing c_dd [mim_for C_dd [dict get $lna_bypass c_dd] 0]
    dict set sizing bias [dict create q1_nx [dict get $stage nx] q1_count [dict get $stage instances] i1 $i1 \
        q2_nx $q2_nx q2_count $q2_count i2 $i2 q3_nx $q3_nx q3_count $q3_count vce2 $lna_vce2]

    # the equations' figures, kept for the checks and the study
    dict set sizing predicted [dict create \
        nfmin_db [dict get $stage noise nfmin_db] rn [dict get $stage noise rn] \
        zs_opt $zs_opt l_e_total [dict get $stage l_e] l_e_feed $feed \
        zin2 $zin2 yout1 $yout1 yout3 $yout3 interstage $interstage \
        input $input l_1_shunt $l_shunt output $output]
    return $sizing
}
