# ------------------------------------------------------------------
# kit.test  Paths into the kit
# ------------------------------------------------------------------

case kit-path {kit_path joins its parts under the kit's libs.tech} -body {
    expr {[stelix::kit_path ngspice models] eq [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
        && [file isdirectory [stelix::kit_path ngspice models]] ? "ok" : [stelix::kit_path ngspice models]}
} -result ok

case kit-path-unset {without PDK_ROOT kit_path and the kit's users fail} -body {
    set kit_saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set kit_messages {}
    foreach script {{stelix::kit_path klayout} {stelix::pad_itf_path} {stelix::hbt_model_folder}
            {stelix::spice_header tt}} {
        catch $script message
        lappend kit_messages $message
    }
    set ::env(PDK_ROOT) $kit_saved
    lsort -unique $kit_messages
} -result {{stelix: PDK_ROOT is not set}}

case kit-path-empty {an empty PDK_ROOT counts as unset} -body {
    set kit_saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
    catch {stelix::kit_path klayout} message
    set ::env(PDK_ROOT) $kit_saved
    set message
} -result {stelix: PDK_ROOT is not set}
