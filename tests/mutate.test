# mutate.test -- every mutation of tests/mutate.tcl is caught in its copy, and the unchanged copy
# passes. About 4.5 minutes.

package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] mutate.tcl]

# mutation, then the tests (or the file) among those that must catch it
set ::mutate_expect {
    cgd_printed_x2 fit-6.4
    cjdb_printed_x2 fit-6.4
    gds_printed_x2 fit-6.4
    d_printed_x2 fit-6.4
    rsub_printed_x2 fit-6.4
    cother_printed_x2 fit-6.4
    s_gs_printed_x2 fit-6.4
    s_cs_printed_x2 fit-6.4
    cgd_fit_x2 {fit-1.1 fit-6.4}
    cjdb_fit_x2 {fit-1.1 fit-6.4}
    gds_fit_x2 {fit-1.1 fit-6.4}
    d_fit_x2 {fit-1.1 fit-6.4}
    snode_off {fit-1.7 fit-1.8 fit-6.4}
    gdw_off {fit-1.7 fit-1.9}
    err_tol_50 fit-9.3
    branch_tol_50 fit-9.2
    tone_abs_off post-sign-tone
    dnl_abs_off post-sign-dnl
    inl_abs_off post-sign-inl
    vbp_abs_off post-sign-vbp
    dip_sign {post-sign-sdip post-step-sdip}
    settle_abs_off {post-sign-step post-step-clean}
    settle_sign {post-step-clean post-step-glitch}
    settle_worst_last post-step-glitch
    settle_worst_first post-sign-step
    tail_ns_x2 {post-step-tail post-step-tail-late}
    tail_from_edge {post-step-tail-clean post-step-tail-short}
    tail_abs_off post-step-tail-late
    tail_start_abs_off post-step-tail
    tail_lsb_x2 {post-step-tail post-step-tail-late}
    tail_to_next_fall post-step-tail-late
    tail_worst_last post-step-tail
    pd_band_x2 post-pd-wake
    pd_lsb_255 post-pd-wake
    pd_drift_x10 post-pd-drift-3
    pd_stop_at_first post-pd-wake
    pd_window_to_half post-pd-edge
    pd_slope_per_2us post-pd-drift-ok
    pd_mean_end_off post-pd-current
    sweep_mag_no_w ysw-1.1
    sweep_worst_tt ysw-1.1
    sweep_margin_tt ysw-1.1
    sweep_lk_ignored {ysw-1.1 ysw-1.2}
    sfdr_fund_bin model-1.1
    spur_search_from_2 {spectrum-2.4 spectrum-2.7}
    spur_search_short {spectrum-2.2 spectrum-2.3}
    sfdr_static_code model-1.1c
    cell_c_x2 {model-3.4 model-3.5}
    cell_c_zero {model-3.4 model-3.5}
    pole_g_off model-3.5
    zout_one_side model-3.4
    zout_code_127 model-3.4
    pole_on_off_swapped model-1.4
    clock_rise_end_off stim-1.6
    clock_edge_x2 stim-1.6
    draw_cell_abs_off dc-1.3
    draw_sfdr_abs_off dc-1.5
    draw_pair_off {dc-1.1 dc-1.2}
    twos_wrong_bit logic-3.1
    twos_not_passed logic-3.1
    gate_latch_clk_high logic-3.1
    gate_not_latched logic-3.1
    register_ungated logic-3.1
    drivers_ungated logic-3.1
    drivers_reset logic-3.1
    drivers_start_unknown logic-3.1
    pd_sources_on logic-3.1
    pd_voltage_at_once logic-3.1
    wake_tau_x2 logic-3.1
    wake_from_pd_rise logic-3.1
    wake_tau_x2_model {model-4.1 model-4.2}
    wake_fixed model-4.2
    pd_one_pole_model model-4.2
    flow_untimed_input {flow-7.3 flow-7.6}
    flow_inputs_unlisted flow-7.4
    flow_bus_short flow-7.1
    suite_first_line fit_y22.test
    suite_error_mid post.test
    suite_return post.test
    suite_exit post.test
    suite_cleanup_early post.test
}

test mutate-table {every mutation of tests/mutate.tcl has its test here} -body {
    expr {[lsort [mutate::names]] eq [lsort [dict keys $::mutate_expect]]}
} -result 1

test mutate-none {the copy unchanged: its suite (the copied tests, logic_bench and flow among them) passes} -body {
    dict get [mutate::run none] status
} -result passed

foreach {name expect} $::mutate_expect {
    test mutate-$name "$name is caught by [join $expect {, }]" -body {
        set r [mutate::run $name]
        set missing {}
        foreach e $expect { if {$e ni [dict get $r by]} { lappend missing $e } }
        list [dict get $r status] $missing
    } -cleanup {
        unset -nocomplain r missing e
    } -result {caught {}}
}
unset -nocomplain name expect
file delete -force $mutate::base

cleanupTests
