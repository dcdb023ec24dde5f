* TWIBA stopped clock: the output when the chop clock stops with both phases low or held in ph1
.include $ROOT/spice/twiba.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* SHUNT SENSE LINES
* +10 mV differential throughout.
vcm cm 0 {vcm}
vhalf_p inp_source cm 5m
vhalf_n cm inn_source 5m
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* CHOP CLOCK WITH A STOP
* The fixture's two phases, gated at 610 us, while ph1 is high. held = 0 leaves
* both phases low after the stop, held = 1 keeps ph1 high.
.param held = 0
vpulse_1 pulse_1 0 PULSE({vdd} 0 24.9u 20n 20n 25.16u 50u)
vpulse_2 pulse_2 0 PULSE(0 {vdd} 25.1u 20n 20n 24.78u 50u)
vgate gate 0 PWL(0 1 610u 1 610.02u 0)
bph1 ph1_source 0 V = v(pulse_1)*v(gate) + {held}*{vdd}*(1 - v(gate))
bph2 ph2_source 0 V = v(pulse_2)*v(gate)
rph1 ph1_source ph1 1k
rph2 ph2_source ph2 1k

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 twiba
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

* Chopping: the last four periods before the stop. Stopped: 2 ms later.
alterparam held = 0
reset
tran 0.5u 2.8m 0 1u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
meas tran chopped_in avg input from=400u to=600u
meas tran chopped_out avg output from=400u to=600u
meas tran stopped_out avg output from=2.6m to=2.8m
let gain_chopped = chopped_out/chopped_in
let gain_stopped_low = stopped_out/chopped_in
print gain_chopped gain_stopped_low

alterparam held = 1
reset
tran 0.5u 2.8m 0 1u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
meas tran held_in avg input from=400u to=600u
meas tran held_out avg output from=2.6m to=2.8m
let gain_stopped_ph1 = held_out/held_in
* The shift from chopping to ph1 held, referred to the input, is what the
* amplifier keeps of the OTA's own offset once nothing chops it.
meas tran held_chopped_out avg output from=400u to=600u
let offset_held_uv = 1e6*(held_out - held_chopped_out)/20
print gain_stopped_ph1 offset_held_uv
.endc
.end
