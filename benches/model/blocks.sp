* TWIBA model parameters: the OTA in the amplifier, the network and the filter, at three input CMs
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* SHUNT SENSE LINES
vcm cm 0 {vcm}
rsource_p cm inp 100
rsource_n cm inn 100

* AMPLIFIER, CHOPPERS STATIC
* Wired as in spice/twiba.spice, with a 0 V source at each side of the OTA
* and the choppers. Each carries the AC drive of one measurement.
xbias vdd 0 ib_ota ib_cmfb bias
xfbnet inp inn sump sumn ampp ampn 0 fbnet
vsum_p sump_drive sump dc 0 ac 0
vsum_n sumn_drive sumn dc 0 ac 0
xchopper_in vdd 0 ph1 ph2 sump_drive sumn_drive chin_p chin_n chopper_in
vota_p ota_inp chin_p dc 0 ac 0
vota_n ota_inn chin_n dc 0 ac 0
xota vdd 0 ota_inp ota_inn ota_p ota_n cmc ib_ota ota
xchopper_out vdd 0 ph1 ph2 ota_p ota_n ampp_drive ampn_drive chopper_out
vamp_p ampp_drive ampp dc 0 ac 0
vamp_n ampn_drive ampn dc 0 ac 0
xcmfb vdd 0 ampp ampn vocm cmc ib_cmfb cmfb
xripple_filter ampp ampn outp outn 0 ripple_filter
xclock ph1 ph2 0 static_clock
xadc outp outn vocm 0 adc_side

* AC GROUNDS
* One farad holds the sum nodes and ampp/ampn still in AC, which opens the
* loop, and leaves the operating point as it is.
cground_sp sump 0 1
cground_sn sumn 0 1
cground_ap ampp 0 1
cground_an ampn 0 1

* NETWORK ALONE
* Three copies at the amplifier's operating voltages, each driven at one pair
* of nodes. Every other node is held in AC, so each side's current is its own.
* The sum nodes sit at the input CM plus 1/21 of the way to the output CM.
vnet_cm net_cm 0 {vcm}
vnet_sum net_sum 0 {vcm + (0.9 - vcm)/21}
vnet_out net_out 0 0.9
xnet_in net_in_p net_in_n net_in_sump net_in_sumn net_out net_out 0 fbnet
vnet_in_p net_in_p net_cm dc 0 ac 1
vnet_in_n net_in_n net_cm dc 0 ac 1
vnet_in_sump net_in_sump net_sum dc 0 ac 0
vnet_in_sumn net_in_sumn net_sum dc 0 ac 0
xnet_amp net_cm net_cm net_amp_sump net_amp_sumn net_amp_p net_amp_n 0 fbnet
vnet_amp_p net_amp_p net_out dc 0 ac 1
vnet_amp_n net_amp_n net_out dc 0 ac 1
vnet_amp_sump net_amp_sump net_sum dc 0 ac 0
vnet_amp_sumn net_amp_sumn net_sum dc 0 ac 0
xnet_sum net_cm net_cm net_sum_p net_sum_n net_out net_out 0 fbnet
vnet_sum_p net_sum_p net_sum dc 0 ac 1
vnet_sum_n net_sum_n net_sum dc 0 ac 1

* FILTER ALONE
* One copy driven at its inputs, one driven differentially at its outputs.
xfilter_in filter_in_p filter_in_n filter_out_p filter_out_n 0 ripple_filter
vfilter_in_p filter_in_p net_out dc 0 ac 1
vfilter_in_n filter_in_n net_out dc 0 ac 1
vfilter_out_p filter_out_p net_out dc 0 ac 0
vfilter_out_n filter_out_n net_out dc 0 ac 0
xfilter_diff net_out net_out filter_diff_p filter_diff_n 0 ripple_filter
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

* OTA AT EACH INPUT CM
* Gm from a differential drive at the OTA inputs, output admittance and the
* output chopper's R_on from a drive at ampp/ampn, input admittance and the
* input chopper's R_on from a drive at sump/sumn. Drives are +-0.5 V.
foreach cm 0.5 0.8 1.1
  alterparam vcm = $cm
  reset
  op
  let v_amp = v(ampp) - v(ampn)
  let v_sum = v(sump) - v(sumn)
  let v_ota = v(ota_inp) - v(ota_inn)
  let cm_out = (v(outp) + v(outn))/2 - v(vocm)
  echo "model_ota_op: $cm $&v_amp $&v_sum $&v_ota $&cm_out"

  alter @vota_p[acmag] = 0.5
  alter @vota_n[acmag] = 0.5
  alter @vota_n[acphase] = 180
  ac dec 20 10 100meg
  let gm_curve = mag(i(vamp_p) - i(vamp_n))
  let gm_sign = real(i(vamp_p) - i(vamp_n))
  meas ac gm find gm_sign at=10
  let gm_corner = gm/sqrt(2)
  meas ac gm_pole when gm_curve=$&gm_corner fall=1
  echo "model_ota_gm: $cm $&gm $&gm_pole"
  alter @vota_p[acmag] = 0
  alter @vota_n[acmag] = 0

  alter @vamp_p[acmag] = 0.5
  alter @vamp_n[acmag] = 0.5
  alter @vamp_n[acphase] = 180
  ac dec 10 10 1meg
  let y_out = -(i(vamp_p) - i(vamp_n))
  let g_out_curve = real(y_out)
  let c_out_curve = imag(y_out)/(2*pi*frequency)
  let r_switch_curve = real((v(ampp_drive) - v(ota_p))/(-i(vamp_p)))
  meas ac g_o find g_out_curve at=10
  meas ac c_o find c_out_curve at=1meg
  meas ac r_on_out find r_switch_curve at=1meg
  echo "model_ota_out: $cm $&g_o $&c_o $&r_on_out"
  alter @vamp_p[acmag] = 0
  alter @vamp_n[acmag] = 0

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
  echo "model_ota_in: $cm $&g_in $&c_i $&r_on_in"
  alter @vsum_p[acmag] = 0
  alter @vsum_n[acmag] = 0
end
.endc
.end
