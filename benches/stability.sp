* TWIBA stability: differential, common-mode and inner loops, choppers static, 2 pF load
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* SHUNT SENSE LINES
vcm cm 0 {vcm}
rsource_p cm inp 100
rsource_n cm inn 100

* GAIN TEST CURRENT
* Drives the lines differentially in the last analysis only, and carries nothing before it.
igain_p 0 inp dc 0 ac 0
igain_n inn 0 dc 0 ac 0

* AMPLIFIER WITH LOOP PROBES
* The cells are wired as in spice/twiba.spice, with Tian probes where the
* output chopper meets ampp/ampn (differential loop) and at cmc (CM loop).
xbias vdd 0 ib_ota ib_cmfb bias
xfbnet inp inn sump sumn ampp ampn 0 fbnet
xchopper_in vdd 0 ph1 ph2 sump sumn chin_p chin_n chopper_in
xota vdd 0 chin_p chin_n ota_p ota_n cmc_ota ib_ota ota
xchopper_out vdd 0 ph1 ph2 ota_p ota_n ampp_drive ampn_drive chopper_out
xcmfb vdd 0 ampp ampn vocm cmc_drive ib_cmfb cmfb
xripple_filter ampp ampn outp outn 0 ripple_filter
xclock ph1 ph2 0 static_clock
xadc outp outn vocm 0 adc_side

vprobe_p ampp ampp_drive dc 0 ac 1
vprobe_n ampn ampn_drive dc 0 ac 1 180
iprobe_p 0 ampp_drive dc 0 ac 0
iprobe_n 0 ampn_drive dc 0 ac 0 180
vprobe_cm cmc_ota cmc_drive dc 0 ac 0
iprobe_cm 0 cmc_drive dc 0 ac 0

* INNER LOOP NODES
* Driving-point currents into the OTA's FVF shunt nodes (p, q) and FVF mirror inputs (fa, fb).
iinner_p 0 xota.p dc 0 ac 0
iinner_q 0 xota.q dc 0 ac 0
iinner_fa 0 xota.fa dc 0 ac 0
iinner_fb 0 xota.fb dc 0 ac 0

.control
set num_threads=1

* DIFFERENTIAL LOOP
ac dec 20 1 100meg
let forward_dm = v(ampp_drive) - v(ampn_drive)
let return_dm = v(ampp) - v(ampn)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 20 1 100meg
let into_return_dm = i(vprobe_n) - i(vprobe_p)
let into_forward_dm = 2 - into_return_dm
let voltage_gain = -ac1.forward_dm/ac1.return_dm
let current_gain = into_forward_dm/into_return_dm
let loop_dm = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)

* COMMON-MODE LOOP
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_cm[acmag] = 1
ac dec 20 1 100meg
let forward_cm = v(cmc_drive)
let return_cm = v(cmc_ota)
alter @vprobe_cm[acmag] = 0
alter @iprobe_cm[acmag] = 1
ac dec 20 1 100meg
let into_return_cm = -i(vprobe_cm)
let into_forward_cm = 1 - into_return_cm
let voltage_gain = -ac3.forward_cm/ac3.return_cm
let current_gain = into_forward_cm/into_return_cm
let loop_cm = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)

* INNER LOOPS
alter @iprobe_cm[acmag] = 0
alter @iinner_p[acmag] = 1
ac dec 20 1 100meg
let impedance_p = v(xota.p)
alter @iinner_p[acmag] = 0
alter @iinner_q[acmag] = 1
ac dec 20 1 100meg
let impedance_q = v(xota.q)
alter @iinner_q[acmag] = 0
alter @iinner_fa[acmag] = 1
ac dec 20 1 100meg
let impedance_fa = v(xota.fa)
alter @iinner_fa[acmag] = 0
alter @iinner_fb[acmag] = 1
ac dec 20 1 100meg
let impedance_fb = v(xota.fb)

* RECORDS
let dm_db = db(ac2.loop_dm)
let dm_phase = 180/pi*cph(ac2.loop_dm)
let cm_db = db(ac4.loop_cm)
let cm_phase = 180/pi*cph(ac4.loop_cm)
let p_magnitude = mag(ac5.impedance_p)
let p_phase = 180/pi*cph(ac5.impedance_p)
let q_magnitude = mag(ac6.impedance_q)
let q_phase = 180/pi*cph(ac6.impedance_q)
let fa_magnitude = mag(ac7.impedance_fa)
let fa_phase = 180/pi*cph(ac7.impedance_fa)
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

* CLOSED-LOOP GAIN
* Input and output of the closed loop at outp/outn, written beside the log for
* the datasheet. Nothing here is printed, so no row can read it.
alter @iinner_fb[acmag] = 0
alter @igain_p[acmag] = 1
alter @igain_n[acmag] = 1
ac dec 20 10 1meg
let gain_input = v(inp) - v(inn)
let gain_output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata gain_ac gain_input gain_output
.endc
.end
