* TWIBA adc_sampling: closed-loop gain as read by a sampling ADC input at the outputs
.include $ROOT/spice/twiba.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* SHUNT SENSE LINES
* +20 mV, then -20 mV from 405 us, half on each line. The step is kept off the
* end of the first window, because a source breakpoint there offsets its last chop period.
vcm cm 0 {vcm}
vhalf_p inp_source cm PWL(0 10m 405u 10m 407u -10m)
vhalf_n cm inn_source PWL(0 10m 405u 10m 407u -10m)
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 twiba
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

* SAMPLING ADC INPUT
* The ADC's 2 pF a side in xadc stays as its continuous pin, routing and switch
* capacitance. Every sample period starts with a reset of the sampling capacitors
* to vocm (4%), then a 1% gap, 25% of tracking, and the rest held for conversion.
* The ADC clock is locked to the chop clock, and the first sample period starts
* 5 us after the chop clock's, so that every track ends away from a chop edge.
vreset reset 0 PULSE(0 {vdd} 5u 5n 5n {0.04/rate} {1/rate})
vtrack track 0 PULSE(0 {vdd} {5u + 0.05/rate} 5n 5n {0.25/rate} {1/rate})
sreset_p hold_p vocm reset 0 adc_switch
sreset_n hold_n vocm reset 0 adc_switch
strack_p outp hold_p track 0 adc_switch
strack_n outn hold_n track 0 adc_switch
csample_p hold_p 0 {cs}
csample_n hold_n 0 {cs}
.model adc_switch sw(vt=0.8 vh=0 ron=3k roff=1e12)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(hold_p) v(hold_n)
tran 0.5u 820u 0 0.5u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
let held = v(hold_p) - v(hold_n)

* ADC TIMING
let track = @vtrack[pulse]
let period = track[6]
let first_instant = track[2] + track[3] + track[5]
let cs = @csample_p[capacitance]
let rate = 1/period
let track_share = track[5]/period
echo "adc: $&cs $&rate $&track_share"

* LEVELS
* Each window is the last four whole chop periods of a level. A sample is read
* in its hold phase and belongs to the window in which its track ended.
let level = 0
while level < 2
  let start = level*400u + 200u
  let stop = start + 200u
  meas tran vin avg input from=$&start to=$&stop
  meas tran vout avg output from=$&start to=$&stop
  let instant = first_instant
  while instant < start
    let instant = instant + period
  end
  let total = 0
  let count = 0
  while instant < stop
    let read = instant + 0.35*period
    meas tran value find held at=$&read
    let total = total + value
    let count = count + 1
    let instant = instant + period
  end
  let vsampled = total/count
  echo "sampled: $&vin $&vsampled $&vout $&count"
  let level = level + 1
end
.endc
.end
