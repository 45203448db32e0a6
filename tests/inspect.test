# ------------------------------------------------------------------
# inspect.test  Pair checks on planted probe files
# ------------------------------------------------------------------

proc probe_case {name} {
    return [stelix::read_probe [file join tests cases $name.probe]]
}

# ==================================================================
# Centroid
# ==================================================================

case centroid-balanced {a clean ABBA row has no centroid error} -body {
    stelix::pair_centroid_error [probe_case pair_row]
} -result 0.0

case centroid-inside {4 nm off along x passes} -body {
    set devices [probe_case pair_shift_x_inside]
    list [stelix::pair_centroid_error $devices] [stelix::pair_centroid_ok $devices]
} -result {4.0 1}

case centroid-past-x {5 nm off along x fails} -body {
    set devices [probe_case pair_shift_x_past]
    list [stelix::pair_centroid_error $devices] [stelix::pair_centroid_ok $devices]
} -result {5.0 0}

case centroid-past-y {5 nm off along y fails} -body {
    set devices [probe_case pair_shift_y_past]
    list [stelix::pair_centroid_error $devices] [stelix::pair_centroid_ok $devices]
} -result {5.0 0}

case centroid-larger-y {4 nm along x and 5 along y gives 5} -body {
    stelix::pair_centroid_error [probe_case pair_shift_xy_past]
} -result 5.0

case centroid-larger-x {5 nm along x and 4 along y gives 5} -body {
    stelix::pair_centroid_error [probe_case pair_shift_yx_past]
} -result 5.0

case centroid-unbalanced {a lost B device is an error} -body {
    stelix::pair_centroid_error [probe_case pair_unbalanced]
} -returnCodes error -match glob -result {*unbalanced, 2 devices on A and 1 on B}

# ==================================================================
# Row ends
# ==================================================================

case ends-clean {dummies at both ends pass} -body {
    stelix::pair_row_end_faults [probe_case pair_row]
} -result {}

case ends-right-first {an A at the right end, listed first} -body {
    stelix::pair_row_end_faults [probe_case pair_end_first]
} -result a5

case ends-right-last {an A at the right end, listed last} -body {
    stelix::pair_row_end_faults [probe_case pair_end_last]
} -result a5

case ends-left {a B at the left end} -body {
    stelix::pair_row_end_faults [probe_case pair_end_left]
} -result b0

# ==================================================================
# Missing and garbled input
# ==================================================================

case probe-missing {a missing probe file fails} -body {
    stelix::read_probe tests/cases/nothing_here.probe
} -returnCodes error -match glob -result {*is missing}

case probe-fields {a line with a lost field fails} -body {
    probe_case pair_garbled_fields
} -returnCodes error -match glob -result {*line 4 is garbled*}

case probe-number {a line with a bad coordinate fails} -body {
    probe_case pair_garbled_number
} -returnCodes error -match glob -result {*line 4 has a bad coordinate*}

case probe-empty {a probe with no device fails} -body {
    stelix::parse_probe "# nothing\n"
} -returnCodes error -match glob -result {*holds no device}

case figures-garbled {a figure that is not a number fails} -body {
    stelix::bench_figures "vos_nx1_mv = nan\n"
} -returnCodes error -match glob -result {*garbled figure*}

case figures-missing {a figure the bench did not print fails} -body {
    stelix::bench_figure [stelix::bench_figures "ratio_nx1 = 1.0\n"] vos_nx1_mv
} -returnCodes error -match glob -result {*printed no vos_nx1_mv}
