* TWIBA release 2 junction: forward bias of the bulk-driven pfets over the input CM, choppers static, RRL held
.include $ROOT/spice/twiba2.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* SHUNT SENSE LINES
* {vcm} sets the operating point; the sweep covers 0.5 to 1.1 V.
vcm cm 0 {vcm}
rsource_p cm inp 100
rsource_n cm inn 100

* HOLD
vhold hold_source 0 {vdd}
rhold hold_source hold 1k

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 hold twiba2
xclock ph1 ph2 0 static_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(xdut.ota_inp) v(xdut.ota_inn) v(xdut.xota.p) v(xdut.xota.q) v(xdut.xota.pr)
save i(v.xdut.vbulk_p) i(v.xdut.vbulk_n)
dc vcm 0.5 1.1 0.025

* SOURCE ABOVE BULK
* p is the source of M2a (bulk on the OTA's inp) and M3b (inn), q of M2b (inn)
* and M3a (inp), pr of the replicas M2RP (inp) and M2RN (inn).
let bulk_p = v(xdut.ota_inp)
let bulk_n = v(xdut.ota_inn)
let forward_p = max(v(xdut.xota.p) - bulk_p, v(xdut.xota.p) - bulk_n)
let forward_q = max(v(xdut.xota.q) - bulk_p, v(xdut.xota.q) - bulk_n)
let forward_r = max(v(xdut.xota.pr) - bulk_p, v(xdut.xota.pr) - bulk_n)
let forward_mv = 1e3*max(vecmax(forward_p), max(vecmax(forward_q), vecmax(forward_r)))
print forward_mv

* BULK CURRENT AN INPUT
* Everything that enters an OTA input is bulk current, so the 0 V source in
* each input line reads it, worst over the sweep.
let bulk_current_inp_na = 1e9*vecmax(abs(i(v.xdut.vbulk_p)))
let bulk_current_inn_na = 1e9*vecmax(abs(i(v.xdut.vbulk_n)))
print bulk_current_inp_na bulk_current_inn_na
.endc
.end
