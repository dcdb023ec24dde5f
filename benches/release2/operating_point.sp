* TWIBA release 2 operating point: PPF pair and core headroom from device operating points, choppers static, RRL held
.include $ROOT/spice/twiba2.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* SHUNT SENSE LINES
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

* Device operating points are read at the end of a transient, because a failed
* op turns into a transient one silently and may leave the PPF pair latched.
save v(outp) v(outn)
tran 1u 50u

* PPF PAIR
let gm4a = @m.xdut.xota.xm4a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm4b = @m.xdut.xota.xm4b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm7a = @m.xdut.xota.xm7a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm7b = @m.xdut.xota.xm7b.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds6a = @m.xdut.xota.xm6a.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds6b = @m.xdut.xota.xm6b.msky130_fd_pr__nfet_01v8_lvt[gds]
let alpha_a = gm7a/gm4a
let alpha_b = gm7b/gm4b
let loop_a = alpha_a*(1 + gm4a/gds6a)
let loop_b = alpha_b*(1 + gm4b/gds6b)
let alpha = max(alpha_a, alpha_b)
let ppf_loop = max(loop_a, loop_b)
print alpha ppf_loop

* CORE HEADROOM
* BSIM4's vdsat falls to about 1.4 Vt in weak inversion, where the drain current
* reaches 95% of its saturated value near vdsat + 50 mV.
let headroom_m1a = abs(@m.xdut.xota.xm1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_m1b = abs(@m.xdut.xota.xm1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xm1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_mrs = abs(@m.xdut.xota.xmrs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmrs.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_m1_mv = 1e3*min(headroom_m1a, headroom_m1b)
let headroom_mrs_mv = 1e3*headroom_mrs
print headroom_m1_mv headroom_mrs_mv
.endc
.end
