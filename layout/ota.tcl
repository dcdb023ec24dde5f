# DEVICES
# w is the width of one finger in um, nf the fingers of one unit, units the
# pieces that the device is split into. Total width is w * nf * units.
# Magic extracts every finger as a device of its own and ngspice picks the
# model bin from that width, so a finger must fall in the same bin as the
# schematic's W/nf. This is why MA and MA2 are drawn whole.
# name  type           w     l    nf units drain gate source
set devices {
    M2a   pfet_01v8      30    1    5  2  ra    vg    p
    M2b   pfet_01v8      30    1    5  2  rb    vg    q
    M3a   pfet_01v8      30    1    5  2  xa    vg    q
    M3b   pfet_01v8      30    1    5  2  xb    vg    p
    M2RP  pfet_01v8      23    1    1  1  vg    vg    pr
    M2RN  pfet_01v8      23    1    1  1  vg    vg    pr
    M1a   pfet_01v8_lvt  15    6    2  2  p     ra    vcr
    M1b   pfet_01v8_lvt  15    6    2  2  q     rb    vcr
    MRS   pfet_01v8_lvt  10    4    4  1  cr    vfr   vdd
    MPR   pfet_01v8_lvt  10    4    4  1  vfr   vfr   vdd
    MPD   pfet_01v8_lvt  4     16   1  1  vfb   vfb   vdd
    MVS   pfet_01v8_lvt  3.2   16   1  1  vb1   vfb   vdd
    M8a   pfet_01v8_lvt  4     2    1  1  fa    ga    vdd
    M8b   pfet_01v8_lvt  4     2    1  1  fb    gb    vdd
    M10a  pfet_01v8_lvt  2     0.5  1  1  ga    vfb   fa
    M10b  pfet_01v8_lvt  2     0.5  1  1  gb    vfb   fb
    M9a   pfet_01v8_lvt  4     2    1  1  ca    ga    vdd
    M9b   pfet_01v8_lvt  4     2    1  1  cb    gb    vdd
    M11a  pfet_01v8_lvt  10    1    4  1  outn  ga    ca
    M11b  pfet_01v8_lvt  10    1    4  1  outp  gb    cb
    M4a   nfet_01v8_lvt  10.3  4    1  2  xa    xa    sa
    M4b   nfet_01v8_lvt  10.3  4    1  2  xb    xb    sb
    M7a   nfet_01v8_lvt  7     4    1  2  xa    xb    vss
    M7b   nfet_01v8_lvt  7     4    1  2  xb    xa    vss
    M6a   nfet_01v8_lvt  6     1    1  1  sa    vb1   vss
    M6b   nfet_01v8_lvt  6     1    1  1  sb    vb1   vss
    M12a  nfet_01v8_lvt  10    1    4  1  outp  xa    da
    M12b  nfet_01v8_lvt  10    1    4  1  outn  xb    db
    MCa   nfet_01v8_lvt  1     12   1  1  outp  cmc   vss
    MCb   nfet_01v8_lvt  1     12   1  1  outn  cmc   vss
    M5a   nfet_01v8_lvt  7     2.95 1  2  fa    xa    vss
    M5b   nfet_01v8_lvt  7     2.95 1  2  fb    xb    vss
    M13a  nfet_01v8_lvt  7     2.95 1  2  da    xa    vss
    M13b  nfet_01v8_lvt  7     2.95 1  2  db    xb    vss
    M14a  nfet_01v8_lvt  2.2   20   1  1  ga    ibias vss
    M14b  nfet_01v8_lvt  2.2   20   1  1  gb    ibias vss
    MAa   nfet_01v8_lvt  8.6   20   1  1  ra    vb1   ma
    MAb   nfet_01v8_lvt  8.6   20   1  1  rb    vb1   mb
    MA2a  nfet_01v8_lvt  8.6   20   1  1  ma    vb1   vss
    MA2b  nfet_01v8_lvt  8.6   20   1  1  mb    vb1   vss
    MB0   nfet_01v8_lvt  8.7   20   1  1  ibias ibias vss
    MBD   nfet_01v8_lvt  2.2   20   1  1  vfb   ibias vss
    MBR   nfet_01v8_lvt  2.6   20   1  1  vfr   ibias vss
    MVB   nfet_01v8_lvt  0.42  20   1  1  vb1   vb1   vss
    MF    nfet_03v3_nvt  4     0.9  30 1  vdd   cr    vcr
    MR    nfet_03v3_nvt  4     0.9  1  1  cr    cr    nr
}

# RESISTORS
# Each resistor is a chain of equal segments of the kit's unit, split into
# parts that can sit in different groups. Parts are joined in series.
# name type width length-in-total segments parts plus minus
set resistors {
    XRG   res_high_po_1p41  1.41  300   5   1  vss  vg
    XRR   res_high_po_1p41  1.41  4700  80  2  pr   nr
}

# FLOOR PLAN
# Rows from the top. Each group is one tap ring (and one n-well for pfets) on
# the net given first. NAME.N is unit or part N of a device, dummy:NAME a copy
# of one unit of NAME with every terminal on the group's net. Groups marked
# same_size are all drawn with the largest ring among them.
set rows {
    {
        {vdd  dummy:M3a     same_size}
        {inp  M2RP          same_size}
        {inp  M3a.1         same_size}
        {inn  M2b.1         same_size}
        {inn  M3b.1         same_size}
        {inp  M2a.1         same_size}
        {inp  M2a.2         same_size}
        {inn  M3b.2         same_size}
        {inn  M2b.2         same_size}
        {inp  M3a.2         same_size}
        {inn  M2RN          same_size}
        {vdd  dummy:M3a     same_size}
    }
    {
        {vdd  M11a M9a M8a M10a}
        {vdd  dummy:M1a M1a.1 M1b.1 M1b.2 M1a.2 dummy:M1a}
        {vdd  M10b M8b M9b M11b}
    }
    {
        {vss  MCa M12a M6a}
        {vss  dummy:M7a M7a.1 M4a.1 M4b.1 M7b.1 M7b.2 M4b.2 M4a.2 M7a.2 dummy:M7a}
        {vss  M6b M12b MCb}
    }
    {
        {vss  M14a}
        {vss  dummy:M13a M13a.1 M5a.1 M5b.1 M13b.1 M13b.2 M5b.2 M5a.2 M13a.2 dummy:M13a}
        {vss  M14b}
    }
    {
        {vss  dummy:MAa MAa MAb MA2b MA2a dummy:MAa}
    }
    {
        {vdd  MPD MVS}
        {vss  MR MF}
        {vdd  MRS MPR}
    }
    {
        {vss  MB0 MBD MBR MVB}
    }
    {
        {vss  XRR.1}
        {vss  XRG}
        {vss  XRR.2}
    }
}

# Nets that run between rows get a vertical trunk at the cell's left or right
# edge. The a and b nets of each pair take mirrored places, and the other nets
# follow on the side listed. Nets not listed take the next free place on the
# shorter side. ma and mb come first so that in the sink row's channel the
# larger ra and rb sit next to the unequal vb1 and vss tracks, where the
# difference between those tracks matters least.
set pairs {ma mb ra rb xa xb sa sb fa fb ga gb ca cb da db p q inp inn outp outn}
set left_trunks  {vdd vg cr ibias nr}
set right_trunks {vss vb1 pr vfb cmc vcr vfr}

set ports {vdd vss inp inn outp outn cmc ibias}
set probed {p q pr fa fb vcr xa xb ra rb cr vg}

# RULES
# Lengths in nm. Via pads are drawn wider than the cut so that every
# directional enclosure holds.
set pad1 320
set pad 400
set riser_width 300
set track_pitch 800
set riser_pitch 800
set ring_width 410
set well_margin 180
set group_gap 1800
set channel_margin 600
set resistor_gap 600

# A failed step must stop Magic with an error status, never leave a partial cell.
try {

# HELPERS
proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc nm {microns} {
    set value [expr {round($microns * 1000.0)}]
    return [expr {$value - $value % 5}]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y $::pad1
    square metal2 $x $y $::pad1
    square via1 $x $y 260
}

proc via2 {x y} {
    square metal2 $x $y $::pad
    square metal3 $x $y $::pad
    square via2 $x $y 280
}

proc via3 {x y} {
    square metal3 $x $y $::pad
    square metal4 $x $y $::pad
    square via3 $x $y 320
}

proc selected_bbox {layers x0 y0 x1 y1} {
    select clear
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select area $layers
    set bbox [select bbox]
    select clear
    if {[llength $bbox] != 4} {
        error "no $layers inside $x0 $y0 $x1 $y1"
    }
    return [lmap value $bbox {nm $value}]
}

proc instance_bbox {name} {
    select clear
    select cell $name
    set bbox [lmap value [box values] {nm $value}]
    select clear
    return $bbox
}

# DEVICE TABLE
foreach {name type w l nf count drain gate source} $devices {
    dict set device_info $name [dict create kind mos type $type w $w l $l nf $nf \
        count $count d $drain g $gate s $source]
}
foreach {name type w l segments parts plus minus} $resistors {
    set chain [list $plus]
    for {set k 1} {$k < $parts} {incr k} {
        lappend chain [string tolower $name]_$k
    }
    lappend chain $minus
    dict set device_info $name [dict create kind res type $type w $w l $l \
        segments $segments count $parts chain $chain]
}

# Every unit must be placed exactly once.
set placed {}
foreach row $rows {
    foreach group $row {
        foreach item [lrange $group 1 end] {
            if {$item ne "same_size" && ![string match dummy:* $item]} {
                dict incr placed $item
            }
        }
    }
}
dict for {name info} $device_info {
    set expected [list $name]
    if {[dict get $info count] > 1} {
        set expected {}
        for {set k 1} {$k <= [dict get $info count]} {incr k} {
            lappend expected $name.$k
        }
    }
    foreach unit $expected {
        if {![dict exists $placed $unit] || [dict get $placed $unit] != 1} {
            error "unit $unit is not placed exactly once"
        }
        dict unset placed $unit
    }
}
if {[dict size $placed] > 0} {
    error "unknown units in the floor plan: [dict keys $placed]"
}

# START
file mkdir build/layout
cd build/layout
file delete -force ota.mag ota.gds
load ota
cellname delete (UNNAMED)
units microns

# GENERATE AND MEASURE
# Each unit is generated far from the cell and measured there, so that the
# selection sees nothing else, and is moved into place later.
set parking 0
set groups {}
set dummy_count 0
foreach row $rows {
    set row_groups {}
    foreach group $row {
        set net [lindex $group 0]
        set same_size [expr {"same_size" in $group}]
        set members {}
        foreach item [lrange $group 1 end] {
            if {$item eq "same_size"} {
                continue
            }
            if {[string match dummy:* $item]} {
                set device [string range $item 6 end]
                set instance DUMMY_[incr dummy_count]
                set nets [dict create d $net g $net s $net]
            } else {
                set device [lindex [split $item .] 0]
                set instance [string map {. _} $item]
                set nets {}
            }
            set info [dict get $device_info $device]
            if {[dict get $info kind] eq "mos"} {
                if {$nets eq ""} {
                    set nets [dict filter $info key d g s]
                }
                lappend members [dict create kind mos name $instance device $device \
                    type [dict get $info type] nets $nets \
                    w [dict get $info w] l [dict get $info l] nf [dict get $info nf]]
            } else {
                set part [expr {[string match *.* $item] ? [lindex [split $item .] 1] : 1}]
                set parts [dict get $info count]
                set total [dict get $info segments]
                set count [expr {$total / $parts + ($part <= $total % $parts ? 1 : 0)}]
                set length [expr {[dict get $info l] / double($total)}]
                set segment_names {}
                for {set k 1} {$k <= $count} {incr k} {
                    lappend segment_names ${instance}_$k
                }
                set chain [dict get $info chain]
                lappend members [dict create kind res name $instance device $device \
                    type [dict get $info type] w [dict get $info w] l $length \
                    segments $segment_names plus [lindex $chain [expr {$part - 1}]] \
                    minus [lindex $chain $part]]
            }
        }

        set measured {}
        foreach member $members {
            set names [expr {[dict get $member kind] eq "mos" ? [dict get $member name] : [dict get $member segments]}]
            foreach name $names {
                set x [expr {-5000000 + 200000 * [incr parking]}]
                set y -5000000
                box values [um $x] [um $y] [um $x] [um $y]
                if {[dict get $member kind] eq "mos"} {
                    magic::gencell sky130::sky130_fd_pr__[dict get $member type] $name \
                        w [dict get $member w] l [dict get $member l] nf [dict get $member nf] \
                        guard 0 topc 1 botc 0
                    set bbox [instance_bbox $name]
                    set contacts [selected_bbox ndiffc,pdiffc,mvndiffc {*}$bbox]
                    set gate [selected_bbox polycont {*}$bbox]
                    lassign $bbox bx0 by0 bx1 by1
                    lassign $contacts cx0 cy0 cx1 cy1
                    lassign $gate gx0 gy0 gx1 gy1
                    dict set member width [expr {$bx1 - $bx0}]
                    dict set member height [expr {$by1 - $by0}]
                    dict set member first_strip [expr {$cx0 + 85 - $bx0}]
                    dict set member last_strip [expr {$cx1 - 85 - $bx0}]
                    dict set member strip_bottom [expr {$cy0 - $by0}]
                    dict set member strip_top [expr {$cy1 - $by0}]
                    dict set member gate [list [expr {$gx0 - $bx0}] [expr {$gy0 - $by0}] \
                        [expr {$gx1 - $bx0}] [expr {$gy1 - $by0}]]
                } else {
                    magic::gencell sky130::sky130_fd_pr__[dict get $member type] $name \
                        w [dict get $member w] l [dict get $member l] guard 0
                    set bbox [instance_bbox $name]
                    set body [selected_bbox ppolyres {*}$bbox]
                    lassign $bbox bx0 by0 bx1 by1
                    dict set member width [expr {$bx1 - $bx0}]
                    dict set member height [expr {$by1 - $by0}]
                    dict set member body_bottom [expr {[lindex $body 1] - $by0}]
                    dict set member body_top [expr {[lindex $body 3] - $by0}]
                }
            }
            lappend measured $member
        }
        set types [lsort -unique [lmap member $measured {string match pfet* [dict get $member type]}]]
        if {[llength $types] != 1} {
            error "group on $net mixes pfets with other devices"
        }
        lappend row_groups [dict create net $net same_size $same_size members $measured well [lindex $types 0]]
    }

    # Units and groups right of the row's axis get mirrored wiring.
    set unit_count 0
    foreach group $row_groups {
        incr unit_count [llength [dict get $group members]]
    }
    set unit_index 0
    set group_index 0
    set flagged {}
    foreach group $row_groups {
        dict set group mirror [expr {2 * $group_index >= [llength $row_groups]}]
        set members {}
        foreach member [dict get $group members] {
            dict set member mirror [expr {2 * $unit_index >= $unit_count}]
            lappend members $member
            incr unit_index
        }
        dict set group members $members
        lappend flagged $group
        incr group_index
    }
    lappend groups $flagged
}

# GROUP SIZES
# Inner sizes are measured from the ring's inner edge. Units sit on a common
# baseline, and each gate contact is taken out beside its unit on the side
# that faces the row's axis.
proc layout_group {group} {
    set x 700
    set top 0
    set right 0
    set positions {}
    foreach member [dict get $group members] {
        if {[dict get $member kind] eq "mos"} {
            set span [expr {[dict get $member last_strip] - [dict get $member first_strip]}]
            if {[dict get $member mirror]} {
                set first [expr {$x + $::riser_pitch}]
                set x [expr {$first + $span + $::riser_pitch}]
                set right [expr {$first + $span + 700}]
            } else {
                set first $x
                set gate_x [expr {$first + $span + $::riser_pitch}]
                set x [expr {$gate_x + $::riser_pitch}]
                set right [expr {$gate_x + 500}]
            }
            lappend positions [expr {$first - [dict get $member first_strip]}]
            set gate_center [expr {([lindex [dict get $member gate] 1] + [lindex [dict get $member gate] 3]) / 2}]
            set top [expr {max($top, 600 + $gate_center + $::pad / 2 + 100, 600 + [dict get $member height] + 300)}]
        } else {
            set pitch [expr {[dict get $member width] + $::resistor_gap}]
            set left [expr {$x - 100}]
            set segment_positions {}
            foreach name [dict get $member segments] {
                lappend segment_positions $left
                incr left $pitch
            }
            lappend positions $segment_positions
            set right [expr {$left - $::resistor_gap + 600}]
            set x [expr {$right + 800}]
            set top [expr {max($top, 600 + [dict get $member height] + 600)}]
        }
    }
    return [list $right $top $positions]
}

set largest_width 0
set largest_height 0
foreach row_groups $groups {
    foreach group $row_groups {
        if {[dict get $group same_size]} {
            lassign [layout_group $group] width height
            set largest_width [expr {max($largest_width, $width)}]
            set largest_height [expr {max($largest_height, $height)}]
        }
    }
}

# ROWS
set row_widths {}
set row_starts {}
set sized_groups {}
foreach row_groups $groups {
    set sized {}
    set row_width 0
    foreach group $row_groups {
        lassign [layout_group $group] width height positions
        set shift 0
        if {[dict get $group same_size]} {
            set shift [expr {(($largest_width - $width) / 2) / 5 * 5}]
            set width $largest_width
            set height $largest_height
        }
        dict set group inner_width $width
        dict set group inner_height $height
        dict set group positions [lmap position $positions {
            if {[llength $position] > 1} {
                lmap segment $position {expr {$segment + $shift}}
            } else {
                expr {$position + $shift}
            }
        }]
        if {$row_width > 0} {
            incr row_width $group_gap
        }
        incr row_width [expr {$width + 2 * $ring_width}]
        lappend sized $group
    }
    lappend sized_groups $sized

    # The row's axis is the centre of its middle group, or of the middle gap.
    set widths [lmap group $sized {expr {[dict get $group inner_width] + 2 * $ring_width + $group_gap}}]
    set middle [expr {[llength $widths] / 2}]
    set before [tcl::mathop::+ 0 {*}[lrange $widths 0 [expr {$middle - 1}]]]
    if {[llength $widths] % 2} {
        set start [expr {-$before - ([lindex $widths $middle] - $group_gap) / 2}]
    } else {
        set start [expr {-$before + $group_gap / 2}]
    }
    set start [expr {$start / 5 * 5}]
    lappend row_starts $start
    lappend row_widths [expr {2 * max(-$start, $start + $row_width)}]
}
# Trunks end at the lowest channel, so the bottom row may reach under them.
set half_width [expr {([tcl::mathfunc::max {*}[lrange $row_widths 0 end-1]] / 2 + 5) / 5 * 5}]

# DRAWING
proc side_rects {x0 y0 x1 y1 inset thickness} {
    set a [expr {$x0 + $inset}]
    set b [expr {$y0 + $inset}]
    set c [expr {$x1 - $inset}]
    set d [expr {$y1 - $inset}]
    return [list \
        $a $b $c [expr {$b + $thickness}] \
        $a [expr {$d - $thickness}] $c $d \
        $a $b [expr {$a + $thickness}] $d \
        [expr {$c - $thickness}] $b $c $d]
}

proc tap_ring {x0 y0 x1 y1 well} {
    set diff [expr {$well ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$well ? "nsubdiffcont" : "psubdiffcont"}]
    foreach {layer inset thickness} [list $diff 0 $::ring_width $contact 120 170 \
            locali 40 330 mcon 120 170 metal1 60 290] {
        foreach {a b c d} [side_rects $x0 $y0 $x1 $y1 $inset $thickness] {
            paint_rect $layer $a $b $c $d
        }
    }
    if {$well} {
        set margin $::well_margin
        paint_rect nwell [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
}

proc on_grid {value} {
    return [expr {$value / 5 * 5}]
}

# Counted from the unit's outer end, sources take the even strips and drains
# the odd ones. With two or more fingers each side is collected by its own
# metal2 bar.
proc wire_mos {member ox oy} {
    set risers {}
    set nf [dict get $member nf]
    set first [expr {$ox + [dict get $member first_strip]}]
    set last [expr {$ox + [dict get $member last_strip]}]
    set pitch [expr {($last - $first) / $nf}]
    set strip_bottom [expr {$oy + [dict get $member strip_bottom]}]
    set strip_top [expr {$oy + [dict get $member strip_top]}]
    lassign [dict get $member gate] gx0 gy0 gx1 gy1
    set gx0 [expr {$ox + $gx0}]
    set gx1 [expr {$ox + $gx1}]
    set gy0 [expr {$oy + $gy0}]
    set gy1 [expr {$oy + $gy1}]
    set nets [dict get $member nets]
    set name [dict get $member name]

    set y_source [expr {min($gy0 - 330, $strip_top - 100)}]
    set y_drain [expr {$nf == 1 ? $y_source : $y_source - 800}]
    if {$y_drain < $strip_bottom} {
        error "$name: fingers too narrow for the source and drain bars"
    }
    set mirror [dict get $member mirror]
    foreach side {0 1} net [list [dict get $nets s] [dict get $nets d]] y [list $y_source $y_drain] {
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {($mirror ? $nf - $i : $i) % 2 == $side} {
                lappend strips [expr {$first + $i * $pitch}]
            }
        }
        foreach x $strips {
            via1 $x $y
        }
        if {[llength $strips] > 1} {
            paint_rect metal2 [expr {[lindex $strips 0] - $::pad1 / 2}] [expr {$y - $::pad1 / 2}] \
                [expr {[lindex $strips end] + $::pad1 / 2}] [expr {$y + $::pad1 / 2}]
        }
        set x [lindex $strips [expr {$mirror ? "end" : 0}]]
        via2 $x $y
        lappend risers [list $net $x $y]
    }

    set gate_y [on_grid [expr {($gy0 + $gy1) / 2}]]
    if {$mirror} {
        set gate_x [expr {$first - $::riser_pitch}]
        paint_rect metal1 [expr {$gate_x - $::pad1 / 2}] [expr {$gy0 - 30}] [expr {$gx1 + 60}] [expr {$gy1 + 30}]
    } else {
        set gate_x [expr {$last + $::riser_pitch}]
        paint_rect metal1 [expr {$gx0 - 60}] [expr {$gy0 - 30}] [expr {$gate_x + $::pad1 / 2}] [expr {$gy1 + 30}]
    }
    via1 $gate_x $gate_y
    via2 $gate_x $gate_y
    lappend risers [list [dict get $nets g] $gate_x $gate_y]
    return $risers
}

# Segments are joined in a meander, bottom ends first.
proc wire_res {member gx oy positions} {
    set width [dict get $member width]
    set height [dict get $member height]
    set top_y [on_grid [expr {$oy + ([dict get $member body_top] + $height) / 2}]]
    set bottom_y [on_grid [expr {$oy + [dict get $member body_bottom] / 2}]]
    set centers [lmap left $positions {expr {$gx + $left + $width / 2}}]
    set count [llength $centers]
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $bottom_y : $top_y}]
        paint_rect metal1 [lindex $centers $k] [expr {$y - 150}] [lindex $centers [expr {$k + 1}]] [expr {$y + 150}]
    }
    set end_y [expr {$count % 2 == 0 ? $top_y : $bottom_y}]
    set risers {}
    foreach net [list [dict get $member plus] [dict get $member minus]] \
            x [list [lindex $centers 0] [lindex $centers end]] y [list $top_y $end_y] {
        via1 $x $y
        via2 $x $y
        lappend risers [list $net $x $y]
    }
    return $risers
}

# CHANNEL NETS
# Every row takes its connections up into the channel just above it. A channel
# holds the a nets at one edge and their b twins at the other in mirrored
# order, with the other nets between. The sides swap from channel to channel
# to even out what lies next to each edge.
set a_nets {}
set b_nets {}
foreach {a b} $pairs {
    lappend a_nets $a
    lappend b_nets $b
}
set channel_nets {}
set row_index 0
foreach row_groups $sized_groups {
    set nets {}
    foreach group $row_groups {
        lappend nets [dict get $group net]
        foreach member [dict get $group members] {
            if {[dict get $member kind] eq "mos"} {
                lappend nets {*}[dict values [dict get $member nets]]
            } else {
                lappend nets [dict get $member plus] [dict get $member minus]
            }
        }
    }
    set nets [lsort -unique $nets]
    set a_side [lmap net $a_nets {expr {$net in $nets ? $net : [continue]}}]
    set b_side [lmap net $b_nets {expr {$net in $nets ? $net : [continue]}}]
    set middle [lmap net $nets {expr {$net in $a_nets || $net in $b_nets ? [continue] : $net}}]
    if {$row_index % 2 == 0} {
        lappend channel_nets [concat $a_side $middle [lreverse $b_side]]
    } else {
        lappend channel_nets [concat $b_side $middle [lreverse $a_side]]
    }
    incr row_index
}

# PLACEMENT AND UNIT WIRING
set y 0
set risers {}
set track_y {}
set row_index 0
foreach row_groups $sized_groups nets $channel_nets start $row_starts {
    set channel_height [expr {2 * $channel_margin + [llength $nets] * $track_pitch}]
    set channel_bottom [expr {$y - $channel_height}]
    foreach net $nets {
        dict set track_y $row_index $net \
            [expr {$channel_bottom + $channel_margin + $track_pitch / 2 + [lsearch $nets $net] * $track_pitch}]
    }

    set ring_heights [lmap group $row_groups {expr {[dict get $group inner_height] + 2 * $ring_width}}]
    set ring_bottom [expr {$channel_bottom - $well_margin - [tcl::mathfunc::max {*}$ring_heights]}]
    set x $start
    foreach group $row_groups ring_height $ring_heights {
        set x0 $x
        set x1 [expr {$x0 + [dict get $group inner_width] + 2 * $ring_width}]
        set y0 $ring_bottom
        set y1 [expr {$y0 + $ring_height}]
        tap_ring $x0 $y0 $x1 $y1 [dict get $group well]
        set ring_x [expr {[dict get $group mirror] ? $x1 - $ring_width / 2 : $x0 + $ring_width / 2}]
        set ring_y [expr {$y1 - $ring_width / 2}]
        via1 $ring_x $ring_y
        via2 $ring_x $ring_y
        lappend risers [list $row_index [dict get $group net] $ring_x $ring_y]

        set inner_x [expr {$x0 + $ring_width}]
        set inner_y [expr {$y0 + $ring_width + 600}]
        foreach member [dict get $group members] position [dict get $group positions] {
            if {[dict get $member kind] eq "mos"} {
                set ox [expr {$inner_x + $position}]
                select clear
                select cell [dict get $member name]
                move to [um $ox] [um $inner_y]
                select clear
                foreach riser [wire_mos $member $ox $inner_y] {
                    lappend risers [list $row_index {*}$riser]
                }
            } else {
                foreach name [dict get $member segments] left $position {
                    select clear
                    select cell $name
                    move to [um [expr {$inner_x + $left}]] [um $inner_y]
                    select clear
                }
                foreach riser [wire_res $member $inner_x $inner_y $position] {
                    lappend risers [list $row_index {*}$riser]
                }
            }
        }
        set x [expr {$x1 + $group_gap}]
    }
    set y [expr {$ring_bottom - $well_margin}]
    incr row_index
}

# TRUNKS
set net_channels {}
dict for {row nets} $track_y {
    dict for {net value} $nets {
        dict lappend net_channels $net $row
    }
}
# Places count outwards from the rows: pairs first, at one rank on both sides,
# then the other nets of each side.
set trunked [dict keys [dict filter $net_channels script {net rows_of_net} {expr {[llength $rows_of_net] > 1}}]]
set sides [dict create left {} right {}]
foreach a $a_nets b $b_nets {
    if {$a in $trunked || $b in $trunked} {
        dict lappend sides left $a
        dict lappend sides right $b
    }
}
foreach net $left_trunks {
    if {$net in $trunked} {
        dict lappend sides left $net
    }
}
foreach net $right_trunks {
    if {$net in $trunked} {
        dict lappend sides right $net
    }
}
foreach net $trunked {
    if {$net ni [dict get $sides left] && $net ni [dict get $sides right]} {
        set side [expr {[llength [dict get $sides left]] <= [llength [dict get $sides right]] ? "left" : "right"}]
        dict lappend sides $side $net
    }
}
set trunk_x {}
foreach net $trunked {
    set left [lsearch [dict get $sides left] $net]
    if {$left >= 0} {
        dict set trunk_x $net [expr {-$half_width - 1000 - $left * $track_pitch}]
    } else {
        set right [lsearch [dict get $sides right] $net]
        dict set trunk_x $net [expr {$half_width + 1000 + $right * $track_pitch}]
    }
}

# RISERS AND TRACKS
# Every riser runs up to the channel's last track, past its own, so that
# risers to mirrored tracks are equally long.
set track_ends {}
foreach riser $risers {
    lassign $riser row net x start
    set track [dict get $track_y $row $net]
    set top [tcl::mathfunc::max {*}[dict values [dict get $track_y $row]]]
    paint_rect metal3 [expr {$x - $riser_width / 2}] $start [expr {$x + $riser_width / 2}] $top
    via3 $x $track
    dict lappend track_ends "$row $net" $x
}
dict for {net x} $trunk_x {
    set ys {}
    foreach row [dict get $net_channels $net] {
        set yt [dict get $track_y $row $net]
        lappend ys $yt
        via3 $x $yt
        dict lappend track_ends "$row $net" $x
    }
    paint_rect metal3 [expr {$x - $pad / 2}] [tcl::mathfunc::min {*}$ys] \
        [expr {$x + $pad / 2}] [tcl::mathfunc::max {*}$ys]
}
# The tracks of a pair are drawn as mirror images of each other, each long
# enough for both, so that the a and b nets see the same track length.
set track_span {}
dict for {key xs} $track_ends {
    dict set track_span $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach {a b} $pairs {
    foreach row [dict keys $track_y] {
        if {[dict exists $track_span "$row $a"] && [dict exists $track_span "$row $b"]} {
            lassign [dict get $track_span "$row $a"] a_low a_high
            lassign [dict get $track_span "$row $b"] b_low b_high
            set low [expr {min($a_low, -$b_high)}]
            set high [expr {max($a_high, -$b_low)}]
            dict set track_span "$row $a" [list $low $high]
            dict set track_span "$row $b" [list [expr {-$high}] [expr {-$low}]]
        }
    }
}
dict for {key span} $track_span {
    lassign $key row net
    lassign $span low high
    set yt [dict get $track_y $row $net]
    paint_rect metal4 [expr {$low - $pad / 2}] [expr {$yt - $pad / 2}] \
        [expr {$high + $pad / 2}] [expr {$yt + $pad / 2}]
}

# LABELS
# A trunk is labelled just below its top track, any other net at the start of
# its track.
foreach net [concat $ports $probed] {
    set row [lindex [dict get $net_channels $net] 0]
    if {[dict exists $trunk_x $net]} {
        set x [dict get $trunk_x $net]
        set y [expr {[dict get $track_y $row $net] - $track_pitch}]
        set layer metal3
    } else {
        set x [lindex [dict get $track_span "$row $net"] 0]
        set y [dict get $track_y $row $net]
        set layer metal4
    }
    box values [um [expr {$x - 100}]] [um [expr {$y - 100}]] [um [expr {$x + 100}]] [um [expr {$y + 100}]]
    label $net c $layer
    if {$net in $ports} {
        port make
    }
}

# OUTPUT
select clear
select top cell
puts "ota: [box values] um"
writeall force
gds write ota.gds

} on error {message} {
    puts stderr "ota.tcl: $message"
    exit 1
}
quit -noprompt
