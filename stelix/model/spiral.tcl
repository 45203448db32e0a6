# ------------------------------------------------------------------
# spiral.tcl  Lumped model of the octagonal spiral inductor
# ------------------------------------------------------------------

namespace eval stelix {
    # SG13G2 figures in SI units. Sheet resistances, the TopMetal
    # temperature coefficients, the TopVia2 resistance, the substrate
    # resistivity and the metal thicknesses are the targets of the
    # SG13G2 Process Specification (Sections 2.13, 2.14 and 2.16). Via
    # size, space and enclosure are the kit's rules TV2.a to TV2.d.
    variable spiral_kit {
        sheet_tm2              0.011
        thickness_tm2          3.0e-6
        tc_tm2                 3.8e-3
        sheet_tm1              0.018
        thickness_tm1          2.0e-6
        tc_tm1                 3.7e-3
        via_resistance         1.1
        via_size               0.9e-6
        via_space              1.06e-6
        via_enclosure          0.5e-6
        rho_substrate          0.5
        eps_silicon            11.9
    }

    # Dielectrics from the silicon up, as thickness (um) and relative
    # permittivity from the kit's layer stack. TopMetal1 stands on the
    # eighth layer (6.43 um) and TopMetal2 on the ninth (11.23 um).
    variable spiral_stack {
        {0.40 3.95} {0.04 6.5} {0.64 4.1} {0.92 4.1} {1.03 4.1}
        {1.03 4.1}  {1.03 4.1} {1.34 4.1} {4.80 4.1}
    }

    # TopMetal1 to TopMetal2 oxide (um)
    variable spiral_tm1_tm2_gap 2.8

    # Ladder fit points and the corners of its two sections (Hz). The
    # lower fit point is where the first stage is least stable.
    variable spiral_fit_frequencies {6.3e9 17.35e9}
    variable spiral_ladder_poles    {2e9 30e9}

    # plate factor of the Sakurai and Tamaru line formula
    variable line_plate 1.15

    variable mu0  1.25663706212e-6
    variable eps0 8.8541878128e-12
    variable pi   3.141592653589793
}

# ==================================================================
# Parameters
# ==================================================================

proc stelix::spiral_model_check {w s d turns} {
    variable spiral_limits
    check_number spiral_model w $w [dict get $spiral_limits width] 50
    check_number spiral_model s $s [dict get $spiral_limits space] 50
    check_number spiral_model d $d
    if {$d <= 0} {
        fail spiral_model d "$d is not above 0"
    }
    check_integer spiral_model turns $turns 1 [dict get $spiral_limits turns]
}

# ==================================================================
# Model equations
# ==================================================================
#
# Each equation is held once as text whose bare names are model
# quantities (inputs w, s, d in metres and nr_r). The Tcl model
# evaluates the text and the ngspice library writes it as subcircuit
# parameters, so the two cannot drift apart.

# F/m^2 from the top of layer count to the silicon
proc stelix::spiral_stack_capacitance {count} {
    variable spiral_stack
    variable eps0
    set sum 0.0
    foreach layer [lrange $spiral_stack 0 [expr {$count - 1}]] {
        lassign $layer thickness permittivity
        set sum [expr {$sum + $thickness * 1e-6 / $permittivity}]
    }
    return [expr {$eps0 / $sum}]
}

# height (m) of the top of layer count above the silicon
proc stelix::spiral_stack_height {count} {
    variable spiral_stack
    set sum 0.0
    foreach layer [lrange $spiral_stack 0 [expr {$count - 1}]] {
        set sum [expr {$sum + [lindex $layer 0] * 1e-6}]
    }
    return $sum
}

# Fringe of one edge (F/m) of a line of thickness t whose underside is
# h above a plane, with cap the plate capacitance per area (Sakurai and
# Tamaru, Simple Formulas for Two- and Three-Dimensional Capacitances).
# The plate term of the same formula is line_plate * cap * width.
proc stelix::line_fringe_text {cap height thickness} {
    return "1.40*$cap*$height*pow($thickness/$height, 0.222)"
}

# Ruehli and Grover bar
proc stelix::spiral_bar_text {length width thickness} {
    variable pi
    set perimeter "($width + $thickness)"
    return "mu0*$length/(2*$pi)*(log(2*$length/$perimeter) + 0.5 + 0.2235*$perimeter/$length)"
}

# R_s at freq_BAND: skin depth on all four sides and the proximity
# factor of Kuhn and Ibrahim, which holds below f_crit only. The eddy
# loop is given one pole at f_crit so that the factor levels off at
# 1.1, and the skin factor carries the rise above it.
proc stelix::spiral_resistance_text {band} {
    variable pi
    return [list \
        depth_tm2_$band "sqrt(sheet_tm2*thickness_tm2/($pi*freq_$band*mu0))" \
        depth_tm1_$band "sqrt(sheet_tm1*thickness_tm1/($pi*freq_$band*mu0))" \
        skin_tm2_$band  [spiral_skin_text w thickness_tm2 depth_tm2_$band] \
        skin_tm1_$band  [spiral_skin_text w thickness_tm1 depth_tm1_$band] \
        proximity_$band "1 + crowding*pow(freq_$band/f_crit, 2)/(1 + pow(freq_$band/f_crit, 2))" \
        r_$band         "(r_ring*proximity_$band + r_lead)*skin_tm2_$band + r_tm1*skin_tm1_$band + r_via"]
}

# AC over DC resistance, skin on all four sides
proc stelix::spiral_skin_text {width thickness depth} {
    set core "($width - 2*$depth*(1 - exp(-$width/(2*$depth))))*($thickness - 2*$depth*(1 - exp(-$thickness/(2*$depth))))"
    return "$width*$thickness/($width*$thickness - $core)"
}

proc stelix::spiral_equations {} {
    variable line_plate
    variable spiral_kit
    variable spiral_lead
    variable spiral_tm1_tm2_gap
    variable spiral_fit_frequencies
    variable spiral_ladder_poles
    variable mu0
    variable eps0
    variable pi

    # constants
    set equations [list mu0 $mu0 eps0 $eps0 tangent {sqrt(2) - 1}]
    dict for {name value} $spiral_kit {
        lappend equations $name $value
    }
    lassign $spiral_fit_frequencies low high
    lassign $spiral_ladder_poles first second
    lappend equations \
        lead          [format %.6g [expr {$spiral_lead * 1e-6}]] \
        cap_tm2       [format %.6g [spiral_stack_capacitance 9]] \
        cap_tm1       [format %.6g [spiral_stack_capacitance 8]] \
        height_tm2    [format %.6g [spiral_stack_height 9]] \
        height_tm1    [format %.6g [spiral_stack_height 8]] \
        cap_cross     [format %.6g [expr {$eps0 * 4.1 / ($spiral_tm1_tm2_gap * 1e-6)}]] \
        metal_step    [format %.6g [expr {([dict get $spiral_kit thickness_tm2] + [dict get $spiral_kit thickness_tm1]) / 2 + $spiral_tm1_tm2_gap * 1e-6}]] \
        freq_low      $low \
        freq_high     $high \
        pole_1        $first \
        pole_2        $second

    # Geometry. The via arrays are the two landings of each jumper, the
    # top of the underpass and its step up to TopMetal2 right outside
    # the marker, which the kit deck counts as wiring.
    lappend equations \
        turns          {nr_r} \
        pitch          {w + s} \
        centre_sum     {turns*(d + w)/2 + pitch*turns*(turns - 1)/2} \
        outer_diameter {d + 2*turns*w + 2*(turns - 1)*s} \
        ring_length    {16*tangent*centre_sum - turns*pitch} \
        lead_length    {lead + w/2} \
        lead_count_tm2 {turns > 1.5 ? 1 : 2} \
        length_tm1     {turns > 1.5 ? 2*(turns - 1)*pitch + lead_length : 0} \
        via_row        {floor((w - 2*via_enclosure + via_space)/(via_size + via_space) + 1e-6)} \
        via_arrays     {turns > 1.5 ? 2*turns : 0}

    # The current-sheet expression of Mohan et al. is for a thin sheet.
    # Each turn is therefore taken as a thin strip w + t wide at the
    # same pitch, which has the self GMD 0.2235 (w + t) of the real bar.
    # Without this the expression reads 10 to 25 % above the Greenhouse
    # sum for one and two turns of TopMetal2. The two leads are added in
    # series as their bar self-inductances less twice the mutual of the
    # antiparallel pair, which lies n pitches apart and, with an
    # underpass, one metal step apart in height.
    lappend equations \
        average_diameter {(d + outer_diameter)/2} \
        fill             {(outer_diameter - d + 2*thickness_tm2)/(outer_diameter + d)} \
        l_sheet          {mu0*turns*turns*average_diameter*1.07/2*(log(2.29/fill) + 0.19*fill*fill)} \
        l_lead_tm2       [spiral_bar_text lead_length w thickness_tm2] \
        l_lead_tm1       [spiral_bar_text lead_length w thickness_tm1] \
        lead_spacing     {sqrt(pow(turns*pitch, 2) + (turns > 1.5 ? pow(metal_step, 2) : 0))} \
        lead_ratio       {lead_length/lead_spacing} \
        m_leads          "mu0/(2*$pi)*(lead_length*log(lead_ratio + sqrt(lead_ratio*lead_ratio + 1)) - sqrt(lead_length*lead_length + lead_spacing*lead_spacing) + lead_spacing)" \
        inductance       {l_sheet + l_lead_tm2 + (turns > 1.5 ? l_lead_tm1 : l_lead_tm2) - 2*m_leads}

    # The kit gives TopVia2 no temperature coefficient, so the vias take
    # that of TopMetal1.
    lappend equations \
        r_ring    {sheet_tm2*ring_length/w} \
        r_lead    {sheet_tm2*lead_count_tm2*lead_length/w} \
        r_tm1     {sheet_tm1*length_tm1/w} \
        r_via     {via_arrays*via_resistance/(via_row*via_row)} \
        r_dc      {r_ring + r_lead + r_tm1 + r_via} \
        tc_metal  {(tc_tm2*(r_ring + r_lead) + tc_tm1*(r_tm1 + r_via))/r_dc}

    # A single turn has no neighbour and gets no proximity factor.
    lappend equations \
        f_crit    "3.1*pitch*sheet_tm2/(2*$pi*mu0*w*w)" \
        crowding  {turns > 1.5 ? 0.1 : 0}
    foreach band {low high} {
        lappend equations {*}[spiral_resistance_text $band]
    }

    # Ladder r_dc + l_series + (r_ladder_1 || l_ladder_1) + (r_ladder_2 ||
    # l_ladder_2). The section corners are fixed, so the two resistances
    # meet R_s exactly at both fit points by a linear solve, and R_s
    # then lies within a few per cent of the skin law from 1 to 60 GHz.
    # The sections shed their inductance as the frequency rises, so
    # l_series is set to give the current-sheet L at the upper point.
    foreach band {low high} {
        foreach pole {1 2} {
            lappend equations share_${band}_$pole "pow(freq_$band/pole_$pole, 2)/(1 + pow(freq_$band/pole_$pole, 2))"
        }
    }
    lappend equations \
        rise_low    {r_low - r_dc} \
        rise_high   {r_high - r_dc} \
        determinant {share_low_1*share_high_2 - share_low_2*share_high_1} \
        r_ladder_1  {(rise_low*share_high_2 - rise_high*share_low_2)/determinant} \
        r_ladder_2  {(rise_high*share_low_1 - rise_low*share_high_1)/determinant} \
        l_ladder_1  "r_ladder_1/(2*$pi*pole_1)" \
        l_ladder_2  "r_ladder_2/(2*$pi*pole_2)" \
        l_series    {inductance - l_ladder_1/(1 + pow(freq_high/pole_1, 2)) - l_ladder_2/(1 + pow(freq_high/pole_2, 2))}

    # Shunt elements are per port except c_series. TopMetal2 lies 11 um
    # up with gaps of 2 um between turns, so the field sees the coil as
    # one octagonal annulus. It and the leads take the line formula of
    # Sakurai and Tamaru (Simple Formulas for Two- and Three-Dimensional
    # Capacitances), 1.15 times the plate term plus a fringe of
    # 1.40 (t/h)^0.222 eps for each edge, because the fringe is most of
    # the capacitance at this height. Only the TopMetal1 of the lead
    # is seen, the rest lies under the turns. The two leads of a single
    # turn run s apart and are taken as one strip.
    #
    # The substrate is a half-space of the kit's bulk resistivity (PWell
    # is blocked under the marker) below a disc of the outer octagon's
    # area. Its spreading resistance rho / 4a and capacitance 4 eps a
    # are split between the two ports.
    lappend equations \
        fringe_tm2    [line_fringe_text cap_tm2 height_tm2 thickness_tm2] \
        fringe_tm1    [line_fringe_text cap_tm1 height_tm1 thickness_tm1] \
        area_envelope {2*tangent*(outer_diameter*outer_diameter - d*d)} \
        c_coil        "$line_plate*cap_tm2*area_envelope + 8*tangent*(outer_diameter + d)*fringe_tm2" \
        c_lead_tm2    "lead*($line_plate*cap_tm2*w + 2*fringe_tm2)" \
        c_lead_tm1    "lead*($line_plate*cap_tm1*w + 2*fringe_tm1)" \
        c_lead_pair   "lead*($line_plate*cap_tm2*(2*w + s) + 2*fringe_tm2)" \
        c_series      {(turns - 1)*w*w*cap_cross} \
        c_oxide       {(c_coil + (turns > 1.5 ? c_lead_tm2 + c_lead_tm1 : c_lead_pair))/2} \
        radius        "outer_diameter*sqrt(2*tangent/$pi)" \
        r_substrate   {rho_substrate/(2*radius)} \
        c_substrate   {2*eps_silicon*eps0*radius}

    return $equations
}

# bare names to Tcl variables
proc stelix::spiral_tcl_text {text} {
    return [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M(?!\s*\()} $text {$\1}]
}

# every quantity at 27 C, w, s, d in um
proc stelix::spiral_evaluate {w s d nr_r} {
    set w [expr {$w * 1e-6}]
    set s [expr {$s * 1e-6}]
    set d [expr {$d * 1e-6}]
    set spiral_values [dict create]
    foreach {spiral_name spiral_text} [spiral_equations] {
        set $spiral_name [expr [spiral_tcl_text $spiral_text]]
        dict set spiral_values $spiral_name [set $spiral_name]
    }
    return $spiral_values
}

# ==================================================================
# Partial inductance (Greenhouse)
# ==================================================================
#
# A segment is {x1 y1 x2 y2 z width thickness} in metres, drawn in the
# direction of the current. Mutual terms use centre-line filaments.
# Parallel pairs are taken in closed form at the geometric mean
# distance, pairs meeting at a corner by Grover's formula for inclined
# filaments, and other pairs by Gauss-Legendre quadrature of the
# closed-form line integral.

# the bar of spiral_bar_text, lengths in m
proc stelix::bar_inductance {length width thickness} {
    variable mu0
    return [expr [spiral_tcl_text [spiral_bar_text length width thickness]]]
}

# nodes and weights on [0, 1]
proc stelix::gauss_legendre {count} {
    variable pi
    set rule {}
    for {set index 1} {$index <= $count} {incr index} {
        set x [expr {cos($pi * ($index - 0.25) / ($count + 0.5))}]
        for {set step 0} {$step < 100} {incr step} {
            set p0 1.0
            set p1 $x
            for {set order 2} {$order <= $count} {incr order} {
                set p2 [expr {((2 * $order - 1) * $x * $p1 - ($order - 1) * $p0) / $order}]
                set p0 $p1
                set p1 $p2
            }
            set slope [expr {$count * ($x * $p1 - $p0) / ($x * $x - 1)}]
            set next [expr {$x - $p1 / $slope}]
            if {abs($next - $x) < 1e-15} {
                set x $next
                break
            }
            set x $next
        }
        lappend rule [expr {(1 - $x) / 2}] [expr {1 / ((1 - $x * $x) * $slope * $slope)}]
    }
    return $rule
}

namespace eval stelix {
    variable spiral_gauss [gauss_legendre 20]
}

proc stelix::asinh {x} {
    if {$x < 0} {
        return [expr {-log(-$x + sqrt($x * $x + 1))}]
    }
    return [expr {log($x + sqrt($x * $x + 1))}]
}

proc stelix::atanh {x} {
    return [expr {0.5 * log((1 + $x) / (1 - $x))}]
}

# integral of dt / |P - A - t u|, t from 0 to length
proc stelix::line_integral {px py pz ax ay az ux uy uz length} {
    set rx [expr {$px - $ax}]
    set ry [expr {$py - $ay}]
    set rz [expr {$pz - $az}]
    set along [expr {$rx * $ux + $ry * $uy + $rz * $uz}]
    set square [expr {max($rx * $rx + $ry * $ry + $rz * $rz - $along * $along, 0.0)}]
    if {$square < 1e-30} {
        if {$along >= $length} {
            return [expr {log($along / ($along - $length))}]
        }
        return [expr {log(($length - $along) / -$along)}]
    }
    set distance [expr {sqrt($square)}]
    return [expr {[asinh [expr {($length - $along) / $distance}]] + [asinh [expr {$along / $distance}]]}]
}

# two equal strips side by side, Grover's series for p >= w
proc stelix::strip_gmd {p w} {
    set ratio [expr {($w / $p) ** 2}]
    return [expr {exp(log($p) - $ratio / 12 - $ratio ** 2 / 60 - $ratio ** 3 / 168 - $ratio ** 4 / 360)}]
}

proc stelix::mutual_inductance {first second} {
    variable mu0
    variable pi
    variable spiral_gauss
    lassign $first ax1 ay1 ax2 ay2 az awidth athick
    lassign $second bx1 by1 bx2 by2 bz bwidth bthick
    set alength [expr {hypot($ax2 - $ax1, $ay2 - $ay1)}]
    set blength [expr {hypot($bx2 - $bx1, $by2 - $by1)}]
    set aux [expr {($ax2 - $ax1) / $alength}]
    set auy [expr {($ay2 - $ay1) / $alength}]
    set bux [expr {($bx2 - $bx1) / $blength}]
    set buy [expr {($by2 - $by1) / $blength}]
    set dot [expr {$aux * $bux + $auy * $buy}]
    set cross [expr {$aux * $buy - $auy * $bux}]
    set scale [expr {$mu0 / (4 * $pi)}]
    if {abs($dot) < 1e-9} {
        return 0.0
    }

    # parallel
    if {abs($cross) < 1e-9} {
        if {$dot > 0} {
            set sx $bx1
            set sy $by1
        } else {
            set sx $bx2
            set sy $by2
        }
        set offset [expr {($sx - $ax1) * $aux + ($sy - $ay1) * $auy}]
        set side [expr {abs(($sx - $ax1) * $auy - ($sy - $ay1) * $aux)}]
        set height [expr {abs($bz - $az)}]
        if {$height < 1e-12 && $side < 1e-12} {
            set rho [expr {0.2235 * ($awidth + $athick)}]
        } elseif {$height < 1e-12 && $awidth == $bwidth && $side >= $awidth} {
            set rho [strip_gmd $side $awidth]
        } else {
            set rho [expr {hypot($side, $height)}]
        }
        set sum 0.0
        foreach {position sign} [list \
                [expr {$offset + $blength}] 1 $offset -1 \
                [expr {$offset + $blength - $alength}] -1 [expr {$offset - $alength}] 1] {
            set term [expr {$position * [asinh [expr {$position / $rho}]] - hypot($position, $rho)}]
            set sum [expr {$sum + $sign * $term}]
        }
        return [expr {$scale * ($dot > 0 ? 1 : -1) * $sum}]
    }

    # corner in one plane
    if {abs($bz - $az) < 1e-12} {
        foreach {ox oy afar_x afar_y} [list $ax1 $ay1 $ax2 $ay2 $ax2 $ay2 $ax1 $ay1] {
            foreach {bx by bfar_x bfar_y} [list $bx1 $by1 $bx2 $by2 $bx2 $by2 $bx1 $by1] {
                if {hypot($ox - $bx, $oy - $by) < 1e-12} {
                    set far [expr {hypot($afar_x - $bfar_x, $afar_y - $bfar_y)}]
                    set l $alength
                    set m $blength
                    set integral [expr {2 * ($l * [atanh [expr {$m / ($l + $far)}]] + $m * [atanh [expr {$l / ($m + $far)}]])}]
                    return [expr {$scale * $dot * $integral}]
                }
            }
        }
    }

    # general
    set sum 0.0
    foreach {node weight} $spiral_gauss {
        set px [expr {$ax1 + $node * ($ax2 - $ax1)}]
        set py [expr {$ay1 + $node * ($ay2 - $ay1)}]
        set sum [expr {$sum + $weight * [line_integral $px $py $az $bx1 $by1 $bz $bux $buy 0.0 $blength]}]
    }
    return [expr {$scale * $dot * $alength * $sum}]
}

proc stelix::greenhouse {segments} {
    set total 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $segments $i]
        lassign $first x1 y1 x2 y2 z width thickness
        set total [expr {$total + [bar_inductance [expr {hypot($x2 - $x1, $y2 - $y1)}] $width $thickness]}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set total [expr {$total + 2 * [mutual_inductance $first [lindex $segments $j]]}]
        }
    }
    return $total
}

# Segments from LA to LB, w, s, d in um. Each ring is broken on its
# bottom flat with its ends one pitch apart. The LA lead, the jumper
# landings and the underpass share one row, centred as the layout
# generator centres it.
proc stelix::spiral_segments {w s d turns} {
    variable spiral_kit
    variable spiral_tm1_tm2_gap
    variable spiral_lead

    set tangent [expr {sqrt(2.0) - 1.0}]
    set pitch [expr {$w + $s}]
    set lead $spiral_lead
    set thickness2 [expr {[dict get $spiral_kit thickness_tm2] * 1e6}]
    set thickness1 [expr {[dict get $spiral_kit thickness_tm1] * 1e6}]
    set z2 [expr {$thickness2 / 2}]
    set z1 [expr {-$spiral_tm1_tm2_gap - $thickness1 / 2}]

    # centre apothems, outer ring first
    set apothems {}
    for {set k 0} {$k < $turns} {incr k} {
        lappend apothems [expr {$d / 2 + ($turns - $k) * $w + ($turns - $k - 1) * $s - $w / 2}]
    }

    # landing row
    set lowest -1e99
    set highest 1e99
    for {set k 0} {$k < $turns} {incr k} {
        set half_flat [expr {([lindex $apothems $k] - $w / 2) * $tangent}]
        set lowest [expr {max($lowest, -$half_flat - $k * $pitch)}]
        set highest [expr {min($highest, $half_flat - ($k + 1) * $pitch - $w)}]
    }
    set left [expr {($lowest + $highest) / 2}]
    set landings {}
    for {set k 0} {$k <= $turns} {incr k} {
        lappend landings [expr {$left + $k * $pitch + $w / 2}]
    }

    set outer [lindex $apothems 0]
    set port [expr {-$outer - $w / 2 - $lead}]
    set path {}
    lappend path [list [lindex $landings 0] $port [lindex $landings 0] [expr {-$outer}] $z2 $w $thickness2]
    for {set k 0} {$k < $turns} {incr k} {
        set a [lindex $apothems $k]
        set h [expr {$a * $tangent}]
        set points [list [lindex $landings $k] -$a  -$h -$a  -$a -$h  -$a $h  -$h $a \
            $h $a  $a $h  $a -$h  $h -$a  [lindex $landings [expr {$k + 1}]] -$a]
        for {set index 0} {$index + 3 < [llength $points]} {incr index 2} {
            lassign [lrange $points $index [expr {$index + 3}]] x1 y1 x2 y2
            if {hypot($x2 - $x1, $y2 - $y1) > 1e-9} {
                lappend path [list $x1 $y1 $x2 $y2 $z2 $w $thickness2]
            }
        }
        set x [lindex $landings [expr {$k + 1}]]
        if {$k + 1 < $turns} {
            lappend path [list $x -$a $x [expr {-[lindex $apothems [expr {$k + 1}]]}] $z1 $w $thickness1]
        } elseif {$turns == 1} {
            lappend path [list $x -$a $x $port $z2 $w $thickness2]
        } else {
            lappend path [list $x -$a $x $port $z1 $w $thickness1]
        }
    }

    set segments {}
    foreach segment $path {
        set metres {}
        foreach value $segment {
            lappend metres [expr {$value * 1e-6}]
        }
        lappend segments $metres
    }
    return $segments
}

# ==================================================================
# Model and one-port figures
# ==================================================================
#
# Keys of spiral_model (w, s, d in um):
#   inductance     H    current sheet with leads, the L at 17.35 GHz
#   greenhouse     H    Greenhouse sum of the drawn segments
#   l_sheet        H    current sheet alone
#   l_series       H    series L of the ladder
#   r_dc           ohm  at temp_c
#   r_ladder_1, 2  ohm  at temp_c
#   l_ladder_1, 2  H
#   r_low, r_high  ohm  R_s at 6.3 and 17.35 GHz, 27 C
#   tc_metal       1/K
#   c_series       F
#   c_oxide        F    per port
#   c_substrate    F    per port
#   r_substrate    ohm  per port
#   outer_diameter um   flat to flat

proc stelix::spiral_model {w s d turns {temp_c 27}} {
    spiral_model_check $w $s $d $turns
    check_number spiral_model temp_c $temp_c -40 125
    set values [spiral_evaluate $w $s $d $turns]
    if {!([dict get $values r_ladder_1] > 0 && [dict get $values r_ladder_2] > 0
            && [dict get $values l_series] > 0)} {
        error "stelix::spiral_model: no ladder of positive elements meets R_s at the fit points for w $w s $s d $d turns $turns"
    }

    set scale [expr {1 + [dict get $values tc_metal] * ($temp_c - 27.0)}]
    set model [dict create w $w s $s d $d turns $turns temp_c $temp_c]
    foreach name {inductance l_sheet l_series l_ladder_1 l_ladder_2 r_low r_high tc_metal
            c_series c_oxide c_substrate r_substrate} {
        dict set model $name [dict get $values $name]
    }
    foreach name {r_dc r_ladder_1 r_ladder_2} {
        dict set model $name [expr {[dict get $values $name] * $scale}]
    }
    dict set model greenhouse [greenhouse [spiral_segments $w $s $d $turns]]
    dict set model outer_diameter [expr {[dict get $values outer_diameter] * 1e6}]
    return $model
}

# R_s (ohm) of the skin and proximity law at f, 27 C, which the ladder
# stands in for
proc stelix::spiral_skin_resistance {w s d turns f} {
    spiral_model_check $w $s $d $turns
    set values [spiral_evaluate $w $s $d $turns]
    dict with values {}
    set freq_any $f
    set w [expr {$w * 1e-6}]
    foreach {name text} [spiral_resistance_text any] {
        set $name [expr [spiral_tcl_text $text]]
    }
    return $r_any
}

# shunt elements for a netlist, SI units
proc stelix::spiral_shunt {w s d turns} {
    spiral_model_check $w $s $d $turns
    set values [spiral_evaluate $w $s $d $turns]
    set shunt [dict create]
    foreach name {c_series c_oxide c_substrate r_substrate} {
        dict set shunt $name [dict get $values $name]
    }
    return $shunt
}

# series branch
proc stelix::spiral_series {model f} {
    variable pi
    set omega [expr {2 * $pi * $f}]
    set series [list [dict get $model r_dc] [expr {$omega * [dict get $model l_series]}]]
    foreach section {1 2} {
        set series [+ $series [/ {1.0 0.0} [+ \
            [list [expr {1.0 / [dict get $model r_ladder_$section]}] 0.0] \
            [list 0.0 [expr {-1.0 / ($omega * [dict get $model l_ladder_$section])}]]]]]
    }
    return $series
}

# Y11 with LB and sub grounded
proc stelix::spiral_admittance {model f} {
    variable pi
    set omega [expr {2 * $pi * $f}]
    set substrate [list [expr {1.0 / [dict get $model r_substrate]}] [expr {$omega * [dict get $model c_substrate]}]]
    set oxide [list 0.0 [expr {-1.0 / ($omega * [dict get $model c_oxide])}]]
    set shunt [/ {1.0 0.0} [+ $oxide [/ {1.0 0.0} $substrate]]]
    return [+ [+ [/ {1.0 0.0} [spiral_series $model $f]] \
        [list 0.0 [expr {$omega * [dict get $model c_series]}]]] $shunt]
}

proc stelix::spiral_l_q {model f} {
    variable pi
    lassign [/ {1.0 0.0} [spiral_admittance $model $f]] re im
    return [dict create inductance [expr {$im / (2 * $pi * $f)}] q [expr {$im / $re}]]
}

# Im(Y11) zero crossing (Hz), {} if none below 1 THz
proc stelix::spiral_resonance {model} {
    set low 1e8
    set high $low
    while {$high < 1e12} {
        set high [expr {$low * 1.05}]
        if {[lindex [spiral_admittance $model $high] 1] >= 0} {
            break
        }
        set low $high
    }
    if {$high >= 1e12} {
        return {}
    }
    while {$high - $low > 1e-9 * $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [spiral_admittance $model $middle] 1] >= 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# ==================================================================
# ngspice library
# ==================================================================

proc stelix::spiral_library {} {
    set lines {}
    lappend lines "* inductor2.lib  generated by stelix/model/spiral.tcl (stelix::spiral_write_library), do not edit"
    lappend lines ""
    lappend lines "* ------------------------------------------------------------------"
    lappend lines "* Octagonal TopMetal2 spiral, single pi with an R-L ladder"
    lappend lines "* ------------------------------------------------------------------"
    lappend lines "* sub is the kit device's substrate terminal. w, s and d are in"
    lappend lines "* metres as the kit deck writes them. cpar=0 leaves every capacitor"
    lappend lines "* out, for netlists that hold them as elements. The metal resistors"
    lappend lines "* follow the TopMetal temperature coefficients from 27 C whatever"
    lappend lines "* the deck's tnom."
    lappend lines ".subckt inductor2 LA LB sub w=2u s=2.1u d=15.48u nr_r=1 cpar=1"
    foreach {name text} [spiral_equations] {
        lappend lines [format {.param %-16s = {%s}} $name [string map {log( ln(} $text]]
    }
    lappend lines ""
    lappend lines ".model spiral_metal r tnom=27"
    lappend lines "Rdc          LA          series_a    spiral_metal r={r_dc} tc1={tc_metal}"
    lappend lines "Lseries      series_a    series_b    {l_series}"
    lappend lines "Rladder_1    series_b    series_c    spiral_metal r={r_ladder_1} tc1={tc_metal}"
    lappend lines "Lladder_1    series_b    series_c    {l_ladder_1}"
    lappend lines "Rladder_2    series_c    LB          spiral_metal r={r_ladder_2} tc1={tc_metal}"
    lappend lines "Lladder_2    series_c    LB          {l_ladder_2}"
    lappend lines "Cseries      LA          LB          {cpar*c_series}"
    foreach port {a b} node {LA LB} {
        lappend lines [format "%-12s %-11s %-11s {cpar*c_oxide}" Coxide_$port $node substrate_$port]
        lappend lines [format "%-12s %-11s %-11s {cpar*c_substrate}" Csubstrate_$port substrate_$port sub]
        lappend lines [format "%-12s %-11s %-11s {r_substrate}" Rsubstrate_$port substrate_$port sub]
    }
    lappend lines ".ends inductor2"
    return "[join $lines \n]\n"
}

proc stelix::spiral_write_library {path} {
    set handle [open $path w]
    puts -nonewline $handle [spiral_library]
    close $handle
}

# tclsh stelix/model/spiral.tcl --write models/inductor2.lib
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "--write"} {
        puts stderr "usage: tclsh [info script] --write PATH"
        exit 2
    }
    source [file join [file dirname [info script]] .. layout common.tcl]
    stelix::spiral_write_library [lindex $argv 1]
}
