* TWIBA release 2 surge: recovery of the chop-period average after +-100 mV for 300 us, chopping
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
tran 0.5u 3.1m 0 1u
let output = v(outp) - v(outn)

* CHOP-PERIOD AVERAGES
* Twenty whole periods after the end of each surge. The last four give the
* final value, and the last period outside 1% of it ends the recovery.
let windows = 20
let averages = vector(2*windows)
let surge = 0
while surge < 2
  let window = 0
  while window < windows
    let start = 800u + surge*1.3m + window*50u
    let stop = start + 50u
    meas tran average avg output from=$&start to=$&stop
    let averages[surge*windows + window] = average
    let window = window + 1
  end
  let surge = surge + 1
end
let recovery = vector(2)
let surge = 0
while surge < 2
  let first = surge*windows
  let final = (averages[first + windows - 1] + averages[first + windows - 2] + averages[first + windows - 3] + averages[first + windows - 4])/4
  let recovery[surge] = 0
  let window = 0
  while window < windows - 4
    if abs(averages[first + window] - final) > 0.01*abs(final)
      let recovery[surge] = (window + 1)*50u
    end
    let window = window + 1
  end
  let surge = surge + 1
end
let surge_recovery_us = 1e6*vecmax(recovery)
print surge_recovery_us
.endc
.end
