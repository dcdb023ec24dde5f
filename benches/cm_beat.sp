* TWIBA cm_beat: in-band beat of a common-mode tone 50 Hz above the chop frequency
.include $ROOT/spice/twiba.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* SHUNT SENSE LINES
* A 50 mV peak tone at 20.05 kHz on both lines, no differential input. It
* ramps in over the first 100 us.
vtone_envelope envelope 0 PWL(0 0 100u 1)
vcm cm_dc 0 {vcm}
btone cm cm_dc V = 0.05*v(envelope)*sin(2*pi*20.05k*time)
rsource_p cm inp 100
rsource_n cm inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 twiba
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 0.5u 20.5m 0 1u

* BEAT
* The input offset, outp - outn over 20 V/V less the input, projected on 50 Hz
* over one whole beat period of 20 ms (400 chop periods), which also averages
* the chop ripple away.
let offset = (v(outp) - v(outn))/20 - (v(inp) - v(inn))
let beat_cos = offset*cos(2*pi*50*(time - 0.5m))
let beat_sin = offset*sin(2*pi*50*(time - 0.5m))
meas tran integral_cos integ beat_cos from=0.5m to=20.5m
meas tran integral_sin integ beat_sin from=0.5m to=20.5m
meas tran offset_mean avg offset from=0.5m to=20.5m
let beat_uv = 1e6*2/20m*sqrt(integral_cos^2 + integral_sin^2)
let offset_mean_uv = 1e6*offset_mean
print beat_uv offset_mean_uv
.endc
.end
