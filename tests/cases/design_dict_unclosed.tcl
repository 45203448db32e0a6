# noise_match.tcl case: cut off before its closing brace
set noise_match {
    jc_per_emitter   0.000188586
    budget           2.0e-3
    pi               {nx 1 instances 11 emitters 11
