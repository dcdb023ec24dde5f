* TWIBA release 2 function: chopped transfer at five DC levels, gain at 1 kHz and gain against input CM
.include $ROOT/spice/twiba2.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* HOLD
* Released at 100 us in each run, so the ripple-reduction loop runs as in use.
vhold hold_source 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
rhold hold_source hold 1k

* SHUNT SENSE LINES
* Levels of 400 us each: 0, +25, -25, +12.5 and -12.5 mV, half on each line.
* vcm holds the corner's CM until the last run sweeps it.
vcm cm 0 PWL(0 {vcm} 10m {vcm})
vhalf_p inp_tone cm PWL(0 0 400u 0 402u 12.5m 800u 12.5m 802u -12.5m 1.2m -12.5m 1.202m 6.25m 1.6m 6.25m 1.602m -6.25m)
vhalf_n cm inn_tone PWL(0 0 400u 0 402u 12.5m 800u 12.5m 802u -12.5m 1.2m -12.5m 1.202m 6.25m 1.6m 6.25m 1.602m -6.25m)
vtone_p inp_source inp_tone SIN(0 0 1k)
vtone_n inn_tone inn_source SIN(0 0 1k)
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 hold twiba2
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vsupply) v(vdd)
tran 0.5u 2m 0 1u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)

* DC LEVELS
* Each window is the last four whole chop periods of a level.
let level = 0
while level < 5
  let start = level*400u + 200u
  let stop = start + 200u
  meas tran vin avg input from=$&start to=$&stop
  meas tran vout avg output from=$&start to=$&stop
  echo "level: $&vin $&vout"
  let level = level + 1
end
meas tran isupply avg i(vsupply) from=200u to=400u
meas tran vsupply avg v(vdd) from=200u to=400u
echo "supply: $&isupply $&vsupply"

* 1 KHZ TONE
* 20 mV peak differential, two whole periods after 1 ms of settling.
alter @vhalf_p[pwl] = [ 0 0 3m 0 ]
alter @vhalf_n[pwl] = [ 0 0 3m 0 ]
alter @vtone_p[sin] = [ 0 10m 1k ]
alter @vtone_n[sin] = [ 0 10m 1k ]
tran 0.5u 3m 0 1u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
let sine = sin(2*pi*1k*time)
let cosine = cos(2*pi*1k*time)
let in_sine = input*sine
let in_cosine = input*cosine
let out_sine = output*sine
let out_cosine = output*cosine
meas tran integral_in_sine integ in_sine from=1m to=3m
meas tran integral_in_cosine integ in_cosine from=1m to=3m
meas tran integral_out_sine integ out_sine from=1m to=3m
meas tran integral_out_cosine integ out_cosine from=1m to=3m
echo "tone_in: 0.002 $&integral_in_sine $&integral_in_cosine"
echo "tone_out: 0.002 $&integral_out_sine $&integral_out_cosine"

* GAIN AGAINST INPUT CM
* +25 and -25 mV at CM 0.5 V, then the same at 1.1 V, 400 us a level, so that
* both ends are read in one run at every corner.
alter @vtone_p[sin] = [ 0 0 1k ]
alter @vtone_n[sin] = [ 0 0 1k ]
alter @vcm[pwl] = [ 0 0.5 0.8m 0.5 0.81m 1.1 1.6m 1.1 ]
alter @vhalf_p[pwl] = [ 0 12.5m 0.4m 12.5m 0.402m -12.5m 0.8m -12.5m 0.802m 12.5m 1.2m 12.5m 1.202m -12.5m ]
alter @vhalf_n[pwl] = [ 0 12.5m 0.4m 12.5m 0.402m -12.5m 0.8m -12.5m 0.802m 12.5m 1.2m 12.5m 1.202m -12.5m ]
tran 0.5u 1.6m 0 1u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
let level_in = vector(4)
let level_out = vector(4)
let level = 0
while level < 4
  let start = level*400u + 200u
  let stop = start + 200u
  meas tran vin avg input from=$&start to=$&stop
  meas tran vout avg output from=$&start to=$&stop
  let level_in[level] = vin
  let level_out[level] = vout
  let level = level + 1
end
let gain_cm_low = (level_out[0] - level_out[1])/(level_in[0] - level_in[1])
let gain_cm_high = (level_out[2] - level_out[3])/(level_in[2] - level_in[3])
let gain_cm_shift_pct = 100*abs(gain_cm_high - gain_cm_low)/gain_cm_low
print gain_cm_low gain_cm_high gain_cm_shift_pct
.endc
.end
