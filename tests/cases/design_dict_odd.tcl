# noise_match.tcl case: the dict has a key without its value
set noise_match {
    jc_per_emitter   0.000188586
    budget           2.0e-3
    pi
}
