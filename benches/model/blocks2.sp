* TWIBA release 2 model parameters: stage 1, the driver and the RRL in the amplifier, the network and the filter, at three input CMs
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* HOLD
* Asserted for the operating points and the AC runs. The RRL run releases it
* at 20 us, once its operating point is taken.
vhold hold_source 0 PWL(0 {vdd} 20u {vdd} 20.1u 0)
rhold hold_source hold 1k

* SHUNT SENSE LINES
vcm cm 0 {vcm}
rsource_p cm inp 100
rsource_n cm inn 100

* AMPLIFIER, CHOPPERS STATIC
* Wired as in spice/twiba2.spice, with a 0 V source at each side of every
* block. Each carries the AC drive of one measurement.
xbias vdd 0 ib_ota ib_cmfb ib_driver ib_rrl bias2
xfbnet inp inn sump sumn ampp ampn 0 fbnet2
vsum_p sump_drive sump dc 0 ac 0
vsum_n sumn_drive sumn dc 0 ac 0
xchopper_in vdd 0 ph1 ph2 sump_drive sumn_drive chin_p chin_n chopper_in
vota_p ota_inp chin_p dc 0 ac 0
vota_n ota_inn chin_n dc 0 ac 0
xota vdd 0 ota_inp ota_inn ota_p ota_n cmc1 ib_ota ota
vstage_p ota_p stage_p dc 0 ac 0
vstage_n ota_n stage_n dc 0 ac 0
xchopper_out vdd 0 ph1 ph2 stage_p stage_n drv_inn_drive drv_inp_drive chopper_out
vdriver_p drv_inp drv_inp_drive dc 0 ac 0
vdriver_n drv_inn drv_inn_drive dc 0 ac 0
xdriver vdd 0 drv_inp drv_inn ampp_drive ampn_drive cmc2 cmc1 ib_driver driver
vamp_p ampp_drive ampp dc 0 ac 0
vamp_n ampn_drive ampn dc 0 ac 0
vcmfb_p cmfb_p ampp dc 0 ac 0
vcmfb_n cmfb_n ampn dc 0 ac 0
xcmfb vdd 0 cmfb_p cmfb_n vocm cmc2 ib_cmfb cmfb
vsense_p sense_p ampp dc 0 ac 0 PWL(0 0 40u 0 240u 0.25)
vsense_n sense_n ampn dc 0 ac 0 PWL(0 0 40u 0 240u -0.25)
xrrl vdd 0 sense_p sense_n ota_p ota_n ph1 ph2 hold ib_rrl rrl
xripple_filter ampp ampn outp outn 0 ripple_filter2
xclock ph1 ph2 0 static_clock
xadc outp outn vocm 0 adc_side

* AC GROUNDS
* One farad holds the sum nodes, the driver's inputs and ampp/ampn still in
* AC, which opens every loop, and leaves the operating point as it is.
cground_sp sump 0 1
cground_sn sumn 0 1
cground_dp drv_inp_drive 0 1
cground_dn drv_inn_drive 0 1
cground_ap ampp 0 1
cground_an ampn 0 1

* NETWORK ALONE
* Three copies at the amplifier's operating voltages, each driven at one pair
* of nodes. Every other node is held in AC, so each side's current is its own.
* The sum nodes sit at the input CM plus 1/21 of the way to the output CM.
vnet_cm net_cm 0 {vcm}
vnet_sum net_sum 0 {vcm + (0.9 - vcm)/21}
vnet_out net_out 0 0.9
xnet_in net_in_p net_in_n net_in_sump net_in_sumn net_out net_out 0 fbnet2
vnet_in_p net_in_p net_cm dc 0 ac 1
vnet_in_n net_in_n net_cm dc 0 ac 1
vnet_in_sump net_in_sump net_sum dc 0 ac 0
vnet_in_sumn net_in_sumn net_sum dc 0 ac 0
xnet_amp net_cm net_cm net_amp_sump net_amp_sumn net_amp_p net_amp_n 0 fbnet2
vnet_amp_p net_amp_p net_out dc 0 ac 1
vnet_amp_n net_amp_n net_out dc 0 ac 1
vnet_amp_sump net_amp_sump net_sum dc 0 ac 0
vnet_amp_sumn net_amp_sumn net_sum dc 0 ac 0
xnet_sum net_cm net_cm net_sum_p net_sum_n net_out net_out 0 fbnet2
vnet_sum_p net_sum_p net_sum dc 0 ac 1
vnet_sum_n net_sum_n net_sum dc 0 ac 1

* FILTER ALONE
* One copy driven at its inputs, one driven differentially at its outputs.
xfilter_in filter_in_p filter_in_n filter_out_p filter_out_n 0 ripple_filter2
vfilter_in_p filter_in_p net_out dc 0 ac 1
vfilter_in_n filter_in_n net_out dc 0 ac 1
vfilter_out_p filter_out_p net_out dc 0 ac 0
vfilter_out_n filter_out_n net_out dc 0 ac 0
xfilter_diff net_out net_out filter_diff_p filter_diff_n 0 ripple_filter2
vfilter_diff_p filter_diff_p net_out dc 0 ac 0.5
vfilter_diff_n filter_diff_n net_out dc 0 ac 0.5 180

.control
set num_threads=1

* NETWORK AND FILTER
* Resistances at 10 Hz, capacitances from the imaginary part at 10 kHz. Rf
* runs from ampn to sump and from ampp to sumn.
ac dec 10 10 10k
let omega = 2*pi*frequency
foreach side p n
  let y_in = i(vnet_in_sum$side)
  let y_f = i(vnet_amp_sum$side)
  let y_sum = -i(vnet_sum_$side)
  let y_amp = -i(vnet_amp_$side)
  let y_filter = i(vfilter_out_$side)
  let y_filter_out = -i(vfilter_diff_$side)/(v(filter_diff_$side) - v(net_out))
  let g_in_path = real(y_in)
  let c_in_path = imag(y_in)/omega
  let g_f_path = real(y_f)
  let c_f_path = imag(y_f)/omega
  let c_sum_node = imag(y_sum)/omega
  let c_amp_node = imag(y_amp)/omega
  let g_filter_path = real(y_filter)
  let c_filter_node = imag(y_filter_out)/omega
  meas ac g_in find g_in_path at=10
  meas ac c_in find c_in_path at=10k
  meas ac g_f find g_f_path at=10
  meas ac c_f find c_f_path at=10k
  meas ac c_sum_total find c_sum_node at=10k
  meas ac c_amp_total find c_amp_node at=10k
  meas ac g_filter find g_filter_path at=10
  meas ac c_filter find c_filter_node at=10k
  echo "model_network_$side: $&g_in $&c_in $&g_f $&c_f $&c_sum_total $&c_amp_total"
  echo "model_filter_$side: $&g_filter $&c_filter"
end

* STAGE 1 AT EACH INPUT CM
* Gm from a differential drive at the OTA inputs into the held driver inputs,
* the input admittance and the input chopper's R_on from a drive at
* sump/sumn. Drives are +-0.5 V.
foreach cm 0.5 0.8 1.1
  alterparam vcm = $cm
  reset
  op
  let v_amp = v(ampp) - v(ampn)
  let v_sum = v(sump) - v(sumn)
  let v_ota = v(ota_inp) - v(ota_inn)
  let v_stage = v(ota_p) - v(ota_n)
  let v_driver = v(drv_inp) - v(drv_inn)
  let cm_out = (v(outp) + v(outn))/2 - v(vocm)
  echo "model2_op: $cm $&v_amp $&v_sum $&v_ota $&v_stage $&v_driver $&cm_out"

  alter @vota_p[acmag] = 0.5
  alter @vota_n[acmag] = 0.5
  alter @vota_n[acphase] = 180
  ac dec 20 10 100meg
  let gm_curve = mag(i(vstage_p) - i(vstage_n))
  let gm_sign = real(i(vstage_p) - i(vstage_n))
  meas ac gm find gm_sign at=10
  let gm_corner = gm/sqrt(2)
  meas ac gm_pole when gm_curve=$&gm_corner fall=1
  echo "model2_gm: $cm $&gm $&gm_pole"
  alter @vota_p[acmag] = 0
  alter @vota_n[acmag] = 0

  alter @vsum_p[acmag] = 0.5
  alter @vsum_n[acmag] = 0.5
  alter @vsum_n[acphase] = 180
  ac dec 10 10 1meg
  let y_ota_in = -(i(vsum_p) - i(vsum_n))
  let g_in_curve = real(y_ota_in)
  let c_in_curve = imag(y_ota_in)/(2*pi*frequency)
  let r_switch_curve = real((v(sump_drive) - v(ota_inp))/(-i(vsum_p)))
  meas ac g_in find g_in_curve at=10
  meas ac c_i find c_in_curve at=100k
  meas ac r_on_in find r_switch_curve at=1meg
  echo "model2_input: $cm $&g_in $&c_i $&r_on_in"
  alter @vsum_p[acmag] = 0
  alter @vsum_n[acmag] = 0
end

* STAGE 1 OUTPUT, DRIVER AND RRL SENSE
* At the middle CM. Stage 1's output admittance, with the RRL's injection
* outputs on it, and the output chopper's R_on from a drive at ota_p/ota_n.
* The driver as a two-port from drives at its inputs and its outputs: the
* current that the output drive pushes into the held inputs is the Miller
* branch (Cm with its nulling resistor), read a side. The loads on ampp/ampn
* besides the network and the filter from drives at the CMFB and RRL inputs.
alterparam vcm = 0.8
reset
op
alter @vstage_p[acmag] = 0.5
alter @vstage_n[acmag] = 0.5
alter @vstage_n[acphase] = 180
ac dec 10 10 1meg
let y_stage = -(i(vstage_p) - i(vstage_n))
let g_stage_curve = real(y_stage)
let c_stage_curve = imag(y_stage)/(2*pi*frequency)
let r_switch_curve = real((v(stage_p) - v(drv_inn_drive))/i(vstage_p))
meas ac g_o find g_stage_curve at=10
meas ac c_o find c_stage_curve at=100k
meas ac r_on_out find r_switch_curve at=1meg
echo "model2_stage: $&g_o $&c_o $&r_on_out"
alter @vstage_p[acmag] = 0
alter @vstage_n[acmag] = 0

alter @vdriver_p[acmag] = 0.5
alter @vdriver_n[acmag] = 0.5
alter @vdriver_n[acphase] = 180
ac dec 10 10 100k
let gm2_curve = -real(i(vamp_p) - i(vamp_n))
let c_input_curve = imag(-(i(vdriver_p) - i(vdriver_n)))/(2*pi*frequency)
meas ac gm2 find gm2_curve at=10
meas ac c_input find c_input_curve at=100k
echo "model2_driver_in: $&gm2 $&c_input"
alter @vdriver_p[acmag] = 0
alter @vdriver_n[acmag] = 0

alter @vamp_p[acmag] = 0.5
alter @vamp_n[acmag] = 0.5
alter @vamp_n[acphase] = 180
ac dec 10 10 100k
let omega = 2*pi*frequency
let y_miller_p = i(vdriver_p)/0.5
let y_miller_n = -i(vdriver_n)/0.5
let y_miller = (y_miller_p + y_miller_n)/2
let y_driver_out = -(i(vamp_p) - i(vamp_n))
let g_out_curve = real(y_driver_out - y_miller)
let c_out_curve = imag(y_driver_out - y_miller)/omega
let c_miller_curve = imag(y_miller)/omega
let z_miller_p = 1/y_miller_p
let z_miller_n = 1/y_miller_n
let r_z_curve_p = real(z_miller_p)
let r_z_curve_n = real(z_miller_n)
let c_m_curve_p = -1/(omega*imag(z_miller_p))
let c_m_curve_n = -1/(omega*imag(z_miller_n))
meas ac g_o2 find g_out_curve at=10
meas ac c_o2 find c_out_curve at=100k
meas ac c_miller find c_miller_curve at=100k
meas ac c_m_p find c_m_curve_p at=100k
meas ac r_z_p find r_z_curve_p at=100k
meas ac c_m_n find c_m_curve_n at=100k
meas ac r_z_n find r_z_curve_n at=100k
echo "model2_driver_out: $&g_o2 $&c_o2 $&c_miller"
echo "model2_miller_p: $&c_m_p $&r_z_p"
echo "model2_miller_n: $&c_m_n $&r_z_n"
alter @vamp_p[acmag] = 0
alter @vamp_n[acmag] = 0

alter @vcmfb_p[acmag] = 0.5
alter @vcmfb_n[acmag] = 0.5
alter @vcmfb_n[acphase] = 180
alter @vsense_p[acmag] = 0.5
alter @vsense_n[acmag] = 0.5
alter @vsense_n[acphase] = 180
ac dec 10 10 100k
let y_loads = -(i(vcmfb_p) - i(vcmfb_n)) - (i(vsense_p) - i(vsense_n))
let c_loads_curve = imag(y_loads)/(2*pi*frequency)
meas ac c_loads find c_loads_curve at=100k
echo "model2_loads: $&c_loads"
alter @vcmfb_p[acmag] = 0
alter @vcmfb_n[acmag] = 0
alter @vsense_p[acmag] = 0
alter @vsense_n[acmag] = 0

* RRL GAIN
* Hold falls at 20 us, and from 40 us the sense inputs ramp apart by 0.5 V in
* 200 us above ampp/ampn. With the clock static in ph1 the demodulator passes
* straight, so the injected current ramps at the RRL's gain times the ramp.
tran 0.2u 240u 0 0.2u
let injected = (i(vstage_p) - i(vstage_n))/2
let sensed = (v(sense_p) - v(sense_n) - v(ampp) + v(ampn))/2
meas tran injected_start find injected at=80u
meas tran injected_stop find injected at=230u
meas tran sensed_start find sensed at=80u
meas tran sensed_stop find sensed at=230u
echo "model2_rrl: $&injected_start $&injected_stop $&sensed_start $&sensed_stop"
.endc
.end
