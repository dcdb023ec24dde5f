#!/usr/bin/env tclsh

source [file join [file dirname [info script]] rst.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval characterize {
    namespace path ::measure
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable nominal_gain 20.0
    variable gain_band 0.02
    variable chop_frequency 20e3
    variable corners {tt slow_cold fast_hot hot_res_high}
    variable adc_corners {tt slow_cold fast_hot}    ;# the release-1 record, kept as it ran

    # ADC LOAD PLAN
    variable capacitors_pf {0.02 0.05 0.1 0.2 0.5 1 2}
    variable rates_ksps {40 80}

    # COMMON-MODE TONE PLAN
    variable tone_frequencies_khz {20 60 100}
    variable tone_phases_deg {0 90}
    variable tone_peak 0.05
    variable tone_cms {0.5 1.1}
    variable samples 20
}

proc characterize::read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# RUN LOGS
# A failed measure keeps its old value in ngspice and the deck goes on with it,
# so a log that reports one is refused even when every record looks complete.

proc characterize::check_log {lines} {
    foreach line $lines {
        if {[regexp {^\s*Error\M} $line] || [regexp {failed!\s*$} $line]} {
            error "ngspice reports '[string trim $line]'"
        }
    }
}

proc characterize::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc characterize::sigma {values} {
    if {[llength $values] < 2} {
        return 0.0
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc characterize::records {lines tag width} {
    if {[catch {measure::records $lines $tag $width} found]} {
        error [regsub {^measure: } $found ""]
    }
    return $found
}

# Least-squares slope of column y against column x.
proc characterize::slope {records x y} {
    set xs [lmap record $records {lindex $record $x}]
    if {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] < 1e-3} {
        error "the input levels do not differ by 1 mV"
    }
    return [measure::slope [lmap record $records {list [lindex $record $x] [lindex $record $y]}]]
}

# Returns the member of the list within tolerance of the value, or "".
proc characterize::member {value list tolerance} {
    foreach item $list {
        if {abs($value - $item) <= $tolerance * max(1.0, abs($item))} {
            return $item
        }
    }
    return ""
}

# SAMPLED GAIN
# Records "adc: CS RATE TRACK_SHARE", and "sampled: VIN VSAMPLED VMEAN COUNT" for
# each input level, where VSAMPLED is the mean of COUNT held samples and VMEAN the
# mean of outp - outn over the same window.

proc characterize::sample_gain {lines} {
    variable chop_frequency

    check_log $lines
    set adc [records $lines adc: 3]
    if {[llength $adc] != 1} {
        error "[llength $adc] 'adc:' records, one expected"
    }
    lassign [lindex $adc 0] capacitance rate share
    if {$capacitance <= 0 || $rate <= 0 || $share <= 0 || $share >= 1} {
        error "the ADC record '[lindex $adc 0]' is out of range"
    }

    set levels [records $lines sampled: 4]
    if {[llength $levels] < 2} {
        error "[llength $levels] 'sampled:' records, two or more expected"
    }
    foreach record $levels {
        set count [lindex $record 3]
        set periods [expr {$count * $chop_frequency / $rate}]
        if {$count < 1 || round($periods) < 1 || abs($periods - round($periods)) > 1e-6} {
            error "$count samples at [expr {$rate / 1e3}] kS/s are not whole chop periods"
        }
    }

    return [dict create cs_pf [expr {$capacitance * 1e12}] rate_ksps [expr {$rate / 1e3}] \
        track_share $share gain [slope $levels 0 1] mean_gain [slope $levels 0 2]]
}

# Largest capacitance that keeps every listed point up to it inside the band.
# Returns {within C}, interpolated linearly in C between the last point inside
# and the first outside on the bound that point crosses, or {below C0} when the
# smallest point is outside, or {above CN} when none is.
proc characterize::largest_capacitance {points} {
    variable nominal_gain
    variable gain_band

    set low [expr {$nominal_gain * (1.0 - $gain_band)}]
    set high [expr {$nominal_gain * (1.0 + $gain_band)}]
    set points [lsort -real -index 0 $points]
    set previous ""
    foreach point $points {
        lassign $point capacitance gain
        if {$gain >= $low && $gain <= $high} {
            set previous $point
            continue
        }
        if {$previous eq ""} {
            return [list below $capacitance]
        }
        lassign $previous inside_capacitance inside_gain
        set bound [expr {$gain < $low ? $low : $high}]
        set share [expr {($bound - $inside_gain) / ($gain - $inside_gain)}]
        return [list within [expr {$inside_capacitance + $share * ($capacitance - $inside_capacitance)}]]
    }
    return [list above [lindex $points end 0]]
}

# TONE SHIFT
# Records "tone: FREQUENCY_KHZ PHASE_DEG AMPLITUDE VIN VOUT" for each case, with
# frequency 0 where the tone is off. The shift is linear in the tone, so it goes
# as M cos(phase - phase0), and the two phases 90 degrees apart give M as the
# root of the sum of their squares.

proc characterize::tone_shift {lines} {
    variable nominal_gain
    variable tone_frequencies_khz
    variable tone_phases_deg
    variable tone_peak

    check_log $lines
    set cases [records $lines tone: 5]
    set off {}
    set on [dict create]
    foreach record $cases {
        lassign $record frequency phase amplitude vin vout
        set offset [expr {$vout / $nominal_gain - $vin}]
        if {abs($frequency) < 0.5} {
            if {abs($amplitude) > 1e-3} {
                error "a case without tone carries $amplitude V of tone"
            }
            lappend off $offset
            continue
        }
        set tone [member $frequency $tone_frequencies_khz 5e-3]
        set angle [member $phase $tone_phases_deg 1e-2]
        if {$tone eq "" || $angle eq ""} {
            error "a tone at $frequency kHz and $phase deg is not one of the cases"
        }
        if {$amplitude < 1e-2} {
            error "the tone at $tone kHz, $angle deg has only $amplitude V"
        }
        if {[dict exists $on $tone $angle]} {
            error "two cases at $tone kHz, $angle deg"
        }
        dict set on $tone $angle [list $amplitude $offset]
    }
    if {[llength $off] == 0} {
        error "no case without tone"
    }

    set reference [mean $off]
    set amplitudes {}
    set result [dict create]
    set worst ""
    foreach tone $tone_frequencies_khz {
        set parts {}
        foreach angle $tone_phases_deg {
            if {![dict exists $on $tone $angle]} {
                error "no case at $tone kHz, $angle deg"
            }
            lassign [dict get $on $tone $angle] amplitude offset
            lappend amplitudes $amplitude
            lappend parts [expr {1e6 * ($offset - $reference) / $amplitude}]
        }
        # The offset itself, sign kept, under a tone of the plan's peak in phase with ph1.
        dict set result signed_${tone}k_uv [expr {1e6 * $reference + $tone_peak * [lindex $parts 0]}]
        set magnitude [tcl::mathfunc::hypot {*}$parts]
        dict set result shift_${tone}k_uv_per_v $magnitude
        if {$worst eq "" || $magnitude > $worst} {
            set worst $magnitude
        }
    }
    dict set result shift_uv_per_v $worst

    # The cases without tone before and after bound what the bench can resolve.
    set spread [expr {[tcl::mathfunc::max {*}$off] - [tcl::mathfunc::min {*}$off]}]
    dict set result floor_uv_per_v [expr {1e6 * $spread / [mean $amplitudes]}]
    return $result
}

# SIGNOFF'S LOG
# The make target writes "command:", "started:" and "finished:" lines around
# signoff's output, then "signoff exit: N", then "times:" and the shell's two
# lines of user and system time, the second of which is the children's.

proc characterize::seconds {text} {
    if {![regexp {^(\d+)m([\d.]+)s$} $text -> minutes seconds]} {
        return ""
    }
    return [expr {60 * $minutes + $seconds}]
}

proc characterize::read_signoff {path} {
    set run [dict create command "" started "" finished "" status "" cpu_s "" failures {}]
    if {[catch {read_lines $path} lines]} {
        dict lappend run failures "signoff's log: $lines"
        return $run
    }
    set times -1
    foreach line $lines {
        set line [string trim $line]
        if {$times >= 0} {
            incr times
            if {$times == 2} {
                lassign $line user system
                set user [seconds $user]
                set system [seconds $system]
                if {$user ne "" && $system ne ""} {
                    dict set run cpu_s [expr {$user + $system}]
                }
                set times -1
            }
            continue
        }
        if {[regexp {^(command|started|finished): (.+)$} $line -> key value] && [dict get $run $key] eq ""} {
            dict set run $key $value
        } elseif {[regexp {^signoff exit: (\d+)$} $line -> status]} {
            dict set run status $status
        } elseif {$line eq "times:"} {
            set times 0
        }
    }
    foreach key {command started} {
        if {[dict get $run $key] eq ""} {
            dict lappend run failures "signoff's log has no '$key:' line"
        }
    }
    if {[dict get $run status] eq ""} {
        dict lappend run failures "signoff's log has no exit status, so signoff did not finish"
    } elseif {[dict get $run status] != 0} {
        dict lappend run failures "signoff sim exited with status [dict get $run status]"
    }
    return $run
}

# RUN FOLDERS
# signoff names each run's folder after its corner, then its parameters or
# its sample. The values themselves are taken from the records.

proc characterize::corner_of {name} {
    variable corners
    foreach corner $corners {
        if {[string match ${corner}_* $name] || $name eq $corner} {
            return $corner
        }
    }
    return ""
}

# Counts the runs whose cells hold the OTA and the input chopper as extracted by Magic.
proc characterize::extracted {folder} {
    if {[catch {read_lines [file join $folder cells.spice]} lines]} {
        return 0
    }
    set cells {}
    foreach line $lines {
        if {[regexp {^\* (\w+), extracted by Magic} $line -> cell]} {
            lappend cells $cell
        }
    }
    return [expr {"ota" in $cells && "chopper_in" in $cells}]
}

proc characterize::netlist_words {extracted total failures_name} {
    upvar $failures_name failures
    if {$total > 0 && $extracted == $total} {
        return "extracted core: the OTA and the input chopper from their layouts (Magic, capacitance only) in all $total runs, the other cells schematic netlists with estimated wire loads"
    }
    if {$extracted == 0} {
        return "schematic netlists in all $total runs"
    }
    lappend failures "only $extracted of $total runs simulated the extracted OTA and input chopper"
    return "mixed: extracted core in $extracted of $total runs"
}

# RECORD

proc characterize::heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

proc characterize::run_table {signoff netlists runs config} {
    set cpu [dict get $signoff cpu_s]
    set cpu [expr {$cpu eq "" ? "not recorded" : [format "%.0f s (%.1f min), signoff and its runs" $cpu [expr {$cpu / 60.0}]]}]
    set finished [dict get $signoff finished]
    return [::simple_table {Item Value} [list \
        [list Command [expr {[dict get $signoff command] eq "" ? "not recorded" : [dict get $signoff command]}]] \
        [list Configuration $config] \
        [list Started [expr {[dict get $signoff started] eq "" ? "not recorded" : [dict get $signoff started]}]] \
        [list Finished [expr {$finished eq "" ? "not recorded" : $finished}]] \
        [list "CPU time" $cpu] \
        [list Netlists $netlists] \
        [list Runs $runs]]]
}

proc characterize::failure_lines {failures} {
    set lines [heading Failures - ]
    if {[llength $failures] == 0} {
        lappend lines "None. Every planned run was read."
        return $lines
    }
    lappend lines "::" ""
    foreach failure $failures {
        lappend lines "   $failure"
    }
    return $lines
}

proc characterize::write_text {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc characterize::format_capacitance {result} {
    lassign $result kind value
    switch -- $kind {
        within {return [format "%.3g pF" $value]}
        below {return "below [format %g $value] pF"}
        above {return "[format %g $value] pF or more"}
    }
}

# ADC LOAD RECORD

proc characterize::adc_load {signoff_log runs record} {
    variable adc_corners
    variable capacitors_pf
    variable rates_ksps
    variable nominal_gain
    variable gain_band

    set signoff [read_signoff $signoff_log]
    set failures [dict get $signoff failures]

    set found [dict create]
    set shares {}
    set total 0
    set extracted_runs 0
    foreach folder [lsort [glob -nocomplain -type d [file join $runs spec adc_sampling *]]] {
        set name [file tail $folder]
        incr total
        incr extracted_runs [extracted $folder]
        set corner [corner_of $name]
        if {$corner eq ""} {
            lappend failures "$name: no corner of the plan"
            continue
        }
        if {[catch {sample_gain [read_lines [file join $folder run.log]]} run]} {
            lappend failures "$name: $run"
            continue
        }
        set capacitance [member [dict get $run cs_pf] $capacitors_pf 1e-3]
        set rate [member [dict get $run rate_ksps] $rates_ksps 1e-3]
        if {$capacitance eq "" || $rate eq ""} {
            lappend failures "$name: [dict get $run cs_pf] pF at [dict get $run rate_ksps] kS/s is not in the plan"
            continue
        }
        if {[dict exists $found $corner $rate $capacitance]} {
            lappend failures "$name: a second run of $corner at $capacitance pF, $rate kS/s"
            continue
        }
        dict set found $corner $rate $capacitance $run
        lappend shares [dict get $run track_share]
    }
    set netlists [netlist_words $extracted_runs $total failures]

    set largest [dict create]
    set gain_rows {}
    set largest_rows {}
    foreach corner $adc_corners {
        set row [list $corner]
        foreach rate $rates_ksps {
            set points {}
            foreach capacitance $capacitors_pf {
                if {[dict exists $found $corner $rate $capacitance]} {
                    lappend points [list $capacitance [dict get $found $corner $rate $capacitance gain]]
                } else {
                    lappend failures "$corner: no run at $capacitance pF, $rate kS/s"
                }
            }
            if {[llength $points] == 0} {
                lappend row "not measured"
                continue
            }
            set result [largest_capacitance $points]
            dict set largest $corner $rate $result
            lappend row [format_capacitance $result]
        }
        lappend largest_rows $row
        foreach capacitance $capacitors_pf {
            set row [list $corner [format %g $capacitance]]
            foreach rate $rates_ksps {
                if {[dict exists $found $corner $rate $capacitance]} {
                    set run [dict get $found $corner $rate $capacitance]
                    lappend row [format %.3f [dict get $run gain]] [format %.3f [dict get $run mean_gain]]
                } else {
                    lappend row - -
                }
            }
            lappend gain_rows $row
        }
    }

    set share_words "a quarter of the sample period"
    if {[llength $shares] > 0} {
        set share_words "[format %g [expr {100 * [mean $shares]}]]% of the sample period"
        if {[tcl::mathfunc::max {*}$shares] - [tcl::mathfunc::min {*}$shares] > 1e-6} {
            lappend failures "the runs track for different shares of the period: [lsort -unique $shares]"
        }
    }

    set band [format %g [expr {100 * $gain_band}]]
    set lines {}
    lappend lines ".. Generated by scripts/characterize.tcl, which make adc-load runs."
    lappend lines ".. Rerun make adc-load rather than editing this file."
    lappend lines ""
    lappend lines {*}[heading "Sampling ADC load" =]
    lappend lines "Each output reaches the ADC through the ripple filter's 2.5 MOhm, so a"
    lappend lines "sampling ADC input draws its charge through that resistance. Every sample"
    lappend lines "takes C_s (v(out) - vocm) from a line, which loads it like a resistance of"
    lappend lines "1/(C_s f_s) and also kicks it at the start of each track. We put a sampling"
    lappend lines "capacitor C_s on each of outp and outn and read the closed-loop gain from"
    lappend lines "the held samples (benches/adc_sampling.sp)."
    lappend lines ""
    lappend lines "- Each sample period starts with C_s reset to vocm for 4% of the period,"
    lappend lines "  then a 1% gap, then tracking for $share_words, and C_s is held"
    lappend lines "  for the rest, which is the conversion. The track share is that of a SAR"
    lappend lines "  converter that samples for 3 to 4 of its 14 to 16 clock cycles."
    lappend lines "- C_s is reset to vocm rather than shorted differentially. Nothing of the"
    lappend lines "  previous sample is kept, which is the most charge a sample can draw, and"
    lappend lines "  the reset also draws the common-mode charge that a short would keep."
    lappend lines "- The switches are ngspice sw elements of 3 kOhm on and 1 TOhm off, driven"
    lappend lines "  with 5 ns edges. The ADC clock is locked to the chop clock, with 2 or 4"
    lappend lines "  samples a chop period and every track ending away from a chop edge."
    lappend lines "- The ADC's continuous 2 pF a side (benches/lib/fixture.spice) stays in"
    lappend lines "  place, because a real front end has pin, routing and switch capacitance"
    lappend lines "  ahead of its sampling switches. It also supplies part of the charge of"
    lappend lines "  each track."
    lappend lines "- The input is +20 mV and then -20 mV differential, chopping. The sampled"
    lappend lines "  gain is the difference of the mean held samples over the last four whole"
    lappend lines "  chop periods of each level, over the difference of the mean inputs. The"
    lappend lines "  mean gain is read the same way from the mean of outp - outn, as a"
    lappend lines "  continuous-time input would see it under the same load."
    lappend lines "- Up to the largest C_s, every listed C_s keeps the sampled gain within"
    lappend lines "  $band% of [format %g $nominal_gain] V/V. It is interpolated linearly in C_s between the last"
    lappend lines "  listed value inside and the first outside."
    lappend lines ""
    lappend lines {*}[heading Run -]
    lappend lines {*}[run_table $signoff $netlists \
        "$total, one for each corner, C_s and sample rate, without mismatch" characterization/loads.toml]
    lappend lines ""
    lappend lines {*}[heading Results -]
    lappend lines "Largest C_s a side for a sampled gain within $band% of [format %g $nominal_gain] V/V:"
    lappend lines ""
    set header [list Corner]
    foreach rate $rates_ksps {
        lappend header "$rate kS/s"
    }
    lappend lines {*}[::simple_table $header $largest_rows]
    lappend lines ""
    lappend lines "Gain at each C_s, sampled and mean:"
    lappend lines ""
    set header [list Corner "C_s (pF)"]
    foreach rate $rates_ksps {
        lappend header "Sampled, $rate kS/s" "Mean, $rate kS/s"
    }
    lappend lines {*}[::simple_table $header $gain_rows]
    lappend lines ""
    lappend lines {*}[failure_lines $failures]
    write_text $record $lines

    dict for {corner by_rate} $largest {
        dict for {rate result} $by_rate {
            lassign $result kind value
            set name largest_cs_pf_${corner}_${rate}k
            switch -- $kind {
                within {puts [format "%s = %.6g" $name $value]}
                below {puts "$name < [format %g $value]"}
                above {puts "$name >= [format %g $value]"}
            }
        }
    }
    puts "characterize: record written to $record"
    return [report_failures $failures]
}

proc characterize::report_failures {failures} {
    foreach failure $failures {
        puts "characterize: $failure"
    }
    if {[llength $failures] > 0} {
        puts "characterize: FAIL, [llength $failures] failures (see the record)"
        return 0
    }
    return 1
}

# COMMON-MODE TONE RECORD

proc characterize::cm_tone {signoff_log runs record} {
    variable corners
    variable samples
    variable tone_frequencies_khz
    variable tone_cms
    variable tone_peak

    set signoff [read_signoff $signoff_log]
    set failures [dict get $signoff failures]

    set found [dict create]
    set total 0
    set extracted_runs 0
    foreach folder [lsort [glob -nocomplain -type d [file join $runs spec cm_tone *]]] {
        set name [file tail $folder]
        incr total
        incr extracted_runs [extracted $folder]
        set corner [corner_of $name]
        if {$corner eq "" || ![regexp {_vcm_([0-9.]+)_sample_(\d+)$} $name -> cm sample]
            || [member $cm $tone_cms 1e-3] eq ""} {
            lappend failures "$name: no corner, input CM and sample of the plan"
            continue
        }
        set cm [member $cm $tone_cms 1e-3]
        if {[catch {tone_shift [read_lines [file join $folder run.log]]} run]} {
            lappend failures "$name: $run"
            continue
        }
        dict set found "$corner $cm" $sample $run
    }
    set netlists [netlist_words $extracted_runs $total failures]

    set rows {}
    set signed_rows {}
    set floors {}
    set summary {}
    foreach corner $corners {
        foreach cm $tone_cms {
            set key "$corner $cm"
            set present {}
            for {set sample 1} {$sample <= $samples} {incr sample} {
                if {[dict exists $found $key $sample]} {
                    lappend present $sample
                } else {
                    lappend failures "$corner, CM $cm V: no result of sample $sample"
                }
            }
            if {[llength $present] == 0} {
                lappend rows [list $corner $cm - "not measured" - - - - -]
                lappend signed_rows [list $corner $cm - "not measured" - - -]
                continue
            }
            foreach tone $tone_frequencies_khz {
                set values {}
                set signed {}
                set worst ""
                foreach sample $present {
                    set value [dict get $found $key $sample shift_${tone}k_uv_per_v]
                    lappend values $value
                    lappend signed [dict get $found $key $sample signed_${tone}k_uv]
                    if {$worst eq "" || $value > $worst} {
                        set worst $value
                        set worst_sample $sample
                    }
                }
                set average [mean $values]
                set spread [sigma $values]
                lappend rows [list $corner $cm $tone [format %.1f $average] [format %.1f $spread] \
                    [format %.1f [tcl::mathfunc::min {*}$values]] [format %.1f $worst] $worst_sample \
                    [format %.2f [expr {$tone_peak * $worst}]]]
                set signed_mean [mean $signed]
                set signed_spread [expr {3.0 * [sigma $signed]}]
                lappend signed_rows [list $corner $cm $tone [format %.1f $signed_mean] \
                    [format %.1f $signed_spread] [format %.1f [expr {$signed_mean - $signed_spread}]] \
                    [format %.1f [expr {$signed_mean + $signed_spread}]]]
                set tag ${corner}_cm[string map {. p} $cm]_${tone}k
                lappend summary mean_uv_per_v_$tag $average sigma_uv_per_v_$tag $spread \
                    worst_uv_per_v_$tag $worst worst_sample_$tag $worst_sample \
                    signed_mean_uv_$tag $signed_mean signed_3sigma_uv_$tag $signed_spread
            }
            set floor ""
            foreach sample $present {
                set value [dict get $found $key $sample floor_uv_per_v]
                if {$floor eq "" || $value > $floor} {
                    set floor $value
                    set floor_sample $sample
                }
            }
            lappend floors [list $corner $cm [llength $present] [format %.1f $floor] $floor_sample]
            lappend summary floor_uv_per_v_${corner}_cm[string map {. p} $cm] $floor
        }
    }

    set peak_mv [format %.0f [expr {1e3 * $tone_peak}]]
    set lines {}
    lappend lines ".. Generated by scripts/characterize.tcl, which make cm-tone runs."
    lappend lines ".. Rerun make cm-tone rather than editing this file."
    lappend lines ""
    lappend lines {*}[heading "Common-mode tone at the chop frequency" =]
    lappend lines "A common-mode tone on the shunt lines reaches the OTA's inputs through the"
    lappend lines "input network, and the input chopper passes it unchopped. Under mismatch the"
    lappend lines "OTA turns part of it into a differential output, which the output chopper"
    lappend lines "mixes down to DC where the tone sits at the chop frequency or an odd harmonic"
    lappend lines "of it. The ADC averages whole chop periods, so that DC is an input offset."
    lappend lines ""
    lappend lines "We drove both inputs through 100 Ohm each with a $peak_mv mV peak tone and no"
    lappend lines "differential input (benches/cm_tone.sp), at input CM [join $tone_cms " and "] V, and stepped"
    lappend lines "through the cases in one transient: no tone, 20, 60 and 100 kHz at two phases"
    lappend lines "each, and no tone again. Phase 0 is the tone's rising zero crossing at the"
    lappend lines "start of ph1, which is the tone in phase with ph1."
    lappend lines ""
    lappend lines "- Each case is read over its last four whole chop periods, after at least"
    lappend lines "  80 us at full tone. The offset is the mean of outp - outn over 20 V/V, less"
    lappend lines "  the mean input."
    lappend lines "- The shift is the offset with the tone less the mean offset of the two cases"
    lappend lines "  without it, over the tone's amplitude at the pins (its component in the"
    lappend lines "  source's own phase). It is given in uV of input offset per volt of tone peak."
    lappend lines "- The shift is linear in the tone, so it varies with the tone's phase as"
    lappend lines "  M cos(phase - phase0). The cases at 0 and 90 degrees give the shift at the"
    lappend lines "  worst phase, M, as the root of the sum of their squares."
    lappend lines "- The signed offset is the sample's offset without tone plus its shift at"
    lappend lines "  phase 0 for a $peak_mv mV tone, with its sign kept. Its mean and 3 sigma over"
    lappend lines "  the samples give the spread that a product sees."
    lappend lines "- A tone a little off the chop frequency turns its phase slowly against the"
    lappend lines "  clock, so the offset beats at the difference frequency with the amplitude"
    lappend lines "  M times the tone's peak. The worst-phase column is therefore also the"
    lappend lines "  amplitude of that beat in the signal band."
    lappend lines "- The floor is the difference of the two cases without tone per volt of"
    lappend lines "  tone, a bound on what the bench resolves."
    lappend lines ""
    lappend lines {*}[heading Run -]
    lappend lines {*}[run_table $signoff $netlists \
        "$total, one for each corner, input CM and fixed-seed mismatch sample ($samples a corner and CM)" \
        characterization/loads.toml]
    lappend lines ""
    lappend lines {*}[heading Results -]
    lappend lines "Signed input offset with a $peak_mv mV tone in phase with ph1, over the mismatch"
    lappend lines "samples, uV:"
    lappend lines ""
    lappend lines {*}[::simple_table {Corner "CM (V)" "Tone (kHz)" Mean "3 sigma" "Mean - 3 sigma" "Mean + 3 sigma"} \
        $signed_rows]
    lappend lines ""
    lappend lines "Shift at the worst phase over the mismatch samples, uV/V of tone, and the"
    lappend lines "worst sample's shift for a $peak_mv mV tone in uV, which is also the amplitude"
    lappend lines "of the beat of a tone near that frequency:"
    lappend lines ""
    lappend lines {*}[::simple_table [list Corner "CM (V)" "Tone (kHz)" Mean Sigma Least Worst "Worst sample" \
        "Worst at $peak_mv mV (uV)"] $rows]
    lappend lines ""
    lappend lines "Largest floor over the samples, uV/V:"
    lappend lines ""
    lappend lines {*}[::simple_table {Corner "CM (V)" Samples Floor Sample} $floors]
    lappend lines ""
    lappend lines {*}[failure_lines $failures]
    write_text $record $lines

    foreach {name value} $summary {
        puts [format "%s = %.6g" $name $value]
    }
    puts "characterize: record written to $record"
    return [report_failures $failures]
}

# MAIN

proc characterize::usage {} {
    puts stderr "usage: characterize.tcl sample_gain|tone_shift \[--log RUN_LOG\]"
    puts stderr "       characterize.tcl adc_load|cm_tone \[--signoff LOG\] \[--runs DIR\] \[--record FILE\]"
    exit 2
}

proc characterize::main {arguments} {
    variable root

    set arguments [lassign $arguments kind]
    set options [dict create]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word value]
        if {$word ni {--log --signoff --runs --record} || $value eq ""} {
            usage
        }
        dict set options $word $value
    }

    switch -- $kind {
        sample_gain - tone_shift {
            if {[dict exists $options --log]} {
                set log [dict get $options --log]
            } elseif {[info exists ::env(SIGNOFF_DIR)]} {
                set log [file join $::env(SIGNOFF_DIR) run.log]
            } else {
                puts stderr "characterize: no log named and SIGNOFF_DIR is not set"
                exit 1
            }
            if {[catch {$kind [read_lines $log]} result]} {
                puts stderr "characterize: $result"
                exit 1
            }
            dict for {name value} $result {
                puts [format "%s = %.6g" $name $value]
            }
        }
        adc_load - cm_tone {
            set base [file join $root build characterization $kind]
            set signoff_log [expr {[dict exists $options --signoff] ? [dict get $options --signoff] : "$base.log"}]
            set runs [expr {[dict exists $options --runs] ? [dict get $options --runs] : $base}]
            set record [expr {[dict exists $options --record] ? [dict get $options --record] : [file join $root doc $kind.rst]}]
            if {![$kind $signoff_log $runs $record]} {
                exit 1
            }
        }
        default {
            usage
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "characterize.tcl"} {
    characterize::main $argv
}
