# ------------------------------------------------------------------
# noise_match.tcl  HBT noise parameters and the Q1 noise match
# ------------------------------------------------------------------

namespace eval stelix {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
    variable t_ref     290.0

    # V_CE of the sizing runs
    variable design_vce 1.2

    # drawn emitter area of one npn13G2 emitter (um^2)
    variable emitter_area [expr {0.07 * 0.9}]
}

# ==================================================================
# Nodal analysis
# ==================================================================
#
# A network is a list of elements {kind a b value ?noise?}, kind one
# of r (ohm), g (S), c (F), l (H) or vccs {gm a b control_a
# control_b}. Node 0 is ground. noise is the one-sided current noise
# density (A^2/Hz) of a source across a b; a resistor given the
# keyword thermal gets 4kT/R at the network's temperature.

# Solves A x = b for complex A (list of rows) by elimination. A pivot
# under 1e-12 of the largest entry of A is taken as zero, because a
# matrix that is singular but for rounding leaves such a pivot and a
# solution near 1e16.
proc stelix::complex_solve {matrix rhs} {
    set size [llength $rhs]
    set largest 0.0
    foreach row $matrix {
        foreach entry $row {
            set largest [expr {max($largest, [mod $entry])}]
        }
    }
    set least [expr {1e-12 * $largest}]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best 0.0
        for {set row $column} {$row < $size} {incr row} {
            set value [mod [lindex $matrix $row $column]]
            if {$value > $best} {
                set best $value
                set pivot $row
            }
        }
        if {$best <= $least} {
            error "stelix: singular nodal matrix at column $column"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $rhs $pivot]
            lset rhs $pivot [lindex $rhs $column]
            lset rhs $column $swap
        }
        set reciprocal [/ {1.0 0.0} [lindex $matrix $column $column]]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [* [lindex $matrix $row $column] $reciprocal]
            if {[lindex $factor 0] == 0.0 && [lindex $factor 1] == 0.0} continue
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [- [lindex $matrix $row $k] [* $factor [lindex $matrix $column $k]]]
            }
            lset rhs $row [- [lindex $rhs $row] [* $factor [lindex $rhs $column]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [- $sum [* [lindex $matrix $row $k] [lindex $result $k]]]
        }
        lset result $row [* $sum [/ {1.0 0.0} [lindex $matrix $row $row]]]
    }
    return $result
}

proc stelix::element_admittance {kind value omega} {
    switch -- $kind {
        r { return [list [expr {1.0 / $value}] 0.0] }
        g { return [list $value 0.0] }
        c { return [list 0.0 [expr {$omega * $value}]] }
        l { return [list 0.0 [expr {-1.0 / ($omega * $value)}]] }
        y { return $value }
        default { error "stelix: unknown element kind $kind" }
    }
}

# Y parameters and the short-circuit noise current correlation of the
# two-port between ports {p1 p2} (ground-referred nodes). Returns
# {y {{y11 y12} {y21 y22}} cy {{c11 c12} {c21 c22}}}.
proc stelix::two_port {elements frequency temperature ports} {
    variable boltzmann
    set omega [expr {2 * 3.141592653589793 * $frequency}]

    # node numbering, ports first
    set nodes $ports
    foreach element $elements {
        foreach node [lrange $element 1 2] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
        if {[lindex $element 0] eq "vccs"} {
            foreach node [lrange $element 4 5] {
                if {$node ne "0" && $node ni $nodes} {
                    lappend nodes $node
                }
            }
        }
    }
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    set sources {}
    foreach element $elements {
        lassign $element kind a b value noise
        set ia [lsearch -exact $nodes $a]
        set ib [lsearch -exact $nodes $b]
        if {$kind eq "vccs"} {
            lassign $element - a b gm control_a control_b
            set ca [lsearch -exact $nodes $control_a]
            set cb [lsearch -exact $nodes $control_b]
            foreach {row sign} [list $ia 1.0 $ib -1.0] {
                if {$row < 0} continue
                foreach {column inner} [list $ca 1.0 $cb -1.0] {
                    if {$column < 0} continue
                    lset matrix $row $column [+ [lindex $matrix $row $column] [list [expr {$sign * $inner * $gm}] 0.0]]
                }
            }
            set noise [lindex $element 6]
        } else {
            set y [element_admittance $kind $value $omega]
            foreach {row column sign} [list $ia $ia 1.0 $ib $ib 1.0 $ia $ib -1.0 $ib $ia -1.0] {
                if {$row < 0 || $column < 0} continue
                lset matrix $row $column [+ [lindex $matrix $row $column] [* $y [list $sign 0.0]]]
            }
        }
        if {$noise eq "thermal"} {
            if {$kind ne "r"} {
                error "stelix: thermal noise given to a $kind element"
            }
            set noise [expr {4 * $boltzmann * $temperature / $value}]
        }
        if {$noise ne "" && $noise > 0} {
            lappend sources [list $ia $ib $noise]
        }
    }

    # Kron reduction onto the two ports
    set inner [lrange $nodes 2 end]
    set count [llength $inner]
    set inner_matrix {}
    for {set row 2} {$row < $size} {incr row} {
        lappend inner_matrix [lrange [lindex $matrix $row] 2 end]
    }
    set y {}
    foreach p {0 1} {
        set row {}
        foreach q {0 1} {
            set value [lindex $matrix $p $q]
            if {$count > 0} {
                set column {}
                for {set k 2} {$k < $size} {incr k} {
                    lappend column [lindex $matrix $k $q]
                }
                set solved [complex_solve $inner_matrix $column]
                for {set k 0} {$k < $count} {incr k} {
                    set value [- $value [* [lindex $matrix $p [expr {$k + 2}]] [lindex $solved $k]]]
                }
            }
            lappend row $value
        }
        lappend y $row
    }

    # each source's current into the shorted ports
    set cy [list [list {0.0 0.0} {0.0 0.0}] [list {0.0 0.0} {0.0 0.0}]]
    foreach source $sources {
        lassign $source ia ib density
        set injection [lrepeat $size {0.0 0.0}]
        if {$ia >= 0} { lset injection $ia {-1.0 0.0} }
        if {$ib >= 0} { lset injection $ib {1.0 0.0} }
        set voltages [lrepeat $size {0.0 0.0}]
        if {$count > 0} {
            set solved [complex_solve $inner_matrix [lrange $injection 2 end]]
            for {set k 0} {$k < $count} {incr k} {
                lset voltages [expr {$k + 2}] [lindex $solved $k]
            }
        }
        set port_current {}
        foreach p {0 1} {
            set current [- [lindex $injection $p]]
            for {set k 2} {$k < $size} {incr k} {
                set current [+ $current [* [lindex $matrix $p $k] [lindex $voltages $k]]]
            }
            lappend port_current $current
        }
        foreach p {0 1} {
            foreach q {0 1} {
                set term [* [* [lindex $port_current $p] [conj [lindex $port_current $q]]] [list $density 0.0]]
                lset cy $p $q [+ [lindex $cy $p $q] $term]
            }
        }
    }
    return [dict create y $y cy $cy]
}

# Noise parameters of a two-port (reference paper Section III-A,
# equations 2 to 4). R_n, G_n and C_r + j C_i = <e_n i_n*> are
# normalised to 4 k 290. Y_s,opt is in S.
proc stelix::noise_parameters {port} {
    variable boltzmann
    variable t_ref
    set y  [dict get $port y]
    set cy [dict get $port cy]
    set y11 [lindex $y 0 0]
    set y21 [lindex $y 1 0]
    set b [- [/ {1.0 0.0} $y21]]
    set d [* $y11 $b]

    # chain form e_n = B i_2, i_n = i_1 + D i_2
    set c11 [lindex $cy 0 0]
    set c12 [lindex $cy 0 1]
    set c21 [lindex $cy 1 0]
    set c22 [lindex $cy 1 1]
    set bc [conj $b]
    set dc [conj $d]
    set ee [* [* $b $c22] $bc]
    set ii [+ [+ [+ $c11 [* $c12 $dc]] [* $d $c21]] [* [* $d $c22] $dc]]
    set ei [* $b [+ $c21 [* $c22 $dc]]]

    set norm [expr {4 * $boltzmann * $t_ref}]
    set rn [expr {[lindex $ee 0] / $norm}]
    set gn [expr {[lindex $ii 0] / $norm}]
    set cr [expr {[lindex $ei 0] / $norm}]
    set ci [expr {[lindex $ei 1] / $norm}]
    set radicand [expr {$rn * $gn - $ci * $ci}]
    if {$rn <= 0 || $radicand <= 0} {
        error "stelix: noise parameters have no real optimum (Rn $rn, Rn Gn - Ci^2 $radicand)"
    }
    set fmin [expr {1 + 2 * ($cr + sqrt($radicand))}]
    set gsopt [expr {sqrt($gn / $rn - ($ci / $rn) ** 2)}]
    set bsopt [expr {$ci / $rn}]
    return [dict create rn $rn gn $gn cr $cr ci $ci fmin $fmin \
        nfmin_db [expr {10 * log10($fmin)}] gsopt $gsopt bsopt $bsopt \
        ysopt [list $gsopt $bsopt] y $y]
}

# noise factor of the two-port from source admittance ys
proc stelix::noise_factor {parameters ys} {
    lassign $ys gs bs
    dict with parameters {}
    return [expr {1 + ($gn + ($gs * $gs + $bs * $bs) * $rn + 2 * ($gs * $cr - $bs * $ci)) / $gs}]
}

proc stelix::reflection {z {z0 50.0}} {
    return [/ [- $z [list $z0 0.0]] [+ $z [list $z0 0.0]]]
}

# ==================================================================
# Small-signal Pi model of an npn13G2 from its operating point
# ==================================================================

# Operating point of npn13G2 (Nx) at collector current ic and vce.
# Returns the VBIC conductances and capacitances, the access
# resistances at the device temperature, the currents and the device
# temperature rise.
proc stelix::hbt_operating_point {nx ic corner folder {vce ""} {temp ""}} {
    variable design_vce
    variable operating_points
    if {$vce eq ""} {
        set vce $design_vce
    }
    check_integer hbt_operating_point nx $nx 1 10
    check_number hbt_operating_point ic $ic 1e-7 0.05
    set key [list $nx $ic $corner $vce $temp]
    if {[info exists operating_points] && [dict exists $operating_points $key]} {
        return [dict get $operating_points $key]
    }
    set header [spice_header $corner $temp]
    set deck "* npn13G2 operating point for the noise match
$header
Vc c 0 $vce
Ib 0 b dc 1u
Vsense b bs 0
Xq c bs 0 0 npn13G2 Nx=$nx
.control
set num_threads = 1
let target = $ic
let ibias = target / 500
let step = 0
repeat 60
  alter ib dc = ibias
  op
  let ratio = target / (-i(vc))
  let ibias = ibias * ratio
  let step = step + 1
  if abs(ratio - 1) < 1e-6
    break
  end
end
alter ib dc = ibias
op
let q = @q.xq.qnpn13g2\[ic\]
echo \"ic = \$&q\"
foreach name ib vbe vbc gm go gpi gmu gx cbe cbex cbc cbcx cbep cbcp p
  let value = @q.xq.qnpn13g2\[\$name\]
  echo \"\$name = \$&value\"
end
let dt = v(xq.t)
echo \"dt = \$&dt\"
showmod q.xq.qnpn13g2 : rbx re rcx rci rbp rs xrb xre xrc xrs tnom cbeo cbco rth
.endc
.end"
    set output [spice_run $folder op_nx${nx} $deck]
    set figures [spice_figures $output {ic ib vbe gm go gpi gmu gx cbe cbex cbc cbcx cbep cbcp p dt}]
    if {abs([dict get $figures ic] / $ic - 1) > 1e-3} {
        error "stelix: operating point missed ic $ic (got [dict get $figures ic])"
    }

    # model card values at tnom, from showmod
    foreach name {rbx re rcx rci rbp rs xrb xre xrc xrs tnom cbeo cbco rth} {
        if {![regexp -line "^\\s*$name\\s+(\\S+)\\s*$" $output - value] || ![string is double -strict $value]} {
            error "stelix: showmod printed no $name"
        }
        dict set figures card_$name $value
    }

    # access resistances at the device temperature
    set tamb [expr {([spice_temperature $corner $temp]) + 273.15}]
    set tdev [expr {$tamb + [dict get $figures dt]}]
    set ratio [expr {$tdev / ([dict get $figures card_tnom] + 273.15)}]
    dict set figures rbx [expr {[dict get $figures card_rbx] * $ratio ** [dict get $figures card_xrb]}]
    dict set figures re  [expr {[dict get $figures card_re] * $ratio ** [dict get $figures card_xre]}]
    dict set figures rcx [expr {[dict get $figures card_rcx] * $ratio ** [dict get $figures card_xrc]}]
    dict set figures rci [dict get $figures card_rci]
    dict set figures rbp [dict get $figures card_rbp]
    dict set figures rs  [expr {[dict get $figures card_rs] * $ratio ** [dict get $figures card_xrs]}]
    dict set figures rbi [expr {1.0 / [dict get $figures gx]}]
    dict set figures cbeo [dict get $figures card_cbeo]
    dict set figures cbco [dict get $figures card_cbco]

    # substrate network of the kit's npn13G2 subcircuit
    dict set figures rsub [expr {300.0 + 100.0 * $nx}]
    dict set figures csub [expr {2.30e-14 - 1.50e-15 * $nx}]
    dict set figures tdev $tdev
    dict set figures tamb $tamb
    dict set figures nx $nx
    dict set figures vce $vce
    dict set operating_points $key $figures
    return $figures
}

proc stelix::spice_temperature {corner temp} {
    if {$temp ne ""} {
        return $temp
    }
    return [dict get [spice_corner $corner] temp]
}

proc stelix::pi_noisy {name sources} {
    return [expr {$name in $sources ? "thermal" : ""}]
}

# Pi network of one device between b, c and e. sources lists the
# noise sources kept: rbx rbi re rc rsub ib ic (the second
# reference's study switches them off in turn).
proc stelix::hbt_pi_elements {op {sources {rbx rbi re rc rsub ib ic}} {prefix q} {nodes {b c e}}} {
    variable charge
    dict with op {}
    lassign $nodes b c e
    set bx ${prefix}_bx
    set bi ${prefix}_bi
    set ei ${prefix}_ei
    set ci ${prefix}_ci
    set bp ${prefix}_bp
    set elements {}
    lappend elements [list r $b  $bx $rbx [pi_noisy rbx $sources]]
    lappend elements [list r $bx $bi $rbi [pi_noisy rbi $sources]]
    lappend elements [list r $ei $e  $re  [pi_noisy re  $sources]]
    lappend elements [list r $ci $c  [expr {$rcx + $rci}] [pi_noisy rc $sources]]
    lappend elements [list g $bi $ei $gpi [expr {"ib" in $sources ? 2 * $charge * abs($ib) : ""}]]
    lappend elements [list c $bi $ei $cbe]
    if {$cbex > 0} { lappend elements [list c $bx $ei $cbex] }
    lappend elements [list g $bi $ci $gmu]
    lappend elements [list c $bi $ci $cbc]
    if {$cbcx > 0} { lappend elements [list c $bx $ci $cbcx] }
    lappend elements [list c $bx $bp $cbep]
    lappend elements [list r $bp $ci $rbp]
    lappend elements [list c $bp ${prefix}_si $cbcp]
    lappend elements [list r ${prefix}_si ${prefix}_s1 $rs [pi_noisy rsub $sources]]
    lappend elements [list r ${prefix}_s1 0 $rsub [pi_noisy rsub $sources]]
    lappend elements [list c ${prefix}_s1 0 $csub]
    lappend elements [list c $b $e $cbeo]
    lappend elements [list c $b $c $cbco]
    lappend elements [list vccs $ci $ei $gm $bi $ei [expr {"ic" in $sources ? 2 * $charge * abs($ic) : ""}]]
    if {$go != 0} { lappend elements [list g $ci $ei $go] }
    return $elements
}

# n parallel copies of a device share the nodes b, c, e, so every
# admittance and noise density scales by n
proc stelix::hbt_scale_elements {elements count} {
    set scaled {}
    foreach element $elements {
        lassign $element kind a b value noise
        switch -- $kind {
            r {
                set value [expr {$value / double($count)}]
            }
            g - c {
                set value [expr {$value * $count}]
                if {$noise ne "" && $noise ne "thermal"} { set noise [expr {$noise * $count}] }
            }
            vccs {
                set element [lreplace $element 3 3 [expr {[lindex $element 3] * $count}]]
                set noise [lindex $element 6]
                if {$noise ne ""} { set element [lreplace $element 6 6 [expr {$noise * $count}]] }
                lappend scaled $element
                continue
            }
        }
        lappend scaled [list $kind $a $b $value $noise]
    }
    return $scaled
}

# Noise parameters and Y of a common-emitter device, with an optional
# emitter inductance (lossless) or any list of extra elements on e
proc stelix::hbt_noise {op count frequency {emitter_inductance 0} {sources {rbx rbi re rc rsub ib ic}}} {
    set elements [hbt_scale_elements [hbt_pi_elements $op $sources] $count]
    if {$emitter_inductance > 0} {
        lappend elements [list l e 0 $emitter_inductance]
    } else {
        set elements [lmap element $elements {
            lmap field $element {expr {$field eq "e" ? 0 : $field}}
        }]
    }
    set port [two_port $elements $frequency [dict get $op tdev] {b c}]
    return [noise_parameters $port]
}

# input admittance with the collector loaded by yl (default a short)
proc stelix::input_admittance {y {yl {0.0 0.0}}} {
    lassign $y row1 row2
    lassign $row1 y11 y12
    lassign $row2 y21 y22
    if {[lindex $yl 0] == 0.0 && [lindex $yl 1] == 0.0} {
        return $y11
    }
    return [- $y11 [/ [* $y12 $y21] [+ $y22 $yl]]]
}

# ==================================================================
# Q1 sizing
# ==================================================================

# Emitter count of Q1 from its current budget at a current per
# emitter, as instances of Nx emitters. At least four instances
# spread the kit's 10 % area mismatch of each instance. The largest
# Nx whose count comes within 5 % of the wanted one is taken, or else
# the nearest count.
proc stelix::emitter_count {budget per_emitter {least_instances 4} {tolerance 0.05}} {
    check_number emitter_count budget $budget 1e-5 0.05
    check_number emitter_count per_emitter $per_emitter 1e-6 0.01
    set wanted [expr {$budget / $per_emitter}]
    set nearest {}
    set chosen {}
    for {set nx 10} {$nx >= 1} {incr nx -1} {
        set instances [expr {max($least_instances, round($wanted / $nx))}]
        set total [expr {$instances * $nx}]
        set error [expr {abs($total - $wanted) / $wanted}]
        if {$chosen eq "" && $error <= $tolerance} {
            set chosen [list $nx $instances $total]
        }
        if {$nearest eq "" || $error < [lindex $nearest 3] - 1e-9} {
            set nearest [list $nx $instances $total $error]
        }
    }
    if {$chosen eq ""} {
        set chosen [lrange $nearest 0 2]
    }
    lassign $chosen nx instances total
    return [dict create nx $nx instances $instances emitters $total wanted $wanted]
}

# Re{Z_in} - Re{Zs_opt} with L_E. Equal real parts of the admittances
# have no root at any density of the kit's npn13G2 (Re{Y_in} peaks
# under G_s,opt), so the condition is held on the impedances, where
# Re{Z_in} grows as about omega_T L_E and the root is single.
proc stelix::real_part_gap {op count frequency inductance yl} {
    set parameters [hbt_noise $op $count $frequency $inductance]
    set zin [/ {1.0 0.0} [input_admittance [dict get $parameters y] $yl]]
    set zopt [/ {1.0 0.0} [dict get $parameters ysopt]]
    return [expr {[lindex $zin 0] - [lindex $zopt 0]}]
}

# L_E (H) for Re{Z_in} = Re{Zs_opt} at frequency. The first sign
# change upward from low is bracketed in steps of 10 %, because
# Re{Z_in} peaks and falls again where L_E nears resonance with C_pi.
proc stelix::emitter_inductance {op count frequency {low 2e-12} {high 2e-9} {yl {0.0 0.0}}} {
    set dlow [real_part_gap $op $count $frequency $low $yl]
    if {$dlow >= 0} {
        error "stelix: Re{Z_in} already exceeds Re{Zs_opt} at L_E $low H"
    }
    set found 0
    for {set next [expr {$low * 1.1}]} {$next <= $high} {set next [expr {$next * 1.1}]} {
        set dnext [real_part_gap $op $count $frequency $next $yl]
        if {$dnext >= 0} {
            set high $next
            set found 1
            break
        }
        set low $next
        set dlow $dnext
    }
    if {!$found && [real_part_gap $op $count $frequency $high $yl] >= 0} {
        set found 1
    }
    if {!$found} {
        error "stelix: Re{Z_in} stays under Re{Zs_opt} up to L_E $high H"
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set dmiddle [real_part_gap $op $count $frequency $middle $yl]
        if {$dmiddle * $dlow > 0} {
            set low $middle
            set dlow $dmiddle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# ==================================================================
# Noise source study
# ==================================================================
#
# The second reference's Table II and Fig. 2: the sources of the Pi
# model are switched off one after another in its order (r_bi, r_bx,
# r_e, r_c, then the collector shot noise i_n2), and each step's fall
# of F_min - 1 and of R_n is that source's share. The base shot noise
# i_n1 holds what is left at the end, so the shares sum to 100 %. The
# substrate resistors, which the reference's model lacks, go after r_c.

namespace eval stelix {
    variable noise_sources {rbi rbx re rc rsub ib ic}
    variable noise_study_order {rbi rbx re rc rsub ic}
}

proc stelix::noise_contributions {op count frequency} {
    variable noise_sources
    variable noise_study_order
    set all [hbt_noise $op $count $frequency 0 $noise_sources]
    set excess [expr {[dict get $all fmin] - 1}]
    set rn [dict get $all rn]
    set shares [dict create]
    set kept $noise_sources
    set previous $all
    foreach source $noise_study_order {
        set kept [lsearch -all -inline -not -exact $kept $source]
        set next [hbt_noise $op $count $frequency 0 $kept]
        dict set shares $source [dict create \
            fmin [expr {100 * ([dict get $previous fmin] - [dict get $next fmin]) / $excess}] \
            rn   [expr {100 * ([dict get $previous rn] - [dict get $next rn]) / $rn}]]
        set previous $next
    }
    dict set shares ib [dict create \
        fmin [expr {100 * ([dict get $previous fmin] - 1) / $excess}] \
        rn   [expr {100 * [dict get $previous rn] / $rn}]]
    return [dict create all $all shares $shares]
}

# ==================================================================
# Step 2 of make size
# ==================================================================

# First stage of each input form: the pi form at J_C,opt, the L-match
# form at the density where Re{Zs_opt} falls to the pad's real part
proc stelix::noise_match_forms {jcopt_rows budget corner folder} {
    set per_emitter [dict get [jcopt_optimum $jcopt_rows npn13G2 10 0.9 $corner] ic_per_emitter_ma]
    set per_emitter [expr {$per_emitter * 1e-3}]
    set forms [dict create jc_per_emitter $per_emitter budget $budget]
    foreach form {pi l_match} {
        if {$form eq "pi"} {
            set density $per_emitter
        } else {
            set density [l_match_density $budget $per_emitter $corner $folder]
        }
        set stage [first_stage $budget $density $corner $folder]
        set noise [dict get $stage noise]
        set record [dict create]
        foreach key {nx instances emitters per_emitter l_e zs_opt} {
            dict set record $key [dict get $stage $key]
        }
        foreach key {rn gn cr ci fmin nfmin_db gsopt bsopt} {
            dict set record $key [dict get $noise $key]
        }
        dict set forms $form $record
    }
    return $forms
}

# A dict as a Tcl file that sets variable, one key a line
proc stelix::write_dict_file {path variable comment value} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# [file tail $path]  $comment"
    puts $handle "set $variable {"
    dict for {key item} $value {
        puts $handle [format "    %-16s %s" [list $key] [list $item]]
    }
    puts $handle "}"
    close $handle
}

proc stelix::read_dict_file {path variable} {
    if {![file exists $path]} {
        error "stelix: no file $path"
    }
    unset -nocomplain $variable
    source $path
    if {![info exists $variable]} {
        error "stelix: $path sets no $variable"
    }
    if {[catch {dict size [set $variable]}]} {
        error "stelix: $path does not hold a dict $variable"
    }
    return [set $variable]
}

# Table of the source study for Q1 of a sizing file, at 1 and
# 17.35 GHz
proc stelix::noise_study {sizing_path folder} {
    set sizing [read_dict_file $sizing_path sizing]
    set nx [dict get $sizing q1_nx]
    set count [dict get $sizing q1_count]
    set op [hbt_operating_point $nx [expr {[dict get $sizing i1] / $count}] tt $folder]
    set lines [list [format "noise_study: Q1 %d x Nx %d at %.3f mA, tt, current gain %.0f" $count $nx \
        [expr {[dict get $sizing i1] * 1e3}] [expr {[dict get $op ic] / [dict get $op ib]}]]]
    foreach frequency {1e9 17.35e9} {
        set study [noise_contributions $op $count $frequency]
        lappend lines [format "noise_study: %.2f GHz  NF_min %.3f dB  Rn %.2f ohm" [expr {$frequency / 1e9}] \
            [dict get $study all nfmin_db] [dict get $study all rn]]
        dict for {source share} [dict get $study shares] {
            lappend lines [format "noise_study:   %-5s F_min - 1 %6.1f %%  Rn %6.1f %%" $source \
                [dict get $share fmin] [dict get $share rn]]
        }
    }
    return [join $lines \n]
}

# tclsh stelix/design/noise_match.tcl --jcopt CSV --write PATH ?--budget A?
# tclsh stelix/design/noise_match.tcl --study SIZING
proc stelix::noise_match_main {arguments} {
    if {[lindex $arguments 0] eq "--study"} {
        if {[llength $arguments] != 2} {
            error "usage: tclsh stelix/design/noise_match.tcl --study SIZING"
        }
        puts [noise_study [lindex $arguments 1] build/design/noise_study]
        return
    }
    variable lna_budget
    set options [dict create --jcopt build/design/jcopt.csv --write build/design/noise_match.tcl \
        --budget [dict get $lna_budget i1] --corner tt]
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "usage: tclsh stelix/design/noise_match.tcl ?--jcopt CSV? ?--write PATH? ?--budget A?"
        }
        dict set options $name $value
    }
    set rows [jcopt_read [dict get $options --jcopt]]
    set forms [noise_match_forms $rows [dict get $options --budget] [dict get $options --corner] build/design/noise_match]
    write_dict_file [dict get $options --write] noise_match \
        "generated by stelix/design/noise_match.tcl (make size), do not edit" $forms
    foreach form {pi l_match} {
        set record [dict get $forms $form]
        puts [format "noise_match: %-7s %2d x Nx %2d  %.3f mA an emitter  L_E %.1f pH  Zs_opt %.1f %+.1f ohm  NF_min %.3f dB" \
            $form [dict get $record instances] [dict get $record nx] [expr {[dict get $record per_emitter] * 1e3}] \
            [expr {[dict get $record l_e] * 1e12}] {*}[dict get $record zs_opt] [dict get $record nfmin_db]]
    }
}

# tclsh stelix/design/noise_match.tcl ..., from the project root
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] main.tcl]
    stelix_step_main [info script] stelix::noise_match_main
}
