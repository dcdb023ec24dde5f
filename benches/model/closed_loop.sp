* TWIBA model agreement: chopped closed-loop gain of the transistors at three DC levels
.include $ROOT/spice/twiba.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* SHUNT SENSE LINES
* Levels of 400 us each: 0, +25 and -25 mV, half on each line, as the model's bench.
vcm cm 0 {vcm}
vhalf_p inp_source cm PWL(0 0 400u 0 402u 12.5m 800u 12.5m 802u -12.5m)
vhalf_n cm inn_source PWL(0 0 400u 0 402u 12.5m 800u 12.5m 802u -12.5m)
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 twiba
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 0.5u 1.2m 0 1u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)

* Each window is the last four whole chop periods of a level.
let level = 0
while level < 3
  let start = level*400u + 200u
  let stop = start + 200u
  meas tran vin avg input from=$&start to=$&stop
  meas tran vout avg output from=$&start to=$&stop
  echo "level: $&vin $&vout"
  let level = level + 1
end
.endc
.end
