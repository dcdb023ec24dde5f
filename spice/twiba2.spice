* TWIBA release 2: two-stage chopper-stabilized instrumentation amplifier

.subckt twiba2 vdd vss inp inn outp outn vocm ph1 ph2 hold

* BIAS
xbias vdd vss ib_ota ib_cmfb ib_driver ib_rrl bias2

* FEEDBACK NETWORK AND INPUT CHOPPER
xfbnet inp inn sump sumn ampp ampn vss fbnet2
xchopper_in vdd vss ph1 ph2 sump sumn chin_p chin_n chopper_in

* OTA INPUT CURRENT
* Benches read each OTA input's current here, because device probes inside the
* drawn OTA do not survive extraction. ngspice names it i(v.xdut.vbulk_p).
vbulk_p chin_p ota_inp 0
vbulk_n chin_n ota_inn 0

* STAGE 1 AND OUTPUT CHOPPER
* The chopper's outputs are crossed because the driver inverts. This is the
* loop's only crossing.
xota vdd vss ota_inp ota_inn ota_p ota_n cmc1 ib_ota ota
xchopper_out vdd vss ph1 ph2 ota_p ota_n drv_inn drv_inp chopper_out

* DRIVER
* cmc1 is stage 1's CM control, sensed at the driver's gates.
xdriver vdd vss drv_inp drv_inn ampp ampn cmc2 cmc1 ib_driver driver

* OUTPUT COMMON MODE
xcmfb vdd vss ampp ampn vocm cmc2 ib_cmfb cmfb

* RIPPLE-REDUCTION LOOP
* Senses the ripple at the driver's outputs and injects the offset's current
* back at stage 1's outputs, ahead of the output chopper.
xrrl vdd vss ampp ampn ota_p ota_n ph1 ph2 hold ib_rrl rrl

* RIPPLE FILTER
xripple_filter ampp ampn outp outn vss ripple_filter2

.ends twiba2
