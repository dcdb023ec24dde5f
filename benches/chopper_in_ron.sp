* TWIBA input chopper: on-resistance of the straight switches at mid range
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* PHASES
* ph1 high, so ip-op and in-on conduct.
xclock ph1 ph2 0 static_clock

* TERMINALS
* Both ends of each switch are fed through 1 kOhm, 10 mV apart about 0.9 V.
* R_on is the voltage across the switch over the current in its op-side
* resistor, so the source resistors drop out, and the ratio reads in kOhm.
vlow low 0 0.895
vhigh high 0 0.905
rsource_ip low ip 1k
rsource_in low in 1k
rsource_op high op 1k
rsource_on high on 1k

* CHOPPER
xdut vdd 0 ph1 ph2 ip in op on chopper_in

.control
set num_threads=1
op
let ron_straight_p = (v(op) - v(ip)) / (0.905 - v(op))
let ron_straight_n = (v(on) - v(in)) / (0.905 - v(on))
let ron_kohm = max(ron_straight_p, ron_straight_n)
print ron_straight_p ron_straight_n
print ron_kohm
.endc
.end
