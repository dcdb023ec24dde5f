* TWIBA chopper-stabilized instrumentation amplifier

.subckt twiba vdd vss inp inn outp outn vocm ph1 ph2

* BIAS
xbias vdd vss ib_ota ib_cmfb bias

* FEEDBACK NETWORK AND INPUT CHOPPER
xfbnet inp inn sump sumn ampp ampn vss fbnet
xchopper_in vdd vss ph1 ph2 sump sumn chin_p chin_n chopper_in

* OTA INPUT CURRENT
* Benches read each OTA input's current here, because device probes inside the
* drawn OTA do not survive extraction. ngspice names it i(v.xdut.vbulk_p).
vbulk_p chin_p ota_inp 0
vbulk_n chin_n ota_inn 0

* OTA AND OUTPUT CHOPPER
xota vdd vss ota_inp ota_inn ota_p ota_n cmc ib_ota ota
xchopper_out vdd vss ph1 ph2 ota_p ota_n ampp ampn chopper_out

* OUTPUT COMMON MODE
xcmfb vdd vss ampp ampn vocm cmc ib_cmfb cmfb

* RIPPLE FILTER
xripple_filter ampp ampn outp outn vss ripple_filter

.ends twiba
