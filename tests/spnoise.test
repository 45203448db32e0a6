# ------------------------------------------------------------------
# spnoise.test  Noise-enabled .sp against .noise at 290 K
# ------------------------------------------------------------------

set spnoise_runs [dict create]

# Noise-enabled .sp of the rppd pad at slow_hot (85 C) at 17.35 GHz.
# The nf290 lines run on the 50 ohm NF, which they read as nfmin.
proc spnoise_sp {label bench} {
    set lines [list "* rppd pad, noise-enabled .sp" [stelix::spice_header slow_hot] \
        ".include [file normalize tests/cases/lnabench_rppd_pad.spice]" \
        "Xdut   in out 0 0 0 0 0 lna" \
        "Vin    in  0 dc 0 ac 1 portnum 1 z0 50" \
        "Vout   out 0 dc 0 ac 0 portnum 2 z0 50" \
        "Bkelvin kelvin 0 v = temper + 273.15" \
        "Rkelvin kelvin 0 1" \
        ".control" \
        "set num_threads = 1" \
        "op" \
        "set kelvin = \$&kelvin" \
        "sp lin 1 17.35g 17.35g 1" \
        "let nf_sp = real(nf)" \
        "let loss = (1 - mag(S_2_2)^2) / mag(S_2_1)^2" \
        "let loss_db = 10 * log10(loss)" \
        "echo \"nf_sp_db = \$&nf_sp\"" \
        "echo \"loss_db = \$&loss_db\"" \
        "echo \"kelvin = \$kelvin\"" \
        "let nfmin = nf" \
        [bench_lines $bench nf290] \
        "echo \"nf290_db = \$&nfmin_db\"" \
        ".endc" ".end"]
    set output [stelix::spice_run [tcltest::makeDirectory spnoise_$label] pad [join $lines \n]]
    return [stelix::spice_figures $output {nf_sp_db loss_db kelvin nf290_db}]
}

# noise.sp on the same pad through signoff at slow_hot
proc spnoise_noise {} {
    if {![dict exists $::spnoise_runs noise]} {
        dict set ::spnoise_runs noise [stelix::bench_figures [standin_signoff noise rppd_pad slow_hot]]
    }
    return [dict get $::spnoise_runs noise]
}

proc spnoise_once {label bench} {
    if {![dict exists $::spnoise_runs $label]} {
        dict set ::spnoise_runs $label [spnoise_sp $label $bench]
    }
    return [dict get $::spnoise_runs $label]
}

# a copy of the J_C,opt bench with a patch of tests/faults applied
proc spnoise_patched_bench {name} {
    set copy [tcltest::makeDirectory spnoise_$name]
    file mkdir [file join $copy benches design]
    file copy -force benches/design/jcopt.sp [file join $copy benches design jcopt.sp]
    exec patch -s -p1 -d $copy -i [file normalize tests/faults/$name.patch]
    return [file join $copy benches design jcopt.sp]
}

# ==================================================================
# The .sp figure referred to 290 K
# ==================================================================

# At 358.15 K the pad's loss of about 3 dB reads 0.47 dB higher from
# 290 K, so a missing referral fails both the first case and the
# second.
case spnoise-pad-converted {.sp NF of the rppd pad at 85 C referred to 290 K equals .noise within 0.01 dB} -body {
    set sp [spnoise_once bench benches/design/jcopt.sp]
    set noise [spnoise_noise]
    puts "    rppd pad at 85 C: .sp [dict get $sp nf_sp_db] dB, referred [dict get $sp nf290_db] dB,\
        .noise [dict get $noise nf_min_db] to [dict get $noise nf_max_db] dB, loss [dict get $sp loss_db] dB"
    list [near [dict get $sp nf290_db] [dict get $noise nf_min_db] 0.01] \
        [near [dict get $sp nf290_db] [dict get $noise nf_max_db] 0.01]
} -result {ok ok}

case spnoise-pad-unconverted {.sp NF of the rppd pad at 85 C as printed differs from .noise by more than 0.3 dB} -body {
    set sp [spnoise_once bench benches/design/jcopt.sp]
    expr {abs([dict get $sp nf_sp_db] - [dict get [spnoise_noise] nf_max_db]) > 0.3}
} -result 1

# The .sp figure is the loss at the circuit temperature, and the
# referral 1 + (L - 1) T / 290 by hand
case spnoise-pad-hand {.sp NF equals the pad's available loss, and the referred figure 1 + (L - 1) T / 290, within 0.01 dB} -body {
    set sp [spnoise_once bench benches/design/jcopt.sp]
    set loss [expr {10 ** ([dict get $sp loss_db] / 10.0)}]
    set hand [expr {10 * log10(1 + ($loss - 1) * [dict get $sp kelvin] / 290.0)}]
    list [near [dict get $sp nf_sp_db] [dict get $sp loss_db] 0.01] [near [dict get $sp nf290_db] $hand 0.01] \
        [near [dict get $sp kelvin] 358.15 1e-6]
} -result {ok ok ok}

case spnoise-fault-no-nf290 {the J_C,opt bench without its referral reads the pad more than 0.3 dB off .noise} -body {
    set sp [spnoise_once no_nf290 [spnoise_patched_bench jcopt_no_nf290]]
    expr {abs([dict get $sp nf290_db] - [dict get [spnoise_noise] nf_max_db]) > 0.3}
} -result 1
