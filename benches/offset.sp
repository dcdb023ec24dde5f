* TWIBA offset: residual offset at input CM 0.5 and 1.1 V, DC CMRR and full-scale gain, chopping
.include $ROOT/spice/twiba.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* SHUNT SENSE LINES
* Six levels of 400 us: no input, +25 mV and -25 mV at CM 0.5 V, then the same at 1.1 V.
* The full-scale levels add the signal to the chopped OTA offset, where the output
* swing is tightest under mismatch. The corner's own vcm is not used because both
* ends are measured here.
vcm cm 0 PWL(0 0.5 1.2m 0.5 1.21m 1.1)
vhalf_p inp_source cm PWL(0 0 400u 0 402u 12.5m 800u 12.5m 802u -12.5m 1.2m -12.5m 1.202m 0 1.6m 0 1.602m 12.5m 2m 12.5m 2.002m -12.5m)
vhalf_n cm inn_source PWL(0 0 400u 0 402u 12.5m 800u 12.5m 802u -12.5m 1.2m -12.5m 1.202m 0 1.6m 0 1.602m 12.5m 2m 12.5m 2.002m -12.5m)
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 twiba
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(cm) v(inp) v(inn) v(outp) v(outn)
save v(xdut.ampp) v(xdut.ampn)
tran 0.5u 2.4m 0 1u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)

* Each window is the last four whole chop periods of a level.
let level = 0
while level < 6
  let start = level*400u + 200u
  let stop = start + 200u
  meas tran mode avg v(cm) from=$&start to=$&stop
  meas tran vin avg input from=$&start to=$&stop
  meas tran vout avg output from=$&start to=$&stop
  echo "cm: $&mode $&vin $&vout"
  let level = level + 1
end

* CHOP RIPPLE AT THE ADC
* Peak-to-peak of outp - outn with no input, for the port range.
meas tran ripple_low pp output from=300u to=400u
meas tran ripple_high pp output from=1.5m to=1.6m
let output_ripple_mv = 1e3*max(ripple_low, ripple_high)
print output_ripple_mv

* RIPPLE TRACES
* The last four chop periods at no input and at +25 mV at each CM, 400 points
* of a copy on a 0.5 us grid, one file a window (ripple_window_1 to 4),
* written for the datasheet and never printed.
linearize v(cm) v(inp) v(inn) v(xdut.ampp) v(xdut.ampn) v(outp) v(outn)
compose window_starts values 200u 600u 1.4m 1.8m
let window = 0
while window < 4
  let first = floor(window_starts[window]/0.5u + 0.5)
  let last = first + 399
  let trace_time = time[first,last]
  let trace_cm = v(cm)[first,last]
  let trace_input = v(inp)[first,last] - v(inn)[first,last]
  let trace_ampp = v(xdut.ampp)[first,last]
  let trace_ampn = v(xdut.ampn)[first,last]
  let trace_outp = v(outp)[first,last]
  let trace_outn = v(outn)[first,last]
  let window = window + 1
  setplot new
  let number = tran2.window
  let time = tran2.trace_time
  let cm = tran2.trace_cm
  let input = tran2.trace_input
  let ampp = tran2.trace_ampp
  let ampn = tran2.trace_ampn
  let outp = tran2.trace_outp
  let outn = tran2.trace_outn
  setscale time
  set wr_singlescale
  set wr_vecnames
  wrdata ripple_window_$&number cm input ampp ampn outp outn
  setplot tran2
end
.endc
.end
