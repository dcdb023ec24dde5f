#!/usr/bin/env tclsh
# Short tests of the project's own measurement and netlist scripts.

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set passed 0
set failed 0
set known_misses {}

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs a script and returns {exit-status output}.
proc run_script {arguments} {
    set status [catch {exec tclsh {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Runs a measurement and compares its figures, each within the tolerance or 0.1%.
proc check_figures {name arguments expected tolerance} {
    lassign [run_script $arguments] status output
    if {$expected eq "FAIL"} {
        report $name [expr {$status != 0}] "a bad record was accepted: $output"
        return
    }
    if {$status != 0} {
        report $name 0 "exit $status: $output"
        return
    }
    set got [figures $output]
    set detail ""
    foreach {figure value} $expected {
        set allowed [expr {max($tolerance, 1e-3 * abs($value))}]
        if {![dict exists $got $figure] || abs([dict get $got $figure] - $value) > $allowed} {
            append detail "$figure = [expr {[dict exists $got $figure] ? [dict get $got $figure] : {missing}}], $value expected; "
        }
    }
    report $name [expr {$detail eq ""}] $detail
}

set measure [file join $root scripts measure.tcl]

# MEASUREMENT CASES
# name, kind, log, expected figures with a relative tolerance, or FAIL.
set measure_cases {
    transfer_ideal       transfer transfer_ideal.log       {gain 20 transfer_error_pct 0 power_uw 18}
    transfer_low_gain    transfer transfer_low_gain.log    {gain 19.8 transfer_error_pct 1.4 power_uw 21.6}
    transfer_swapped     transfer transfer_swapped.log     {gain -20 transfer_error_pct 200}
    transfer_supply_sign transfer transfer_supply_sign.log FAIL
    transfer_garbled     transfer transfer_garbled.log     FAIL
    transfer_no_supply   transfer transfer_no_supply.log   FAIL
    tone_gain20          tone     tone_gain20.log          {gain_1k 20}
    tone_lag             tone     tone_lag.log             {gain_1k 19.0}
    tone_antiphase       tone     tone_antiphase.log       {gain_1k -20}
    tone_missing         tone     tone_missing.log         FAIL
    offset_known         offset   offset_known.log         {offset_low_uv 50 offset_high_uv 110 cmrr_db 80}
    offset_reversed      offset   offset_reversed.log      {offset_low_uv 50 offset_high_uv 110 cmrr_db 80}
    offset_negative      offset   offset_negative.log      {offset_low_uv -20 offset_high_uv 40 cmrr_db 80}
    offset_full_scale    offset   offset_full_scale.log    {offset_low_uv 50 offset_high_uv 110 gain_full_scale 19.6}
    offset_fs_reversed   offset   offset_full_scale_reversed.log {offset_low_uv 50 offset_high_uv 110 gain_full_scale 19.6}
    offset_input_error   offset   offset_input_error.log   {offset_low_uv 40 offset_high_uv 130 cmrr_db 76.478}
    offset_no_zero       offset   offset_no_zero.log       FAIL
    offset_node_table    offset   offset_node_table.log    {offset_low_uv 50 offset_high_uv 110 cmrr_db 80}
    offset_close         offset   offset_close.log         FAIL
    offset_one_level     offset   offset_one_level.log     FAIL
    settle_known         settle   settle_known.log         {settle_us 190}
    settle_reversed      settle   settle_reversed.log      {settle_us 190}
    settle_late          settle   settle_late.log          {settle_us 540}
    settle_wrong_final   settle   settle_wrong_final.log   {settle_us 540}
    settle_no_expect     settle   settle_no_expect.log     FAIL
    missing_log          settle   no_such.log              FAIL
}

foreach {name kind log expected} $measure_cases {
    check_figures $name [list $measure $kind --log [file join $cases $log]] $expected 1e-6
}

# LOOP AND IMPEDANCE CASES
# Records are sampled from transfer functions whose margins are known exactly.

proc write_log {name text} {
    return [write_text [file join [pwd] build tests $name.log] $text]
}

# Two-pole loop A0/((1 + s/p1)(1 + s/p2)) as records, and its exact margin.
proc two_pole_records {name gain pole1 pole2 {per_decade 20}} {
    set text ""
    for {set k 0} {$k <= 6 * $per_decade} {incr k} {
        set frequency [expr {1e2 * 10 ** (double($k) / $per_decade)}]
        set magnitude [expr {$gain / sqrt((1 + ($frequency / $pole1) ** 2) * (1 + ($frequency / $pole2) ** 2))}]
        set phase [expr {-(atan($frequency / $pole1) + atan($frequency / $pole2)) * 180 / acos(-1)}]
        append text "loop: $name $frequency [expr {20 * log10($magnitude)}] $phase\n"
    }
    return $text
}

proc two_pole_margin {gain pole1 pole2} {
    set low 1.0
    set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $pole1) ** 2) * (1 + ($middle / $pole2) ** 2))}]
        if {$magnitude > 1} {set low $middle} else {set high $middle}
    }
    return [expr {180 - (atan($low / $pole1) + atan($low / $pole2)) * 180 / acos(-1)}]
}

set measure [file join $root scripts measure.tcl]

# 60 dB, poles at 1 kHz and 1 MHz: crossing near 786 kHz, margin near 52 degrees.
set log [write_log loop_two_pole [two_pole_records diff 1000 1e3 1e6]]
check_figures loop_two_pole [list $measure loop --log $log] \
    [list pm_diff_deg [two_pole_margin 1000 1e3 1e6]] 0.5

# Two loops at once, each named, in either order of the records.
set text [two_pole_records cm 300 1e3 3e5][two_pole_records diff 1000 1e3 1e6]
set log [write_log loop_two_loops [join [lreverse [split [string trim $text] \n]] \n]\n]
check_figures loop_two_loops [list $measure loop --log $log] \
    [list pm_diff_deg [two_pole_margin 1000 1e3 1e6] pm_cm_deg [two_pole_margin 300 1e3 3e5]] 0.5

# Phase printed wrapped into (-180, 180] must give the same margin.
set text ""
foreach line [split [string trim [two_pole_records diff 1000 1e3 1e5]] \n] {
    lassign $line tag name frequency gain phase
    if {$phase < -180} {set phase [expr {$phase + 360}]}
    append text "$tag $name $frequency $gain $phase\n"
}
set log [write_log loop_wrapped $text]
check_figures loop_wrapped [list $measure loop --log $log] [list pm_diff_deg [two_pole_margin 1000 1e3 1e5]] 0.5

# A loop with its sign swapped is positive feedback, and one that never crosses has no margin.
set text ""
foreach line [split [string trim [two_pole_records diff 1000 1e3 1e6]] \n] {
    lassign $line tag name frequency gain phase
    append text "$tag $name $frequency $gain [expr {$phase + 180}]\n"
}
check_figures loop_positive_feedback [list $measure loop --log [write_log loop_positive $text]] FAIL 0
check_figures loop_no_crossing [list $measure loop --log [write_log loop_no_crossing [two_pole_records diff 1e9 1e3 1e12 2]]] FAIL 0
check_figures loop_garbled [list $measure loop --log [write_log loop_garbled "loop: diff 1e3 40 -zz\n"]] FAIL 0

# Second-order impedance 1/(1 + 2 zeta s/w + s^2/w^2): zeta 0.5 and 0.8.
proc resonance_records {name zeta} {
    set text ""
    for {set k 0} {$k <= 200} {incr k} {
        set ratio [expr {10 ** (-2 + $k / 50.0)}]
        set real [expr {1 - $ratio ** 2}]
        set imaginary [expr {2 * $zeta * $ratio}]
        set magnitude [expr {1 / hypot($real, $imaginary)}]
        set phase [expr {-atan2($imaginary, $real) * 180 / acos(-1)}]
        append text "impedance: $name [expr {1e6 * $ratio}] $magnitude $phase\n"
    }
    return $text
}
set log [write_log impedance_resonance [resonance_records node_p 0.5][resonance_records node_q 0.8]]
check_figures impedance_resonance [list $measure impedance --log $log] \
    {pm_node_p_deg 51.83 pm_node_q_deg 69.86 pm_inner_deg 51.83} 1.0
check_figures impedance_no_records [list $measure impedance --log [write_log impedance_empty "loop: x 1 1 1\n"]] FAIL 0

# RECOVERY CASES
# Two surges end at 800 us and 2.1 ms. After the first the averages come back as
# 0.4 - 0.1 exp(-t/50 us): the last window outside 1% (4 mV) ends 150 us after
# the surge. The second comes back from above with a 100 us time constant, so
# 300 us. A final value off 0.4 V by more than 5%, a missing expectation, a
# surge with too few windows and a garbled window must fail.
proc recovery_log {first_tau second_tau {final 0.4} {windows 20}} {
    set text "expect: 0.4 0.05\n"
    foreach index {0 1} end {800e-6 2.1e-3} tau [list $first_tau $second_tau] sign {-1 1} {
        append text "surge: $index $end\n"
        for {set k 0} {$k < $windows} {incr k} {
            set start [expr {$end + $k * 50e-6}]
            set average [expr {$final + $sign * 0.1 * exp(-($start + 50e-6 - $end) / $tau)}]
            append text [format "window: %d %.9g %.9g %.9g\n" $index $start [expr {$start + 50e-6}] $average]
        }
    }
    return $text
}
check_figures recovery_known [list $measure recovery --log [write_log recovery_known [recovery_log 50e-6 100e-6]]] \
    {recovery_0_us 150 recovery_1_us 300 surge_recovery_us 300} 0.01
check_figures recovery_first_slower [list $measure recovery --log [write_log recovery_first_slower [recovery_log 100e-6 50e-6]]] \
    {recovery_0_us 300 recovery_1_us 150 surge_recovery_us 300} 0.01
check_figures recovery_reversed [list $measure recovery --log [write_log recovery_reversed \
    [join [lreverse [split [string trim [recovery_log 50e-6 100e-6]] \n]] \n]]] {surge_recovery_us 300} 0.01
check_figures recovery_wrong_final [list $measure recovery --log [write_log recovery_wrong_final [recovery_log 50e-6 100e-6 0.3]]] \
    {surge_recovery_us 1000} 0.01
check_figures recovery_no_expect [list $measure recovery --log [write_log recovery_no_expect \
    [regsub -line {^expect:.*$} [recovery_log 50e-6 100e-6] ""]]] FAIL 0
check_figures recovery_few_windows [list $measure recovery --log [write_log recovery_few_windows [recovery_log 50e-6 100e-6 0.4 5]]] FAIL 0
check_figures recovery_garbled [list $measure recovery --log [write_log recovery_garbled \
    [string map {"window: 1 0.0021 " "window: 1 0.00x21 "} [recovery_log 50e-6 100e-6]]]] FAIL 0

# ENVELOPE CASES
# An envelope of 60 mV that decays by 0.9 a period has no overshoot; one that
# dips to -6 mV has 10%; one that first rises to 66 mV has 10%; the same with
# the sign of every period swapped gives the same. Too few periods, a first
# value under 1 mV and a garbled value must fail.
proc envelope_log {initial {dip 0} {rise 0} {periods 40}} {
    set text ""
    for {set k 0} {$k < $periods} {incr k} {
        set value [expr {$initial * 0.9 ** $k}]
        if {$k == 20} {
            set value [expr {$value - $dip * $initial}]
        }
        if {$k == 2} {
            set value [expr {$value + $rise * $initial}]
        }
        append text [format "envelope: %d %.9g\n" $k $value]
    }
    return $text
}
check_figures envelope_decay [list $measure envelope --log [write_log envelope_decay [envelope_log 0.06]]] \
    {rrl_overshoot_pct 0 rrl_initial_mv 60 rrl_final_mv 0.985392} 1e-3
check_figures envelope_dip [list $measure envelope --log [write_log envelope_dip [envelope_log 0.06 [expr {0.1 + 0.9 ** 20}]]]] \
    {rrl_overshoot_pct 10} 1e-3
check_figures envelope_rise [list $measure envelope --log [write_log envelope_rise [envelope_log 0.06 0 [expr {1.1 - 0.81}]]]] \
    {rrl_overshoot_pct 10} 1e-3
check_figures envelope_negative [list $measure envelope --log [write_log envelope_negative \
    [envelope_log -0.06 [expr {0.1 + 0.9 ** 20}]]]] {rrl_overshoot_pct 10 rrl_initial_mv 60} 1e-3
check_figures envelope_few [list $measure envelope --log [write_log envelope_few [envelope_log 0.06 0 0 5]]] FAIL 0
check_figures envelope_no_step [list $measure envelope --log [write_log envelope_no_step [envelope_log 0.0005]]] FAIL 0
check_figures envelope_garbled [list $measure envelope --log [write_log envelope_garbled \
    [string map {"envelope: 3 " "envelope: 3 q"} [envelope_log 0.06]]]] FAIL 0

# BIAS START-UP CASES
# Traces as ngspice's wrdata writes them, beside a log of records.

proc bias_case {name records traces} {
    set directory [file join [pwd] build tests $name]
    file delete -force $directory
    file mkdir $directory
    foreach {index rows} $traces {
        set channel [open [file join $directory bias_ramp_$index] w]
        puts -nonewline $channel $rows
        close $channel
    }
    set channel [open [file join $directory run.log] w]
    puts -nonewline $channel $records
    close $channel
    return [file join $directory run.log]
}

# First-order settling of both currents after the ramp, with time constant tau.
proc settling_rows {ramp_end tau final_first final_second {sign 1}} {
    set rows ""
    for {set k 0} {$k <= 600} {incr k} {
        set time [expr {$ramp_end - 10e-6 + $k * 1e-6}]
        set share [expr {$time <= $ramp_end ? 0.0 : 1.0 - exp(-($time - $ramp_end) / $tau)}]
        append rows [format "%.10e %.10e %.10e %.10e\n" $time [expr {$sign * $final_first * $share}] \
            $time [expr {$sign * $final_second * $share}]]
    }
    return $rows
}

# 5 us time constant: 5% is left after 15 us, so the last sample outside is 14 us after the ramp.
set records "bias_band: 5e-07 2e-06\nbias_ramp: 1 1e-05\nbias_ramp: 2 0.001\n"
set traces [list 1 [settling_rows 1e-5 5e-6 1e-6 1.05e-6] 2 [settling_rows 1e-3 1e-7 1e-6 1e-6]]
check_figures bias_known [list $measure bias --log [bias_case bias_known $records $traces]] \
    {settle_ramp1_us 14 settle_ramp2_us 0 settle_us 14 final_ramp1_ua 1} 0.01
set records "bias_band: 5e-07 2e-06\nbias_ramp: 2 0.001\nbias_ramp: 1 1e-05\n"
check_figures bias_reversed [list $measure bias --log [bias_case bias_reversed $records $traces]] \
    {settle_ramp1_us 14 settle_us 14} 0.01

# Either current may be the slow one: the later of the two ends the settling.
proc two_currents {ramp_end tau_first tau_second} {
    set rows ""
    foreach a [split [string trim [settling_rows $ramp_end $tau_first 1e-6 1e-6]] \n] \
            b [split [string trim [settling_rows $ramp_end $tau_second 1e-6 1e-6]] \n] {
        append rows "[lrange $a 0 1] [lrange $b 2 3]\n"
    }
    return $rows
}
set records "bias_band: 5e-07 2e-06\nbias_ramp: 1 1e-05\n"
check_figures bias_second_slower [list $measure bias --log [bias_case bias_second_slower $records [list 1 [two_currents 1e-5 1e-7 5e-6]]]] \
    {settle_us 14} 0.01
check_figures bias_first_slower [list $measure bias --log [bias_case bias_first_slower $records [list 1 [two_currents 1e-5 5e-6 1e-7]]]] \
    {settle_us 14} 0.01

# A dead bias (0.1 uA) or currents of the wrong sign fail with the whole span after the ramp.
set records "bias_band: 5e-07 2e-06\nbias_ramp: 1 1e-05\n"
check_figures bias_dead [list $measure bias --log [bias_case bias_dead $records [list 1 [settling_rows 1e-5 5e-6 1e-7 1e-6]]]] \
    {settle_us 590} 0.01
check_figures bias_sign [list $measure bias --log [bias_case bias_sign $records [list 1 [settling_rows 1e-5 5e-6 1e-6 1e-6 -1]]]] \
    {settle_us 590} 0.01
# Four outputs, the third the slow one, as the release-2 bias cell has.
proc four_currents {ramp_end tau_slow} {
    set rows ""
    foreach a [split [string trim [settling_rows $ramp_end 1e-7 1e-6 0.4e-6]] \n] \
            b [split [string trim [settling_rows $ramp_end $tau_slow 0.3e-6 0.5e-6]] \n] {
        append rows "$a $b\n"
    }
    return $rows
}
set records "bias_band: 2e-07 2e-06\nbias_ramp: 1 1e-05\n"
check_figures bias_four_outputs [list $measure bias --log [bias_case bias_four $records [list 1 [four_currents 1e-5 5e-6]]]] \
    {settle_us 14 final_ramp1_ua 0.3} 0.01
check_figures bias_four_outputs_one_dead [list $measure bias --log [bias_case bias_four_dead $records \
    [list 1 [string map {" 3.0000000000e-07 " " 1.0000000000e-07 "} [four_currents 1e-5 5e-6]]]]] \
    {settle_us 590} 0.01
check_figures bias_odd_columns [list $measure bias --log [bias_case bias_odd $records \
    [list 1 [regsub -all -line {\s\S+$} [four_currents 1e-5 5e-6] ""]]]] FAIL 0
check_figures bias_missing_trace [list $measure bias --log [bias_case bias_missing $records {}]] FAIL 0
check_figures bias_garbled_trace [list $measure bias --log [bias_case bias_garbled $records [list 1 "0 1e-6 0\n"]]] FAIL 0

# NOISE SPLIT CASES
# The known answer (tests/cases/noise_split): network 3 uV at 1 kHz over a gain
# of 20 is 150 nV, the rest 1 uV at 20 kHz over a gain of 10 is 100 nV, 7 nA
# through 500 kOhm and 1.2 pF at 27 C add 33.49 and 26.86 nV.

proc noise_case {name log raw} {
    set directory [file join [pwd] build tests $name]
    file delete -force $directory
    file mkdir $directory
    set channel [open [file join $directory run.log] w]
    puts -nonewline $channel $log
    close $channel
    if {$raw ne ""} {
        set channel [open [file join $directory noise_contributions.raw] w]
        puts -nonewline $channel $raw
        close $channel
    }
    return [file join $directory run.log]
}

# Edits of an ASCII plot: the points in reverse order, or the devices that match dropped.
proc raw_parts {raw} {
    set at [string first "Values:\n" $raw]
    set blocks {}
    foreach block [split [string map [list "\n\n" \x01] [string range $raw [expr {$at + 8}] end]] \x01] {
        if {[string trim $block] ne ""} {
            lappend blocks [split [string trimleft $block \n] \n]
        }
    }
    return [list [string range $raw 0 [expr {$at + 7}]] $blocks]
}

proc raw_join {head blocks} {
    set text $head
    set point 0
    foreach block $blocks {
        set first [regsub {^ \d+\t} [lindex $block 0] " $point\t"]
        append text [join [linsert [lrange $block 1 end] 0 $first] \n] "\n\n"
        incr point
    }
    return $text
}

proc raw_reversed {raw} {
    lassign [raw_parts $raw] head blocks
    return [raw_join $head [lreverse $blocks]]
}

proc raw_dropped {raw pattern} {
    lassign [raw_parts $raw] head blocks
    set kept {}
    set dropped {}
    set index 0
    set lines {}
    foreach line [split $head \n] {
        if {[regexp {^\t(\d+)\t(\S+)\t(\S+)$} $line -> number name type]} {
            if {[string match $pattern $name]} {
                lappend dropped $number
                continue
            }
            set line "\t$index\t$name\t$type"
            incr index
        }
        lappend lines $line
    }
    set head [regsub {No. Variables: \d+} [join $lines \n] "No. Variables: $index"]
    set edited {}
    foreach block $blocks {
        set rows {}
        set number 0
        foreach row $block {
            if {$number ni $dropped} {
                lappend rows $row
            }
            incr number
        }
        lappend edited $rows
    }
    return [raw_join $head $edited]
}

set base [file join $cases noise_split]
set log [read_text [file join $base run.log]]
set raw [read_text [file join $base known_plot.txt]]
set known {resistors_nv 150 ota_nv 100 shot_nv 33.4892 chopper_nv 26.8641 noise_in_band_nv 185.319}
set reversed_log [string map {
    "noise_bulk: -7e-09 5e-09" "noise_bulk: 5e-09 -7e-09"
    "noise_network: 500000 490000 1e+07 9.8e+06" "noise_network: 490000 500000 9.8e+06 1e+07"
    "noise_ota_input: 1.2e-12 1e-12" "noise_ota_input: 1e-12 1.2e-12"
} $log]

check_figures noise_split_known [list $measure noise_split --log [noise_case noise_split_known $log $raw]] $known 1e-3
check_figures noise_split_inputs_reversed \
    [list $measure noise_split --log [noise_case noise_split_inputs_reversed $reversed_log $raw]] $known 1e-3
check_figures noise_split_points_reversed \
    [list $measure noise_split --log [noise_case noise_split_points_reversed $log [raw_reversed $raw]]] $known 1e-3

# With the frequencies swapped the network is read at 20 kHz (1 uV over 10)
# and the rest at 1 kHz (1.28 uV over 20), which must move the figure.
set swapped [string map {1.000000000000000e+03 2.000000000000000e+04 2.000000000000000e+04 1.000000000000000e+03} $raw]
check_figures noise_split_swapped_frequency [list $measure noise_split --log [noise_case noise_split_swapped $log $swapped]] \
    {resistors_nv 100 ota_nv 64.0312 noise_in_band_nv 126.266} 1e-3

set garbled [string map {8.000000000000000e-07 8.0q-07} $raw]
set no_bulk [regsub -line {^noise_bulk:.*\n} $log ""]
set integrated [string map {"Noise Spectral Density Curves" "Integrated Noise"} $raw]
set no_1k [string map {1.000000000000000e+03 2.000000000000000e+03} $raw]
check_figures noise_split_missing_device [list $measure noise_split --log \
    [noise_case noise_split_missing_device $log [raw_dropped $raw *xrrin_p1_1*]]] FAIL 0
check_figures noise_split_garbled [list $measure noise_split --log [noise_case noise_split_garbled $log $garbled]] FAIL 0
check_figures noise_split_short [list $measure noise_split --log \
    [noise_case noise_split_short $log [string range $raw 0 end-30]]] FAIL 0
check_figures noise_split_no_bulk [list $measure noise_split --log [noise_case noise_split_no_bulk $no_bulk $raw]] FAIL 0
check_figures noise_split_no_plot [list $measure noise_split --log [noise_case noise_split_no_plot $log ""]] FAIL 0
check_figures noise_split_integrated [list $measure noise_split --log [noise_case noise_split_integrated $log $integrated]] FAIL 0
check_figures noise_split_no_1k [list $measure noise_split --log [noise_case noise_split_no_1k $log $no_1k]] FAIL 0

# SAMPLED NOISE AND SAMPLING ADC CASES
# Spectra in tests/cases/noise_sampled: white 2 uV/rtHz over 40 kHz, a pole at
# 20 kHz (a power of 4e-12 * 2e4 * (atan(500) - atan(5e-4)) V^2, with the gain
# halved above 1 kHz so that only the low end refers it) and 1/f (1e-9 * ln(1e5) V^2).
foreach {name expected tolerance} {
    flat          {noise_sampled_nv 100 noise_output_uv 400 noise_sampled_gain 20} 1e-6
    pole          {noise_sampled_nv 88.552 noise_output_uv 354.21 noise_sampled_gain 20} 0.5
    flicker       {noise_sampled_nv 26.8246 noise_output_uv 107.298 noise_sampled_gain 20} 1e-3
    below_nyquist FAIL 0
    uncovered     FAIL 0
    garbled       FAIL 0
    no_record     FAIL 0
} {
    check_figures noise_sampled_$name \
        [list $measure noise_sampled --log [file join $cases noise_sampled $name run.log]] $expected $tolerance
}
check_figures noise_sampled_no_spectrum [list $measure noise_sampled --log [file join $cases offset_known.log]] FAIL 0

# The references at the samples' instants average +-0.4995 V, so the
# continuous gain is 19.98 and not the 20 of the chop-period averages.
foreach {name log expected} {
    sampling_known         sampling_known.log         {adc_gain_continuous 19.98 adc_gain_sampled 19.9 adc_gain_shift_pct 0.4004 adc_sample_error_mv 6}
    sampling_reversed      sampling_reversed.log      {adc_gain_continuous 19.98 adc_gain_sampled 19.9 adc_gain_shift_pct 0.4004 adc_sample_error_mv 6}
    sampling_worst_other   sampling_worst_other.log   {adc_gain_shift_pct 0.4004 adc_sample_error_mv 7}
    sampling_inverted      sampling_inverted.log      {adc_gain_sampled -19.9 adc_gain_shift_pct 199.6 adc_sample_error_mv 1006}
    sampling_no_reference  sampling_no_reference.log  FAIL
    sampling_no_mean       sampling_no_mean.log       FAIL
    sampling_bad_mark      sampling_bad_mark.log      FAIL
    sampling_unknown_level sampling_unknown_level.log FAIL
    sampling_garbled       sampling_garbled.log       FAIL
    sampling_one_level     sampling_one_level.log     FAIL
} {
    check_figures $name [list $measure sampling --log [file join $cases $log]] $expected 1e-6
}

# PROBE ARITHMETIC
# The stability bench's Tian probe arithmetic on a loop whose gain is known exactly.
set work [file join [pwd] build tests]
file mkdir $work
set status [catch {exec ngspice -b [file join $cases tian_toy.sp] > [file join $work tian_toy.log] 2>@1} output]
if {$status} {
    report tian_probe 0 "ngspice failed: $output"
} else {
    lassign [run_script [list $measure loop --log [file join $work tian_toy.log]]] status output
    set got [figures $output]
    set ok [expr {!$status && [dict exists $got pm_probe_deg] && [dict exists $got pm_exact_deg]}]
    if {$ok} {
        set ok [expr {abs([dict get $got pm_probe_deg] - [dict get $got pm_exact_deg]) < 0.2}]
    }
    report tian_probe $ok $output
}

# WIRE-LOAD CASES
# The merge runs on a netlist made by hand, so xschem is not needed here.

proc merge_case {name loads expect_ok} {
    global cases
    set work [file join [pwd] build tests $name]
    file delete -force $work
    file mkdir [file join $work wireload] [file join $work build xschem]
    file copy [file join $cases wireload_cell.spice] [file join $work build xschem cell.spice]
    set channel [open [file join $work wireload cell.txt] w]
    puts -nonewline $channel $loads
    close $channel
    set here [pwd]
    cd $work
    set status [catch {exec tclsh [file join $::root scripts netlist.tcl] --merge-only cell 2>@1} output]
    cd $here
    if {!$expect_ok} {
        report $name [expr {$status != 0}] "a bad wire-load list was accepted"
        return
    }
    if {$status != 0} {
        report $name 0 $output
        return
    }
    set channel [open [file join $work build sim cell.spice] r]
    set text [read $channel]
    close $channel
    report $name [expr {[string match "*cwire_outp outp vss 20f*\n.ends*" $text]}] "load not placed before .ends"
}

merge_case wireload_good "# estimates\noutp 20\n" 1
merge_case wireload_unknown_net "nonet 20\n" 0
merge_case wireload_bad_value "outp twenty\n" 0
merge_case wireload_on_vss "vss 20\n" 0

# CROSSINGS CASES
# Saved signoff sim output: operating_point met, bias_startup missed, and a bench
# that printed nothing (row quiet). Edited copies are garbled, short or doubled.

set crossings [file join $root scripts crossings.tcl]
set operating_rows {headroom_m1 headroom_mrs alpha ppf_loop}

proc crossings_case {name log rows expect_status expected} {
    global crossings
    lassign [run_script [list $crossings --read $log {*}$rows]] status output
    set detail ""
    if {$status != $expect_status} {
        append detail "exit $status, $expect_status expected; "
    }
    foreach line $expected {
        if {[lsearch -exact [split $output \n] $line] < 0} {
            append detail "no line '$line'; "
        }
    }
    report $name [expr {$detail eq ""}] "$detail$output"
}

proc edited_log {name from to {drop ""}} {
    global cases
    set channel [open [file join $cases crossings_met.log] r]
    set text [string map [list $from $to] [read $channel]]
    close $channel
    if {$drop ne ""} {
        set text [join [lsearch -all -inline -not [split $text \n] $drop] \n]
    }
    return [write_log $name $text]
}

crossings_case crossings_met [file join $cases crossings_met.log] $operating_rows 0 \
    {{row headroom_m1: met 79.80583 mV} {row headroom_mrs: met 135.5475 mV} \
     {row alpha: met 0.7307227} {row ppf_loop: met 0.7847443}}
crossings_case crossings_missed [file join $cases crossings_missed.log] {bias_startup} 1 \
    {{row bias_startup: missed 600 us}}
crossings_case crossings_silent [file join $cases crossings_silent.log] {quiet} 1 \
    {{row quiet: not measured}}
crossings_case crossings_garbled [edited_log crossings_garbled 79.80583 79.8x583] $operating_rows 1 \
    {{row headroom_m1: unread} {row alpha: met 0.7307227}}
crossings_case crossings_no_limit [edited_log crossings_no_limit "(at least 50) " ""] $operating_rows 1 \
    {{row headroom_m1: unread} {row headroom_mrs: unread}}
crossings_case crossings_short [edited_log crossings_short "" "" "row alpha,*"] $operating_rows 1 \
    {{row alpha: no line} {row ppf_loop: met 0.7847443}}
crossings_case crossings_twice [edited_log crossings_twice "row ppf_loop" "row alpha"] $operating_rows 1 \
    {{row alpha: twice} {row ppf_loop: no line}}
crossings_case crossings_no_file [file join $cases crossings_absent.log] $operating_rows 1 {}

# MORE CASES
source [file join $root tests model.tcl]
source [file join $root tests characterization.tcl]
source [file join $root tests plots.tcl]

puts ""
foreach miss $known_misses {
    puts "known miss: $miss"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
