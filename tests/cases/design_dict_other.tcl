# noise_match.tcl case: sets the sizing dict instead of noise_match
set sizing {
    form             pi
    q1_nx            1
    q1_count         11
}
