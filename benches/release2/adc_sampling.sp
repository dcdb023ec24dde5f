* TWIBA release 2 adc_sampling: a 2 pF sampling ADC input at the outputs, not in step with the chop clock
.include $ROOT/spice/twiba2.spice
.include $ROOT/benches/lib/fixture.spice

.param rate = 80.4k
.param cs = 2p
.param step_at = 3846.04u

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* HOLD
* hold is released at 100 us from a balanced start, and the samples are judged
* from 3.5 ms, about five of the ripple-reduction loop's time constants later.
vhold hold_source 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
rhold hold_source hold 1k

* SHUNT SENSE LINES
* +25 mV, then a full-scale step to -25 mV, half on each line. The step falls
* 46.04 us into a chop period, a phase drawn once with Tcl's srand(7), once the
* ripple-reduction loop has settled.
vcm cm 0 {vcm}
vhalf_p inp_source cm PWL(0 12.5m {step_at} 12.5m {step_at + 0.2u} -12.5m)
vhalf_n cm inn_source PWL(0 12.5m {step_at} 12.5m {step_at + 0.2u} -12.5m)
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 hold twiba2
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

* SAMPLING ADC INPUT
* The ADC's 2 pF a side in xadc stays as its continuous pin, routing and switch
* capacitance. Every sample period starts with a reset of the sampling
* capacitors to vocm (4%), then a 1% gap, 25% of tracking, and the rest held
* for conversion. At 80.4 kS/s the samples slide by 0.06 us a period against
* the chop clock's quarter period, so they are not in step with it.
* trackon scales the track pulse, so the first run can leave the sampler open.
.param trackon = 1
vreset reset 0 PULSE(0 {vdd} 3u 5n 5n {0.04/rate} {1/rate})
vtrack track 0 PULSE(0 {trackon*vdd} {3u + 0.05/rate} 5n 5n {0.25/rate} {1/rate})
sreset_p sample_p vocm reset 0 adc_switch
sreset_n sample_n vocm reset 0 adc_switch
strack_p outp sample_p track 0 adc_switch
strack_n outn sample_n track 0 adc_switch
csample_p sample_p 0 {cs}
csample_n sample_n 0 {cs}
.model adc_switch sw(vt=0.8 vh=0 ron=3k roff=1e12)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(sample_p) v(sample_n)

* WINDOWS
* Each level's window is its last four whole chop periods. Samples are judged
* from 3.4 ms after the hold is released to the step, and from one chop period
* after the step to the end; those inside a level's window also make up its mean.
let chop = 50u
let stop_time = 4250u
let hold_line = @vhold[pwl]
let input_line = @vhalf_p[pwl]
let step_at = input_line[2]
let stop0 = floor(step_at/chop)*chop
let start0 = stop0 - 4*chop
let stop1 = stop_time
let start1 = stop1 - 4*chop
let judged0 = hold_line[2] + 3.4m
let judged1 = step_at + chop
let track = @vtrack[pulse]
let period = track[6]
let first_instant = track[2] + track[3] + track[5]

* CONTINUOUS LOAD
alterparam trackon = 0
reset
tran 0.25u $&stop_time 0 0.25u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
meas tran vin0 avg input from=$&start0 to=$&stop0
meas tran vout0 avg output from=$&start0 to=$&stop0
meas tran vin1 avg input from=$&start1 to=$&stop1
meas tran vout1 avg output from=$&start1 to=$&stop1
echo "adc_continuous: 0 $&vin0 $&vout0"
echo "adc_continuous: 1 $&vin1 $&vout1"

* The output at every instant where a track will end, for the gain shift.
let instant = first_instant
while instant < stop_time - 0.35*period
  meas tran reference find output at=$&instant
  echo "adc_reference: $&instant $&reference"
  let instant = instant + period
end

* SAMPLED
alterparam trackon = 1
reset
tran 0.25u $&stop_time 0 0.25u
let held = v(sample_p) - v(sample_n)
let cs = @csample_p[capacitance]
echo "adc: $&cs $&period"

* SAMPLES
* A sample is read in its hold phase and belongs to the level in which its
* track ended.
let instant = first_instant
while instant < stop_time - 0.35*period
  let read = instant + 0.35*period
  meas tran value find held at=$&read
  let level = -1
  let in_mean = 0
  if instant >= judged0
    if instant < step_at
      let level = 0
      if instant >= start0
        if instant < stop0
          let in_mean = 1
        end
      end
    end
  end
  if instant >= judged1
    let level = 1
    if instant >= start1
      let in_mean = 1
    end
  end
  if level >= 0
    echo "adc_sample: $&level $&instant $&value $&in_mean"
  end
  let instant = instant + period
end
.endc
.end
