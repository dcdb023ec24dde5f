* TWIBA release 2 surge: recovery of the chop-period average after +-100 mV for 300 us, chopping
.include $ROOT/spice/twiba2.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* HOLD
vhold hold_source 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
rhold hold_source hold 1k

* SHUNT SENSE LINES
* 20 mV throughout, with +100 mV from 500 to 800 us and -100 mV from 1.8 to 2.1 ms,
* half on each line, 2 us edges.
vcm cm 0 {vcm}
vhalf_p inp_source cm PWL(0 10m 500u 10m 502u 50m 800u 50m 802u 10m 1.8m 10m 1.802m -50m 2.1m -50m 2.102m 10m)
vhalf_n cm inn_source PWL(0 10m 500u 10m 502u 50m 800u 50m 802u 10m 1.8m 10m 1.802m -50m 2.1m -50m 2.102m 10m)
rsource_p inp_source inp 100
rsource_n inn_source inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 hold twiba2
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5u 3.1m 0 1u
let output = v(outp) - v(outn)

* CHOP-PERIOD AVERAGES
* Twenty whole periods after the end of each surge, for the recovery figure.
echo "expect: 0.4 0.02"
let surge = 0
while surge < 2
  let end = 800u + surge*1.3m
  echo "surge: $&surge $&end"
  let window = 0
  while window < 20
    let start = end + window*50u
    let stop = start + 50u
    meas tran average avg output from=$&start to=$&stop
    echo "window: $&surge $&start $&stop $&average"
    let window = window + 1
  end
  let surge = surge + 1
end
.endc
.end
