# noise_match.tcl case: a budget and one form
set noise_match {
    budget           2.0e-3
    pi               {nx 1 instances 11 l_e 2.48e-10 zs_opt {127.4 129.0}}
}
