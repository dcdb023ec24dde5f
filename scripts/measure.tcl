#!/usr/bin/env tclsh
# Figures from the lines that a bench deck echoes into its run log.
#
# Usage: tclsh scripts/measure.tcl KIND ... [--log LOG]
# KIND is transfer, tone, offset, settle, recovery, envelope, loop, impedance,
# bias, noise_split, noise_sampled or sampling.
# LOG defaults to $SIGNOFF_DIR/run.log.
# Every figure is printed as "name = value". A missing, short or garbled record
# is an error (exit 1), never a zero.

namespace eval measure {
    variable full_scale_in 0.025
    variable nominal_gain 20.0
    variable chop_frequency 20e3
}

# An error, so that scripts that source this file can catch it; run from the
# command line it ends the script with exit 1.
proc measure::fail {message} {
    error "measure: $message"
}

proc measure::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text] \
        && ![string match -nocase *inf* $text]}]
}

# RECORD PARSING

# Returns the records of one tag as lists of numbers. Each record line is
# "TAG: n1 n2 ...", or "TAG: NAME n1 n2 ..." where named, as ngspice's echo
# writes it. The colon keeps ngspice's own tables of node values out.
proc measure::records {lines tag width {named 0}} {
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set values [lrange $words [expr {1 + $named}] end]
        if {[llength $values] != $width} {
            fail "record '$line' has [llength $values] values, $width expected"
        }
        if {$named && ![regexp {^\w+$} [lindex $words 1]]} {
            fail "record '$line' has no name"
        }
        foreach value $values {
            if {![is_number $value]} {
                fail "record '$line' holds '$value', which is no number"
            }
        }
        lappend found [lrange $words 1 end]
    }
    return $found
}

proc measure::require {records tag least} {
    if {[llength $records] < $least} {
        fail "[llength $records] '$tag' records, at least $least needed"
    }
}

proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# TRANSFER: records "level: VIN VOUT" and "supply: IAVG VAVG"

# Least-squares slope of output against input over "level:" records.
proc measure::slope {levels} {
    set count [llength $levels]
    set sum_in 0.0
    set sum_out 0.0
    foreach record $levels {
        lassign $record vin vout
        set sum_in [expr {$sum_in + $vin}]
        set sum_out [expr {$sum_out + $vout}]
    }
    set mean_in [expr {$sum_in / $count}]
    set mean_out [expr {$sum_out / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach record $levels {
        lassign $record vin vout
        set sxx [expr {$sxx + ($vin - $mean_in) ** 2}]
        set sxy [expr {$sxy + ($vin - $mean_in) * ($vout - $mean_out)}]
    }
    if {$sxx < 1e-12} {
        fail "the input levels do not differ"
    }
    return [expr {$sxy / $sxx}]
}

proc measure::transfer {lines} {
    variable full_scale_in
    variable nominal_gain

    set levels [records $lines level: 2]
    require $levels level: 3
    set worst 0.0
    foreach record $levels {
        lassign $record vin vout
        set error [expr {abs($vout - $nominal_gain * $vin)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    set gain [slope $levels]

    set supplies [records $lines supply: 2]
    require $supplies supply: 1
    lassign [lindex $supplies 0] current voltage
    set power [expr {-$current * $voltage}]
    if {$power <= 0} {
        fail "the supply delivers no power ($current A at $voltage V)"
    }

    print gain $gain
    print transfer_error_pct [expr {100.0 * $worst / ($nominal_gain * $full_scale_in)}]
    print power_uw [expr {$power * 1e6}]
}

# TONE: records "tone: NAME PERIODS_SECONDS SIN_INTEGRAL COS_INTEGRAL" for in and out

proc measure::amplitude {record} {
    lassign $record span sine cosine
    if {$span <= 0} {
        fail "a tone integral over a span of $span s"
    }
    return [list [expr {2.0 * $sine / $span}] [expr {2.0 * $cosine / $span}]]
}

proc measure::tone {lines} {
    set input [records $lines tone_in: 3]
    set output [records $lines tone_out: 3]
    require $input tone_in: 1
    require $output tone_out: 1
    lassign [amplitude [lindex $input 0]] in_sine in_cosine
    lassign [amplitude [lindex $output 0]] out_sine out_cosine
    set in_amplitude [expr {hypot($in_sine, $in_cosine)}]
    if {$in_amplitude <= 0} {
        fail "the input tone has no amplitude"
    }
    set out_amplitude [expr {hypot($out_sine, $out_cosine)}]

    # An output in antiphase is a negative gain, so a swapped sense fails.
    set projection [expr {$in_sine * $out_sine + $in_cosine * $out_cosine}]
    set sense [expr {$projection < 0 ? -1.0 : 1.0}]
    print gain_1k [expr {$sense * $out_amplitude / $in_amplitude}]
}

# OFFSET: records "cm: VCM VIN VOUT" at two or more input common modes, each
# with no input, and where given with +-full scale for the gain under mismatch

proc measure::offset {lines} {
    variable nominal_gain

    set levels [records $lines cm: 3]
    require $levels cm: 2
    set by_mode [dict create]
    foreach record $levels {
        dict lappend by_mode [lindex $record 0] [lrange $record 1 2]
    }
    set modes [lsort -real [dict keys $by_mode]]
    set cm_low [lindex $modes 0]
    set cm_high [lindex $modes end]
    if {$cm_high - $cm_low < 0.1} {
        fail "the common-mode levels $cm_low and $cm_high are too close"
    }

    set offsets [dict create]
    set worst_gain ""
    foreach mode $modes {
        set zero ""
        set positive ""
        set negative ""
        foreach pair [dict get $by_mode $mode] {
            lassign $pair vin vout
            if {abs($vin) < 1e-3} {
                set zero $pair
            } elseif {$vin > 0} {
                set positive $pair
            } else {
                set negative $pair
            }
        }
        if {$zero eq ""} {
            fail "no level without input at common mode $mode"
        }
        lassign $zero vin vout
        dict set offsets $mode [expr {$vout / $nominal_gain - $vin}]
        if {$positive ne "" && $negative ne ""} {
            set gain [expr {([lindex $positive 1] - [lindex $negative 1]) / ([lindex $positive 0] - [lindex $negative 0])}]
            if {$worst_gain eq "" || abs($gain - $nominal_gain) > abs($worst_gain - $nominal_gain)} {
                set worst_gain $gain
            }
        }
    }

    set low [dict get $offsets $cm_low]
    set high [dict get $offsets $cm_high]
    print offset_low_uv [expr {1e6 * $low}]
    print offset_high_uv [expr {1e6 * $high}]

    # A change below 1 nV is taken as 1 nV, so the figure stays finite.
    set change [expr {max(abs($high - $low), 1e-9)}]
    print cmrr_db [expr {20.0 * log10(($cm_high - $cm_low) / $change)}]
    if {$worst_gain ne ""} {
        print gain_full_scale $worst_gain
    }
}

# SETTLE: records "ramp: START END", "expect VALUE TOLERANCE" and "window START END AVERAGE"

proc measure::settle {lines} {
    set ramps [records $lines ramp: 2]
    set expects [records $lines expect: 2]
    set windows [records $lines window: 3]
    require $ramps ramp: 1
    require $expects expect: 1
    require $windows window: 4
    lassign [lindex $ramps 0] ramp_start ramp_end
    lassign [lindex $expects 0] expected tolerance
    print settle_us [settled_after $windows $ramp_start $expected $tolerance settle]
}

# Microseconds from the start time until the last chop-period average outside
# 1% of the final one, where the final one is the last window's. A final value
# off its expected value, or one not reached before the last windows, gives the
# whole span.
proc measure::settled_after {windows start expected tolerance name} {
    set windows [lsort -real -index 0 $windows]
    set final [lindex $windows end 2]
    set span_end [lindex $windows end 1]
    if {abs($final - $expected) > $tolerance * abs($expected)} {
        puts "$name: final value $final is not within [expr {100 * $tolerance}]% of $expected"
        return [expr {1e6 * ($span_end - $start)}]
    }
    set settled_at $start
    foreach record $windows {
        lassign $record window_start end average
        if {abs($average - $final) > 0.01 * abs($final)} {
            set settled_at $end
        }
    }
    if {$settled_at >= [lindex $windows end-1 1]} {
        puts "$name: the output has not settled before the last windows"
        return [expr {1e6 * ($span_end - $start)}]
    }
    return [expr {1e6 * max($settled_at - $start, 0.0)}]
}

# RECOVERY: records "surge: INDEX END", "expect: VALUE TOLERANCE" and
# "window: INDEX START END AVERAGE", the chop-period averages after each surge.

proc measure::recovery {lines} {
    set surges [records $lines surge: 2]
    set expects [records $lines expect: 2]
    set windows [records $lines window: 4]
    require $surges surge: 1
    require $expects expect: 1
    lassign [lindex $expects 0] expected tolerance
    set worst ""
    foreach surge [lsort -real -index 0 $surges] {
        lassign $surge index end
        set own {}
        foreach record $windows {
            if {[lindex $record 0] == $index} {
                lappend own [lrange $record 1 3]
            }
        }
        if {[llength $own] < 6} {
            fail "surge [expr {int($index)}] has [llength $own] windows, 6 or more needed"
        }
        set recovery [settled_after $own $end $expected $tolerance recovery]
        print recovery_[expr {int($index)}]_us $recovery
        if {$worst eq "" || $recovery > $worst} {
            set worst $recovery
        }
    }
    print surge_recovery_us $worst
}

# ENVELOPE: records "envelope: PERIOD VALUE", the ph1 half-period average less
# the ph2 one for each chop period after a step of offset. The envelope must
# fall from its first value to zero without crossing zero and without rising
# above its first value; the larger excursion past either bound is the
# overshoot, as a share of the first value.

proc measure::envelope {lines} {
    set periods [lsort -real -index 0 [records $lines envelope: 2]]
    require $periods envelope: 10
    set initial [lindex $periods 0 1]
    if {abs($initial) < 1e-3} {
        fail "the envelope starts at [expr {1e3 * $initial}] mV, so no step of offset reached the output"
    }
    set direction [expr {$initial > 0 ? 1.0 : -1.0}]
    set overshoot 0.0
    foreach period $periods {
        set share [expr {$direction * [lindex $period 1] / abs($initial)}]
        set overshoot [expr {max($overshoot, -$share, $share - 1.0)}]
    }
    print rrl_overshoot_pct [expr {100.0 * $overshoot}]
    print rrl_initial_mv [expr {1e3 * abs($initial)}]
    print rrl_final_mv [expr {1e3 * abs([lindex $periods end 1])}]
}

# LOOP: records "loop: NAME FREQ GAIN_DB PHASE_DEG" of a loop gain from a probe

proc measure::by_name {records} {
    set groups [dict create]
    foreach record $records {
        dict lappend groups [lindex $record 0] [lrange $record 1 end]
    }
    return $groups
}

# Keeps the phase continuous, whatever range the simulator wrapped it into.
proc measure::unwrap {points column} {
    set result {}
    set previous ""
    set shift 0.0
    foreach point $points {
        set phase [expr {[lindex $point $column] + $shift}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
                set shift [expr {$shift - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
                set shift [expr {$shift + 360.0}]
            }
        }
        lappend result [lreplace $point $column $column $phase]
        set previous $phase
    }
    return $result
}

proc measure::phase_margin {name points} {
    if {[llength $points] < 3} {
        fail "loop $name has [llength $points] points"
    }
    set points [unwrap [lsort -real -index 0 $points] 2]
    lassign [lindex $points 0] frequency gain phase
    if {$gain <= 0} {
        fail "loop $name has no gain at $frequency Hz ($gain dB)"
    }
    if {abs($phase) > 90.0} {
        fail "loop $name is not negative feedback at $frequency Hz (phase $phase deg)"
    }
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous f1 g1 p1
        lassign $point f2 g2 p2
        if {$g1 >= 0 && $g2 < 0} {
            set share [expr {$g1 / ($g1 - $g2)}]
            set crossing [expr {$p1 + $share * ($p2 - $p1)}]
            set frequency [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
            return [list [expr {180.0 + $crossing}] $frequency]
        }
        set previous $point
    }
    fail "loop $name never falls below 0 dB"
}

proc measure::loop {lines} {
    set groups [by_name [records $lines loop: 3 1]]
    if {[dict size $groups] == 0} {
        fail "no 'loop:' records"
    }
    set results {}
    dict for {name points} $groups {
        lappend results $name {*}[phase_margin $name $points]
    }
    foreach {name margin frequency} $results {
        print pm_${name}_deg $margin
        print crossover_${name}_khz [expr {$frequency / 1e3}]
    }
}

# IMPEDANCE: records "impedance: NAME FREQ MAGNITUDE PHASE_DEG" of a node's
# driving-point impedance inside a local loop. The steepest fall of its phase,
# in radians per neper, is 1/zeta of the loop's closed-loop poles; the phase
# margin follows from zeta as for a second-order loop. The other poles and
# zeros of the impedance only steepen the slope, so the estimate is low.

proc measure::margin_from_zeta {zeta} {
    set root [expr {sqrt(sqrt(1.0 + 4.0 * $zeta ** 4) - 2.0 * $zeta ** 2)}]
    return [expr {atan2(2.0 * $zeta, $root) * 180.0 / acos(-1.0)}]
}

proc measure::impedance {lines} {
    set groups [by_name [records $lines impedance: 3 1]]
    if {[dict size $groups] == 0} {
        fail "no 'impedance:' records"
    }
    set worst ""
    set results {}
    dict for {name points} $groups {
        if {[llength $points] < 5} {
            fail "impedance $name has [llength $points] points"
        }
        set points [unwrap [lsort -real -index 0 $points] 2]
        set steepest 0.0
        set previous [lindex $points 0]
        foreach point [lrange $points 1 end] {
            lassign $previous f1 m1 p1
            lassign $point f2 m2 p2
            if {$m1 <= 0 || $m2 <= 0} {
                fail "impedance $name has a magnitude of zero or less"
            }
            set slope [expr {-($p2 - $p1) * acos(-1.0) / 180.0 / (log($f2) - log($f1))}]
            set steepest [expr {max($steepest, $slope)}]
            set previous $point
        }
        # A phase that never falls means a loop with no resonance.
        set zeta [expr {$steepest > 0.0 ? 1.0 / $steepest : 1e3}]
        set margin [margin_from_zeta $zeta]
        lappend results $name $margin
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    foreach {name margin} $results {
        print pm_${name}_deg $margin
    }
    print pm_inner_deg $worst
}

# BIAS: records "bias_band: LOW HIGH" and "bias_ramp: INDEX RAMP_END". Each ramp
# has a file bias_ramp_INDEX beside the log, as ngspice's wrdata writes it: a
# time and a current for each output, two outputs or more.

proc measure::trace {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set rows {}
    set previous ""
    set width ""
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$width eq ""} {
            set width [llength $words]
        }
        if {$width < 4 || $width % 2 || [llength $words] != $width} {
            close $channel
            fail "$path: row '$line' has [llength $words] columns, pairs of time and current expected, the same in every row"
        }
        foreach word $words {
            if {![is_number $word]} {
                close $channel
                fail "$path: row '$line' holds '$word', which is no number"
            }
        }
        set time [lindex $words 0]
        if {$previous ne "" && $time < $previous} {
            close $channel
            fail "$path: time runs backwards at $time"
        }
        set previous $time
        lappend rows [list $time {*}[lmap {- value} $words {set value}]]
    }
    close $channel
    if {[llength $rows] < 10} {
        fail "$path has [llength $rows] rows"
    }
    return $rows
}

proc measure::bias {lines directory} {
    set bands [records $lines bias_band: 2]
    set ramps [records $lines bias_ramp: 2]
    require $bands bias_band: 1
    require $ramps bias_ramp: 1
    lassign [lindex $bands 0] low high

    set worst 0.0
    foreach record [lsort -real -index 0 $ramps] {
        lassign $record index ramp_end
        set rows [trace [file join $directory bias_ramp_[expr {int($index)}]]]
        set finals [lassign [lindex $rows end] span_end]

        set in_band 1
        foreach final $finals {
            if {$final < $low || $final > $high} {
                puts "bias: ramp [expr {int($index)}] ends at $final A, outside $low to $high A"
                set in_band 0
            }
        }
        if {!$in_band} {
            set settle [expr {$span_end - $ramp_end}]
        } else {
            # The last sample outside 5% of any final current ends the settling.
            set last_outside $ramp_end
            foreach row $rows {
                set currents [lassign $row time]
                foreach current $currents final $finals {
                    if {abs($current - $final) > 0.05 * abs($final)} {
                        set last_outside [expr {max($last_outside, $time)}]
                    }
                }
            }
            set settle [expr {$last_outside - $ramp_end}]
        }
        # Whole microseconds, rounded up: signoff reads a figure under 0.5 us
        # against a 500 us limit as a slipped unit prefix.
        set settle_us [expr {max(0, int(ceil(1e6 * $settle - 1e-9)))}]
        print settle_ramp[expr {int($index)}]_us $settle_us
        print final_ramp[expr {int($index)}]_ua [expr {1e6 * [tcl::mathfunc::min {*}$finals]}]
        set worst [expr {max($worst, $settle_us)}]
    }
    print settle_us $worst
}

# NOISE SPLIT: records "noise_bulk: I_INP I_INN", "noise_temperature: CELSIUS",
# "noise_network: RIN_P RIN_N RF_P RF_N" and "noise_ota_input: CIN_P CIN_N".
# Beside the log, noise_contributions.raw is ngspice's ASCII noise plot with
# every device's share of the output noise at 1 kHz and 20 kHz.

proc measure::noise_plot {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {[regexp {^(Plotname|Flags|No\. Variables|No\. Points):\s*(.*)$} $line -> key value]} {
            dict set header $key [string trim $value]
        }
        if {$line eq "Variables:"} {
            break
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            fail "$path has no '$key' line"
        }
    }
    if {![string match "Noise Spectral Density*" [dict get $header Plotname]]} {
        fail "$path holds the plot '[dict get $header Plotname]', not the noise densities"
    }
    if {[dict get $header Flags] ne "real"} {
        fail "$path is not a real plot"
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $count < 2 || $points < 1} {
        fail "$path gives $count variables and $points points"
    }

    set names {}
    foreach line [lrange $lines $row [expr {$row + $count - 1}]] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || [lindex $words 0] ne [llength $names]} {
            fail "$path: variable line '$line' is out of order or garbled"
        }
        lappend names [lindex $words 1]
    }
    set row [expr {$row + $count}]
    if {[lindex $lines $row] ne "Values:"} {
        fail "$path: no 'Values:' after $count variables"
    }

    set words [regexp -all -inline {\S+} [join [lrange $lines [expr {$row + 1}] end] " "]]
    if {[llength $words] != $points * ($count + 1)} {
        fail "$path holds [llength $words] values, [expr {$points * ($count + 1)}] expected"
    }
    set columns [dict create]
    for {set point 0} {$point < $points} {incr point} {
        set block [lrange $words [expr {$point * ($count + 1)}] [expr {($point + 1) * ($count + 1) - 1}]]
        if {[lindex $block 0] ne $point} {
            fail "$path: point [lindex $block 0] where $point was expected"
        }
        foreach name $names value [lrange $block 1 end] {
            if {![is_number $value]} {
                fail "$path: '$value' of $name is no number"
            }
            dict lappend columns $name $value
        }
    }
    if {[dict size $columns] != $count} {
        fail "$path names a variable twice"
    }
    return $columns
}

proc measure::frequency_index {frequencies target} {
    set index 0
    foreach frequency $frequencies {
        if {abs($frequency - $target) < 1e-3 * $target} {
            return $index
        }
        incr index
    }
    fail "the noise plot has no point at $target Hz"
}

proc measure::noise_split {lines directory} {
    variable chop_frequency
    set boltzmann 1.380649e-23
    set charge 1.602176634e-19

    set bulks [records $lines noise_bulk: 2]
    set temperatures [records $lines noise_temperature: 1]
    set networks [records $lines noise_network: 4]
    set inputs [records $lines noise_ota_input: 2]
    require $bulks noise_bulk: 1
    require $temperatures noise_temperature: 1
    require $networks noise_network: 1
    require $inputs noise_ota_input: 1
    lassign [lindex $bulks 0] bulk_p bulk_n
    set kelvin [expr {[lindex $temperatures 0 0] + 273.15}]
    lassign [lindex $networks 0] rin_p rin_n rf_p rf_n
    lassign [lindex $inputs 0] cin_p cin_n
    foreach value [list $kelvin $rin_p $rin_n $rf_p $rf_n $cin_p $cin_n] {
        if {$value <= 0} {
            fail "a temperature, resistance or capacitance of $value"
        }
    }

    set plot [noise_plot [file join $directory noise_contributions.raw]]
    foreach name {frequency onoise_spectrum inoise_spectrum} {
        if {![dict exists $plot $name]} {
            fail "the noise plot has no $name"
        }
    }
    set frequencies [dict get $plot frequency]
    set low [frequency_index $frequencies 1e3]
    set high [frequency_index $frequencies 20e3]
    foreach index [list $low $high] {
        set output [lindex [dict get $plot onoise_spectrum] $index]
        set input [lindex [dict get $plot inoise_spectrum] $index]
        if {$output <= 0 || $input <= 0} {
            fail "no noise at [lindex $frequencies $index] Hz"
        }
        lappend gains [expr {$output / $input}]
    }
    lassign $gains gain_low gain_high

    # Each device has its total and its generators (r1_thermal, m1.id); a name
    # that extends another at a '.' or '_' is a generator.
    set devices {}
    dict for {name values} $plot {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set generator 0
        foreach position [regexp -all -indices -inline {[._]} $name] {
            set stem [string range $name 0 [expr {[lindex $position 0] - 1}]]
            if {$stem ne "onoise" && [dict exists $plot $stem]} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            lappend devices $name
        }
    }

    # The devices must add up to the total, or one is missing or counted twice.
    foreach index [list $low $high] {
        set sum 0.0
        foreach name $devices {
            set sum [expr {$sum + [lindex [dict get $plot $name] $index] ** 2}]
        }
        set total [expr {[lindex [dict get $plot onoise_spectrum] $index] ** 2}]
        if {abs($sum - $total) > 1e-6 * $total} {
            fail "the devices add up to [expr {sqrt($sum)}] V/rtHz at [lindex $frequencies $index] Hz, the total is [expr {sqrt($total)}]"
        }
    }

    set network 0.0
    set others 0.0
    set network_count 0
    foreach name $devices {
        set values [dict get $plot $name]
        if {[string match *.xfbnet.* $name]} {
            set network [expr {$network + [lindex $values $low] ** 2}]
            incr network_count
        } else {
            set others [expr {$others + [lindex $values $high] ** 2}]
        }
    }
    if {$network_count == 0} {
        fail "the noise plot has no device of the feedback network"
    }
    set resistors [expr {sqrt($network) / $gain_low}]
    set ota [expr {sqrt($others) / $gain_high}]

    # Both inputs add, so each term is the worse input's times sqrt(2).
    set bulk [expr {max(abs($bulk_p), abs($bulk_n))}]
    set rin [expr {max($rin_p, $rin_n)}]
    set parallel [expr {max($rin_p * $rf_p / ($rin_p + $rf_p), $rin_n * $rf_n / ($rin_n + $rf_n))}]
    set capacitance [expr {max($cin_p, $cin_n)}]
    set shot [expr {sqrt(2.0) * sqrt(2.0 * $charge * $bulk) * $rin}]
    set chopper [expr {sqrt(2.0) * sqrt(4.0 * $boltzmann * $kelvin * 4.0 * $chop_frequency * $capacitance) * $parallel}]
    set total [expr {sqrt($resistors ** 2 + $ota ** 2 + $shot ** 2 + $chopper ** 2)}]

    print resistors_nv [expr {1e9 * $resistors}]
    print ota_nv [expr {1e9 * $ota}]
    print shot_nv [expr {1e9 * $shot}]
    print chopper_nv [expr {1e9 * $chopper}]
    print noise_in_band_nv [expr {1e9 * $total}]
    print rin_kohm [expr {1e-3 * $rin}]
    print cin_pf [expr {1e12 * $capacitance}]
    print bulk_current_na [expr {1e9 * $bulk}]
}

# SAMPLED NOISE: records "noise_sampling: RATE LOW HIGH". Beside the log,
# noise_output holds frequency, onoise_spectrum and inoise_spectrum in columns
# under a line of their names, as ngspice's wrdata writes them. A sampler at
# RATE folds the output's noise power from LOW to HIGH into its Nyquist band.

proc measure::spectrum {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set names ""
    set rows {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$names eq ""} {
            set names $words
            foreach name {frequency onoise_spectrum inoise_spectrum} {
                if {$name ni $names} {
                    fail "$path has no column $name"
                }
            }
            continue
        }
        if {[llength $words] != [llength $names]} {
            fail "$path: row '$line' has [llength $words] columns, [llength $names] expected"
        }
        foreach word $words {
            if {![is_number $word]} {
                fail "$path: row '$line' holds '$word', which is no number"
            }
        }
        set row [dict create]
        foreach name $names word $words {
            dict set row $name $word
        }
        if {[llength $rows] && [dict get $row frequency] <= [dict get [lindex $rows end] frequency]} {
            fail "$path: the frequency does not rise at [dict get $row frequency] Hz"
        }
        if {[dict get $row frequency] <= 0 || [dict get $row onoise_spectrum] <= 0 || [dict get $row inoise_spectrum] <= 0} {
            fail "$path: a frequency or density of zero or less at [dict get $row frequency] Hz"
        }
        lappend rows $row
    }
    if {[llength $rows] < 10} {
        fail "$path has [llength $rows] rows"
    }
    return $rows
}

# Each interval is integrated as a power law between its end points, which is
# exact for white and 1/f noise and close on a pole's roll-off.
proc measure::power_between {f1 s1 f2 s2} {
    set exponent [expr {log($s2 / $s1) / log($f2 / $f1)}]
    if {abs($exponent + 1.0) < 1e-9} {
        return [expr {$s1 * $f1 * log($f2 / $f1)}]
    }
    return [expr {$s1 * $f1 / ($exponent + 1.0) * (($f2 / $f1) ** ($exponent + 1.0) - 1.0)}]
}

proc measure::noise_sampled {lines directory} {
    set bands [records $lines noise_sampling: 3]
    require $bands noise_sampling: 1
    lassign [lindex $bands 0] rate low high
    if {$rate <= 0 || $low <= 0 || $high <= $low} {
        fail "a sampling rate of $rate Hz over $low to $high Hz"
    }
    if {$high < $rate / 2.0} {
        fail "the band ends at $high Hz, below half the sampling rate of $rate Hz"
    }
    set rows [spectrum [file join $directory noise_output]]
    set first [dict get [lindex $rows 0] frequency]
    set last [dict get [lindex $rows end] frequency]
    if {$first > $low * (1 + 1e-6) || $last < $high * (1 - 1e-6)} {
        fail "the spectrum spans $first to $last Hz, not $low to $high Hz"
    }

    set power 0.0
    set gain ""
    set previous ""
    foreach row $rows {
        set frequency [dict get $row frequency]
        set density [expr {[dict get $row onoise_spectrum] ** 2}]
        if {$gain eq "" && $frequency >= $low * (1 - 1e-6)} {
            set gain [expr {[dict get $row onoise_spectrum] / [dict get $row inoise_spectrum]}]
        }
        if {$previous ne ""} {
            lassign $previous f1 s1
            set f2 $frequency
            set s2 $density
            # Clip the interval to the band, on the same power law.
            set start [expr {max($f1, $low)}]
            set stop [expr {min($f2, $high)}]
            if {$stop > $start} {
                set exponent [expr {log($s2 / $s1) / log($f2 / $f1)}]
                set s_start [expr {$s1 * ($start / $f1) ** $exponent}]
                set s_stop [expr {$s1 * ($stop / $f1) ** $exponent}]
                set power [expr {$power + [power_between $start $s_start $stop $s_stop]}]
            }
        }
        set previous [list $frequency $density]
    }
    set output [expr {sqrt($power / ($rate / 2.0))}]
    print noise_output_uv [expr {1e6 * sqrt($power)}]
    print noise_sampled_gain $gain
    print noise_sampled_nv [expr {1e9 * $output / $gain}]
}

# SAMPLING ADC: records "adc_continuous: LEVEL VIN VOUT", each level's
# chop-period average with the continuous load alone, "adc_reference: TIME
# VALUE", the output of that same run at each instant that a sample is taken,
# and "adc_sample: LEVEL TIME VALUE IN_MEAN" for each sample that the sampling
# input held. Every sample is judged against its level's chop-period average.
# The samples marked IN_MEAN 1 make up the level's mean, against the mean of
# the references at the same instants, so that ripple at the sampled phases
# cancels out of the gain shift.

proc measure::sampling {lines} {
    set continuous [records $lines adc_continuous: 3]
    set references [records $lines adc_reference: 2]
    set samples [records $lines adc_sample: 4]
    require $continuous adc_continuous: 2
    require $references adc_reference: 2
    require $samples adc_sample: 2

    set levels [dict create]
    foreach record $continuous {
        lassign $record level vin vout
        if {[dict exists $levels $level]} {
            fail "level $level is given twice"
        }
        dict set levels $level [list $vin $vout]
    }
    set held [dict create]
    set reference [dict create]
    set worst 0.0
    foreach record $samples {
        lassign $record level time value in_mean
        if {$in_mean != 0 && $in_mean != 1} {
            fail "a sample at $time s is marked '$in_mean', not 0 or 1"
        }
        if {![dict exists $levels $level]} {
            fail "a sample at $time s of level $level, which has no continuous record"
        }
        set ideal [lindex [dict get $levels $level] 1]
        set worst [expr {max($worst, abs($value - $ideal))}]
        if {$in_mean == 1} {
            set match ""
            foreach candidate $references {
                if {abs([lindex $candidate 0] - $time) < 1e-9} {
                    set match [lindex $candidate 1]
                    break
                }
            }
            if {$match eq ""} {
                fail "the sample at $time s has no reference at the same instant"
            }
            dict lappend held $level $value
            dict lappend reference $level $match
        }
    }

    set continuous_pairs {}
    set sampled_pairs {}
    dict for {level pair} $levels {
        if {![dict exists $held $level]} {
            fail "level $level has no sample in its mean"
        }
        set count [llength [dict get $held $level]]
        set vin [lindex $pair 0]
        lappend continuous_pairs [list $vin [expr {[tcl::mathop::+ {*}[dict get $reference $level]] / $count}]]
        lappend sampled_pairs [list $vin [expr {[tcl::mathop::+ {*}[dict get $held $level]] / $count}]]
    }
    set gain_continuous [slope $continuous_pairs]
    set gain_sampled [slope $sampled_pairs]
    if {abs($gain_continuous) < 1e-9} {
        fail "the continuous gain is zero"
    }
    print adc_gain_continuous $gain_continuous
    print adc_gain_sampled $gain_sampled
    print adc_gain_shift_pct [expr {100.0 * abs($gain_sampled / $gain_continuous - 1.0)}]
    print adc_sample_error_mv [expr {1e3 * $worst}]
}

# MAIN

proc measure::main {arguments} {
    set kinds {}
    set log ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "--log"} {
            set arguments [lassign $arguments log]
        } elseif {$word in {transfer tone offset settle recovery envelope loop impedance bias noise_split noise_sampled sampling}} {
            lappend kinds $word
        } else {
            fail "unknown kind '$word' (transfer, tone, offset, settle, recovery, envelope, loop, impedance, bias, noise_split, noise_sampled or sampling)"
        }
    }
    if {[llength $kinds] == 0} {
        fail "usage: measure.tcl KIND ... \[--log FILE\]"
    }
    if {$log eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            fail "no log named and SIGNOFF_DIR is not set"
        }
        set log [file join $::env(SIGNOFF_DIR) run.log]
    }
    if {![file readable $log]} {
        fail "cannot read $log"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    foreach kind $kinds {
        if {$kind in {bias noise_split noise_sampled}} {
            $kind $lines [file dirname $log]
        } else {
            $kind $lines
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    if {[catch {measure::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
