* TWIBA release 2 offset: residual offset at input CM 0.5 and 1.1 V, DC CMRR, full-scale gain and ripple, chopping, RRL running
.include $ROOT/spice/twiba2.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* HOLD
* Released at 100 us from a balanced start, with the bias up.
vhold hold_source 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
rhold hold_source hold 1k

* SHUNT SENSE LINES
* No input while the RRL settles, then +25 and -25 mV at CM 0.5 V, then the same
* at 1.1 V. Every change is a 200 us ramp, because a step reaches the RRL's
* sense capacitors and restarts its settling. Each level is read over the last
* four chop periods before the next ramp. The corner's own vcm is not used
* because both ends are measured here.
vcm cm 0 PWL(0 0.5 5.2m 0.5 5.4m 1.1)
vhalf_p inp_source cm PWL(0 0 4m 0 4.2m 12.5m 4.6m 12.5m 4.8m -12.5m 5.2m -12.5m 5.4m 0 6.2m 0 6.4m 12.5m 6.8m 12.5m 7m -12.5m)
vhalf_n cm inn_source PWL(0 0 4m 0 4.2m 12.5m 4.6m 12.5m 4.8m -12.5m 5.2m -12.5m 5.4m 0 6.2m 0 6.4m 12.5m 6.8m 12.5m 7m -12.5m)
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 hold twiba2
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(cm) v(inp) v(inn) v(outp) v(outn)
tran 0.5u 7.4m 0 1u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)

* LEVELS
* The record is the same as release 1's offset bench, so the same measurement reads it.
compose window_ends values 4m 4.6m 5.2m 6.2m 6.8m 7.4m
let level = 0
let ripple_mv = 0
while level < 6
  let stop = window_ends[level]
  let start = stop - 200u
  meas tran mode avg v(cm) from=$&start to=$&stop
  meas tran vin avg input from=$&start to=$&stop
  meas tran vout avg output from=$&start to=$&stop
  echo "cm: $&mode $&vin $&vout"
  meas tran ripple pp output from=$&start to=$&stop
  let ripple_mv = max(ripple_mv, 1e3*ripple)
  let level = level + 1
end

* RIPPLE AT THE ADC
* Peak-to-peak of outp - outn over the same windows, at no input and full scale.
print ripple_mv
.endc
.end
