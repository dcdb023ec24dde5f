* TWIBA cm_tone: input offset shift under a common-mode tone at the chop frequency and its odd harmonics
.include $ROOT/spice/twiba.spice
.include $ROOT/benches/lib/fixture.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* TONE CASES
* Cases of 300 us: no tone up to 400 us, then 20, 60 and 100 kHz at 0 and 90
* degrees, then no tone again. Phase 0 is the tone's rising zero crossing at the
* start of ph1. The tone ramps out over 5 us and in over the next 5 us, and
* frequency and phase change in between, while it is off.
* Every case boundary sits 10 us after a chop period boundary, because a source
* breakpoint at the end of a measure window offsets that window's last chop period.
vtone_envelope envelope 0 PWL(0 0 410u 0 415u 1 710u 1 715u 0 720u 1 1010u 1 1015u 0 1020u 1
+ 1310u 1 1315u 0 1320u 1 1610u 1 1615u 0 1620u 1 1910u 1 1915u 0 1920u 1 2210u 1 2215u 0)
vtone_frequency frequency 0 PWL(0 20 1015u 20 1015.01u 60 1615u 60 1615.01u 100)
vtone_phase phase 0 PWL(0 0 715u 0 715.01u 90 1015u 90 1015.01u 0 1315u 0 1315.01u 90
+ 1615u 90 1615.01u 0 1915u 0 1915.01u 90)

* SHUNT SENSE LINES
* Both lines carry the tone, 50 mV peak, with no differential input.
vcm cm_dc 0 {vcm}
btone cm cm_dc V = 0.05*v(envelope)*sin(2*pi*1e3*v(frequency)*time + pi/180*v(phase))
rsource_p cm inp 100
rsource_n cm inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vocm ph1 ph2 twiba
xclock ph1 ph2 0 chop_clock
xadc outp outn vocm 0 adc_side

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(envelope) v(frequency) v(phase)
* A 0.5 us step leaves 0.4 uV of scatter on the offset with no tone.
tran 0.25u 2.52m 0 0.25u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
let input_cm = (v(inp) + v(inn))/2

* CASES
* Each window is the last four whole chop periods of a case, which hold whole
* periods of every tone. The tone's amplitude is its component in the source's
* own phase, read at the pins.
let case = 0
while case < 8
  let start = case*300u + 200u
  let stop = start + 200u
  meas tran frequency_khz avg v(frequency) from=$&start to=$&stop
  meas tran phase_deg avg v(phase) from=$&start to=$&stop
  meas tran envelope_mean avg v(envelope) from=$&start to=$&stop
  if envelope_mean lt 0.5
    let frequency_khz = 0
    let phase_deg = 0
  end
  let reference = sin(2*pi*1e3*frequency_khz*time + pi/180*phase_deg)*(envelope_mean gt 0.5)
  let projection = input_cm*reference
  meas tran projection_integral integ projection from=$&start to=$&stop
  let amplitude = 2*projection_integral/(stop - start)
  meas tran vin avg input from=$&start to=$&stop
  meas tran vout avg output from=$&start to=$&stop
  echo "tone: $&frequency_khz $&phase_deg $&amplitude $&vin $&vout"
  let case = case + 1
end
.endc
.end
