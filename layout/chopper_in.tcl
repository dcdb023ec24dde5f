set cell chopper_in
set output build/layout
file mkdir $output
file delete -force $output/$cell.mag $output/$cell.gds
cd $output

# DRAWING HELPERS
# Every coordinate is in um.

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    paint_box m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    paint_box m2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Gate contacts sit close above the source and drain strips, so the m1 pad is
# widened sideways instead of upwards.
proc gate_via1 {x y} {
    paint_box m1 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    paint_box m2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    paint_box m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hwire {layer y x0 x1 {width 0.32}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# One side of a tap ring: diffusion, licon, li, mcon and m1 along the centre line.
proc tap_side {diffusion contact x0 y0 x1 y1} {
    set vertical [expr {abs($x1 - $x0) < abs($y1 - $y0)}]
    if {$vertical} {
        set lo [expr {min($y0, $y1)}]
        set hi [expr {max($y0, $y1)}]
        paint_box $diffusion [expr {$x0 - 0.235}] [expr {$lo - 0.235}] [expr {$x0 + 0.235}] [expr {$hi + 0.235}]
        paint_box li [expr {$x0 - 0.165}] [expr {$lo - 0.165}] [expr {$x0 + 0.165}] [expr {$hi + 0.165}]
        paint_box m1 [expr {$x0 - 0.175}] [expr {$lo - 0.175}] [expr {$x0 + 0.175}] [expr {$hi + 0.175}]
        paint_box $contact [expr {$x0 - 0.085}] [expr {$lo + 0.5}] [expr {$x0 + 0.085}] [expr {$hi - 0.5}]
        paint_box mcon [expr {$x0 - 0.085}] [expr {$lo + 0.5}] [expr {$x0 + 0.085}] [expr {$hi - 0.5}]
    } else {
        set lo [expr {min($x0, $x1)}]
        set hi [expr {max($x0, $x1)}]
        paint_box $diffusion [expr {$lo - 0.235}] [expr {$y0 - 0.235}] [expr {$hi + 0.235}] [expr {$y0 + 0.235}]
        paint_box li [expr {$lo - 0.165}] [expr {$y0 - 0.165}] [expr {$hi + 0.165}] [expr {$y0 + 0.165}]
        paint_box m1 [expr {$lo - 0.175}] [expr {$y0 - 0.175}] [expr {$hi + 0.175}] [expr {$y0 + 0.175}]
        paint_box $contact [expr {$lo + 0.5}] [expr {$y0 - 0.085}] [expr {$hi - 0.5}] [expr {$y0 + 0.085}]
        paint_box mcon [expr {$lo + 0.5}] [expr {$y0 - 0.085}] [expr {$hi - 0.5}] [expr {$y0 + 0.085}]
    }
}

proc tap_ring {diffusion contact x0 y0 x1 y1} {
    tap_side $diffusion $contact $x0 $y0 $x0 $y1
    tap_side $diffusion $contact $x1 $y0 $x1 $y1
    tap_side $diffusion $contact $x0 $y0 $x1 $y0
    tap_side $diffusion $contact $x0 $y1 $x1 $y1
}

proc port_label {name index x y layer class use} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# DEVICES
# One generated cell for each device kind, so that every switch is the same
# drawing. The generator's own instance is deleted and the cell is placed
# again by its origin with getcell, which also mirrors it.
cellname rename (UNNAMED) $cell
load $cell

proc generate {kind w l} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind scratch w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
    set definition [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $definition
}

set switch_n [generate nfet_01v8_lvt 1 0.15]
set switch_p [generate pfet_01v8_lvt 2 0.35]
set inverter_n [generate nfet_01v8_lvt 0.42 0.15]
set inverter_p [generate pfet_01v8_lvt 0.84 0.35]

proc place {definition name x y flip} {
    box values 0 0 0 0
    if {$flip < 0} {
        getcell $definition v child 0 0 parent [um $x] [um $y]
    } else {
        getcell $definition child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

# Source and drain strip centre (x) and gate contact centre (y) of each
# generated device, relative to its origin, as the kit's generator draws them.
set sd_n 0.22
set sd_p 0.32
set gate_switch_n 0.67
set gate_switch_p 1.14
set gate_inverter_p 0.56
set inverter_n_shift 0.18 ;# puts both inverter gate contacts on one line

# FLOOR PLAN
# pfets in the left column, nfets in the right one. The top half holds the ip
# switches and the ph1 inverter, the bottom half the mirror image with in and
# the ph2 inverter.
set x_input 0.8
set x_pfet_ring_left 2.0
set x_p 3.8
set x_pfet_ring_right 5.6
set x_nfet_ring_left 7.4
set x_n 8.8
set x_nfet_ring_right 10.3
set x_out_inner 11.4
set x_out_outer 12.3

set y_row_near 2.0
set y_row_far 5.4
set y_shield 7.2
set y_inverter 8.4
set y_ring 10.0
set y_top 10.7

set x_ph1b [expr {$x_p - 0.75}]
set x_ph2b [expr {$x_p + 0.75}]
set x_ph1 [expr {$x_n - 0.7}]
set x_ph2 [expr {$x_n + 0.7}]

# TRANSMISSION GATES
# Each row: input strap on the left terminals, output strap on the right ones.
proc switch_row {index side y input_x output_x gate_n_x gate_p_x} {
    global switch_n switch_p x_p x_n sd_n sd_p gate_switch_n gate_switch_p
    place $switch_p MP$index $x_p $y $side
    place $switch_n MN$index $x_n $y $side

    set y_in [expr {$y - $side * 0.405}]
    set y_out [expr {$y + $side * 0.095}]
    via1 [expr {$x_p - $sd_p}] $y_in
    via1 [expr {$x_n - $sd_n}] $y_in
    hwire m2 $y_in $input_x [expr {$x_n - $sd_n + 0.19}]
    via1 [expr {$x_p + $sd_p}] $y_out
    via1 [expr {$x_n + $sd_n}] $y_out
    hwire m2 $y_out [expr {$x_p + $sd_p - 0.19}] $output_x
    via2 $output_x $y_out

    set y_gate_n [expr {$y + $side * $gate_switch_n}]
    gate_via1 $x_n $y_gate_n
    hwire m2 $y_gate_n $x_n $gate_n_x
    via2 $gate_n_x $y_gate_n
    set y_gate_p [expr {$y + $side * $gate_switch_p}]
    gate_via1 $x_p $y_gate_p
    hwire m2 $y_gate_p $x_p $gate_p_x
    via2 $gate_p_x $y_gate_p
}

# Schematic names: MN3/MP3 ip-op ph1, MN4/MP4 in-on ph1, MN5/MP5 ip-on ph2, MN6/MP6 in-op ph2.
switch_row 3 1 $y_row_far $x_input $x_out_inner $x_ph1 $x_ph1b
switch_row 5 1 $y_row_near $x_input $x_out_outer $x_ph2 $x_ph2b
switch_row 6 -1 -$y_row_near $x_input $x_out_outer $x_ph2 $x_ph2b
switch_row 4 -1 -$y_row_far $x_input $x_out_inner $x_ph1 $x_ph1b

# INVERTERS
proc inverter_row {index side y phase_x complement_x} {
    global inverter_n inverter_p inverter_n_shift x_p x_n sd_n sd_p gate_inverter_p
    global x_pfet_ring_left x_nfet_ring_left
    place $inverter_p MP$index $x_p $y $side
    place $inverter_n MN$index $x_n [expr {$y + $side * $inverter_n_shift}] $side

    set y_out [expr {$y + $side * 0.025}]
    via1 [expr {$x_p + $sd_p}] $y_out
    via1 [expr {$x_n + $sd_n}] $y_out
    hwire m2 $y_out [expr {min($complement_x, $x_p + $sd_p) - 0.2}] [expr {max($complement_x, $x_n + $sd_n) + 0.2}]
    via2 $complement_x $y_out

    set y_gate [expr {$y + $side * $gate_inverter_p}]
    gate_via1 $x_p $y_gate
    gate_via1 $x_n $y_gate
    hwire m2 $y_gate [expr {min($phase_x, $x_p) - 0.2}] [expr {max($phase_x, $x_n) + 0.2}]
    via2 $phase_x $y_gate

    # sources to the rings
    hwire m1 [expr {$y - $side * 0.18}] $x_pfet_ring_left [expr {$x_p - $sd_p}] 0.3
    hwire m1 $y_out $x_nfet_ring_left [expr {$x_n - $sd_n}] 0.3
}

inverter_row 1 1 $y_inverter $x_ph1 $x_ph1b
inverter_row 2 -1 -$y_inverter $x_ph2 $x_ph2b

# WELL AND TAPS
paint_box nwell [expr {$x_pfet_ring_left - 0.6}] [expr {-$y_ring - 0.6}] [expr {$x_pfet_ring_right + 0.6}] [expr {$y_ring + 0.6}]
tap_ring nsd nsc $x_pfet_ring_left -$y_ring $x_pfet_ring_right $y_ring
tap_ring psd psc $x_nfet_ring_left -$y_ring $x_nfet_ring_right $y_ring

# PHASE LINES
# All four run the full height, so each switch is crossed by ph1 and ph2 (and
# by their complements) in the same way.
foreach x [list $x_ph1b $x_ph2b $x_ph1 $x_ph2] {
    vwire m3 $x -$y_top $y_top
}

# INPUT BUSES
set y_strap_far [expr {$y_row_far - 0.405}]
set y_strap_near [expr {$y_row_near - 0.405}]
vwire m2 $x_input [expr {$y_strap_near - 0.16}] [expr {$y_strap_far + 0.16}]
vwire m2 $x_input [expr {-$y_strap_near + 0.16}] [expr {-$y_strap_far - 0.16}]

# OUTPUT BUSES
# op runs on the inner track above the axis and on the outer one below it, and
# on the other way round, so the two outputs are mirror images. They cross on
# the axis, op in m2 under on in m3.
set y_out_far [expr {$y_row_far + 0.095}]
set y_out_near [expr {$y_row_near + 0.095}]
set y_cross 0.8
vwire m3 $x_out_inner $y_cross $y_out_far
via2 $x_out_inner $y_cross
vwire m2 $x_out_inner $y_cross 0
hwire m2 0 [expr {$x_out_inner - 0.2}] [expr {$x_out_outer + 0.2}] 0.4
vwire m2 $x_out_outer 0 -$y_cross
via2 $x_out_outer -$y_cross
vwire m3 $x_out_outer -$y_cross -$y_out_near

vwire m3 $x_out_outer $y_out_near 0
hwire m3 0 [expr {$x_out_outer + 0.2}] [expr {$x_out_inner - 0.2}] 0.4
vwire m3 $x_out_inner 0 -$y_out_far

# SHIELDS
# A tap bar across each ring and a vss line in m2 above it separate the
# inverters from the switches, and a vss line in m3 separates the phase lines
# from the output buses. Without them the ph1 inverter couples to the op
# switch and the ph2 inverter to the on switch, and the unequal charge at each
# clock edge gave 4.4 uV of offset.
foreach side {1 -1} {
    set y [expr {$side * $y_shield}]
    tap_side nsd nsc $x_pfet_ring_left $y $x_pfet_ring_right $y
    tap_side psd psc $x_nfet_ring_left $y $x_nfet_ring_right $y
    hwire m2 $y [expr {$x_input - 0.2}] [expr {$x_out_outer + 0.2}] 0.4
    via1 $x_nfet_ring_left $y
    via1 $x_nfet_ring_right $y
    set y [expr {$side * ($y_ring - 0.4)}]
    via1 $x_nfet_ring_right $y
    via2 $x_nfet_ring_right $y
}
vwire m3 $x_nfet_ring_right [expr {0.4 - $y_ring}] [expr {$y_ring - 0.4}]

# PORTS
port_label vdd 1 $x_pfet_ring_left 0 m1 inout power
port_label vss 2 $x_nfet_ring_left 0 m1 inout ground
port_label ph1 3 $x_ph1 [expr {$y_top - 0.3}] m3 input signal
port_label ph2 4 $x_ph2 [expr {-$y_top + 0.3}] m3 input signal
port_label ip 5 $x_input [expr {($y_strap_near + $y_strap_far) / 2.0}] m2 inout signal
port_label in 6 $x_input [expr {-($y_strap_near + $y_strap_far) / 2.0}] m2 inout signal
port_label op 7 $x_out_inner [expr {$y_out_far - 0.3}] m3 inout signal
port_label on 8 $x_out_outer [expr {$y_out_near - 0.3}] m3 inout signal

# OUTPUT
select top cell
lassign [box values] left bottom right top
puts [format "%s: %.2f um x %.2f um" $cell [expr {($right - $left) * 0.005}] [expr {($top - $bottom) * 0.005}]]
writeall force
gds write $cell.gds
quit -noprompt
