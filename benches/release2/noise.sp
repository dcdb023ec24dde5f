* TWIBA release 2 noise: input-referred density at 20 kHz, in the signal band and as an 80 kS/s sampler sees it, choppers static
.include $ROOT/spice/twiba2.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* HOLD
* The choppers are static, so the ripple-reduction loop is held throughout.
vhold hold_source 0 {vdd}
rhold hold_source hold 1k

* SHUNT SENSE LINES
* The bench-side splitter makes one differential source for .noise to refer to.
vcm cm 0 {vcm}
vdifferential difference 0 0 ac 1
ehalf_p inp_source cm difference 0 0.5
ehalf_n cm inn_source difference 0 0.5
rsource_p inp_source inp_line 100
rsource_n inn_source inn_line 100
vsense_p inp_line inp 0
vsense_n inn_line inn 0

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 hold twiba2
xclock ph1 ph2 0 static_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1

* BULK CURRENT AN INPUT
op
let bulk_p = i(v.xdut.vbulk_p)
let bulk_n = i(v.xdut.vbulk_n)
echo "noise_bulk: $&bulk_p $&bulk_n"
echo "noise_temperature: $temp"

* NETWORK AND OTA INPUT CAPACITANCE
* Rin and Rf from the line current at 1 Hz, where Cin and Cf carry almost none
* of it and the OTA input takes almost none. The OTA input capacitance from the
* differential admittance behind the two 0 V sources at 20 kHz, which stays
* right where the two halves differ. ngspice's ac lin 2 gives only the first
* point, so three are asked for.
ac lin 3 1 20k
let rin_p = 1/real(i(vsense_p)[0]/(v(inp)[0] - v(xdut.sump)[0]))
let rin_n = 1/real(i(vsense_n)[0]/(v(inn)[0] - v(xdut.sumn)[0]))
let rf_p = 1/real(i(vsense_p)[0]/(v(xdut.sump)[0] - v(xdut.ampn)[0]))
let rf_n = 1/real(i(vsense_n)[0]/(v(xdut.sumn)[0] - v(xdut.ampp)[0]))
echo "noise_network: $&rin_p $&rin_n $&rf_p $&rf_n"
let cin = imag((i(v.xdut.vbulk_p)[2] - i(v.xdut.vbulk_n)[2])/(v(xdut.ota_inp)[2] - v(xdut.ota_inn)[2]))/(2*pi*real(frequency[2]))
echo "noise_ota_input: $&cin $&cin"

* AT 20 KHZ
* When chopping, stage 1's noise at the chop frequency is what folds to DC. It
* is read at the driver's outputs, ahead of the ripple filter. ngspice has no
* periodic noise analysis: this is an estimate.
noise v(xdut.ampp,xdut.ampn) vdifferential lin 1 20k 20k
setplot noise1
let vn_20k_nv = inoise_spectrum*1e9
print vn_20k_nv

* IN THE SIGNAL BAND
* Every device's share of the output noise at outp/outn, at 1 kHz and 20 kHz,
* goes to a file beside the log. Printed, the vectors would read as figures.
* The one-point run above leaves no integrated plot, so this one is noise2.
noise v(outp,outn) vdifferential lin 2 1k 20k 1
setplot noise2
set filetype=ascii
write noise_contributions.raw

* AS A SAMPLER SEES IT
* The output spectrum at outp/outn from 10 Hz to 10 MHz, ten times the loop's
* crossover or more, goes beside the log. Its densities are noise4. The static
* .noise keeps stage 1's flicker at low frequency, where chopping would move it
* to the chop frequency; a sampler at 80 kS/s sees that power either way.
noise v(outp,outn) vdifferential dec 20 10 10meg
setplot noise4
set wr_singlescale
set wr_vecnames
wrdata noise_output onoise_spectrum inoise_spectrum
echo "noise_sampling: 80e3 10 10e6"
.endc
.end
