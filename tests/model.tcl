# Cases of the model bench's arithmetic, the record figures and the model's
# self-check. Sourced by tests/run.tcl.

set model_bench [file join $root scripts model_bench.tcl]
set model_records [file join $root scripts model_records.tcl]
set model_cases [file join $cases model]
set model_work [file join [pwd] build tests model]
file mkdir $model_work

proc model_log {name text} {
    global model_work
    return [write_text [file join $model_work $name.log] $text]
}

# GAIN CASES
# Slope 20 through three levels, the same with the sign swapped, and logs
# that must fail: two levels, a garbled value, levels that do not differ.
set levels [read_text [file join $model_cases levels_known.log]]
check_figures model_gain_known [list $model_bench gain [file join $model_cases levels_known.log]] \
    {gain 20} 0
check_figures model_gain_swapped [list $model_bench gain [model_log gain_swapped \
    [string map {"1e-03" "-1e-03" "5.01e-01" "-5.01e-01" "-4.99e-01" "4.99e-01"} $levels]]] \
    {gain -20} 0
check_figures model_gain_two_levels [list $model_bench gain [model_log gain_two_levels \
    [join [lrange [split $levels \n] 0 1] \n]]] FAIL 0
check_figures model_gain_garbled [list $model_bench gain [model_log gain_garbled \
    [string map {5.01e-01 5.01q-01} $levels]]] FAIL 0
check_figures model_gain_flat [list $model_bench gain [model_log gain_flat \
    "level: 0 1e-03\nlevel: 0 2e-03\nlevel: 0 3e-03\n"]] FAIL 0

# PARAMETER CASES
# The known log gives Rin 400 and 401 kOhm on the two sides (mean 400.5 kOhm,
# 0.2497% apart), the OTA records out of CM order, and an offset of
# (1.2e-7 * 0.021 + 0.020 / 8e6) / 2.2e-4 + 0.00099 = 1.012818 mV at 0.8 V.
set blocks [read_text [file join $model_cases blocks_known.log]]
set known {r_in 400500 c_in 3.4e-11 r_f 8e6 c_f 1.8e-12 c_sum 3e-12 c_amp 7e-12 r_filter 2.5e6
           c_filter 4.4e-12 cm_low 0.5 cm_high 1.1 gm_low 2.6e-4 gm_mid 2.2e-4 gm_high 2e-4
           g_in_low 6e-9 c_i_high 2.1e-12 g_o 1.2e-7 v_os 1.012818e-3 cm_out_error 0.002
           r_on_in 2000 noise_density 1.55e-7 half_mismatch_pct 0.249688}
proc model_parameters {log} {
    global model_bench model_work
    return [list $model_bench parameters $log [file join $model_work parameters.svh] 1.8 0.8]
}
check_figures model_parameters_known [model_parameters [file join $model_cases blocks_known.log]] \
    $known 0
set swapped [string map {model_network_p: model_network_n: model_network_n: model_network_p:} $blocks]
check_figures model_parameters_halves_swapped [model_parameters [model_log halves_swapped $swapped]] \
    {r_in 400500 half_mismatch_pct 0.249688} 0
check_figures model_parameters_no_noise [model_parameters [model_log no_noise \
    [regsub -line {^model_noise:.*$} $blocks ""]]] FAIL 0
check_figures model_parameters_two_cms [model_parameters [model_log two_cms \
    [regsub -line {^model_ota_gm: 1\.1 .*$} $blocks ""]]] FAIL 0
check_figures model_parameters_other_cm [model_parameters [model_log other_cm \
    [string map {"model_ota_in: 0.8" "model_ota_in: 0.9"} $blocks]]] FAIL 0
check_figures model_parameters_garbled [model_parameters [model_log garbled \
    [string map {"2.6e-04 6.5e+05" "2.6e-04x 6.5e+05"} $blocks]]] FAIL 0
check_figures model_parameters_no_filter_n [model_parameters [model_log no_filter_n \
    [regsub -line {^model_filter_n:.*$} $blocks ""]]] FAIL 0

# The command needs signoff's environment: without it, it must fail.
set saved {}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {[info exists ::env($name)]} {
        dict set saved $name $::env($name)
        unset ::env($name)
    }
}
lassign [run_script [list $model_bench]] status output
report model_command_outside_signoff [expr {$status != 0}] "exit $status without SIGNOFF_DIR: $output"
dict for {name value} $saved {
    set ::env($name) $value
}

# RELEASE-2 PARAMETER CASES
# The known log gives Rin 125 kOhm, Miller capacitors of 10 and 10.1 pF on the
# two sides (0.995% apart), the driver's input at 9.2 - 9 = 0.2 pF, ampp at
# 3.5 + 0.05 + 0.15 = 3.7 pF, an RRL gain of -3e-8 / 0.15 = -2e-7 S, and the
# offsets at 0.8 V of 1e-7 * 0.01 / 1.4e-4 + 0.0005 = 0.5071429 mV (stage 1)
# and -(1.75e-7 * 0.02 + 0.019 / 2.5e6) / 3.5e-5 + 0.0001 = -0.2171429 mV.
set model2_bench [file join $root scripts model2_bench.tcl]
set blocks2 [read_text [file join $model_cases blocks2_known.log]]
set known2 {r_in 125000 c_in 2.2e-11 r_f 2.5e6 c_sum 4.2e-12 c_amp 3.7e-12 r_filter 25000
            cm_low 0.5 cm_high 1.1 gm_low 1.6e-4 gm_mid 1.4e-4 gm_high 1.2e-4 g_o 1e-7 c_o 2.2e-13
            gm2 3.5e-5 g_o2 1.75e-7 c_d 2e-13 c_m 1.005e-11 r_z 56000 rrl_gain -2e-7
            v_os 5.071429e-4 v_os2 -2.171429e-4 cm_out_error 0.002 noise_density 1.5e-7
            half_mismatch_pct 0.995025}
proc model2_parameters {log} {
    global model2_bench model_work
    return [list $model2_bench parameters $log [file join $model_work parameters2.svh] 1.8 0.8]
}
check_figures model2_parameters_known [model2_parameters [file join $model_cases blocks2_known.log]] \
    $known2 1e-15
check_figures model2_parameters_rrl_swapped [model2_parameters [model_log rrl_swapped \
    [string map {"0.05 0.2" "0.2 0.05"} $blocks2]]] {rrl_gain 2e-7} 1e-15
check_figures model2_parameters_halves_swapped [model2_parameters [model_log halves2_swapped \
    [string map {model2_miller_p: model2_miller_n: model2_miller_n: model2_miller_p:} $blocks2]]] \
    {c_m 1.005e-11 half_mismatch_pct 0.995025} 1e-15
check_figures model2_parameters_no_rrl [model2_parameters [model_log no_rrl \
    [regsub -line {^model2_rrl:.*$} $blocks2 ""]]] FAIL 0
check_figures model2_parameters_flat_rrl [model2_parameters [model_log flat_rrl \
    [string map {"0.05 0.2" "0.2 0.2"} $blocks2]]] FAIL 0
check_figures model2_parameters_garbled [model2_parameters [model_log garbled2 \
    [string map {"3.5e-05 9.2e-12" "3.5e-05 9.2f-12"} $blocks2]]] FAIL 0
check_figures model2_parameters_no_miller_n [model2_parameters [model_log no_miller_n \
    [regsub -line {^model2_miller_n:.*$} $blocks2 ""]]] FAIL 0
check_figures model2_parameters_two_cms [model2_parameters [model_log two_cms2 \
    [regsub -line {^model2_gm: 1\.1 .*$} $blocks2 ""]]] FAIL 0
check_figures model2_parameters_driver_input [model2_parameters [model_log driver_input \
    [string map {"3.5e-05 9.2e-12" "3.5e-05 8.8e-12"} $blocks2]]] FAIL 0

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {[info exists ::env($name)]} {
        unset ::env($name)
    }
}
lassign [run_script [list $model2_bench]] status output
report model2_command_outside_signoff [expr {$status != 0}] "exit $status without SIGNOFF_DIR: $output"
dict for {name value} $saved {
    set ::env($name) $value
}

# RECORD CASES
# A 60 ms record: the quiet copy is a 20 kHz square of +-1 mV on 0.2 mV, the
# loaded copy adds 0.4 V for 20 mV in (gain 20, offset 10 uV), and the noisy
# copy adds +-0.1 mV in alternate 500 us windows. 110 windows after 5 ms give
# an rms of 0.1 mV * sqrt(110/109), which is 158.83 nV/rtHz over 20 and 1 kHz.
proc record_text {loaded_sign {drop 0} {garble 0} {count 60000} {input 2e-2}} {
    set lines {}
    if {$input ne ""} {
        lappend lines "input: $input"
    }
    for {set k 1} {$k <= $count} {incr k} {
        if {$k == $drop} {
            continue
        }
        set quiet [expr {((($k - 1) % 50) < 25 ? 1e-3 : -1e-3) + 2e-4}]
        set window [expr {($k - 1 - 5000) / 500}]
        set noisy [expr {$quiet + (($k > 5000 && $window % 2 == 0) ? 1e-4 : -1e-4)}]
        set loaded [expr {$quiet + $loaded_sign * 0.4}]
        if {$k == $garble} {
            lappend lines "$k $quiet 1.0q-4 $loaded"
        } else {
            lappend lines "$k $quiet $noisy $loaded"
        }
    }
    return "[join $lines \n]\n"
}
set noise_known [expr {1e9 * 1e-4 * sqrt(110.0 / 109.0) / 20.0 / sqrt(1000.0)}]
check_figures model_record_known [list $model_records summary [model_log record_known [record_text 1]]] \
    [list gain 20 ripple_pp_mv 2 offset_uv 10 noise_nv $noise_known windows 110] 0
check_figures model_record_inverted [list $model_records summary [model_log record_inverted [record_text -1]]] \
    [list gain -20 ripple_pp_mv 2 offset_uv -10 noise_nv $noise_known] 0
check_figures model_record_gap [list $model_records summary [model_log record_gap [record_text 1 30000]]] \
    FAIL 0
check_figures model_record_garbled [list $model_records summary [model_log record_garbled \
    [record_text 1 0 40000]]] FAIL 0
check_figures model_record_short [list $model_records summary [model_log record_short \
    [record_text 1 0 0 12000]]] FAIL 0
check_figures model_record_no_input [list $model_records summary [model_log record_no_input \
    [record_text 1 0 0 60000 ""]]] FAIL 0
check_figures model_record_missing [list $model_records summary [file join $model_work absent.txt]] \
    FAIL 0

# SELF-CHECK
# The model's own bench in Icarus and in Verilator, and in Icarus once more on
# a copy of the model with a planted bug, where it must fail.
proc model_check {name directory model expect_pass simulator
                  {top twiba_check_tb} {bench_files {twiba_check_tb.sv twiba_chop_clock.sv}}} {
    global root
    file delete -force $directory
    file mkdir $directory
    set bench {}
    foreach file $bench_files {
        lappend bench [file join $root model $file]
    }
    set include [file join $root model]
    if {$simulator eq "icarus"} {
        set build [list iverilog -g2012 -I $include -o [file join $directory check.vvp] $model {*}$bench]
        set run [list vvp -n [file join $directory check.vvp]]
    } else {
        set build [list verilator --binary --timing -Wno-fatal --top-module $top -I$include \
            --Mdir $directory -o check $model {*}$bench]
        set run [list [file join $directory check]]
    }
    if {[catch {exec {*}$build 2>@1} output]} {
        report $name 0 "$simulator could not build the bench: [string range $output 0 300]"
        return
    }
    set status [catch {exec {*}$run 2>@1} output]
    set passed [expr {!$status && [string match "*$top: all passed*" $output]}]
    if {$expect_pass} {
        report $name $passed "the self-check failed in $simulator: $output"
    } else {
        report $name [expr {!$passed && [string match "*FAIL*" $output]}] \
            "the self-check did not catch the planted bug: $output"
    }
}

model_check model_self_check_icarus [file join $model_work icarus] \
    [file join $root model twiba.sv] 1 icarus
model_check model_self_check_verilator [file join $model_work verilator] \
    [file join $root model twiba.sv] 1 verilator

set planted [file join $model_work planted]
file delete -force $planted
file mkdir [file join $planted model]
file copy [file join $root model twiba.sv] [file join $planted model twiba.sv]
if {[catch {exec patch -s -p1 -d $planted -i [file join $model_cases chopper_conductance_halved.patch] 2>@1} output]} {
    report model_self_check_planted 0 "the planted bug does not apply: $output"
} else {
    model_check model_self_check_planted [file join $model_work planted_icarus] \
        [file join $planted model twiba.sv] 0 icarus
}

# The release-2 model's own bench, and a planted bug in Verilator, which is
# the faster of the two on this bench.
model_check model2_self_check_icarus [file join $model_work icarus2] \
    [file join $root model twiba2.sv] 1 icarus twiba2_check_tb twiba2_check_tb.sv
model_check model2_self_check_verilator [file join $model_work verilator2] \
    [file join $root model twiba2.sv] 1 verilator twiba2_check_tb twiba2_check_tb.sv

set planted2 [file join $model_work planted2]
file delete -force $planted2
file mkdir [file join $planted2 model]
file copy [file join $root model twiba2.sv] [file join $planted2 model twiba2.sv]
if {[catch {exec patch -s -p1 -d $planted2 -i [file join $model_cases rrl_demodulation_dropped.patch] 2>@1} output]} {
    report model2_self_check_planted 0 "the planted bug does not apply: $output"
} else {
    model_check model2_self_check_planted [file join $model_work planted2_verilator] \
        [file join $planted2 model twiba2.sv] 0 verilator twiba2_check_tb twiba2_check_tb.sv
}
