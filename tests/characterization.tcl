# Cases of scripts/characterize.tcl: the sampled gain and tone shift of one run,
# and the records of make adc-load and make cm-tone. Sourced by tests/run.tcl.

set characterize [file join $root scripts characterize.tcl]
set characterization_cases [file join $cases characterization]
set characterization_work [file join [pwd] build tests characterization]
file delete -force $characterization_work
file mkdir $characterization_work

proc characterization_log {name text} {
    global characterization_work
    return [write_text [file join $characterization_work $name.log] $text]
}

# Lines of a log with the lines that match a pattern dropped.
proc characterization_drop {text pattern} {
    return [join [lsearch -all -inline -not -glob [split $text \n] $pattern] \n]
}

# SAMPLED GAIN OF ONE RUN
# +-20 mV read as 0.397 and -0.387 V held and 0.401 and -0.391 V mean: 19.6 and 19.8 V/V.
set adc_known [read_text [file join $characterization_cases adc_known.log]]
set adc_figures {gain 19.6 mean_gain 19.8 cs_pf 0.5 rate_ksps 40 track_share 0.25}
check_figures characterize_adc_known \
    [list $characterize sample_gain --log [file join $characterization_cases adc_known.log]] $adc_figures 0
set reversed [join [lreverse [split $adc_known \n]] \n]
check_figures characterize_adc_levels_reversed \
    [list $characterize sample_gain --log [characterization_log adc_reversed $reversed]] $adc_figures 0
check_figures characterize_adc_sign_swapped [list $characterize sample_gain --log [characterization_log adc_swapped \
    [string map {"0.397 0.401" "-0.397 -0.401" "-0.387 -0.391" "0.387 0.391"} $adc_known]]] \
    {gain -19.6 mean_gain -19.8} 0
check_figures characterize_adc_one_level [list $characterize sample_gain --log [characterization_log adc_one_level \
    [characterization_drop $adc_known "sampled: -0.02*"]]] FAIL 0
check_figures characterize_adc_garbled [list $characterize sample_gain --log [characterization_log adc_garbled \
    [string map {"-0.387 -0.391" "-0.3q7 -0.391"} $adc_known]]] FAIL 0
check_figures characterize_adc_short_record [list $characterize sample_gain --log [characterization_log adc_short \
    [string map {"-0.387 -0.391 8" "-0.387 8"} $adc_known]]] FAIL 0
check_figures characterize_adc_part_period [list $characterize sample_gain --log [characterization_log adc_part_period \
    [string map {"-0.391 8" "-0.391 7"} $adc_known]]] FAIL 0
check_figures characterize_adc_no_timing [list $characterize sample_gain --log [characterization_log adc_no_timing \
    [characterization_drop $adc_known "adc:*"]]] FAIL 0
check_figures characterize_adc_failed_measure [list $characterize sample_gain --log [characterization_log adc_failed_measure \
    "$adc_known\n meas tran value find held at=4.00625e-04 failed!\n"]] FAIL 0
check_figures characterize_adc_no_log \
    [list $characterize sample_gain --log [file join $characterization_cases no_such.log]] FAIL 0

# TONE SHIFT OF ONE RUN
# The offset is vout/20 - vin, 10 and 12 uV without tone. At 20 kHz the shifts
# are 300 and -400 uV/V, so 500 at the worst phase, at 60 kHz -120 and 50 (130),
# and at 100 kHz 60 and 80 (100) with 40 mV of tone at 90 degrees. The floor is
# 2 uV over the mean amplitude of 48.33 mV. The signed offsets under a 50 mV
# tone at phase 0 are 11 + 0.05 times the phase-0 shift: 26, 5 and 14 uV.
set tone_known [read_text [file join $characterization_cases tone_known.log]]
set tone_figures {shift_20k_uv_per_v 500 shift_60k_uv_per_v 130 shift_100k_uv_per_v 100
                  shift_uv_per_v 500 floor_uv_per_v 41.37931
                  signed_20k_uv 26 signed_60k_uv 5 signed_100k_uv 14}
check_figures characterize_tone_known \
    [list $characterize tone_shift --log [file join $characterization_cases tone_known.log]] $tone_figures 1e-4
check_figures characterize_tone_cases_reversed [list $characterize tone_shift --log \
    [characterization_log tone_reversed [join [lreverse [split $tone_known \n]] \n]]] $tone_figures 1e-4

# The worst tone last: 20 and 100 kHz trade places.
check_figures characterize_tone_worst_last [list $characterize tone_shift --log [characterization_log tone_worst_last \
    [string map {"tone: 20 " "tone: 100 " "tone: 100 " "tone: 20 "} $tone_known]]] \
    {shift_20k_uv_per_v 100 shift_100k_uv_per_v 500 shift_uv_per_v 500} 1e-4

foreach {name edit} {
    tone_missing_phase   {drop "tone: 60 90 *"}
    tone_twice           {map {"tone: 60 90 " "tone: 60 0 "}}
    tone_garbled         {map {0.00027 0.0q027}}
    tone_short_record    {map {"0.05 0 0.00027" "0.05 0.00027"}}
    tone_no_off          {drop "tone: 0 0 *"}
    tone_off_carries     {map {"tone: 0 0 0 0 " "tone: 0 0 0.05 0 "}}
    tone_other_frequency {map {"tone: 60 " "tone: 40 "}}
    tone_weak            {map {"tone: 100 90 0.04 " "tone: 100 90 0.001 "}}
    tone_failed_measure  {add " meas tran vout avg output from=2.3e-03 to=2.5e-03 failed!"}
} {
    lassign $edit how what
    switch -- $how {
        drop {set text [characterization_drop $tone_known $what]}
        map {set text [string map $what $tone_known]}
        add {set text "$tone_known$what\n"}
    }
    check_figures characterize_$name [list $characterize tone_shift --log [characterization_log $name $text]] FAIL 0
}
check_figures characterize_tone_no_log \
    [list $characterize tone_shift --log [file join $characterization_cases no_such.log]] FAIL 0

# RUN FOLDERS
# Trees laid out as signoff sim leaves them, with the cells of an extracted core.

set characterization_cells "* The cells of bench\n* chopper_in, extracted by Magic\n.subckt chopper_in\n.ends\n* ota, extracted by Magic\n.subckt ota\n.ends\n"

proc characterization_run {folder log {cells ""}} {
    global characterization_cells
    if {$cells eq ""} {
        set cells $characterization_cells
    }
    write_text [file join $folder run.log] $log
    write_text [file join $folder cells.spice] $cells
}

proc characterization_signoff {name {edit {}}} {
    global characterization_cases
    set text [read_text [file join $characterization_cases signoff_known.log]]
    return [characterization_log $name [string map $edit $text]]
}

# Runs a record command and checks its exit status, its figures, the lines it
# prints and the lines of the record, which must be written in every case.
proc characterization_record {name arguments expect_status figures lines record_lines} {
    lassign [run_script $arguments] status output
    set record [lindex $arguments end]
    set detail ""
    if {($status != 0) != ($expect_status != 0)} {
        append detail "exit $status, $expect_status expected; "
    }
    set got [figures $output]
    foreach {figure value} $figures {
        if {![dict exists $got $figure] || abs([dict get $got $figure] - $value) > 1e-4 * max(1.0, abs($value))} {
            append detail "$figure = [expr {[dict exists $got $figure] ? [dict get $got $figure] : {missing}}], $value expected; "
        }
    }
    foreach line $lines {
        if {[lsearch -exact [split $output \n] $line] < 0} {
            append detail "no line '$line'; "
        }
    }
    if {![file isfile $record]} {
        append detail "no record written; "
    } else {
        set text [read_text $record]
        foreach line $record_lines {
            if {[string first $line $text] < 0} {
                append detail "record lacks '$line'; "
            }
        }
    }
    report $name [expr {$detail eq ""}] "$detail$output"
}

# ADC LOAD RECORD
# tt at 40 kS/s holds 19.8 at 0.5 pF and 19.2 at 1 pF, which cross 19.6 at
# 0.6667 pF. Lines of 20 - 2.4 C and 19.7 - 0.6 C cross it at 0.1667 pF, and
# 20 + 0.3 C crosses 20.4 at 1.3333 pF. slow_cold at 80 kS/s is outside at
# every C, and fast_hot at 40 kS/s inside at every C.

set capacitors {0.02 0.05 0.1 0.2 0.5 1 2}
set gain_curves {
    tt        40 {0.02 19.99 0.05 19.97 0.1 19.95 0.2 19.9 0.5 19.8 1 19.2 2 18.0}
    tt        80 {20 -2.4}
    slow_cold 40 {19.7 -0.6}
    slow_cold 80 {19.5 0}
    fast_hot  40 {20 0}
    fast_hot  80 {20 0.3}
}

proc characterization_gain {curve capacitance} {
    if {[llength $curve] == 2} {
        lassign $curve intercept slope
        return [expr {$intercept + $slope * $capacitance}]
    }
    return [dict get $curve $capacitance]
}

proc characterization_adc_log {capacitance rate gain} {
    set count [expr {$rate == 40 ? 8 : 16}]
    set high [expr {$gain * 0.0199951 + 0.001}]
    set low [expr {-$gain * 0.0199951 + 0.001}]
    return [format "adc: %.6g %.6g 0.25\nsampled: 0.0199951 %.9g %.9g %d\nsampled: -0.0199951 %.9g %.9g %d\n" \
        [expr {$capacitance * 1e-12}] [expr {$rate * 1e3}] $high [expr {$high + 0.002}] $count \
        $low [expr {$low - 0.002}] $count]
}

# Folders are named by index, highest capacitance first, so no name order helps.
proc characterization_adc_tree {name curves} {
    global characterization_work capacitors
    set runs [file join $characterization_work $name]
    file delete -force $runs
    foreach {corner rate curve} $curves {
        set index 0
        foreach capacitance [lreverse $capacitors] {
            incr index
            characterization_run [file join $runs spec adc_sampling ${corner}_run_${rate}_$index] \
                [characterization_adc_log $capacitance $rate [characterization_gain $curve $capacitance]]
        }
    }
    return $runs
}

proc characterization_adc_case {name runs signoff expect_status figures lines record_lines} {
    global characterize characterization_work
    characterization_record $name [list $characterize adc_load --signoff $signoff --runs $runs \
        --record [file join $characterization_work $name.rst]] $expect_status $figures $lines $record_lines
}

set adc_expected {largest_cs_pf_tt_40k 0.666667 largest_cs_pf_tt_80k 0.166667
                  largest_cs_pf_slow_cold_40k 0.166667 largest_cs_pf_fast_hot_80k 1.33333}
set adc_lines {{largest_cs_pf_slow_cold_80k < 0.02} {largest_cs_pf_fast_hot_40k >= 2}}
set runs [characterization_adc_tree adc_tree $gain_curves]
characterization_adc_case characterize_adc_record $runs [characterization_signoff adc_signoff] 0 \
    $adc_expected $adc_lines {"0.667 pF" "below 0.02 pF" "2 pF or more" "1.33 pF" "18.000" "635 s"
                              "extracted core" "2026-01-05 09:00 UTC" "None. Every planned run was read."}

# Gains that come back inside after the first point outside change nothing.
set recovering [string map {"2 18.0" "2 19.7"} $gain_curves]
characterization_adc_case characterize_adc_record_recovers [characterization_adc_tree adc_recovers $recovering] \
    [characterization_signoff adc_signoff] 0 {largest_cs_pf_tt_40k 0.666667} {} {}

# Failures still write the record, and name themselves in it.
set runs [characterization_adc_tree adc_missing_log $gain_curves]
file delete [file join $runs spec adc_sampling tt_run_40_3 run.log]
characterization_adc_case characterize_adc_record_missing_log $runs [characterization_signoff adc_signoff] 1 \
    {} {} {"tt_run_40_3: cannot read" "tt: no run at 0.5 pF, 40 kS/s"}

set runs [characterization_adc_tree adc_missing_run $gain_curves]
file delete -force [file join $runs spec adc_sampling fast_hot_run_80_1]
characterization_adc_case characterize_adc_record_missing_run $runs [characterization_signoff adc_signoff] 1 \
    {} {{largest_cs_pf_fast_hot_80k >= 1}} {"fast_hot: no run at 2 pF, 80 kS/s"}

set runs [characterization_adc_tree adc_garbled $gain_curves]
characterization_run [file join $runs spec adc_sampling slow_cold_run_40_2] "adc: 1e-12 40000 0.25\nsampled: 0.02 0.3q 0.4 8\n"
characterization_adc_case characterize_adc_record_garbled $runs [characterization_signoff adc_signoff] 1 \
    {} {} {"slow_cold_run_40_2: record"}

set runs [characterization_adc_tree adc_schematic_run $gain_curves]
characterization_run [file join $runs spec adc_sampling tt_run_80_2] [characterization_adc_log 1 80 17.6] "* The cells\n"
characterization_adc_case characterize_adc_record_mixed_netlists $runs [characterization_signoff adc_signoff] 1 \
    {} {} {"only 41 of 42 runs simulated the extracted OTA"}

set runs [characterization_adc_tree adc_signoff_failed $gain_curves]
characterization_adc_case characterize_adc_record_signoff_failed $runs \
    [characterization_signoff adc_signoff_failed {"signoff exit: 0" "signoff exit: 1"}] 1 \
    $adc_expected {} {"signoff sim exited with status 1"}
characterization_adc_case characterize_adc_record_signoff_unfinished $runs \
    [characterization_signoff adc_signoff_unfinished {"signoff exit: 0" ""}] 1 \
    {} {} {"signoff's log has no exit status"}
characterization_adc_case characterize_adc_record_no_signoff_log $runs \
    [file join $characterization_work no_such_signoff.log] 1 {} {} {"signoff's log: cannot read"}

# COMMON-MODE TONE RECORD
# Worst-phase shifts of each sample, with the worst first in one series and last
# in another: at tt 100 + s uV/V at 20 kHz (mean 110.5, sigma 5.916, worst 120 at
# sample 20), 200 - s at 60 kHz (worst 199 at sample 1) and 50 at 100 kHz except
# 80 at sample 7. slow_cold is twice tt, and fast_hot is tt in reverse sample
# order, and hot_res_high three times tt. Both input CMs carry the same runs.
# The cases without tone differ by 0.01 s uV, a floor of 0.2 s uV/V. The
# signed offset at phase 0 is 13 + 0.035 s uV at tt and 20 kHz (mean 13.3675,
# 3 sigma 0.621187).

proc characterization_tone_log {magnitudes drift} {
    set off_first 10e-6
    set off_last [expr {$off_first + $drift}]
    set reference [expr {($off_first + $off_last) / 2}]
    set text [format "tone: 0 0 0 0 %.9g\n" [expr {20 * $off_first}]]
    foreach tone {20 60 100} magnitude $magnitudes {
        foreach phase {0 90} share {0.6 0.8} {
            set offset [expr {$reference + 1e-6 * $share * $magnitude * 0.05}]
            append text [format "tone: %d %d 0.05 0 %.9g\n" $tone $phase [expr {20 * $offset}]]
        }
    }
    append text [format "tone: 0 0 0 0 %.9g\n" [expr {20 * $off_last}]]
    return $text
}

proc characterization_tone_tree {name} {
    global characterization_work
    set runs [file join $characterization_work $name]
    file delete -force $runs
    for {set sample 1} {$sample <= 20} {incr sample} {
        set magnitudes [list [expr {100 + $sample}] [expr {200 - $sample}] [expr {$sample == 7 ? 80 : 50}]]
        set reverse [expr {21 - $sample}]
        set reversed [list [expr {100 + $reverse}] [expr {200 - $reverse}] [expr {$reverse == 7 ? 80 : 50}]]
        foreach cm {0.5 1.1} {
            characterization_run [file join $runs spec cm_tone tt_vcm_${cm}_sample_$sample] \
                [characterization_tone_log $magnitudes [expr {0.01e-6 * $sample}]]
            characterization_run [file join $runs spec cm_tone slow_cold_vcm_${cm}_sample_$sample] \
                [characterization_tone_log [lmap value $magnitudes {expr {2 * $value}}] [expr {0.01e-6 * $sample}]]
            characterization_run [file join $runs spec cm_tone fast_hot_vcm_${cm}_sample_$sample] \
                [characterization_tone_log $reversed [expr {0.01e-6 * $reverse}]]
            characterization_run [file join $runs spec cm_tone hot_res_high_vcm_${cm}_sample_$sample] \
                [characterization_tone_log [lmap value $magnitudes {expr {3 * $value}}] [expr {0.01e-6 * $sample}]]
        }
    }
    return $runs
}

proc characterization_tone_case {name runs signoff expect_status figures lines record_lines} {
    global characterize characterization_work
    characterization_record $name [list $characterize cm_tone --signoff $signoff --runs $runs \
        --record [file join $characterization_work $name.rst]] $expect_status $figures $lines $record_lines
}

set tone_expected {
    mean_uv_per_v_tt_cm0p5_20k 110.5 sigma_uv_per_v_tt_cm0p5_20k 5.91608 worst_uv_per_v_tt_cm0p5_20k 120
    worst_sample_tt_cm0p5_20k 20 mean_uv_per_v_tt_cm0p5_60k 189.5 worst_uv_per_v_tt_cm0p5_60k 199
    worst_sample_tt_cm0p5_60k 1 worst_uv_per_v_tt_cm0p5_100k 80 worst_sample_tt_cm0p5_100k 7
    floor_uv_per_v_tt_cm0p5 4 worst_uv_per_v_tt_cm1p1_20k 120
    signed_mean_uv_tt_cm0p5_20k 13.3675 signed_3sigma_uv_tt_cm0p5_20k 0.621187
    mean_uv_per_v_slow_cold_cm0p5_20k 221 worst_uv_per_v_slow_cold_cm0p5_20k 240
    worst_sample_slow_cold_cm0p5_20k 20 worst_uv_per_v_slow_cold_cm1p1_100k 160
    worst_uv_per_v_fast_hot_cm0p5_20k 120 worst_sample_fast_hot_cm0p5_20k 1 worst_uv_per_v_fast_hot_cm0p5_60k 199
    worst_sample_fast_hot_cm0p5_60k 20 worst_sample_fast_hot_cm1p1_100k 14 floor_uv_per_v_fast_hot_cm0p5 4
    worst_uv_per_v_hot_res_high_cm1p1_20k 360
}
set runs [characterization_tone_tree tone_tree]
characterization_tone_case characterize_tone_record $runs [characterization_signoff tone_signoff] 0 \
    $tone_expected {} {"120.0" "6.00" "extracted core" "None. Every planned run was read."}

set runs [characterization_tone_tree tone_missing_sample]
file delete -force [file join $runs spec cm_tone slow_cold_vcm_1.1_sample_13]
characterization_tone_case characterize_tone_record_missing_sample $runs [characterization_signoff tone_signoff] 1 \
    {worst_uv_per_v_slow_cold_cm1p1_20k 240} {} {"slow_cold, CM 1.1 V: no result of sample 13"}

set runs [characterization_tone_tree tone_garbled_sample]
characterization_run [file join $runs spec cm_tone tt_vcm_0.5_sample_4] [string map {"tone: 60 90 0.05" "tone: 60 90 0.0q"} \
    [characterization_tone_log {104 196 50} 0.04e-6]]
characterization_tone_case characterize_tone_record_garbled $runs [characterization_signoff tone_signoff] 1 \
    {} {} {"tt_vcm_0.5_sample_4: record" "tt, CM 0.5 V: no result of sample 4"}

characterization_tone_case characterize_tone_record_no_runs [file join $characterization_work no_such_runs] \
    [characterization_signoff tone_signoff] 1 {} {} {"tt, CM 0.5 V: no result of sample 1" "not measured"}
