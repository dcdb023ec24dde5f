#!/usr/bin/env tclsh
# Writes the .noise spectra of these test cases, 20 points a decade, in the
# columns that wrdata gives. Rerun it rather than editing the case files.

set here [file dirname [file normalize [info script]]]

proc spectrum {case first last output_of input_of {garble ""}} {
    global here
    set lines [list " frequency         onoise_spectrum   inoise_spectrum  "]
    set points [expr {int(round(20 * log10($last / $first)))}]
    for {set k 0} {$k <= $points} {incr k} {
        set frequency [expr {$first * 10 ** ($k / 20.0)}]
        set output [apply $output_of $frequency]
        set input [apply $input_of $frequency $output]
        if {$k == $garble} {
            lappend lines [format "%.10e  nan  1e-7" $frequency]
        } else {
            lappend lines [format " %.10e  %.10e  %.10e " $frequency $output $input]
        }
    }
    file mkdir [file join $here $case]
    set channel [open [file join $here $case noise_output] w]
    puts $channel [join $lines \n]
    close $channel
}

# CASES
# White 2 uV/rtHz at gain 20; a 20 kHz pole with the gain halved above 1 kHz;
# 1/f of 10 uV/rtHz at 10 Hz.
set white {{frequency} {expr {2e-6}}}
set at_gain_20 {{frequency output} {expr {$output / 20.0}}}
foreach case {flat below_nyquist uncovered no_record} {
    spectrum $case 10 1e5 $white $at_gain_20
}
spectrum garbled 10 1e5 $white $at_gain_20 4
spectrum pole 10 1e7 {{frequency} {expr {2e-6 / sqrt(1 + ($frequency / 2e4) ** 2)}}} \
    {{frequency output} {expr {$output / ($frequency > 1000.5 ? 10.0 : 20.0)}}}
spectrum flicker 10 1e6 {{frequency} {expr {1e-5 * sqrt(10.0 / $frequency)}}} $at_gain_20
