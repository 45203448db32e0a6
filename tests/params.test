# ------------------------------------------------------------------
# params.test  Generator parameter errors
# ------------------------------------------------------------------

# ==================================================================
# npn_pair
# ==================================================================

case pair-nx-zero {Nx of 0 is refused} -body {
    lindex [error_code_of {stelix::npn_pair npn13G2 0 0.9 1}] 0
} -result Nx

case pair-nx-eleven {Nx of 11 is refused} -body {
    lindex [error_code_of {stelix::npn_pair npn13G2 11 0.9 1}] 0
} -result Nx

case pair-nx-l-five {npn13G2l takes Nx up to 4} -body {
    lindex [error_code_of {stelix::npn_pair npn13G2l 5 2.5 1}] 0
} -result Nx

case pair-nx-text {a garbled Nx is refused} -body {
    lindex [error_code_of {stelix::npn_pair npn13G2 four 0.9 1}] 0
} -result Nx

case pair-le-npn13g2 {npn13G2 takes only le 0.9 um} -body {
    lindex [error_code_of {stelix::npn_pair npn13G2 1 1.0 1}] 0
} -result le

case pair-le-short {npn13G2l le just under 1.0 um is refused} -body {
    lindex [error_code_of {stelix::npn_pair npn13G2l 2 0.995 1}] 0
} -result le

case pair-le-long {npn13G2l le just over 2.5 um is refused} -body {
    lindex [error_code_of {stelix::npn_pair npn13G2l 2 2.505 1}] 0
} -result le

case pair-device-unknown {an unknown device is refused} -body {
    error_code_of {stelix::npn_pair nokit_npn 1 0.9 1}
} -match glob -result {device {*parameter device: 'nokit_npn' is not one of*}}

case pair-rows-three {rows of 3 is refused} -body {
    lindex [error_code_of {stelix::npn_pair npn13G2 1 0.9 3}] 0
} -result rows

case pair-rows-zero {rows of 0 is refused} -body {
    lindex [error_code_of {stelix::npn_pair npn13G2 1 0.9 0}] 0
} -result rows

case pair-limits-accepted {the range ends pass the checks} -body {
    stelix::npn_pair_check npn13G2 10 0.9 2
    stelix::npn_pair_check npn13G2l 4 1.0 1
    stelix::npn_pair_check npn13G2l 1 2.5 1
} -result {}

case pair-message-names {the message names generator and parameter} -body {
    lindex [error_code_of {stelix::npn_pair npn13G2 0 0.9 1}] 1
} -match glob -result {stelix::npn_pair: parameter Nx: 0 is below the least allowed value 1}

# ==================================================================
# guard_ring
# ==================================================================

case ring-width-narrow {a ring just under 0.3 um is refused} -body {
    lindex [error_code_of {stelix::guard_ring {0 0 10 10} 0.295 ptap}] 0
} -result width

case ring-width-wide {a ring just over 10 um is refused} -body {
    lindex [error_code_of {stelix::guard_ring {0 0 10 10} 10.005 ptap}] 0
} -result width

case ring-limits-accepted {the ring width ends pass the checks} -body {
    stelix::guard_ring_check {0 0 1 1} 0.3 ptap
    stelix::guard_ring_check {0 0 10 10} 10.0 ntap
} -result {}

case ring-kind-unknown {an unknown ring kind is refused} -body {
    lindex [error_code_of {stelix::guard_ring {0 0 10 10} 1.0 nokind}] 0
} -result kind

case ring-box-garbled {a box of three numbers is refused} -body {
    lindex [error_code_of {stelix::guard_ring {0 0 10} 1.0 ptap}] 0
} -result box

case ring-box-small {an inside under 1 um is refused} -body {
    lindex [error_code_of {stelix::guard_ring {0 0 0.995 10} 1.0 ptap}] 0
} -result box

case ring-off-grid {a width off the 5 nm grid is refused} -body {
    catch {stelix::guard_ring {0 0 10 10} 0.802 ptap} message
    set message
} -match glob -result {*off the 5 nm grid*}

case ring-gap-narrow {a ring gap just under 0.3 um is refused} -body {
    lindex [error_code_of {stelix::guard_ring {0 0 10 10} 1.0 ptap sub 0.295}] 0
} -result gap

case ring-gap-wide {a ring gap just over half the inside is refused} -body {
    lindex [error_code_of {stelix::guard_ring {0 0 10 10} 1.0 ptap sub 5.005}] 0
} -result gap

case ring-gap-garbled {a garbled ring gap is refused} -body {
    lindex [error_code_of {stelix::guard_ring {0 0 10 10} 1.0 ptap sub wide}] 0
} -result gap

case ring-gap-accepted {the ring gap ends pass the checks} -body {
    stelix::guard_ring_check {0 0 10 10} 1.0 ptap 0.3
    stelix::guard_ring_check {0 0 10 10} 1.0 ptap 5.0
    stelix::guard_ring_name {0 0 10 10} 1.0 ptap sub 2.0
} -result stx_guard_ring_ptap_w10_h10_r1_g2_sub
