# DATASHEET PLOT CASES
# Run folders built from the logs kept in tests/cases/plots and from traces with
# known answers, read by scripts/datasheet_plots.tcl without drawing.

set plots_script [file join $root scripts datasheet_plots.tcl]
set plots_cases [file join $cases plots]
set plots_corners {tt slow_cold fast_hot}
set plots_modes {0.5 1.1}
set plots_pole {tt 10e3 slow_cold 5e3 fast_hot 20e3}
set plots_noise {tt 1.0 slow_cold 1.2 fast_hot 0.9}
set plots_supply {tt 1.8 slow_cold 1.62 fast_hot 1.98}
set plots_offsets {
    tt {{10 -5} {-20 -5} {40 25}}
    slow_cold {{-30 2} {0 4} {-60 6}}
    fast_hot {{} {} {}}
}
set plots_ripple {tt {50 120 80} slow_cold {130 60 20} fast_hot {10 20 90}}

# A table as ngspice's wrdata writes it with wr_vecnames and wr_singlescale.
proc plots_table {names rows} {
    set text ""
    foreach name $names {
        append text [format " %-17s" $name]
    }
    append text "\n"
    foreach row $rows {
        foreach value $row {
            append text [format " % .10e" $value]
        }
        append text " \n"
    }
    return $text
}

proc plots_gain_rows {pole} {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        set frequency [expr {10 * 10 ** ($k / 20.0)}]
        set in_re 0.12
        set in_im 0.16
        # 20 (in_re + j in_im) / (1 + j f/pole)
        set x [expr {$frequency / $pole}]
        set scale [expr {20.0 / (1 + $x * $x)}]
        set out_re [expr {$scale * ($in_re + $in_im * $x)}]
        set out_im [expr {$scale * ($in_im - $in_re * $x)}]
        lappend rows [list $frequency $in_re $in_im $out_re $out_im]
    }
    return $rows
}

proc plots_noise_rows {factor} {
    set rows {}
    for {set k 0} {$k <= 50} {incr k} {
        set frequency [expr {10 * 10 ** ($k / 10.0)}]
        set density [expr {$factor * 100e-9 * sqrt(1 + 1e3 / $frequency)}]
        lappend rows [list $frequency $density [expr {20 * $density}]]
    }
    return $rows
}

proc plots_startup_rows {supply} {
    set rows {}
    for {set k 0} {$k <= 420} {incr k} {
        set time [expr {$k * 2.5e-6}]
        set vdd [expr {$time <= 10e-6 ? 0.0 : ($time >= 20e-6 ? $supply : $supply * ($time - 10e-6) / 10e-6)}]
        set output [expr {$time <= 20e-6 ? 0.0 : 0.4 * (1 - exp(-($time - 20e-6) / 40e-6))}]
        lappend rows [list $time $vdd [expr {0.9 + $output / 2}] [expr {0.9 - $output / 2}]]
    }
    return $rows
}

# One window: the level plus a 20 kHz square wave of ripple_mv peak to peak at
# outp - outn and twice that at ampp - ampn.
proc plots_window_rows {start mode input level ripple_mv} {
    set rows {}
    set half [expr {$ripple_mv / 2e3}]
    for {set k 0} {$k < 200} {incr k} {
        set time [expr {$start + $k * 1e-6}]
        set square [expr {($k % 50) < 25 ? 1.0 : -1.0}]
        set output [expr {$level + $half * $square}]
        set amplifier [expr {$level + 2 * $half * $square}]
        lappend rows [list $time $mode $input [expr {0.9 + $amplifier / 2}] [expr {0.9 - $amplifier / 2}] \
            [expr {0.9 + $output / 2}] [expr {0.9 - $output / 2}]]
    }
    return $rows
}

# The kept offset log with the no-input outputs set for the given offsets in uV.
proc plots_offset_log {template offsets ripple_mv} {
    set text [string map [list "output_ripple_mv = 1.0765410000e+02" [format "output_ripple_mv = %.10e" $ripple_mv]] $template]
    if {[llength $offsets] == 2} {
        lassign $offsets low high
        set text [string map [list \
            "cm: 0.5 -1.18295E-09 -2.66545E-05" [format "cm: 0.5 -1.18295E-09 %.6e" [expr {20 * ($low * 1e-6 - 1.18295e-9)}]] \
            "cm: 1.1 1.34556E-09 -8.95071E-05" [format "cm: 1.1 1.34556E-09 %.6e" [expr {20 * ($high * 1e-6 + 1.34556e-9)}]]] $text]
    }
    return $text
}

proc plots_tree {name {cells cells_extracted.spice}} {
    global plots_cases plots_corners plots_modes plots_pole plots_noise plots_supply plots_offsets plots_ripple
    set tree [file join [pwd] build tests plots $name]
    file delete -force $tree
    set netlist [read_text [file join $plots_cases $cells]]
    set noise_log [read_text [file join $plots_cases noise_run.log]]
    set noise_post [read_text [file join $plots_cases noise_post.log]]
    set startup_log [read_text [file join $plots_cases startup_run.log]]
    set startup_post [read_text [file join $plots_cases startup_post.log]]
    set offset_log [read_text [file join $plots_cases offset_run.log]]

    foreach corner $plots_corners {
        set factor [dict get $plots_noise $corner]
        foreach mode $plots_modes {
            set folder [file join $tree spec stability ${corner}_vcm_$mode]
            write_text [file join $folder cells.spice] $netlist
            write_text [file join $folder gain_ac] [plots_table {frequency gain_input gain_input gain_output gain_output} \
                [plots_gain_rows [dict get $plots_pole $corner]]]

            set folder [file join $tree spec noise ${corner}_vcm_$mode]
            write_text [file join $folder cells.spice] $netlist
            write_text [file join $folder noise_spectrum] [plots_table {frequency inoise_spectrum onoise_spectrum} \
                [plots_noise_rows $factor]]
            write_text [file join $folder run.log] [string map [list "vn_20k_nv = 1.0148083370e+02" \
                [format "vn_20k_nv = %.10e" [expr {$factor * 100 * sqrt(1.05)}]]] $noise_log]
            write_text [file join $folder post.log] [string map [list "noise_in_band_nv = 147.226" \
                [format "noise_in_band_nv = %g" [expr {$factor * 150}]]] $noise_post]

            set folder [file join $tree spec startup ${corner}_vcm_$mode]
            write_text [file join $folder cells.spice] $netlist
            write_text [file join $folder startup_trace] [plots_table {time vdd outp outn} \
                [plots_startup_rows [dict get $plots_supply $corner]]]
            write_text [file join $folder run.log] $startup_log
            write_text [file join $folder post.log] $startup_post
        }
        set sample 0
        foreach offsets [dict get $plots_offsets $corner] ripple [dict get $plots_ripple $corner] {
            incr sample
            set folder [file join $tree spec offset ${corner}_sample_$sample]
            write_text [file join $folder cells.spice] $netlist
            write_text [file join $folder run.log] [plots_offset_log $offset_log $offsets $ripple]
            # The windows are numbered out of the bench's order on purpose.
            write_text [file join $folder ripple_window_1] [plots_table {time cm input ampp ampn outp outn} \
                [plots_window_rows 1.8e-3 1.1 0.0249939 0.5 $ripple]]
            write_text [file join $folder ripple_window_2] [plots_table {time cm input ampp ampn outp outn} \
                [plots_window_rows 200e-6 0.5 -1e-9 0.0 $ripple]]
            write_text [file join $folder ripple_window_3] [plots_table {time cm input ampp ampn outp outn} \
                [plots_window_rows 1.4e-3 1.1 1e-9 0.0 $ripple]]
            write_text [file join $folder ripple_window_4] [plots_table {time cm input ampp ampn outp outn} \
                [plots_window_rows 600e-6 0.5 0.0249939 0.5 $ripple]]
        }
    }
    return $tree
}

proc plots_arguments {tree} {
    global plots_script
    return [list $plots_script $tree --samples 3 --no-render \
        --plots [file join $tree plots] --doc [file join $tree doc]]
}

# Must fail, and say so with the given words.
proc plots_fails {name tree words} {
    lassign [run_script [plots_arguments $tree]] status output
    report $name [expr {$status != 0 && [string first $words $output] >= 0}] \
        "exit $status, '$words' expected: $output"
}

# A row of a data file that the script wrote for gnuplot.
proc plots_data_row {name tree file index expected tolerance} {
    set path [file join $tree plots data $file]
    if {![file readable $path]} {
        report $name 0 "no $path"
        return
    }
    set rows [split [string trim [read_text $path]] \n]
    set row [lindex $rows $index]
    set ok [expr {[llength $row] == [llength $expected]}]
    foreach value $row want $expected {
        if {$ok && abs($value - $want) > $tolerance} {
            set ok 0
        }
    }
    report $name $ok "row $index of $file is '$row', '$expected' expected"
}

# KNOWN ANSWERS
# Gain: 20 V/V with one pole at 10, 5 and 20 kHz (tt, slow_cold, fast_hot).
# Noise: k 100 nV/rtHz sqrt(1 + 1 kHz/f) with k = 1, 1.2 and 0.9, so 102.47 nV
# at 20 kHz at tt. Offset: the samples listed in plots_offsets, with fast_hot
# left at the kept log's -1.33154 and -4.4767 uV (measure.tcl reads the same).
# Ripple: the largest printed output_ripple_mv picks the sample at each corner,
# and its windows carry a square wave of that many mV peak to peak.
set tree [plots_tree known]
check_figures plots_gain [plots_arguments $tree] {
    gain_tt_cm_low 20 gain_fast_hot_cm_high 20
    bandwidth_khz_tt_cm_low 10 bandwidth_khz_slow_cold_cm_high 5 bandwidth_khz_fast_hot_cm_low 20
} 0.02
check_figures plots_noise [plots_arguments $tree] {
    noise_20k_nv_tt_cm_low 102.4695 noise_20k_nv_slow_cold_cm_high 122.9634
    noise_in_band_nv_tt_cm_high 150 noise_in_band_nv_fast_hot_cm_low 135
} 0.01
check_figures plots_offset [plots_arguments $tree] {
    offset_mean_uv_tt_cm_low 10 offset_3sigma_uv_tt_cm_low 90
    offset_mean_uv_tt_cm_high 5 offset_3sigma_uv_tt_cm_high 51.9615
    offset_mean_uv_slow_cold_cm_low -30 offset_3sigma_uv_slow_cold_cm_low 90
    offset_mean_uv_slow_cold_cm_high 4 offset_3sigma_uv_slow_cold_cm_high 6
    offset_mean_uv_fast_hot_cm_low -1.33154 offset_mean_uv_fast_hot_cm_high -4.4767
    offset_3sigma_uv_fast_hot_cm_low 0
} 1e-3
check_figures plots_ripple [plots_arguments $tree] {
    ripple_sample_tt 2 ripple_sample_slow_cold 1 ripple_sample_fast_hot 3
    ripple_pp_mv_tt_cm_low 120 ripple_pp_mv_tt_cm_high 120
    ripple_pp_mv_slow_cold_cm_low 130 ripple_pp_mv_fast_hot_cm_high 90
} 1e-6
check_figures plots_startup [plots_arguments $tree] {
    startup_final_tt_cm_low 0.400608 settle_us_slow_cold_cm_high 140
} 1e-6

# Data for gnuplot: gain in dB at 10 kHz (point 60), the offsets of a corner in
# sample order, the ripple window at 1.1 V without input, and outp - outn at the end.
plots_data_row plots_data_gain $tree gain_tt_cm_low.dat 60 {10000 23.0103} 0.01
plots_data_row plots_data_offset_first $tree offset_slow_cold_cm_low.dat 0 {2.75 -30} 1e-4
plots_data_row plots_data_offset_last $tree offset_slow_cold_cm_low.dat 2 {3.25 -60} 1e-4
plots_data_row plots_data_ripple $tree ripple_tt_cm_high_zero.dat 30 {30 -0.12 -0.06} 1e-9
plots_data_row plots_data_startup $tree startup_fast_hot_cm_high.dat 420 {1050 1.98 0.4} 1e-6

proc plots_script_says {name tree words} {
    set path [file join $tree plots datasheet.gp]
    set ok [expr {[file readable $path] && [string first $words [read_text $path]] >= 0}]
    report $name $ok "no '$words' in $path"
}

plots_script_says plots_label_extracted $tree \
    "Netlist: Extracted core (chopper_in and ota extracted from layout), stability bench."
set tree [plots_tree schematic cells_schematic.spice]
lassign [run_script [plots_arguments $tree]] status output
report plots_schematic_read [expr {$status == 0}] "exit $status: $output"
plots_script_says plots_label_schematic $tree "Netlist: Schematic netlists, noise bench."

# MISSING AND GARBLED RECORDS
set tree [plots_tree missing_spectrum]
file delete [file join $tree spec noise fast_hot_vcm_1.1 noise_spectrum]
plots_fails plots_missing_spectrum $tree "missing record: [file join $tree spec noise fast_hot_vcm_1.1 noise_spectrum]"

set tree [plots_tree missing_sample]
file delete -force [file join $tree spec offset slow_cold_sample_3]
plots_fails plots_missing_sample $tree "missing run folder of the offset bench: [file join $tree spec offset slow_cold_sample_3]"

set tree [plots_tree missing_window]
file delete [file join $tree spec offset tt_sample_2 ripple_window_3]
plots_fails plots_missing_window $tree "missing ripple window at CM 1.1 V with input zero"

set tree [plots_tree missing_settle]
write_text [file join $tree spec startup tt_vcm_0.5 post.log] ""
plots_fails plots_missing_settle $tree "prints settle_us 0 times"

set tree [plots_tree missing_spec]
file delete -force [file join $tree spec]
plots_fails plots_missing_spec $tree "has no spec folder"

set tree [plots_tree garbled_gain]
set path [file join $tree spec stability tt_vcm_1.1 gain_ac]
write_text $path [regsub {1\.2000000000e-01} [read_text $path] {1.2q00000000e-01}]
plots_fails plots_garbled_gain $tree "which is no number"

set tree [plots_tree short_row]
set path [file join $tree spec startup slow_cold_vcm_0.5 startup_trace]
write_text $path [join [lreplace [split [read_text $path] \n] 10 10 " 2.25e-05 1.62 0.9"] \n]
plots_fails plots_short_row $tree "has 3 values, 4 expected"

set tree [plots_tree wrong_columns]
set path [file join $tree spec noise tt_vcm_0.5 noise_spectrum]
write_text $path [string map {"inoise_spectrum   onoise_spectrum" "onoise_spectrum   inoise_spectrum"} [read_text $path]]
plots_fails plots_wrong_columns $tree "names the columns"

set tree [plots_tree antiphase]
set rows {}
foreach row [plots_gain_rows 10e3] {
    lassign $row frequency in_re in_im out_re out_im
    lappend rows [list $frequency $in_re $in_im [expr {-$out_re}] [expr {-$out_im}]]
}
write_text [file join $tree spec stability fast_hot_vcm_0.5 gain_ac] \
    [plots_table {frequency gain_input gain_input gain_output gain_output} $rows]
plots_fails plots_antiphase $tree "antiphase"

set tree [plots_tree noise_doubled]
set path [file join $tree spec noise slow_cold_vcm_1.1 run.log]
write_text $path [regsub {vn_20k_nv = \S+} [read_text $path] [format "vn_20k_nv = %.10e" [expr {2 * 1.2 * 100 * sqrt(1.05)}]]]
plots_fails plots_noise_disagrees $tree "the bench printed"

set tree [plots_tree garbled_offset]
set path [file join $tree spec offset tt_sample_3 run.log]
write_text $path [regsub {cm: 1\.1 1\.34556E-09 \S+} [read_text $path] "cm: 1.1 1.34556E-09 8.0q-04"]
plots_fails plots_garbled_offset $tree "which is no number"

set tree [plots_tree no_zero_level]
set path [file join $tree spec offset fast_hot_sample_1 run.log]
write_text $path [regsub -line {^cm: 1\.1 1\.34556E-09 .*$} [read_text $path] ""]
plots_fails plots_no_zero_level $tree "no level without input at CM 1.1 V"

set tree [plots_tree mixed_netlists]
file copy -force [file join $plots_cases cells_schematic.spice] [file join $tree spec startup tt_vcm_1.1 cells.spice]
plots_fails plots_mixed_netlists $tree "the runs mix netlists"

# GNUPLOT
# Without gnuplot on the path the script must stop with its name; with it, it
# must write the five pictures, each under 100 kB.
set tree [plots_tree render]
set saved_path $::env(PATH)
set ::env(PATH) [file join $tree no_tools]
set status [catch {exec [info nameofexecutable] $plots_script $tree --samples 3 \
    --plots [file join $tree plots] --doc [file join $tree doc] 2>@1} output]
set ::env(PATH) $saved_path
report plots_no_gnuplot [expr {$status != 0 && [string match "*gnuplot is not installed*" $output]}] "exit $status: $output"

lassign [run_script [list $plots_script $tree --samples 3 --plots [file join $tree plots] --doc [file join $tree doc]]] status output
if {[auto_execok gnuplot] eq ""} {
    report plots_render [expr {$status != 0 && [string match "*gnuplot is not installed*" $output]}] "exit $status: $output"
} else {
    set detail ""
    foreach picture {gain_frequency noise_density offset_samples output_ripple startup} {
        set path [file join $tree doc $picture.png]
        if {![file isfile $path] || [file size $path] == 0 || [file size $path] > 100000} {
            append detail "$picture.png missing, empty or over 100 kB; "
        }
    }
    report plots_render [expr {$status == 0 && $detail eq ""}] "exit $status: $detail$output"
}
