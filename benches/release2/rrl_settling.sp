* TWIBA release 2 RRL settling: ripple envelope after a step of stage 1's offset, chopping
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* HOLD
vhold hold_source 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
rhold hold_source hold 1k

* SHUNT SENSE LINES
vcm cm 0 {vcm}
rsource_p cm inp 100
rsource_n cm inn 100

* AMPLIFIER
* The cells are wired as in spice/twiba2.spice, with the RRL added. The source
* in front of the OTA's positive input is the planted offset:
* 3 mV from 310 us, a 20 ns edge inside ph1.
xbias vdd 0 ib_ota ib_cmfb ib_driver ib_rrl bias2
xfbnet inp inn sump sumn ampp ampn 0 fbnet2
xchopper_in vdd 0 ph1 ph2 sump sumn chin_p chin_n chopper_in
voffset chin_p ota_inp PWL(0 0 310u 0 310.02u 3m)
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
save v(ampp) v(ampn)
tran 0.5u 3.3m 0 1u
let amplifier = v(ampp) - v(ampn)

* SIGNED ENVELOPE
* The ph1 half-period average less the ph2 one, each clear of the edges, for
* every whole chop period after the step.
let period = 0
while period < 59
  let start = 350u + period*50u
  let first_start = start + 3u
  let first_end = start + 23u
  let second_start = start + 28u
  let second_end = start + 48u
  meas tran first_half avg amplifier from=$&first_start to=$&first_end
  meas tran second_half avg amplifier from=$&second_start to=$&second_end
  let value = first_half - second_half
  echo "envelope: $&period $&value"
  let period = period + 1
end
.endc
.end
