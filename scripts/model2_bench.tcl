#!/usr/bin/env tclsh
# The release-2 model bench: block runs of the release-2 cells for the
# model's parameters, the model and the transistors at the same DC levels,
# and their agreement on the gain.
#
# Usage: tclsh scripts/model2_bench.tcl             (as signoff's command)
#        tclsh scripts/model2_bench.tcl parameters LOG OUT.svh VDD VCM
# As the command it reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_VDD and SIGNOFF_VCM, and works in SIGNOFF_DIR.

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval model2 {
    namespace path {::model ::measure}
}

# One record of a tag, with the given number of values.
proc model2::single {lines tag count} {
    set found [measure::records $lines $tag $count]
    if {[llength $found] != 1} {
        fail "one '$tag' record needed, [llength $found] found"
    }
    return [lindex $found 0]
}

proc model2::positive {args} {
    foreach {name value} $args {
        if {!($value > 0)} {
            fail "$name is $value, not positive"
        }
    }
}

# PARAMETERS
# The model's parameter list from the block runs' records:
#   model_network_p: G_IN_PATH C_IN G_F_PATH C_F C_SUM_NODE C_AMP_NODE     (and _n)
#   model_filter_p: G_FILTER C_FILTER                                      (and _n)
#   model2_miller_p: C_M R_Z                                               (and _n)
#   model2_op: CM V_AMP V_SUM V_OTA V_STAGE V_DRIVER CM_OUT   (one each for three input CMs)
#   model2_gm: CM GM GM_POLE
#   model2_input: CM G_IN C_I R_ON_IN
#   model2_stage: G_O C_O R_ON_OUT
#   model2_driver_in: GM2 C_INPUT                 (C_INPUT with the Miller branch)
#   model2_driver_out: G_O2 C_O2 C_MILLER         (C_MILLER as C_INPUT sees it)
#   model2_loads: C_LOADS                         (CMFB and RRL sense inputs)
#   model2_rrl: I_START I_STOP V_START V_STOP     (injected current against sensed step)
#   model_noise: NV_PER_RTHZ
# The model is one half of the differential circuit, so it takes the mean of
# the two halves, and reports the largest difference between them.
proc model2::parameters {lines} {
    set noise [measure::records $lines model_noise: 1]
    if {[llength $noise] != 1} {
        fail "one 'model_noise:' record needed"
    }
    lassign [halves $lines] network mismatch
    dict with network {}

    # driver's Miller branch, a side
    foreach side {p n} {
        lassign [single $lines model2_miller_$side: 2] c_m($side) r_z($side)
        positive "c_m of side $side" $c_m($side) "r_z of side $side" $r_z($side)
    }
    set c_m_mean [expr {0.5 * ($c_m(p) + $c_m(n))}]
    set r_z_mean [expr {0.5 * ($r_z(p) + $r_z(n))}]
    set mismatch [expr {max($mismatch, 200.0 * abs($c_m(p) - $c_m(n)) / ($c_m(p) + $c_m(n)),
                            200.0 * abs($r_z(p) - $r_z(n)) / ($r_z(p) + $r_z(n)))}]

    # stage 1 at three input CMs
    set cms [cm_columns $lines {model2_op: {v_amp v_sum v_ota v_stage v_driver cm_out}
        model2_gm: {gm gm_pole} model2_input: {g_in c_i r_on_in}} column]
    foreach name {gm gm_pole c_i r_on_in} {
        foreach value $column($name) {
            positive "$name at an input CM" $value
        }
    }

    # stage 1's output, the driver and the loads on ampp/ampn
    lassign [single $lines model2_stage: 3] g_o c_o r_on_out
    lassign [single $lines model2_driver_in: 2] gm2 c_input
    lassign [single $lines model2_driver_out: 3] g_o2 c_o2 c_miller
    lassign [single $lines model2_loads: 1] c_loads
    positive g_o $g_o c_o $c_o r_on_out $r_on_out gm2 $gm2 g_o2 $g_o2 c_o2 $c_o2 c_loads $c_loads
    set c_d [expr {$c_input - $c_miller}]
    positive "c_d (driver input less its Miller branch)" $c_d
    set c_amp_total [expr {$c_amp + $c_o2 + $c_loads}]

    # RRL: injected current a side against the demodulated step of ampp
    lassign [single $lines model2_rrl: 4] i_start i_stop v_start v_stop
    if {abs($v_stop - $v_start) < 1e-3} {
        fail "the RRL's sensed ramp moved [expr {$v_stop - $v_start}] V, too little to read a gain"
    }
    set rrl_gain [expr {($i_stop - $i_start) / ($v_stop - $v_start)}]

    # Offsets from the static loop, RRL held, differential: stage 1 drives its
    # own output conductance, and the driver the network and its own.
    #   Gm (v_ota + Vos) = G_o v_stage
    #   -gm2 (v_driver + Vos2) = G_o2 v_amp + (v_amp + v_sum)/Rf
    set k 1
    set gm [lindex $column(gm) $k]
    foreach name {v_amp v_sum v_ota v_stage v_driver cm_out} {
        set $name [lindex $column($name) $k]
    }
    set v_os [expr {$g_o * $v_stage / $gm - $v_ota}]
    set v_os2 [expr {-($g_o2 * $v_amp + ($v_amp + $v_sum) / $r_f) / $gm2 - $v_driver}]

    set list {}
    foreach {name key} {CM_LOW 0 CM_MID 1 CM_HIGH 2} {
        lappend list $name [lindex $cms $key]
    }
    foreach {prefix column_name} {GM gm G_IN g_in C_I c_i} {
        foreach {suffix key} {LOW 0 MID 1 HIGH 2} {
            lappend list ${prefix}_$suffix [expr {max(0.0, [lindex $column($column_name) $key])}]
        }
    }
    lappend list GM_POLE [lindex $column(gm_pole) $k] G_O $g_o C_O $c_o V_OS $v_os \
        R_ON_IN [lindex $column(r_on_in) $k] R_ON_OUT $r_on_out \
        GM2 $gm2 G_O2 $g_o2 C_D $c_d C_M $c_m_mean R_Z $r_z_mean V_OS2 $v_os2 \
        R_IN $r_in C_IN $c_in R_F $r_f C_F $c_f C_SUM $c_sum C_AMP $c_amp_total \
        R_FILTER $r_filter C_FILTER $c_filter RRL_GAIN $rrl_gain CM_OUT_ERROR $cm_out \
        NOISE_DENSITY [expr {[lindex $noise 0 0] * 1e-9}]
    return [list $list $mismatch]
}

# RUNS
proc model2::command {} {
    variable ::model::root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VCM} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set directory $::env(SIGNOFF_DIR)

    # BLOCK RUNS
    deck benches/model/blocks2.sp [file join $directory blocks.sp]
    set lines [ngspice $directory blocks.sp blocks.log]
    lappend lines {*}[noise_record $directory benches/release2/noise.sp]

    lassign [parameters $lines] list mismatch
    write_text [file join $directory parameters.svh] \
        [header $list $::env(SIGNOFF_VDD) $::env(SIGNOFF_VCM)]
    foreach {name value} $list {
        puts [format "parameter %-13s %.6g" $name $value]
    }

    model::agreement $directory twiba2.sv twiba2_levels_tb.sv benches/model/closed_loop2.sp $mismatch
}

proc model2::main {arguments} {
    switch -- [lindex $arguments 0] {
        "" {
            command
        }
        parameters {
            if {[llength $arguments] != 5} {
                fail "usage: model2_bench.tcl parameters LOG OUT.svh VDD VCM"
            }
            lassign $arguments - log out vdd vcm
            lassign [parameters [split [read_text $log] \n]] list mismatch
            write_text $out [header $list $vdd $vcm]
            foreach {name value} $list {
                puts [format "%s = %.6g" [string tolower $name] $value]
            }
            puts [format "half_mismatch_pct = %.6g" $mismatch]
        }
        default {
            fail "unknown mode '[lindex $arguments 0]' (parameters)"
        }
    }
}

if {[catch {model2::main $argv} message]} {
    puts stderr "model2_bench: $message"
    exit 1
}
