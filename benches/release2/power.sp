* TWIBA release 2 power: supply current of each block from its own branch, chopping, no input, RRL running
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* SHUNT SENSE LINES
vcm cm 0 {vcm}
rsource_p cm inp 100
rsource_n cm inn 100

* HOLD
vhold hold_source 0 PWL(0 {vdd} 100u {vdd} 100.1u 0)
rhold hold_source hold 1k

* BLOCK SUPPLIES
* The cells are wired as in spice/twiba2.spice, each from its own 0 V source.
vdd_bias vdd vdd_bias 0
vdd_chopper_in vdd vdd_chopper_in 0
vdd_ota vdd vdd_ota 0
vdd_chopper_out vdd vdd_chopper_out 0
vdd_driver vdd vdd_driver 0
vdd_cmfb vdd vdd_cmfb 0
vdd_rrl vdd vdd_rrl 0

* AMPLIFIER
xbias vdd_bias 0 ib_ota ib_cmfb ib_driver ib_rrl bias2
xfbnet inp inn sump sumn ampp ampn 0 fbnet2
xchopper_in vdd_chopper_in 0 ph1 ph2 sump sumn chin_p chin_n chopper_in
xota vdd_ota 0 chin_p chin_n ota_p ota_n cmc1 ib_ota ota
xchopper_out vdd_chopper_out 0 ph1 ph2 ota_p ota_n drv_inn drv_inp chopper_out
xdriver vdd_driver 0 drv_inp drv_inn ampp ampn cmc2 cmc1 ib_driver driver
xcmfb vdd_cmfb 0 ampp ampn vocm cmc2 ib_cmfb cmfb
xrrl vdd_rrl 0 ampp ampn ota_p ota_n ph1 ph2 hold ib_rrl rrl
xripple_filter ampp ampn outp outn 0 ripple_filter2
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save i(vsupply) i(vdd_bias) i(vdd_chopper_in) i(vdd_ota) i(vdd_chopper_out) i(vdd_driver) i(vdd_cmfb) i(vdd_rrl)
tran 0.5u 400u 0 1u

* Averages over the last four whole chop periods. The bias cell's current
* includes what its legs source into the other blocks.
meas tran supply_total avg i(vsupply) from=200u to=400u
meas tran supply_bias avg i(vdd_bias) from=200u to=400u
meas tran supply_chopper_in avg i(vdd_chopper_in) from=200u to=400u
meas tran supply_ota avg i(vdd_ota) from=200u to=400u
meas tran supply_chopper_out avg i(vdd_chopper_out) from=200u to=400u
meas tran supply_driver avg i(vdd_driver) from=200u to=400u
meas tran supply_cmfb avg i(vdd_cmfb) from=200u to=400u
meas tran supply_rrl avg i(vdd_rrl) from=200u to=400u
let total_ua = -1e6*supply_total
let bias_ua = 1e6*supply_bias
let chopper_in_ua = 1e6*supply_chopper_in
let ota_ua = 1e6*supply_ota
let chopper_out_ua = 1e6*supply_chopper_out
let driver_ua = 1e6*supply_driver
let cmfb_ua = 1e6*supply_cmfb
let rrl_ua = 1e6*supply_rrl
let blocks_ua = bias_ua + chopper_in_ua + ota_ua + chopper_out_ua + driver_ua + cmfb_ua + rrl_ua
print total_ua bias_ua chopper_in_ua ota_ua chopper_out_ua driver_ua cmfb_ua rrl_ua blocks_ua
.endc
.end
