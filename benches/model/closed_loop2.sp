* TWIBA release 2 model agreement: chopped closed-loop gain of the transistors at three DC levels
.include $ROOT/spice/twiba2.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* HOLD
* Released at 100 us, once the bias is up, with 300 us for the RRL to settle
* before the first window.
vhold hold_source 0 PWL(0 {vdd} 100u {vdd} 100.2u 0)
rhold hold_source hold 1k

* SHUNT SENSE LINES
* No input until 600 us, then +25 and -25 mV for 400 us each, half on each
* line, as the model's bench.
vcm cm 0 {vcm}
vhalf_p inp_source cm PWL(0 0 600u 0 602u 12.5m 1000u 12.5m 1002u -12.5m)
vhalf_n cm inn_source PWL(0 0 600u 0 602u 12.5m 1000u 12.5m 1002u -12.5m)
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 hold twiba2
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 0.5u 1.4m 0 1u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)

* Each window is the last four whole chop periods of a level.
let level = 0
while level < 3
  let start = level*400u + 400u
  let stop = start + 200u
  meas tran vin avg input from=$&start to=$&stop
  meas tran vout avg output from=$&start to=$&stop
  echo "level: $&vin $&vout"
  let level = level + 1
end
.endc
.end
