* TWIBA release 2 stability: differential loop, both CM loops and stage 1's inner loops, choppers static, RRL held, real load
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

* AMPLIFIER WITH LOOP PROBES
* The cells are wired as in spice/twiba2.spice, with Tian probes where the
* driver meets ampp/ampn (differential loop), at cmc2 (the driver's CM loop
* through cmfb) and at cmc1 (stage 1's CM loop through the driver's sense).
xbias vdd 0 ib_ota ib_cmfb ib_driver ib_rrl bias2
xfbnet inp inn sump sumn ampp ampn 0 fbnet2
xchopper_in vdd 0 ph1 ph2 sump sumn chin_p chin_n chopper_in
vbulk_p chin_p ota_inp 0
vbulk_n chin_n ota_inn 0
xota vdd 0 ota_inp ota_inn ota_p ota_n cmc1_ota ib_ota ota
xchopper_out vdd 0 ph1 ph2 ota_p ota_n drv_inn drv_inp chopper_out
xdriver vdd 0 drv_inp drv_inn ampp_drive ampn_drive cmc2_driver cmc1_drive ib_driver driver
xcmfb vdd 0 ampp ampn vocm cmc2_drive ib_cmfb cmfb
xrrl vdd 0 ampp ampn ota_p ota_n ph1 ph2 hold ib_rrl rrl
xripple_filter ampp ampn outp outn 0 ripple_filter2
xclock ph1 ph2 0 static_clock
xadc outp outn vocm 0 adc_side

vprobe_p ampp ampp_drive dc 0 ac 1
vprobe_n ampn ampn_drive dc 0 ac 1 180
iprobe_p 0 ampp_drive dc 0 ac 0
iprobe_n 0 ampn_drive dc 0 ac 0 180
vprobe_cm cmc2_driver cmc2_drive dc 0 ac 0
iprobe_cm 0 cmc2_drive dc 0 ac 0
vprobe_cm1 cmc1_ota cmc1_drive dc 0 ac 0
iprobe_cm1 0 cmc1_drive dc 0 ac 0

* INNER LOOP NODES
* Driving-point currents into stage 1's FVF shunt nodes (p, q) and FVF mirror inputs (fa, fb).
iinner_p 0 xota.p dc 0 ac 0
iinner_q 0 xota.q dc 0 ac 0
iinner_fa 0 xota.fa dc 0 ac 0
iinner_fb 0 xota.fb dc 0 ac 0

.control
set num_threads=1

* DIFFERENTIAL LOOP
ac dec 20 0.1 100meg
let forward_dm = v(ampp_drive) - v(ampn_drive)
let return_dm = v(ampp) - v(ampn)
let stage1 = (v(ota_p) - v(ota_n))/(v(ota_inp) - v(ota_inn))
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 20 0.1 100meg
let into_return_dm = i(vprobe_n) - i(vprobe_p)
let into_forward_dm = 2 - into_return_dm
let voltage_gain = -ac1.forward_dm/ac1.return_dm
let current_gain = into_forward_dm/into_return_dm
let loop_dm = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)

* DRIVER CM LOOP
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_cm[acmag] = 1
ac dec 20 0.1 100meg
let forward_cm = v(cmc2_drive)
let return_cm = v(cmc2_driver)
alter @vprobe_cm[acmag] = 0
alter @iprobe_cm[acmag] = 1
ac dec 20 0.1 100meg
let into_return_cm = -i(vprobe_cm)
let into_forward_cm = 1 - into_return_cm
let voltage_gain = -ac3.forward_cm/ac3.return_cm
let current_gain = into_forward_cm/into_return_cm
let loop_cm = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)

* STAGE 1 CM LOOP
alter @iprobe_cm[acmag] = 0
alter @vprobe_cm1[acmag] = 1
ac dec 20 0.1 100meg
let forward_cm1 = v(cmc1_drive)
let return_cm1 = v(cmc1_ota)
alter @vprobe_cm1[acmag] = 0
alter @iprobe_cm1[acmag] = 1
ac dec 20 0.1 100meg
let into_return_cm1 = -i(vprobe_cm1)
let into_forward_cm1 = 1 - into_return_cm1
let voltage_gain = -ac5.forward_cm1/ac5.return_cm1
let current_gain = into_forward_cm1/into_return_cm1
let loop_cm1 = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)

* INNER LOOPS
alter @iprobe_cm1[acmag] = 0
alter @iinner_p[acmag] = 1
ac dec 20 0.1 100meg
let impedance_p = v(xota.p)
alter @iinner_p[acmag] = 0
alter @iinner_q[acmag] = 1
ac dec 20 0.1 100meg
let impedance_q = v(xota.q)
alter @iinner_q[acmag] = 0
alter @iinner_fa[acmag] = 1
ac dec 20 0.1 100meg
let impedance_fa = v(xota.fa)
alter @iinner_fa[acmag] = 0
alter @iinner_fb[acmag] = 1
ac dec 20 0.1 100meg
let impedance_fb = v(xota.fb)

* RECORDS
let dm_db = db(ac2.loop_dm)
let dm_phase = 180/pi*cph(ac2.loop_dm)
let cm_db = db(ac4.loop_cm)
let cm_phase = 180/pi*cph(ac4.loop_cm)
let cm1_db = db(ac6.loop_cm1)
let cm1_phase = 180/pi*cph(ac6.loop_cm1)
let p_magnitude = mag(ac7.impedance_p)
let p_phase = 180/pi*cph(ac7.impedance_p)
let q_magnitude = mag(ac8.impedance_q)
let q_phase = 180/pi*cph(ac8.impedance_q)
let fa_magnitude = mag(ac9.impedance_fa)
let fa_phase = 180/pi*cph(ac9.impedance_fa)
let fb_magnitude = mag(impedance_fb)
let fb_phase = 180/pi*cph(impedance_fb)
let point = 0
while point < length(frequency)
  let at_frequency = real(frequency[point])
  let at_db = dm_db[point]
  let at_phase = dm_phase[point]
  echo "loop: diff $&at_frequency $&at_db $&at_phase"
  let at_db = cm_db[point]
  let at_phase = cm_phase[point]
  echo "loop: cm $&at_frequency $&at_db $&at_phase"
  let at_db = cm1_db[point]
  let at_phase = cm1_phase[point]
  echo "loop: cm1 $&at_frequency $&at_db $&at_phase"
  let at_magnitude = p_magnitude[point]
  let at_phase = p_phase[point]
  echo "impedance: node_p $&at_frequency $&at_magnitude $&at_phase"
  let at_magnitude = q_magnitude[point]
  let at_phase = q_phase[point]
  echo "impedance: node_q $&at_frequency $&at_magnitude $&at_phase"
  let at_magnitude = fa_magnitude[point]
  let at_phase = fa_phase[point]
  echo "impedance: node_fa $&at_frequency $&at_magnitude $&at_phase"
  let at_magnitude = fb_magnitude[point]
  let at_phase = fb_phase[point]
  echo "impedance: node_fb $&at_frequency $&at_magnitude $&at_phase"
  let point = point + 1
end

* DC GAINS
* Both are read at 0.1 Hz, far below the dominant pole. Stage 1's gain is the
* ratio of its output to its input in the first run, so it carries the
* driver's gates, the output chopper and the RRL as its load.
let loop_gain_db = dm_db[0]
let stage1_gain_db = db(ac1.stage1[0])
print loop_gain_db stage1_gain_db
.endc
.end
