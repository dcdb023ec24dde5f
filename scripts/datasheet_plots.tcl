#!/usr/bin/env tclsh

source [file join [file dirname [info script]] measure.tcl]

namespace eval plots {
    namespace path ::measure
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt slow_cold fast_hot}
    variable modes {0.5 1.1}
    variable nominal_gain 20.0
    variable full_scale 0.025
    variable chop_frequency 20e3
    variable colors {tt #303030 slow_cold #1f6fbf fast_hot #d03020}
    variable figures {}
}

proc plots::fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

proc plots::note {name value} {
    variable figures
    lappend figures $name $value
}

# Run names and labels: tt_vcm_0.5 is read as tt at CM 0.5 V, named tt_cm_low.
proc plots::mode_name {mode} {
    variable modes
    return [expr {$mode == [lindex $modes 0] ? "low" : "high"}]
}

proc plots::run_key {corner mode} {
    return ${corner}_cm_[mode_name $mode]
}

proc plots::run_title {corner mode} {
    return "$corner, CM $mode V"
}

# RECORD FILES

proc plots::read_lines {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "missing $what: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc plots::run_folder {out bench name} {
    set folder [file join $out spec $bench $name]
    if {![file isdirectory $folder]} {
        fail "missing run folder of the $bench bench: $folder"
    }
    return $folder
}

# A table as wrdata writes it with wr_vecnames and wr_singlescale: a line of
# column names, then rows of numbers with the scale rising.
proc plots::table {path columns {least 10}} {
    set lines [read_lines $path "record"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        fail "$path names the columns '$header', '$columns' expected"
    }
    set rows {}
    set previous ""
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != [llength $columns]} {
            fail "$path: row '$line' has [llength $words] values, [llength $columns] expected"
        }
        foreach word $words {
            if {![is_number $word]} {
                fail "$path: row '$line' holds '$word', which is no number"
            }
        }
        set scale [lindex $words 0]
        if {$previous ne "" && $scale <= $previous} {
            fail "$path: the first column does not rise at $scale"
        }
        set previous $scale
        lappend rows $words
    }
    if {[llength $rows] < $least} {
        fail "$path has [llength $rows] rows, at least $least expected"
    }
    return $rows
}

# A figure printed once as "name = value", by ngspice or by a measurement.
proc plots::figure {path name} {
    set found {}
    foreach line [read_lines $path "log"] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail "$path prints $name [llength $found] times, once expected"
    }
    set value [lindex $found 0]
    if {![is_number $value]} {
        fail "$path: $name = '$value', which is no number"
    }
    return $value
}

# Records "TAG: n1 n2 ..." that a deck echoes.
proc plots::records {path tag width} {
    if {[catch {measure::records [read_lines $path "log"] $tag $width} found]} {
        fail "$path: $found"
    }
    if {[llength $found] == 0} {
        fail "$path has no '$tag' record"
    }
    return $found
}

# NETLISTS
# signoff marks every extracted cell in the run's cells.spice.

proc plots::extracted_cells {folder} {
    set cells {}
    foreach line [read_lines [file join $folder cells.spice] "netlist"] {
        if {[regexp {^\* (\w+), extracted by Magic$} $line -> cell]} {
            lappend cells $cell
        }
    }
    return [lsort $cells]
}

proc plots::netlist_label {folders} {
    set first [extracted_cells [lindex $folders 0]]
    foreach folder [lrange $folders 1 end] {
        set cells [extracted_cells $folder]
        if {$cells ne $first} {
            fail "the runs mix netlists: [lindex $folders 0] has extracted '$first', $folder '$cells'"
        }
    }
    if {[llength $first] == 0} {
        return "Schematic netlists"
    }
    return "Extracted core ([join $first { and }] extracted from layout)"
}

# GAIN
# Rows: frequency, input (re, im), output (re, im). Returns frequency and gain in V/V.

proc plots::gain_curve {path rows} {
    set curve {}
    foreach row $rows {
        lassign $row frequency in_re in_im out_re out_im
        set in_magnitude [expr {hypot($in_re, $in_im)}]
        if {$in_magnitude == 0} {
            fail "$path: no input at $frequency Hz"
        }
        lappend curve [list $frequency [expr {hypot($out_re, $out_im) / $in_magnitude}]]
    }
    lassign [lindex $rows 0] frequency in_re in_im out_re out_im
    set phase [expr {atan2($out_im * $in_re - $out_re * $in_im, $out_re * $in_re + $out_im * $in_im) * 180 / acos(-1)}]
    if {abs($phase) > 90} {
        fail "$path: the output is in antiphase at $frequency Hz ($phase deg)"
    }
    return $curve
}

# The -3 dB frequency from the first point's gain, interpolated in dB over log frequency.
proc plots::bandwidth {path curve} {
    set reference [lindex $curve 0 1]
    set threshold [expr {20 * log10($reference) - 10 * log10(2)}]
    set previous [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        lassign $previous f1 g1
        lassign $point f2 g2
        set d1 [expr {20 * log10($g1)}]
        set d2 [expr {20 * log10($g2)}]
        if {$d1 >= $threshold && $d2 < $threshold} {
            set share [expr {($d1 - $threshold) / ($d1 - $d2)}]
            return [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
        }
        set previous $point
    }
    fail "$path: the gain never falls 3 dB below its value at [lindex $curve 0 0] Hz"
}

proc plots::read_gain {out corner mode} {
    set folder [run_folder $out stability ${corner}_vcm_$mode]
    set path [file join $folder gain_ac]
    set rows [table $path {frequency gain_input gain_input gain_output gain_output}]
    set curve [gain_curve $path $rows]
    set bandwidth [bandwidth $path $curve]
    set key [run_key $corner $mode]
    note gain_$key [lindex $curve 0 1]
    note bandwidth_khz_$key [expr {$bandwidth / 1e3}]
    return [list $folder $curve $bandwidth]
}

# NOISE
# Rows: frequency, input-referred and output densities in V/rtHz.

proc plots::noise_curve {path rows} {
    set curve {}
    foreach row $rows {
        lassign $row frequency input
        if {$input <= 0} {
            fail "$path: no input-referred noise at $frequency Hz"
        }
        lappend curve [list $frequency [expr {1e9 * $input}]]
    }
    return $curve
}

# Log-log interpolation of a curve at one frequency inside it.
proc plots::density_at {path curve frequency} {
    set previous [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        lassign $previous f1 n1
        lassign $point f2 n2
        if {$frequency >= $f1 && $frequency <= $f2} {
            set share [expr {(log($frequency) - log($f1)) / (log($f2) - log($f1))}]
            return [expr {exp(log($n1) + $share * (log($n2) - log($n1)))}]
        }
        set previous $point
    }
    fail "$path does not reach $frequency Hz"
}

proc plots::read_noise {out corner mode} {
    variable chop_frequency
    set folder [run_folder $out noise ${corner}_vcm_$mode]
    set path [file join $folder noise_spectrum]
    set curve [noise_curve $path [table $path {frequency inoise_spectrum onoise_spectrum}]]

    # The sweep is the same analysis as the noise row's single point, so a
    # spectrum that disagrees with it is the wrong file or the wrong output.
    set spectrum [density_at $path $curve $chop_frequency]
    set printed [figure [file join $folder run.log] vn_20k_nv]
    if {abs($spectrum - $printed) > 0.02 * $printed} {
        fail "$path reads $spectrum nV/rtHz at 20 kHz, the bench printed $printed"
    }
    set in_band [figure [file join $folder post.log] noise_in_band_nv]
    set key [run_key $corner $mode]
    note noise_20k_nv_$key $printed
    note noise_in_band_nv_$key $in_band
    return [list $folder $curve $printed $in_band]
}

# OFFSET
# Records "cm: VCM VIN VOUT" of one sample; the offset at each CM end is the
# output at no input over the nominal gain, less the input.

proc plots::sample_offsets {path} {
    variable modes
    variable nominal_gain
    set offsets [dict create]
    foreach record [records $path cm: 3] {
        lassign $record level vin vout
        if {abs($vin) >= 1e-3} {
            continue
        }
        foreach mode $modes {
            if {abs($level - $mode) < 0.01} {
                if {[dict exists $offsets $mode]} {
                    fail "$path has two levels without input at CM $mode V"
                }
                dict set offsets $mode [expr {1e6 * ($vout / $nominal_gain - $vin)}]
            }
        }
    }
    foreach mode $modes {
        if {![dict exists $offsets $mode]} {
            fail "$path has no level without input at CM $mode V"
        }
    }
    return $offsets
}

# Mean and sample standard deviation, as signoff takes them for a 3sigma row.
proc plots::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "$count values are too few for a spread"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

proc plots::read_offsets {out corner samples} {
    variable modes
    set folders {}
    set by_mode [dict create]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder [run_folder $out offset ${corner}_sample_$sample]
        lappend folders $folder
        dict for {mode offset} [sample_offsets [file join $folder run.log]] {
            dict lappend by_mode $mode $offset
        }
    }
    foreach mode $modes {
        lassign [statistics [dict get $by_mode $mode]] mean sigma
        set key [run_key $corner $mode]
        note offset_mean_uv_$key $mean
        note offset_3sigma_uv_$key [expr {3 * $sigma}]
    }
    return [list $folders $by_mode]
}

# RIPPLE
# The sample with the largest printed output ripple at each corner is drawn.
# Each of its windows (time, cm, input, ampp, ampn, outp, outn) is told apart
# by its mean CM and input.

proc plots::worst_sample {ripples} {
    set worst ""
    foreach {sample ripple} $ripples {
        if {$worst eq "" || $ripple > $largest} {
            set worst $sample
            set largest $ripple
        }
    }
    return [list $worst $largest]
}

proc plots::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc plots::ripple_window {path} {
    variable modes
    variable full_scale
    set rows [table $path {time cm input ampp ampn outp outn}]
    set start [lindex $rows 0 0]
    set levels {}
    set inputs {}
    set trace {}
    foreach row $rows {
        lassign $row time level input ampp ampn outp outn
        lappend levels $level
        lappend inputs $input
        lappend trace [list [expr {1e6 * ($time - $start)}] [expr {$ampp - $ampn}] [expr {$outp - $outn}]]
    }
    set level [mean $levels]
    set input [mean $inputs]
    set found ""
    foreach mode $modes {
        if {abs($level - $mode) < 0.01} {
            set found $mode
        }
    }
    if {$found eq ""} {
        fail "$path is at CM $level V, neither end"
    }
    if {abs($input) < 1e-3} {
        set kind zero
    } elseif {abs($input - $full_scale) < 0.1 * $full_scale} {
        set kind full
    } else {
        fail "$path has an input of $input V, neither none nor +full scale"
    }
    return [list $found $kind $trace]
}

proc plots::peak_to_peak {values} {
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc plots::read_ripple {out corner samples} {
    variable modes
    set ripples {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder [run_folder $out offset ${corner}_sample_$sample]
        lappend ripples $sample [figure [file join $folder run.log] output_ripple_mv]
    }
    lassign [worst_sample $ripples] sample largest
    set folder [file join $out spec offset ${corner}_sample_$sample]
    set windows [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder ripple_window_*]] {
        lassign [ripple_window $path] mode kind trace
        if {[dict exists $windows $mode,$kind]} {
            fail "$folder has two windows of CM $mode V with input $kind"
        }
        dict set windows $mode,$kind $trace
    }
    foreach mode $modes {
        foreach kind {zero full} {
            if {![dict exists $windows $mode,$kind]} {
                fail "missing ripple window at CM $mode V with input $kind in $folder"
            }
        }
        set output {}
        foreach point [dict get $windows $mode,zero] {
            lappend output [lindex $point 2]
        }
        note ripple_pp_mv_[run_key $corner $mode] [expr {1e3 * [peak_to_peak $output]}]
    }
    note ripple_sample_$corner $sample
    return [list $folder $sample $windows]
}

# START-UP
# Trace rows: time, vdd, outp, outn. Records "window: START STOP AVERAGE".

proc plots::startup_trace {path} {
    set trace {}
    foreach row [table $path {time vdd outp outn}] {
        lassign $row time vdd outp outn
        lappend trace [list [expr {1e6 * $time}] $vdd [expr {$outp - $outn}]]
    }
    return $trace
}

proc plots::startup_windows {path} {
    set windows {}
    foreach record [lsort -real -index 0 [records $path window: 3]] {
        lassign $record start stop average
        if {$stop <= $start} {
            fail "$path: a window from $start to $stop s"
        }
        lappend windows [list [expr {1e6 * $start}] [expr {1e6 * $stop}] $average]
    }
    return $windows
}

proc plots::read_startup {out corner mode} {
    set folder [run_folder $out startup ${corner}_vcm_$mode]
    set trace [startup_trace [file join $folder startup_trace]]
    set windows [startup_windows [file join $folder run.log]]
    set settle [figure [file join $folder post.log] settle_us]
    set key [run_key $corner $mode]
    note startup_final_$key [lindex $windows end 2]
    note settle_us_$key $settle
    return [list $folder $trace $windows $settle]
}

# DATA FILES

proc plots::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Step outline of the window averages, so each average spans its own window.
proc plots::steps {windows} {
    set rows {}
    foreach window $windows {
        lassign $window start stop average
        lappend rows [list $start $average] [list $stop $average]
    }
    return $rows
}

# GNUPLOT

proc plots::style {corner mode} {
    variable colors
    variable modes
    set dash [expr {$mode == [lindex $modes 0] ? 1 : 2}]
    return "lc rgb '[dict get $colors $corner]' dt $dash"
}

proc plots::quote {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

proc plots::plot_line {elements} {
    return "plot [join $elements ", \\\n     "]\n"
}

proc plots::start {path title} {
    set text "\nreset\nset encoding utf8\nset output [quote $path]\n"
    append text "set title [quote $title]\nset grid lc rgb '#d8d8d8'\n"
    return $text
}

proc plots::footnote {netlist bench source} {
    set text "Netlist: $netlist, $bench bench.\nGenerated by scripts/datasheet_plots.tcl from $source."
    return "set label 99 [quote $text] at screen 0.01, screen 0.055 font ',8'\n"
}

proc plots::draw_gain {runs data path source} {
    variable corners
    variable modes
    set elements {}
    set folders {}
    foreach corner $corners {
        foreach mode $modes {
            lassign [dict get $runs $corner,$mode] folder curve bandwidth
            lappend folders $folder
            set title "[run_title $corner $mode], -3 dB at [format %.1f [expr {$bandwidth / 1e3}]] kHz"
            set rows {}
            foreach point $curve {
                lappend rows [list [lindex $point 0] [expr {20 * log10([lindex $point 1])}]]
            }
            set file [write_data [file join $data gain_[run_key $corner $mode].dat] $rows]
            lappend elements "[quote $file] using 1:2 with lines lw 1.6 [style $corner $mode] title [quote $title]"
        }
    }
    set text [start $path "Closed-loop gain at outp/outn, choppers static, 2 pF ADC load a side"]
    append text "set logscale x\nset format x '%.0s%c'\nset xrange \[10:1e6\]\nset mxtics 10\n"
    append text "set xlabel 'Frequency (Hz)'\nset ylabel 'Gain (dB), 26.0 dB is 20 V/V'\n"
    append text "set key bottom left box opaque font ',9'\nset bmargin 6\n"
    append text [footnote [netlist_label $folders] stability $source]
    append text [plot_line $elements]
    return $text
}

proc plots::draw_noise {runs data path source} {
    variable corners
    variable modes
    set elements {}
    set marks {}
    set folders {}
    foreach corner $corners {
        foreach mode $modes {
            lassign [dict get $runs $corner,$mode] folder curve printed in_band
            lappend folders $folder
            set key [run_key $corner $mode]
            set file [write_data [file join $data noise_$key.dat] $curve]
            set title "[run_title $corner $mode]: [format %.0f $printed] at 20 kHz, [format %.0f $in_band] in band"
            lappend elements "[quote $file] using 1:2 with lines lw 1.6 [style $corner $mode] title [quote $title]"
            set band [write_data [file join $data noise_band_$key.dat] [list [list 10 $in_band] [list 1e3 $in_band]]]
            lappend marks "[quote $band] using 1:2 with lines lw 3 [style $corner $mode] notitle"
            set point [write_data [file join $data noise_20k_$key.dat] [list [list 20e3 $printed]]]
            lappend marks "[quote $point] using 1:2 with points pt 7 ps 1.2 [style $corner $mode] notitle"
        }
    }
    lappend marks "NaN with lines lw 3 lc rgb 'black' title 'in-band estimate, drawn over 10 Hz to 1 kHz'"
    lappend marks "NaN with points pt 7 lc rgb 'black' title '20 kHz reading, the noise row'"
    set text [start $path "Input-referred noise density, .noise at ampp/ampn, choppers static"]
    append text "set logscale xy\nset format x '%.0s%c'\nset xrange \[10:1e6\]\nset mxtics 10\n"
    append text "set yrange \[30:5000\]\nset ytics (30, 50, 100, 200, 500, 1000, 2000, 5000)\nset mytics 1\n"
    append text "set xlabel 'Frequency (Hz)'\nset ylabel 'Noise density (nV/√Hz)'\n"
    append text "set key top right box opaque font ',9'\nset bmargin 6\n"
    append text [footnote [netlist_label $folders] noise $source]
    append text [plot_line [concat $elements $marks]]
    return $text
}

proc plots::draw_offsets {runs samples data path source} {
    variable corners
    variable modes
    set elements {}
    set tics {}
    set spread {}
    set folders {}
    set group 0
    foreach corner $corners {
        lassign [dict get $runs $corner] sample_folders by_mode
        lappend folders {*}$sample_folders
        foreach mode $modes {
            incr group
            set values [dict get $by_mode $mode]
            set rows {}
            set index 0
            foreach value $values {
                lappend rows [list [expr {$group - 0.25 + 0.5 * $index / ([llength $values] - 1.0)}] $value]
                incr index
            }
            set file [write_data [file join $data offset_[run_key $corner $mode].dat] $rows]
            set shape [expr {$mode == [lindex $modes 0] ? 7 : 5}]
            lappend elements "[quote $file] using 1:2 with points pt $shape ps 0.8 [style $corner $mode] title [quote [run_title $corner $mode]]"
            lassign [statistics $values] mean sigma
            lappend spread [list $group $mean [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
            lappend tics "\"$corner\\nCM $mode V\" $group"
        }
    }
    set file [write_data [file join $data offset_spread.dat] $spread]
    lappend elements "[quote $file] using 1:2:3:4 with yerrorbars pt 2 ps 1.5 lw 1.2 lc rgb 'black' title 'mean and ±3σ'"
    set text [start $path "Residual input offset, chopping, $samples mismatch samples at each corner"]
    append text "set grid noxtics\nset xrange \[0.4:[expr {$group + 0.6}]\]\nset xtics ([join $tics {, }])\n"
    append text "set ylabel 'Input-referred offset (µV)'\nset key outside right top box font ',9'\n"
    append text "set bmargin 7\n"
    append text [footnote [netlist_label $folders] offset $source]
    append text [plot_line $elements]
    return $text
}

# Both levels share a panel for each node. ampp - ampn is drawn as steps,
# because lines through its edges would push the picture past 100 kB.
proc plots::draw_ripple {runs data path source} {
    variable corners
    variable modes
    set worst {}
    set folders {}
    foreach corner $corners {
        lassign [dict get $runs $corner] folder sample windows
        lappend worst "$corner sample $sample"
        lappend folders $folder
    }
    set text "\nreset\nset encoding utf8\nset output [quote $path]\n"
    append text "set multiplot layout 2,1 title [quote "Output with chop ripple, last 4 chop periods of a level, no input and +25 mV\nlargest-ripple sample of each corner ([join $worst {, }])"] font ',10' margins 0.1,0.87,0.3,0.87 spacing 0.08,0.05\n"
    append text "set grid lc rgb '#d8d8d8'\nset xrange \[0:200\]\nset xtics 25\nset yrange \[-0.25:0.75\]\nset ytics 0.25\n"
    append text "set label 1 'no input' at graph 1.01, first 0 left font ',8'\n"
    append text "set label 2 '+25 mV' at graph 1.01, first 0.5 left font ',8'\n"
    append text "set key at screen 0.48, screen 0.13 center center horizontal maxrows 2 box font ',8' samplen 2 width 1\n"
    foreach column {2 3} node {"ampp − ampn (V)" "outp − outn (V)"} {
        set elements {}
        foreach corner $corners {
            lassign [dict get $runs $corner] folder sample windows
            foreach mode $modes {
                foreach kind {zero full} {
                    set file [file join $data ripple_[run_key $corner $mode]_$kind.dat]
                    write_data $file [dict get $windows $mode,$kind]
                    set title [expr {$column == 2 && $kind eq "zero" ? "title [quote [run_title $corner $mode]]" : "notitle"}]
                    set with [expr {$column == 2 ? "steps" : "lines"}]
                    lappend elements "[quote $file] using 1:$column with $with lw 1 [style $corner $mode] $title"
                }
            }
        }
        append text "set ylabel [quote $node]\n"
        if {$column == 2} {
            append text "set format x ''\nset xlabel ''\n"
        } else {
            append text "unset key\nset format x '%g'\nset xlabel \"Time from the start of the last 4 chop periods (µs)\"\n"
            append text [footnote [netlist_label $folders] offset $source]
        }
        append text [plot_line $elements]
    }
    append text "unset multiplot\n"
    return $text
}

proc plots::draw_startup {runs data path source} {
    variable corners
    variable modes
    set supply {}
    set averages {}
    set outputs {}
    set folders {}
    foreach corner $corners {
        foreach mode $modes {
            lassign [dict get $runs $corner,$mode] folder trace windows settle
            lappend folders $folder
            set key [run_key $corner $mode]
            set file [write_data [file join $data startup_$key.dat] $trace]
            set steps [write_data [file join $data startup_average_$key.dat] [steps $windows]]
            if {$mode == [lindex $modes 0]} {
                lappend supply "[quote $file] using 1:2 with lines lw 1.6 [style $corner $mode] title [quote "vdd, $corner"]"
            }
            set title "[run_title $corner $mode], [format %.0f $settle] µs"
            lappend averages "[quote $steps] using 1:2 with lines lw 2.2 [style $corner $mode] title [quote $title]"
            lappend outputs "[quote $file] using 1:3 with lines lw 0.5 [style $corner $mode] notitle"
        }
    }
    set text "\nreset\nset encoding utf8\nset output [quote $path]\n"
    append text "set multiplot title [quote "Start-up after a 10 µs supply ramp, chopping, +20 mV input"] font ',10'\n"
    append text "set grid lc rgb '#d8d8d8'\nset xrange \[0:600\]\nset lmargin at screen 0.09\nset rmargin at screen 0.97\n"
    append text "set tmargin at screen 0.9\nset bmargin at screen 0.7\nset format x ''\n"
    append text "set ylabel 'vdd (V)'\nset yrange \[0:2.2\]\nset ytics 0.5\n"
    append text "set key inside right bottom box opaque font ',8' samplen 2\n"
    append text [plot_line $supply]
    append text "set tmargin at screen 0.66\nset bmargin at screen 0.18\nset format x '%g'\nset xlabel 'Time (µs)'\n"
    append text "set ylabel 'outp − outn (V)'\nset autoscale y\nset ytics auto\n"
    append text "set key inside right bottom box opaque font ',8' samplen 2 title 'Average per chop period and settling time'\n"
    append text [footnote "[netlist_label $folders]" "startup" $source]
    append text [plot_line [concat $averages $outputs]]
    append text "unset multiplot\n"
    return $text
}

# MAIN

proc plots::main {arguments} {
    variable root
    variable corners
    variable modes
    variable figures

    set out [file join $root build signoff twiba]
    set work [file join $root build plots]
    set doc [file join $root doc]
    set samples 20
    set render 1
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --plots { set arguments [lassign $arguments work] }
            --doc { set arguments [lassign $arguments doc] }
            --samples { set arguments [lassign $arguments samples] }
            --no-render { set render 0 }
            default {
                if {[string match -* $word]} {
                    fail "unknown option $word (--plots DIR, --doc DIR, --samples N, --no-render)"
                }
                set out $word
            }
        }
    }
    if {![string is integer -strict $samples] || $samples < 2} {
        fail "--samples takes a count of 2 or more, not '$samples'"
    }
    if {![file isdirectory [file join $out spec]]} {
        fail "missing run folders: $out has no spec folder"
    }
    set out [file normalize $out]
    set source $out
    if {[string first $root/ $out] == 0} {
        set source [string range $out [string length $root/] end]
    }
    set work [file normalize $work]
    set data [file join $work data]
    file mkdir $data
    set doc [file normalize $doc]

    # READ EVERY RECORD
    # Everything is read before anything is drawn, so a missing record stops the
    # script before it overwrites a good picture.
    set gain {}
    set noise {}
    set startup {}
    set offsets {}
    set ripple {}
    foreach corner $corners {
        foreach mode $modes {
            dict set gain $corner,$mode [read_gain $out $corner $mode]
            dict set noise $corner,$mode [read_noise $out $corner $mode]
            dict set startup $corner,$mode [read_startup $out $corner $mode]
        }
        dict set offsets $corner [read_offsets $out $corner $samples]
        dict set ripple $corner [read_ripple $out $corner $samples]
    }

    # GNUPLOT SCRIPT
    set script "set encoding utf8\nset terminal pngcairo size 800,500 font 'Sans,10' noenhanced\n"
    append script [draw_gain $gain $data [file join $doc gain_frequency.png] $source]
    append script [draw_noise $noise $data [file join $doc noise_density.png] $source]
    append script [draw_offsets $offsets $samples $data [file join $doc offset_samples.png] $source]
    append script [draw_ripple $ripple $data [file join $doc output_ripple.png] $source]
    append script [draw_startup $startup $data [file join $doc startup.png] $source]
    set gnuplot_script [file join $work datasheet.gp]
    set channel [open $gnuplot_script w]
    puts -nonewline $channel $script
    close $channel

    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    if {!$render} {
        return
    }

    # PICTURES
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set pictures {gain_frequency noise_density offset_samples output_ripple startup}
    file mkdir $doc
    foreach picture $pictures {
        file delete [file join $doc $picture.png]
    }
    if {[catch {exec gnuplot $gnuplot_script 2>@1} output]} {
        fail "gnuplot failed on $gnuplot_script: $output"
    }
    if {$output ne ""} {
        puts $output
    }
    foreach picture $pictures {
        set path [file join $doc $picture.png]
        if {![file isfile $path] || [file size $path] == 0} {
            fail "gnuplot wrote no $path"
        }
        if {[file size $path] > 100000} {
            fail "$path is [file size $path] bytes, over 100 kB"
        }
        puts "wrote $path"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_plots.tcl"} {
    plots::main $argv
}
