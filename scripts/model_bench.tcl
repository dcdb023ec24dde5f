#!/usr/bin/env tclsh
# The model bench: block runs for the model's parameters, the model and the
# transistors at the same DC levels, and their agreement on the gain.
#
# Usage: tclsh scripts/model_bench.tcl             (as signoff's command)
#        tclsh scripts/model_bench.tcl gain LOG    (gain of a "level:" log)
#        tclsh scripts/model_bench.tcl parameters LOG OUT.svh VDD VCM
# As the command it reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_VDD and SIGNOFF_VCM, and works in SIGNOFF_DIR.

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $model::root scripts measure.tcl]
namespace eval model {
    namespace path ::measure
}

proc model::fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc model::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# GAIN
proc model::gain {lines} {
    set levels [measure::records $lines level: 2]
    measure::require $levels level: 3
    return [measure::slope $levels]
}

# PARAMETERS
# The model's parameter list from the block runs' records, and the largest
# difference between the two halves of the network and the filter:
#   model_network_p: G_IN_PATH C_IN G_F_PATH C_F C_SUM_NODE C_AMP_NODE   (and _n)
#   model_filter_p: G_FILTER C_FILTER                                    (and _n)
#   model_ota_op: CM V_AMP V_SUM V_OTA CM_OUT      (one each for three input CMs)
#   model_ota_gm: CM GM GM_POLE
#   model_ota_out: CM G_O C_O R_ON_OUT
#   model_ota_in: CM G_IN C_I R_ON_IN
#   model_noise: NV_PER_RTHZ
# The model is one half of the differential circuit, so it takes the mean of
# the two halves.
proc model::halves {lines} {
    set names {r_in c_in r_f c_f c_sum c_amp r_filter c_filter}
    foreach side {p n} {
        set network [measure::records $lines model_network_$side: 6]
        set filter [measure::records $lines model_filter_$side: 2]
        if {[llength $network] != 1 || [llength $filter] != 1} {
            fail "one each of 'model_network_$side:' and 'model_filter_$side:' needed"
        }
        lassign [lindex $network 0] g_in_path c_in g_f_path c_f c_sum_node c_amp_node
        lassign [lindex $filter 0] g_filter c_filter
        foreach name {g_in_path c_in g_f_path c_f c_amp_node g_filter c_filter} {
            if {[set $name] <= 0} {
                fail "$name of side $side is [set $name], not positive"
            }
        }
        set r_in [expr {1.0 / $g_in_path}]
        set r_f [expr {1.0 / $g_f_path}]
        set r_filter [expr {1.0 / $g_filter}]
        set c_sum [expr {$c_sum_node - $c_in - $c_f}]
        set c_amp [expr {$c_amp_node - $c_f}]
        if {$c_sum <= 0 || $c_amp <= 0} {
            fail "side $side: the sum node or ampp carries less than its network capacitors"
        }
        foreach name $names {
            dict set half($side) $name [set $name]
        }
    }
    set mean {}
    set worst 0.0
    foreach name $names {
        set p [dict get $half(p) $name]
        set n [dict get $half(n) $name]
        dict set mean $name [expr {0.5 * ($p + $n)}]
        set worst [expr {max($worst, 200.0 * abs($p - $n) / ($p + $n))}]
    }
    return [list $mean $worst]
}

# Columns of the records of each tag, one record a tag at each of three input
# CMs, sorted by CM into the caller's array; returns the three CMs.
proc model::cm_columns {lines kinds column_name} {
    upvar $column_name column
    set cms {}
    foreach {tag names} $kinds {
        set found [lsort -real -index 0 [measure::records $lines $tag [expr {1 + [llength $names]}]]]
        if {[llength $found] != 3} {
            fail "[llength $found] '$tag' records, one at each of three input CMs needed"
        }
        set these {}
        foreach record $found {
            lappend these [lindex $record 0]
            foreach name $names value [lrange $record 1 end] {
                lappend column($name) $value
            }
        }
        if {$cms eq ""} {
            set cms $these
        } elseif {$these ne $cms} {
            fail "'$tag' records are at input CMs $these, the others at $cms"
        }
    }
    lassign $cms cm_low cm_mid cm_high
    if {!($cm_high - $cm_mid > 0.05 && $cm_mid - $cm_low > 0.05)} {
        fail "input CMs $cms are not three apart"
    }
    return $cms
}

proc model::parameters {lines} {
    set noise [measure::records $lines model_noise: 1]
    if {[llength $noise] != 1} {
        fail "one 'model_noise:' record needed"
    }
    lassign [halves $lines] network mismatch
    dict with network {}

    # one record of each OTA kind at each of three input CMs
    set cms [cm_columns $lines {model_ota_op: {v_amp v_sum v_ota cm_out} model_ota_gm: {gm gm_pole}
        model_ota_out: {g_o c_o r_on_out} model_ota_in: {g_in c_i r_on_in}} column]
    foreach name {gm gm_pole g_o c_o c_i r_on_in r_on_out} {
        foreach value $column($name) {
            if {$value <= 0} {
                fail "$name is $value at an input CM, not positive"
            }
        }
    }

    # OTA offset from the static loop: Gm (v_ota + Vos) = G_o v_amp + (v_amp + v_sum)/Rf
    foreach gm $column(gm) g_o $column(g_o) v_amp $column(v_amp) v_sum $column(v_sum) \
            v_ota $column(v_ota) {
        lappend column(v_os) [expr {($g_o * $v_amp + ($v_amp + $v_sum) / $r_f) / $gm - $v_ota}]
    }

    # Values that the model takes once are read at the middle CM.
    set list {}
    foreach {name key} {CM_LOW 0 CM_MID 1 CM_HIGH 2} {
        lappend list $name [lindex $cms $key]
    }
    foreach {prefix column_name} {GM gm G_IN g_in C_I c_i} {
        foreach {suffix key} {LOW 0 MID 1 HIGH 2} {
            lappend list ${prefix}_$suffix [expr {max(0.0, [lindex $column($column_name) $key])}]
        }
    }
    foreach {name column_name} {G_O g_o C_O c_o GM_POLE gm_pole V_OS v_os R_ON_IN r_on_in
                                R_ON_OUT r_on_out CM_OUT_ERROR cm_out} {
        lappend list $name [lindex $column($column_name) 1]
    }
    lappend list R_IN $r_in C_IN $c_in R_F $r_f C_F $c_f C_SUM $c_sum C_AMP $c_amp \
        R_FILTER $r_filter C_FILTER $c_filter NOISE_DENSITY [expr {[lindex $noise 0 0] * 1e-9}]
    return [list $list $mismatch]
}

proc model::header {list vdd vcm} {
    set items {}
    foreach {name value} $list {
        if {$name eq "NOISE_DENSITY"} {
            set noise $value
        } else {
            lappend items ".$name\([format %.9g $value]\)"
        }
    }
    append text "`define TWIBA_BENCH_VDD [format %.9g $vdd]\n"
    append text "`define TWIBA_BENCH_VCM [format %.9g $vcm]\n"
    append text "`define TWIBA_NOISE_DENSITY [format %.9g $noise]\n"
    append text "`define TWIBA_PARAMETERS [join $items {, }]\n"
    return $text
}

# RUNS

# A deck of the project with signoff's header and cells in front of it.
proc model::deck {template path} {
    variable root
    set body [read_text [file join $root $template]]
    set lines [split $body \n]
    set text "[lindex $lines 0]\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append text [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    write_text $path $text
}

proc model::run {directory log arguments} {
    set status [catch {exec {*}$arguments > [file join $directory $log] 2>@1} result options]
    set text [read_text [file join $directory $log]]
    if {$status} {
        fail "[lindex $arguments 0] failed in $directory (see $log): $result"
    }
    return [split $text \n]
}

proc model::ngspice {directory deck log} {
    set here [pwd]
    cd $directory
    set lines [run $directory $log [list ngspice -b $deck]]
    cd $here
    foreach line $lines {
        if {[regexp -nocase {^\s*error|simulation interrupted|aborted} $line]} {
            fail "ngspice: '$line' in [file join $directory $log]"
        }
    }
    return $lines
}

# The in-band noise density of the noise bench's deck, as a model_noise: record.
proc model::noise_record {directory template} {
    variable root
    file mkdir [file join $directory noise]
    deck $template [file join $directory noise noise.sp]
    ngspice [file join $directory noise] noise.sp run.log
    set noise [run $directory noise.log [list tclsh [file join $root scripts measure.tcl] \
        noise_split --log [file join $directory noise run.log]]]
    set records {}
    foreach line $noise {
        if {[regexp {^noise_in_band_nv = (\S+)$} $line -> density]} {
            lappend records "model_noise: $density"
        }
    }
    return $records
}

proc model::command {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VCM} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set vcm $::env(SIGNOFF_VCM)

    # BLOCK RUNS
    deck benches/model/blocks.sp [file join $directory blocks.sp]
    set lines [ngspice $directory blocks.sp blocks.log]

    lappend lines {*}[noise_record $directory benches/noise.sp]

    lassign [parameters $lines] list mismatch
    write_text [file join $directory parameters.svh] [header $list $vdd $vcm]
    foreach {name value} $list {
        puts [format "parameter %-13s %.6g" $name $value]
    }

    agreement $directory twiba.sv twiba_levels_tb.sv benches/model/closed_loop.sp $mismatch
}

# The model at the levels of its bench, the transistors at the same levels, and
# the gains of both. The parameters are in parameters.svh in the directory.
proc model::agreement {directory model_file levels_bench closed_loop mismatch} {
    variable root

    # MODEL
    set model [file join $root model]
    run $directory iverilog.log [list iverilog -g2012 -I $model -o [file join $directory levels.vvp] \
        [file join $directory parameters.svh] [file join $model $model_file] \
        [file join $model twiba_chop_clock.sv] [file join $model $levels_bench]]
    set model_gain [gain [run $directory model.log [list vvp -n [file join $directory levels.vvp]]]]

    # TRANSISTORS
    deck $closed_loop [file join $directory closed_loop.sp]
    set transistor_gain [gain [ngspice $directory closed_loop.sp closed_loop.log]]

    puts [format "half_mismatch_pct = %.4g" $mismatch]
    puts [format "gain_model = %.6g" $model_gain]
    puts [format "gain_transistors = %.6g" $transistor_gain]
    puts [format "gain_error_pct = %.4g" \
        [expr {100.0 * abs($model_gain - $transistor_gain) / abs($transistor_gain)}]]
}

proc model::main {arguments} {
    switch -- [lindex $arguments 0] {
        "" {
            command
        }
        gain {
            if {[llength $arguments] != 2} {
                fail "usage: model_bench.tcl gain LOG"
            }
            puts [format "gain = %.6g" [gain [split [read_text [lindex $arguments 1]] \n]]]
        }
        parameters {
            if {[llength $arguments] != 5} {
                fail "usage: model_bench.tcl parameters LOG OUT.svh VDD VCM"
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
            fail "unknown mode '[lindex $arguments 0]' (gain or parameters)"
        }
    }
}

# The release-2 bench sources this file for its procedures.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
