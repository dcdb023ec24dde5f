* TWIBA release 2 start-up: output average after a 10 us supply ramp, chopping, 20 mV input, RRL released once the bias is up
.include $ROOT/spice/twiba2.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
* The ramp starts at 10 us. The clock and vocm are there from the start, as in the system.
vsupply vdd_source 0 PWL(0 0 10u 0 20u {vdd})
rsupply vdd_source vdd 1

* HOLD
* Follows the supply up and is released at 60 us, with the bias settled.
vhold hold_source 0 PWL(0 0 10u 0 20u {vdd} 60u {vdd} 60.1u 0)
rhold hold_source hold 1k

* SHUNT SENSE LINES
vcm cm 0 {vcm}
vhalf_p inp_source cm 10m
vhalf_n cm inn_source 10m
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 hold twiba2
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(outp) v(outn)
save v(vdd)
tran 0.5u 1.05m 0 1u uic
let output = v(outp) - v(outn)

* Averages over whole chop periods from the start of the ramp.
echo "ramp: 1e-05 2e-05"
echo "expect: 0.4 0.02"
let window = 0
while window < 20
  let start = 50u + window*50u
  let stop = start + 50u
  meas tran average avg output from=$&start to=$&stop
  echo "window: $&start $&stop $&average"
  let window = window + 1
end

* START-UP TRACE
* Supply and outputs every 2.5 us, from a copy on a 0.5 us grid, written beside
* the log for the datasheet and never printed.
linearize v(vdd) v(outp) v(outn)
let points = 421
let trace_time = vector(points)
let trace_vdd = vector(points)
let trace_outp = vector(points)
let trace_outn = vector(points)
let point = 0
while point < points
  let index = 5*point
  let trace_time[point] = time[index]
  let trace_vdd[point] = v(vdd)[index]
  let trace_outp[point] = v(outp)[index]
  let trace_outn[point] = v(outn)[index]
  let point = point + 1
end
setplot new
let time = tran2.trace_time
let vdd = tran2.trace_vdd
let outp = tran2.trace_outp
let outn = tran2.trace_outn
setscale time
set wr_singlescale
set wr_vecnames
wrdata startup_trace vdd outp outn
.endc
.end
