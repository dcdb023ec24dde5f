* The cells of bench noise
* bias
.subckt bias vdd vss ib_ota ib_cmfb
.ends
* fbnet
.subckt fbnet inp inn sump sumn ampp ampn vss
.ends
* chopper_in
.subckt chopper_in vdd vss ph1 ph2 ip in op on
.ends
* ota
.subckt ota vdd vss inp inn outp outn cmc ibias
.ends
