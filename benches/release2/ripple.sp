* TWIBA release 2 ripple: chop ripple at the ADC with the ripple-reduction loop, chopping
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* HOLD
* hold is released at 100 us from a balanced start.
vhold hold_source 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
rhold hold_source hold 1k

* SHUNT SENSE LINES
* No input until 4 ms, then +25 mV and -25 mV reached by 1 ms ramps, so that the
* RRL sees no step. A full-scale 1 kHz sine follows from 8 ms.
vcm cm 0 {vcm}
vhalf_p inp_tone cm PWL(0 0 4m 0 4.5m 12.5m 5.5m 12.5m 6.5m -12.5m 7.5m -12.5m 8m 0)
vhalf_n cm inn_tone PWL(0 0 4m 0 4.5m 12.5m 5.5m 12.5m 6.5m -12.5m 7.5m -12.5m 8m 0)
vtone_p inp_source inp_tone SIN(0 12.5m 1k 8m)
vtone_n inn_tone inn_source SIN(0 12.5m 1k 8m)
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
* The cells are wired as in spice/twiba2.spice, with the RRL added.
xbias vdd 0 ib_ota ib_cmfb ib_driver ib_rrl bias2
xfbnet inp inn sump sumn ampp ampn 0 fbnet2
xchopper_in vdd 0 ph1 ph2 sump sumn chin_p chin_n chopper_in
vbulk_p chin_p ota_inp 0
vbulk_n chin_n ota_inn 0
xota vdd 0 ota_inp ota_inn ota_p ota_n cmc1 ib_ota ota
xchopper_out vdd 0 ph1 ph2 ota_p ota_n drv_inn drv_inp chopper_out
xdriver vdd 0 drv_inp drv_inn ampp ampn cmc2 cmc1 ib_driver driver
xcmfb vdd 0 ampp ampn vocm cmc2 ib_cmfb cmfb
xrrl vdd 0 ampp ampn ota_p ota_n ph1 ph2 hold ib_rrl rrl
xripple_filter ampp ampn outp outn 0 ripple_filter2
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5u 10m 0 1u
let output = v(outp) - v(outn)

* DC LEVELS
* Four whole chop periods at the end of each level, where the RRL has settled.
meas tran ripple_zero pp output from=3.8m to=4m
meas tran ripple_positive pp output from=5.3m to=5.5m
meas tran ripple_negative pp output from=7.3m to=7.5m
let ripple_mv = 1e3*max(max(ripple_zero, ripple_positive), ripple_negative)
print ripple_mv

* FULL-SCALE SINE
* The 1 kHz fit over the last sine period is taken out, and what is left is the
* ripple. Its chop-period average is near zero over whole periods.
linearize output
let window = time ge 9m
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
