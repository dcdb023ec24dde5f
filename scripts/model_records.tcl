#!/usr/bin/env tclsh
# Long chopped records from the model at each corner, and their figures.
#
# Usage: tclsh scripts/model_records.tcl [-j CORES]       (make model-records)
#        tclsh scripts/model_records.tcl summary RECORD    (figures of one record)
# The first form runs the model bench of model/records.toml under mismatch,
# which gives each sample's parameters, runs a 100 ms record of each in
# Verilator, and writes doc/model_records.rst. The record is written even when
# a run fails, and the script then exits 1.

source [file join [file dirname [info script]] measure.tcl]

namespace eval records {
    namespace path ::measure
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config model/records.toml
    variable out build/model-records
    variable ripple_span 10e-3       ;# s at the end, for the peak-to-peak
    variable mean_span 50e-3         ;# s at the end, for offset and gain
    variable settle 5e-3             ;# s left out at the start of the noise
    variable window 500e-6           ;# s, a boxcar of 1 kHz noise bandwidth
}

proc records::fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

# RECORD
# "input: VOLTS", then "MICROSECOND QUIET NOISY LOADED" a line, each the mean of
# outp - outn over that microsecond.
proc records::read_record {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^input: (\S+)$} [lindex $lines 0] -> input] || ![is_number $input] || $input == 0} {
        fail "$path does not begin with a nonzero 'input:' line"
    }
    set rows {}
    set expected 1
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            fail "$path: '$line' has [llength $words] values, 4 expected"
        }
        foreach word $words {
            if {![is_number $word]} {
                fail "$path: '$line' holds '$word', which is no number"
            }
        }
        if {[lindex $words 0] != $expected} {
            fail "$path: microsecond [lindex $words 0] where $expected was expected"
        }
        incr expected
        lappend rows [lrange $words 1 end]
    }
    return [list $input $rows]
}

proc records::summary {path} {
    variable ripple_span
    variable mean_span
    variable settle
    variable window
    lassign [read_record $path] input rows
    set count [llength $rows]
    set span_points [expr {int(round($mean_span * 1e6))}]
    set ripple_points [expr {int(round($ripple_span * 1e6))}]
    set window_points [expr {int(round($window * 1e6))}]
    set settle_points [expr {int(round($settle * 1e6))}]
    if {$count < $settle_points + 20 * $window_points || $count < $span_points} {
        fail "$path holds $count us, too short for 20 noise windows after the settling"
    }

    # offset and gain over the last span
    set sum_quiet 0.0
    set sum_loaded 0.0
    foreach row [lrange $rows end-[expr {$span_points - 1}] end] {
        lassign $row quiet noisy loaded
        set sum_quiet [expr {$sum_quiet + $quiet}]
        set sum_loaded [expr {$sum_loaded + $loaded}]
    }
    set quiet_mean [expr {$sum_quiet / $span_points}]
    set gain [expr {($sum_loaded - $sum_quiet) / $span_points / $input}]
    if {abs($gain) < 1e-6} {
        fail "$path: the loaded copy shows no gain"
    }

    # ripple of the quiet copy over the last span
    set low Inf
    set high -Inf
    foreach row [lrange $rows end-[expr {$ripple_points - 1}] end] {
        set quiet [lindex $row 0]
        set low [expr {min($low, $quiet)}]
        set high [expr {max($high, $quiet)}]
    }

    # noise: window means of noisy - quiet, whose spread over a 500 us boxcar
    # is the density in a 1 kHz noise bandwidth
    set means {}
    set windows [expr {($count - $settle_points) / $window_points}]
    for {set k 0} {$k < $windows} {incr k} {
        set first [expr {$settle_points + $k * $window_points}]
        set sum 0.0
        foreach row [lrange $rows $first [expr {$first + $window_points - 1}]] {
            lassign $row quiet noisy
            set sum [expr {$sum + $noisy - $quiet}]
        }
        lappend means [expr {$sum / $window_points}]
    }
    set total 0.0
    foreach value $means {
        set total [expr {$total + $value}]
    }
    set average [expr {$total / $windows}]
    set squares 0.0
    foreach value $means {
        set squares [expr {$squares + ($value - $average) ** 2}]
    }
    set rms [expr {sqrt($squares / ($windows - 1))}]
    set bandwidth [expr {1.0 / (2.0 * $window)}]

    return [dict create \
        gain $gain \
        offset_uv [expr {1e6 * $quiet_mean / $gain}] \
        ripple_pp_mv [expr {1e3 * ($high - $low)}] \
        noise_nv [expr {1e9 * $rms / abs($gain) / sqrt($bandwidth)}] \
        windows $windows]
}

proc records::print {figures} {
    foreach name {gain offset_uv ripple_pp_mv noise_nv windows} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

# MAKE TARGET

proc records::parameter {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "\\.$name\\((\[^)\]+)\\)" $text -> value]
            && ![regexp -line "^`define $name (\\S+)\$" $text -> value]} {
        fail "$path has no $name"
    }
    if {![is_number $value]} {
        fail "$path gives $name as '$value'"
    }
    return $value
}

proc records::make_records {cores} {
    variable root
    variable config
    variable out
    cd $root
    set failures {}
    set command [list signoff sim $config model --samples 5 -j $cores --out $out]
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    puts "== [join $command]"
    if {[catch {exec {*}$command 2>@1} output]} {
        lappend failures "signoff sim failed: [lindex [split $output \n] end]"
    }
    puts $output

    set folders [lsort [glob -nocomplain -directory [file join $out spec model] */parameters.svh]]
    if {[llength $folders] == 0} {
        lappend failures "no sample left a parameters.svh under [file join $out spec model]"
    }
    set rows {}
    foreach parameters $folders {
        set folder [file dirname $parameters]
        if {![regexp {^(\w+)_sample_(\d+)$} [file tail $folder] -> corner sample]} {
            lappend failures "[file tail $folder] is no CORNER_sample_N run folder"
            continue
        }
        set build [list verilator --binary --timing -Wno-fatal -O2 --top-module twiba_record_tb \
            -I[file join $root model] --Mdir [file join $folder verilator] -o record $parameters \
            [file join $root model twiba.sv] [file join $root model twiba_chop_clock.sv] \
            [file join $root model twiba_record_tb.sv]]
        if {[catch {exec {*}$build > [file join $folder verilator.log] 2>@1}]} {
            lappend failures "$corner $sample: Verilator failed (see [file join $folder verilator.log])"
            continue
        }
        set here [pwd]
        cd $folder
        set status [catch {exec [file join verilator record] > record.log 2>@1}]
        cd $here
        if {$status} {
            lappend failures "$corner $sample: the record run failed (see [file join $folder record.log])"
            continue
        }
        if {[catch {summary [file join $folder record.txt]} figures]} {
            lappend failures "$corner $sample: $figures"
            continue
        }
        dict set figures v_os_mv [expr {1e3 * [parameter $parameters V_OS]}]
        dict set figures density [expr {1e9 * [parameter $parameters TWIBA_NOISE_DENSITY]}]
        lappend rows [list $corner $sample $figures]
        puts "$corner $sample: [dict get $figures ripple_pp_mv] mV pp, [dict get $figures noise_nv] nV/rtHz"
    }
    write_report $rows $failures $command $started
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "model_records: $failure"
        }
        exit 1
    }
}

proc records::write_report {rows failures command started} {
    variable root
    set text "Model records\n=============\n\n"
    append text "Generated by ``make model-records`` (``scripts/model_records.tcl``); do not edit.\n"
    append text "Run on $started: ``[join $command]``, then one 100 ms record of each sample in Verilator.\n\n"
    append text "Each sample's parameters come from the model bench's block runs at its corner, with the OTA and the input chopper extracted and that sample's mismatch. "
    append text "Every record is from the real-number model (``model/twiba.sv``), chopping at 20 kHz with a 2 pF load a side. "
    append text "Ripple is the peak-to-peak of outp - outn over the last 10 ms with no input. "
    append text "Offset is the mean over the last 50 ms, input-referred; the model leaves out charge injection, so it shows only what the clock's unequal phases leave of the OTA offset. "
    append text "Noise is the spread of 500 us means (a 1 kHz noise bandwidth) of the noisy copy less the quiet one, input-referred. "
    append text "Gain is from a +20 mV input over the last 50 ms.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - Corner\n     - Sample\n     - OTA offset (mV)\n     - Ripple (mV pp)\n     - Offset (uV)\n     - Noise in band (nV/rtHz)\n     - Noise source (nV/rtHz)\n     - Gain (V/V)\n"
    foreach row $rows {
        lassign $row corner sample figures
        append text "   * - $corner\n     - $sample\n"
        foreach {name format} {v_os_mv %.3f ripple_pp_mv %.2f offset_uv %.2f noise_nv %.1f density %.1f gain %.4f} {
            append text "     - [format $format [dict get $figures $name]]\n"
        }
    }
    if {[llength $failures]} {
        append text "\nFailures in this run:\n\n"
        foreach failure $failures {
            append text "- $failure\n"
        }
    }
    set channel [open [file join $root doc model_records.rst] w]
    puts -nonewline $channel $text
    close $channel
}

proc records::main {arguments} {
    if {[lindex $arguments 0] eq "summary"} {
        if {[llength $arguments] != 2} {
            fail "usage: model_records.tcl summary RECORD"
        }
        print [summary [lindex $arguments 1]]
        return
    }
    set cores 4
    if {[lindex $arguments 0] eq "-j" && [llength $arguments] == 2} {
        set cores [lindex $arguments 1]
    } elseif {[llength $arguments] != 0} {
        fail "usage: model_records.tcl \[-j CORES\] | summary RECORD"
    }
    make_records $cores
}

records::main $argv
