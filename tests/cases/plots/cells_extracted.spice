* The cells of bench noise
.include "/work/main/build/sim/bias.spice"
.include "/work/main/build/sim/fbnet.spice"
.include "/work/main/build/sim/chopper_out.spice"
.include "/work/main/build/sim/cmfb.spice"
.include "/work/main/build/sim/ripple_filter.spice"
* chopper_in, extracted by Magic
.subckt chopper_in vdd vss ph1 ph2 ip in op on
.ends
* ota, extracted by Magic
.subckt ota vdd vss inp inn outp outn cmc ibias
.ends
