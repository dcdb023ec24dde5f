* TWIBA release 2 ripple under a full-scale 1 kHz sine at the ADC, chopping, RRL running
.include $ROOT/spice/twiba2.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* HOLD
* hold is released at 100 us from a balanced start.
vhold hold_source 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
rhold hold_source hold 1k

* SHUNT SENSE LINES
* No input while the RRL settles, then a full-scale 1 kHz sine from 4 ms. The
* ripple at DC levels is read under mismatch by the offset bench.
vcm cm 0 {vcm}
vtone_p inp_source cm SIN(0 12.5m 1k 4m)
vtone_n cm inn_source SIN(0 12.5m 1k 4m)
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 hold twiba2
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5u 6m 0 1u
let output = v(outp) - v(outn)

* FULL-SCALE SINE
* The 1 kHz fit over the last sine period is taken out, and what is left is the
* ripple. Its chop-period average is near zero over whole periods.
linearize output
let window = time ge 5m
let span = mean(window)
let phase = 2*pi*1k*time
let sine_part = 2*mean(window*output*sin(phase))/span
let cosine_part = 2*mean(window*output*cos(phase))/span
let mean_part = mean(window*output)/span
let residue = output - mean_part - sine_part*sin(phase) - cosine_part*cos(phase)
let ripple_sine_mv = 1e3*(vecmax(window*residue) - vecmin(window*residue))
print ripple_sine_mv
.endc
.end
