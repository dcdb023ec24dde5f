#!/usr/bin/env tclsh

source [file join [file dirname [info script]] rst.tcl]

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config crossings/crossings.toml
    variable record doc/crossings.rst
    variable out_base build/signoff-crossings
    variable cores 2

    # CROSSINGS
    # name, transistors, temperature, supply, resistors and capacitors, benches
    variable plan {
        ss_cold_low  ss {-40 C} {1.62 V} high {operating_point stability bias_startup function chopper_ron}
        ss_cold_high ss {-40 C} {1.98 V} high {operating_point stability bias_startup function}
        ff_hot_low   ff {105 C} {1.62 V} low  {operating_point stability bias_startup junction function}
        ff_res_high  ff {105 C} {1.62 V} high {operating_point stability bias_startup junction function}
        ss_res_low   ss {-40 C} {1.98 V} low  {operating_point stability bias_startup function}
    }

    # INPUTS
    # Other work in the same checkout may rebuild these while the benches run.
    variable inputs {
        crossings/crossings.toml build/sim/fbnet.spice build/sim/chopper_in.spice build/sim/ota.spice
        build/sim/chopper_out.spice build/sim/cmfb.spice build/sim/bias.spice
        build/sim/ripple_filter.spice spice/twiba.spice benches/lib/fixture.spice
        benches/operating_point.sp benches/stability.sp benches/bias_startup.sp
        benches/junction.sp benches/function.sp benches/chopper_ron.sp
    }

    # ROWS OF EACH BENCH
    variable bench_rows {
        operating_point {headroom_m1 headroom_mrs alpha ppf_loop}
        stability       {pm_diff pm_cm pm_inner}
        bias_startup    {bias_startup}
        junction        {junction}
        function        {function gain gain_1k}
        chopper_ron     {ron_max}
    }
}

proc crossings::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text] \
        && ![string match -nocase *inf* $text]}]
}

proc crossings::expected_rows {benches} {
    variable bench_rows
    set rows {}
    foreach bench $benches {
        lappend rows {*}[dict get $bench_rows $bench]
    }
    return $rows
}

# READING SIGNOFF'S OUTPUT
# signoff sim prints one line for each row it judged:
#   row NAME, met: FIGURE [UNIT] (LIMIT) at WHERE[; N values from LOW TO HIGH]
#   row NAME, missed: ...
#   row NAME, not measured: REASON
# Every expected row gets an entry. Only met and missed carry a figure; any
# other status, a missing or garbled line, or a row read twice is a failure.

proc crossings::entry {status {detail ""}} {
    return [dict create status $status figure "" unit "" limit "" where "" range "" detail $detail]
}

proc crossings::read_rows {text expected} {
    set found {}
    set extra {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row (\w+)} $line -> name]} {
            dict set extra "unread_[expr {[dict size $extra] + 1}]" [entry unread "unread line: $line"]
            continue
        }
        if {[dict exists $found $name]} {
            dict set found $name [entry twice "printed more than once: $line"]
            continue
        }
        if {![regexp {^row \w+, ([a-z][a-z ]*): (.*)$} $line -> status detail]} {
            dict set found $name [entry unread "unread line: $line"]
            continue
        }
        if {$status ni {met missed}} {
            dict set found $name [entry $status $detail]
            continue
        }
        if {![regexp {^(\S+)(?: (\S+))? \(([^()]+)\) at ([^;]+?)(?:; \d+ values from (\S+) to (\S+))?$} \
                $detail -> figure unit limit where low high] || ![is_number $figure]} {
            dict set found $name [entry unread "unread line: $line"]
            continue
        }
        set range ""
        if {$low ne ""} {
            set range "$low to $high"
        }
        dict set found $name [dict create status $status figure $figure unit $unit \
            limit $limit where $where range $range detail ""]
    }

    set entries {}
    foreach name $expected {
        if {[dict exists $found $name]} {
            dict set entries $name [dict get $found $name]
            dict unset found $name
        } else {
            dict set entries $name [entry "no line" "signoff printed no line for this row"]
        }
    }
    foreach name [dict keys $found] {
        dict set entries $name [entry unexpected "a row that this crossing does not run"]
    }
    return [dict merge $entries $extra]
}

# The closing line names the netlists, for example "Configured netlists".
proc crossings::netlists {text} {
    if {[regexp -line {^Not a sign-off\. (\S+) netlists} $text -> kind]} {
        return $kind
    }
    return ""
}

# FINGERPRINTS
# POSIX cksum of each input, or "missing".

proc crossings::fingerprints {} {
    variable inputs
    set prints {}
    foreach path $inputs {
        if {![file isfile $path] || [catch {exec cksum $path} line]} {
            dict set prints $path missing
        } else {
            dict set prints $path [lrange $line 0 1]
        }
    }
    return $prints
}

# RUNNING SIGNOFF

proc crossings::command {crossing benches} {
    variable config
    variable cores
    variable out_base
    return [list signoff sim $config {*}$benches --corner $crossing -j $cores \
        --out [file join $out_base $crossing]]
}

# Echoes signoff's output while it runs and returns {exit-status output}.
proc crossings::run {command} {
    puts "== [join $command]"
    flush stdout
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        return [list 127 "signoff did not start: $channel"]
    }
    set output ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        append output $line\n
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status 1
            append output "$message\n"
        }
    }
    return [list $status $output]
}

# RECORD

proc crossings::write_record {started minutes results before after} {
    variable plan
    variable record
    variable root
    variable config

    set total 0
    set counts [dict create met 0 missed 0 other 0]
    set table {}
    set failures {}
    set kinds {}
    foreach {crossing transistors temperature supply passives benches} $plan {
        set result [dict get $results $crossing]
        dict lappend kinds [dict get $result netlists] $crossing
        dict for {name entry} [dict get $result entries] {
            incr total
            set status [dict get $entry status]
            if {$status in {met missed}} {
                dict incr counts $status
            } else {
                dict incr counts other
            }
            set figure [string trim "[dict get $entry figure] [dict get $entry unit]"]
            if {$figure eq ""} {
                set figure "none"
            }
            set where [string trim [string range [dict get $entry where] [string length $crossing] end]]
            if {![string match "$crossing*" [dict get $entry where]]} {
                set where [dict get $entry where]
            }
            lappend table [list $name $crossing [dict get $entry limit] $figure $where \
                [dict get $entry range] $status]
            if {$status ne "met"} {
                set detail [dict get $entry detail]
                if {$detail eq ""} {
                    set detail "$figure ([dict get $entry limit]) at [dict get $entry where]"
                }
                lappend failures "$crossing $name, $status: $detail"
            }
        }
        if {[dict get $result status] != 0} {
            lappend failures "$crossing: signoff sim exited with status [dict get $result status]"
        }
        if {[dict get $result netlists] eq ""} {
            lappend failures "$crossing: signoff printed no closing line naming the netlists"
        }
    }

    set input_rows {}
    dict for {path print} $before {
        if {$print eq "missing"} {
            lappend failures "$path: missing at the start of the run"
        } elseif {[dict get $after $path] ne $print} {
            lappend failures "$path: changed during the run, so the figures may mix two designs"
        }
        lappend input_rows [list $path {*}[expr {$print eq "missing" ? {missing -} : $print}]]
    }

    set netlist_words {}
    dict for {kind names} $kinds {
        if {$kind eq ""} {
            set kind "no"
        }
        lappend netlist_words "\"$kind netlists\" at [join $names {, }]"
    }

    set lines {}
    lappend lines ".. Generated by scripts/crossings.tcl, which make crossings runs."
    lappend lines ".. Rerun make crossings rather than editing this file."
    lappend lines ""
    lappend lines "Crossings of the ranges"
    lappend lines "======================="
    lappend lines ""
    lappend lines "Each block's shortest bench was run once, outside CI, at the crossings of the"
    lappend lines "specification's ranges: slow and cold at both supply ends, fast and hot at"
    lappend lines "1.62 V, and the passives' corner against the transistors'. Both choppers'"
    lappend lines "on-resistance over 0.4 to 1.4 V is read at the slow and cold crossing."
    lappend lines "Every figure is from the schematic netlists, each cell as its xschem netlist"
    lappend lines "with junction areas and estimated wire loads (build/sim/CELL.spice). None is"
    lappend lines "from an extracted layout or from the model, and no mismatch is drawn."
    lappend lines ""
    lappend lines "The limits are those of the specification's and the project's rows for the"
    lappend lines "same figures, and signoff judges them. A row that is not met here is a design"
    lappend lines "finding, listed under Failures."
    lappend lines ""
    lappend lines "Run"
    lappend lines "---"
    lappend lines ""
    lappend lines {*}[::simple_table {Item Value} [list \
        [list Command "make crossings (tclsh scripts/crossings.tcl)"] \
        [list Configuration $config] \
        [list Date [clock format $started -format "%Y-%m-%d %H:%M UTC" -gmt 1]] \
        [list "Wall time" "$minutes min"] \
        [list Netlists "schematic, which signoff printed as [join $netlist_words {, and }]"] \
        [list Rows "$total: [dict get $counts met] met, [dict get $counts missed] missed,\
            [dict get $counts other] not measured or unread"]]]
    lappend lines ""
    lappend lines "One signoff call was made for each crossing:"
    lappend lines ""
    lappend lines "::"
    lappend lines ""
    foreach {crossing transistors temperature supply passives benches} $plan {
        lappend lines "   [join [command $crossing $benches]]"
    }
    lappend lines ""
    lappend lines "The inputs were fingerprinted with cksum before the first call and compared"
    lappend lines "after the last:"
    lappend lines ""
    lappend lines {*}[::simple_table {Input CRC Bytes} $input_rows]
    lappend lines ""
    lappend lines "Crossings"
    lappend lines "---------"
    lappend lines ""
    set rows {}
    foreach {crossing transistors temperature supply passives benches} $plan {
        lappend rows [list $crossing $transistors $temperature $supply $passives [join $benches {, }]]
    }
    lappend lines {*}[::simple_table {Crossing Transistors Temperature Supply "Res and cap" Benches} $rows]
    lappend lines ""
    lappend lines "Results"
    lappend lines "-------"
    lappend lines ""
    lappend lines "Figure is the worst value at the crossing, Where is the input CM it was"
    lappend lines "found at, and Range gives both ends where a row runs at two."
    lappend lines ""
    lappend lines {*}[::simple_table {Row Crossing Limit Figure Where Range Status} $table]
    lappend lines ""
    lappend lines "Failures"
    lappend lines "--------"
    lappend lines ""
    if {[llength $failures] == 0} {
        lappend lines "Every row was met at every crossing where it was run."
    } else {
        lappend lines "::"
        lappend lines ""
        foreach failure $failures {
            lappend lines "   $failure"
        }
    }
    lappend lines ""
    lappend lines "Signoff's output"
    lappend lines "----------------"
    foreach {crossing transistors temperature supply passives benches} $plan {
        set output [string trimright [dict get [dict get $results $crossing] output]]
        lappend lines ""
        lappend lines $crossing
        lappend lines [string repeat ~ [string length $crossing]]
        lappend lines ""
        lappend lines "::"
        lappend lines ""
        if {$output eq ""} {
            set output "(nothing)"
        }
        foreach line [split $output \n] {
            lappend lines [string trimright "   $line"]
        }
    }

    set channel [open [file join $root $record] w]
    puts $channel [join $lines \n]
    close $channel
    return [expr {[dict get $counts met] == $total && [llength $failures] == 0}]
}

# MAIN

proc crossings::main {} {
    variable plan
    variable root
    variable record

    cd $root
    set started [clock seconds]
    set before [fingerprints]
    set results {}
    foreach {crossing transistors temperature supply passives benches} $plan {
        lassign [run [command $crossing $benches]] status output
        dict set results $crossing [dict create status $status output $output \
            netlists [netlists $output] entries [read_rows $output [expected_rows $benches]]]
    }
    set minutes [format %.1f [expr {([clock seconds] - $started) / 60.0}]]
    set after [fingerprints]

    set ok [write_record $started $minutes $results $before $after]
    puts "crossings: record written to $record"
    if {!$ok} {
        puts "crossings: FAIL, some rows are not met (see $record)"
        exit 1
    }
    puts "crossings: every row met"
}

# Reads a saved signoff output and prints each expected row as read.
# Exits 1 unless every row is met.
proc crossings::read_file {path rows} {
    if {[catch {open $path r} channel]} {
        puts "crossings: cannot read $path"
        exit 1
    }
    set text [read $channel]
    close $channel
    set ok 1
    dict for {name entry} [read_rows $text $rows] {
        set figure [string trim "[dict get $entry figure] [dict get $entry unit]"]
        puts [string trim "row $name: [dict get $entry status] $figure" ]
        if {[dict get $entry detail] ne ""} {
            puts "    [dict get $entry detail]"
        }
        if {[dict get $entry status] ne "met"} {
            set ok 0
        }
    }
    exit [expr {!$ok}]
}

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    if {[lindex $argv 0] eq "--read"} {
        crossings::read_file [lindex $argv 1] [lrange $argv 2 end]
    } elseif {[llength $argv] == 0} {
        crossings::main
    } else {
        puts "usage: tclsh scripts/crossings.tcl \[--read SIGNOFF_OUTPUT ROW...\]"
        exit 2
    }
}
