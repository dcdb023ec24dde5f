TWIBA datasheet
===============

TWIBA is a chopper-stabilized, fully differential instrumentation amplifier for
per-rail power telemetry on SKY130. It senses a shunt drop of up to ±25 mV at an
input common mode of 0.5 to 1.1 V and drives the telemetry ADC with a gain of
20 V/V over a 1 kHz signal band, from a 1.62 to 1.98 V always-on rail. Its
residual input offset, untrimmed, stays within ±17 µV (mean ± 3σ of 20 mismatch
samples) at every corner, against the specification's 100 µV.

The core is a bulk-driven super class-AB adaptive-biasing OTA (flipped voltage
follower input pairs with partial positive feedback). Both
choppers sit inside the res_high_po feedback network, so the resistors see DC
and the OTA sees the signal at the 20 kHz chop frequency. The OTA's own offset
leaves the output chopper as a 20 kHz square wave at ampp/ampn, which a
first-order RC filter reduces before the outputs. The ADC must average whole
chop periods.

::

            Rin||Cin       ┌────────────┐   ┌───────┐   ┌─────────────┐  ampp   ┌───────────────┐
     inp ───/\/\──── sump ─►│ chopper_in │──►│  ota  │──►│ chopper_out │──┬─────►│ ripple_filter │──► outp
     inn ───/\/\──── sumn ─►│            │──►│ (vcr) │──►│             │──┼──┬──►│               │──► outn
                            └─────▲──────┘   └─▲───▲─┘   └──────▲──────┘  │  │   └───────────────┘
                                  ph1,ph2      │   │cmc        ph1,ph2   Cc  Cc ampn
     Rf||Cf: ampn → sump         bias ─────────┘   └──── cmfb ◄── ampp, ampn, vocm
             ampp → sumn

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Use
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - always-on rail
   * - inp, inn
     - input
     - CM 0.5 to 1.1 V, ±25 mV differential
     - shunt sense lines, 400 kΩ ‖ 34 pF each to the virtual ground
   * - outp, outn
     - output
     - CM at vocm, ±0.5 V differential of signal plus the chop ripple
     - ADC input, 2 pF a side, continuous-time or buffered (see ADC interface)
   * - vocm
     - input
     - 0.9 V
     - output CM reference, a gate input
   * - ph1, ph2
     - input
     - 0/vdd, 20 kHz, non-overlapping, both phases high for equal times
     - chop clock; both choppers pass straight in ph1 and cross in ph2

The gain sense is outp − outn = 20 (inp − inn).

Conditions
----------

Every figure below holds at four corners. Rows that depend on the input common
mode are read at 0.5 and 1.1 V at each corner, and rows under mismatch over 20
fixed-seed samples at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - Default input CM
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
     - 0.8 V
   * - slow_cold
     - ss
     - 1.62 V
     - −40 C
     - high
     - 1.1 V
   * - fast_hot
     - ff
     - 1.98 V
     - 105 C
     - low
     - 0.5 V
   * - hot_res_high
     - ff
     - 1.62 V
     - 105 C
     - high
     - 1.1 V

Every bench drives the inputs through 100 Ω a side, the clock through 1 kΩ with
20 ns edges and ph1 and ph2 high for equal times within 20 ns, and vocm from
0.9 V through 10 kΩ, and loads each output with the ADC's 2 pF. Unequal phases
leave part of the OTA's own offset (`Stopped clock`_) in every whole-period
average and can take the offset past the specification's 100 µV, so the clock
must come from a divider rather than from an oscillator's own duty cycle.

Electrical characteristics
--------------------------

Minimum and maximum are over the corners, both input CM ends and, where a row has
them, the mismatch samples. Typical is the range at tt. Unless the source says
otherwise, the figures come from ``signoff run signoff/twiba.toml`` in the
fresh-clone CI run of commit 54df9f6 on 2026-12-24, with the OTA
and the input chopper simulated from their extracted layouts (Magic, capacitance
only) and every other block from its schematic netlist with junction areas and
estimated wire loads ("extracted core"). The model block runs are the model
bench's own runs in the same sign-off run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
   * - Closed-loop gain
     - DC, chopping, ±25 mV
     - 19.87
     - 19.89 to 20.04
     - 20.04
     - V/V
     - function bench, extracted core
   * - Gain at 1 kHz
     - through the ripple filter, chopping
     - 19.84
     - 19.86 to 20.01
     - 20.01
     - V/V
     - function bench, extracted core
   * - Gain at full scale
     - ±25 mV, chopping, 20 samples a corner
     - 19.77
     -
     - 20.08
     - V/V
     - offset bench, extracted core
   * - Transfer error
     - ±25 mV, share of full scale
     -
     - 0.18 to 0.55
     - 0.67
     - %
     - function bench, extracted core
   * - −3 dB bandwidth
     - choppers static, at outp/outn
     - 13.9
     - 16.2 to 16.6
     - 19.1
     - kHz
     - stability bench, extracted core
   * - Residual input offset
     - whole chop periods, mean ± 3σ of 20 samples
     - −17.0
     - −15.4 to 13.9
     - 15.4
     - µV
     - offset bench, extracted core
   * - DC CMRR
     - input CM 0.5 to 1.1 V, worst of 20 samples
     - 90.6
     - 91.4
     -
     - dB
     - offset bench, extracted core
   * - Input noise at 20 kHz
     - .noise, choppers static (an estimate)
     - 81.6
     - 101 to 125
     - 140
     - nV/√Hz
     - noise bench, extracted core
   * - Input noise in band
     - .noise estimate: network at 1 kHz, the rest at 20 kHz, with junction shot noise and the switched input capacitance
     - 131
     - 147 to 163
     - 175
     - nV/√Hz
     - noise bench, extracted core
   * - Input noise in band, chopped record
     - 100 ms, 1 kHz noise bandwidth, 5 samples a corner, four corners
       (record of 2026-12-24 17:38 UTC)
     - 136
     - 146 to 149
     - 201
     - nV/√Hz
     - ``make model-records``, model
   * - Output ripple, outp − outn
     - no input, largest of 20 samples at each CM end
     - 114
     - 145 to 191
     - 210
     - mV pp
     - offset bench, extracted core
   * - Supply power
     - tt only, chopping
     -
     - 38.8 to 39.1
     -
     - µW
     - function bench, extracted core
   * - Start-up
     - output within 1% of final after a 10 µs supply ramp
     - 90
     - 140
     - 240
     - µs
     - startup bench, extracted core
   * - Bias start-up
     - bias within 5%, worst of a 10 µs and a 1 ms ramp
     - 0
     - 2
     - 4
     - µs
     - bias_startup bench, schematic
   * - Phase margin, differential loop
     - 2 pF a side, choppers static
     - 73.0
     - 77.7 to 84.7
     -
     - degrees
     - stability bench, extracted core
   * - Phase margin, CM loop
     - 2 pF a side, choppers static
     - 76.5
     - 77.2 to 78.1
     -
     - degrees
     - stability bench, extracted core
   * - Bulk-source forward bias
     - 105 C at each corner's process and supply, input CM 0.5 to 1.1 V
     - 166
     - 169
     - 173
     - mV
     - junction bench, extracted core
   * - Input resistance
     - each line to the virtual ground
     - 360
     - 400
     - 439
     - kΩ
     - model block runs, schematic network
   * - Output resistance
     - each line, the ripple filter
     - 2.25
     - 2.50
     - 2.75
     - MΩ
     - model block runs, schematic filter
   * - Output CM less vocm
     - no input, choppers static, input CM 0.8 V
     - 1.8
     - 2.1
     - 2.4
     - mV
     - model block runs, extracted core
   * - Model against transistors
     - closed-loop gain, same corner
     -
     - 0.073
     - 0.111
     - %
     - model bench, model and extracted core

The table was read at the first three corners. At hot_res_high, added later,
``signoff run signoff/twiba.toml`` on the working tree of commit 17ad66d
(2026-12-24, extracted core) read: gain 19.86 to 19.95 V/V, 19.83 at 1 kHz and
19.79 at full scale under mismatch; transfer error 0.71%; offset −17.2 to
15.5 µV (mean ± 3σ); CMRR 90.7 dB; noise at 20 kHz 128 to 155 nV/√Hz and in
band 192 to 207 nV/√Hz; ripple up to 138 mV pp; start-up 190 µs; phase
margins 81.5 and 74.9 degrees; forward bias 150 mV; Rin 481 kΩ; model
against transistors 0.15%. The in-band noise there is over the 200 nV/√Hz of
the project's row, the one figure of the product outside its rows; release 2
(below) meets it.

The noise rows are estimates, because ngspice has no periodic noise analysis and
its devices are silent in a transient. The 20 kHz row is the specification's: it
reads the resistors at 20 kHz, where the 34 pF across each Rin shunts them, so it
understates their share in the signal band. The in-band row adds them at 1 kHz,
and the chopped record turns that density into a time-domain noise source of
the model.

Curves
------

.. figure:: gain_frequency.png

   Closed-loop gain at outp/outn with the choppers static, each corner and input
   CM end. The ripple filter and the 2 pF load set the −3 dB point.

.. figure:: noise_density.png

   Input-referred noise density from ``.noise`` with the choppers static, and
   the in-band estimate drawn over the band. The dots are the 20 kHz readings.

.. figure:: offset_samples.png

   Residual input offset of each of the 20 mismatch samples, chopping, averaged
   over whole chop periods, with the mean and ±3σ.

.. figure:: output_ripple.png

   ampp − ampn and outp − outn over the last four chop periods of a level, with
   no input and at +25 mV, for the sample with the largest ripple at each
   corner.

.. figure:: startup.png

   The supply and the output's average over each chop period after a 10 µs
   supply ramp, +20 mV in.

The curves are drawn by ``make datasheet-plots`` (``scripts/datasheet_plots.tcl``)
from the records that the sign-off run leaves in ``build/signoff/twiba``. The
PNGs are generated; rerun the target rather than editing them.

ADC interface
-------------

Each output line is the ripple filter's 2.5 MΩ of res_high_po with about 2.2 pF
across the pair. With the ADC's 2 pF a side the filter's pole sits near 10 kHz
at tt. It rounds the 20 kHz square wave of ampp/ampn into the smaller
triangle of the output ripple plot. The ADC must average whole chop
periods (50 µs at 20 kHz). The ripple then cancels, and what stays is the
residual offset of the table. A 500 µs average, ten chop periods, has a noise
bandwidth of 1 kHz.

The ripple needs headroom: with the worst sample at fast_hot the outputs move
by about ±0.1 V around their signal, so ±0.5 V of signal becomes about ±0.61 V
at the pins.

The outputs are built for a continuous-time load. A sampling ADC input that
resets its capacitor C_s to vocm before each sample draws its charge through the
2.5 MΩ, so the gain falls as C_s and the sample rate grow. ``make adc-load``
(``benches/adc_sampling.sp``, record in ``doc/adc_load.rst``) reads the gain
from the held samples, extracted core, keeping the 2 pF continuous load:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest C_s a side for ±2%, 40 kS/s
     - 80 kS/s
   * - tt
     - 0.130 pF
     - 0.075 pF
   * - slow_cold
     - 0.089 pF
     - 0.052 pF
   * - fast_hot
     - 0.171 pF
     - 0.100 pF

A 2 pF sampling capacitor at 40 kS/s reads about 22% low. A sampling ADC
therefore needs a buffer between it and TWIBA. This interface stays listed as
open in ``signoff/pending``.

Common-mode tones
-----------------

A common-mode tone on the shunt lines reaches the OTA through the input network,
unchopped. Under mismatch the OTA turns part of it into a differential output,
and the output chopper mixes the part at the chop frequency or an odd harmonic
down to DC, where it is an input offset. ``make cm-tone``
(``benches/cm_tone.sp``, record in ``doc/cm_tone.rst``) applied a 50 mV tone
at 0 and 90 degrees against the chop clock, at input CM 0.5 and 1.1 V, over 20
samples at each of the four corners, extracted core.

The signed input offset with a 50 mV tone in phase with ph1, mean and 3σ over
the samples, at the worst corner of each row:

.. list-table::
   :header-rows: 1

   * - Tone
     - Input CM
     - Mean
     - 3σ
     - Mean − 3σ to mean + 3σ
     - Corner
   * - 20 kHz
     - 0.5 V
     - 1.9 µV
     - 123.7 µV
     - −121.8 to 125.6 µV
     - slow_cold
   * - 20 kHz
     - 1.1 V
     - 5.1 µV
     - 108.7 µV
     - −103.6 to 113.9 µV
     - slow_cold
   * - 60 kHz
     - 0.5 V
     - 1.4 µV
     - 50.3 µV
     - −48.9 to 51.7 µV
     - slow_cold
   * - 100 kHz
     - 0.5 V
     - 1.6 µV
     - 37.5 µV
     - −35.9 to 39.1 µV
     - slow_cold

The mean stays within 6 µV of the offset without tone. The spread is random
mismatch in the OTA's common-mode rejection, so it is centred on zero and falls
as 1/k with the harmonic, and we found no cheap change to the circuit that
reduces it. A 50 mV tone at 20 kHz therefore takes the 3σ offset past the
specification's 100 µV, while a tone of a few mV stays well inside it.

A tone a little off the chop frequency turns its phase slowly against the clock,
so the offset beats at the difference frequency, inside the signal band, with an
amplitude equal to the shift at the worst phase. The worst sample shifts by
1736 µV per volt at 20 kHz (slow_cold, CM 0.5 V), a beat of 87 µV for 50 mV.
A direct run of a 50 mV tone at 20.05 kHz (``signoff sim
characterization/loads.toml cm_beat --samples 4``, tt, CM 0.5 V, extracted
core, 2026-12-24) read a 50 Hz beat of 37.0, 26.0, 67.7 and 71.9 µV on the
first four samples, where the tone record's worst-phase shifts give 37.1, 25.9,
68.0 and 72.0 µV. The shunt lines therefore need common-mode filtering where
the rail carries switching noise near 20, 60 or 100 kHz, or the chop frequency
must be placed away from it.

Stopped clock
-------------

The chop clock must run whenever the output is read. A stopped clock is not
flagged by the amplifier, and its output then looks plausible but is wrong
(``benches/stopped_clock.sp``, ``signoff sim characterization/loads.toml
stopped_clock --samples 20``, 2026-12-24, extracted core, +10 mV in, read 2 ms
after the stop):

- With both phases low, both choppers are open and the OTA is cut off from the
  network. The output settles near minus the input, −0.74 to −1.18 V/V over the
  four corners and the 20 samples at tt.
- With ph1 held high, nothing chops the OTA's own offset. The gain stays near
  20, but the input offset moves by −4.85 to +5.02 mV over the 20 samples at
  tt (σ 2.4 mV), fifty times the specification's limit.

The system must therefore keep the clock running, or discard the readings
from the moment it stops until whole chop periods after it restarts. Release 2
adds a ``hold`` input to its ripple-reduction loop, which must be asserted
whenever the clock is stopped, so that the loop's integrator does not run away
on a static ripple. A clock-loss flag that drives ``hold`` and parks the
choppers is planned with the clock generator.

Input junctions
---------------

The bulk-driven inputs forward-bias their bulk-source junctions by a few
hundred mV. The specification holds the forward bias at 105 C, where the
junction current is largest. At lower temperatures the forward bias is larger
but the current is far smaller, so the input current and its shot noise are
largest when hot. The junction bench, swept in temperature at each corner's
process and supply (``signoff sim signoff/twiba.toml junction --at
temp=-40,27,105``, 2026-12-24, extracted core, input CM 0.5 to 1.1 V) read:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Largest forward bias
     - Bulk current an input
   * - −40 C
     - 360 to 385 mV
     - 14 to 15 pA
   * - 27 C
     - 258 to 284 mV
     - 0.13 to 0.25 nA
   * - 105 C
     - 150 to 173 mV
     - 6.5 to 10.4 nA

The lowest figure of each range is at hot_res_high and the highest at
slow_cold's process and supply.

Layout
------

.. figure:: ../layout/ota.png

   The drawn OTA core, 43,121 µm², common-centroid bulk-driven quad in the top
   row.

.. figure:: ../layout/chopper_in.png

   The drawn input chopper, 255 µm².

Both cells are clean in DRC and match their schematics in LVS
(``signoff/ota.toml``, ``signoff/chopper_in.toml``).

Model
-----

``model/twiba.sv`` is a real-number SystemVerilog model of the whole amplifier
for chip simulations, with the pins of the table (supplies and signals as
``real``, the clock as logic). It runs in Icarus (``iverilog -g2012``) and in
Verilator (``--binary --timing``). It solves one half of the differential
circuit by backward Euler on a 20 ns step:

- the sum node, with Rin ‖ Cin from the input, Rf ‖ Cf from the other side's
  amplifier node, the OTA's input conductance and capacitance, and the input
  chopper's flipped capacitance as a conductance 2·f_chop·C_i between the lines;
- the amplifier node, with the chopped OTA current Gm·(v + Vos) through one pole,
  its output conductance, the output chopper's conductance 2·f_chop·C_o, Cc and
  the wiring, and Rf ‖ Cf;
- the ripple filter and the load.

Gm, the input conductance and capacitance follow the input CM through three
block runs (0.5, 0.8 and 1.1 V). The offset, chopped, gives the ripple; the
output CM is vocm plus the CMFB's error; the noise is a seeded Gaussian source
of the in-band density at the input. The model takes f_chop from the ph1 edges,
and holds its outputs at vss below 1.62 V.

Its parameters come from block runs at the same corner, never typed in: the
model bench (``scripts/model_bench.tcl``, bench ``model`` of
``signoff/twiba.toml``) simulates the OTA in the amplifier with its loops opened
in AC, the feedback network and the filter alone on both sides, and the noise
bench, and writes ``parameters.svh`` in its run folder. The same bench runs the
model and the transistors at 0, +25 and −25 mV, chopping, and compares the
gains: 0.04 to 0.11% apart over the three corners, against the specification's
0.5%. It also compares the two halves of the network and filter, which the half
circuit takes as equal (``model_halves``, 0% on the nominal netlists).

``make model-records`` runs the bench under mismatch (5 samples at each of the
four corners) and a 100 ms chopped record of each sample in Verilator. Its
record, ``doc/model_records.rst``, gives the ripple, the in-band noise and the
gain of each; the model agrees with the transistors there within 0.22%
(hot_res_high, sample 1; the run of 2026-12-24 17:38 UTC, on the repaired
50 us clock). The record's in-band noise reaches 201 nV/√Hz at hot_res_high,
as the transistors' estimate does.

Release 2 has its own model, ``model/twiba2.sv``, with the pin ``hold``. It
solves seven nodes of the half circuit with both choppers as switches, the
driver as a transconductor with its Miller branch, and the ripple-reduction
loop as its equations: the sensed charge, demodulated by the chop sign,
steps the injected current. Its bench (``scripts/model2_bench.tcl``, bench
``model`` of ``signoff/release2.toml``) takes every parameter from block runs of
the release-2 cells and compares the gains with the transistors (figure in the
table above).

Release 2
---------

Release 2 adds a Miller driver, a ripple-reduction loop, a lighter network
with a 22 kHz band limit and a 25 kΩ filter to the same drawn OTA. It meets
every locked limit at the four corners on the schematic, with the OTA and the
input chopper extracted, but it is not yet the product (README, Release 2).
Its figures below are from ``signoff run signoff/release2.toml`` in the
fresh-clone CI run named in the README.

It has one more pin:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Use
   * - hold
     - input
     - 0/vdd
     - high holds the ripple-reduction loop: its integrator is reset and
       its injection stopped. Assert it while the supply and the bias come
       up (the start-up bench releases it 60 µs after the start of a 10 µs
       ramp) and whenever the chop clock stops.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Release 1
     - Release 2
   * - Input impedance, each line to the virtual ground
     - 360 to 481 kΩ ‖ 34 pF
     - 112 to 150 kΩ ‖ 22.5 pF
   * - Supply current at tt, by block (power bench, chopping)
     - OTA 17.34, bias 3.12, CMFB 1.16, choppers 0.03; 21.64 µA
     - stage 1 11.37, driver 5.22, RRL 2.78, bias 3.08, CMFB
       0.59, choppers 0.03; 23.06 µA
   * - Supply power at tt (function bench)
     - 39.1 µW
     - 41.3 to 41.6 µW
   * - Ripple at outp − outn, no input and ±25 mV, worst of 20 samples
     - 210 mV pp
     - 3.7 mV pp
   * - Ripple under a full-scale 1 kHz sine, less its fit, no samples
     - not measured
     - 3.5 mV pp
   * - Noise an 80 kS/s sampler sees, folded up to 10 MHz, input-referred (an
       estimate)
     - about 200 nV/√Hz (review estimate)
     - 96 to 176 nV/√Hz
   * - In-band noise estimate
     - 207 nV/√Hz (hot_res_high)
     - 104 to 188 nV/√Hz
   * - Gain change from input CM 0.5 to 1.1 V
     - 0.65 to 0.84%
     - 0.012 to 0.017%
   * - Recovery after ±100 mV for 300 µs
     - not measured
     - 100 to 300 µs

Release 2's output is 25 kΩ a line with 10 pF across, built for a sampling ADC
input of 2 pF a side at 80 kS/s, reset to vocm before each sample. It does not
yet meet that interface's rows: the sampler reads the gain 0.27 to 0.71% high
against the continuous load (0.5% allowed), because each track pulls the
driver's output down and the loop overshoots before the track ends, and a
sample taken after a full-scale step lands up to 13.6 mV off (10 mV allowed,
slow_cold), because the step's charge reaches the ripple-reduction loop. Both
are listed as open. Until they close, a sampling ADC on release 2 needs its
mean gain trimmed and must discard about 1 ms of samples after a full-scale
step, or take the continuous-time or buffered input that release 1 needs.
The noise such a sampler folds into its band is the ``noise_sampled`` figure
above, an estimate from ``.noise`` up to 10 MHz with the choppers static.

What is not covered
-------------------

- No bench runs the amplifier with a real supply ripple or a ground shift; the
  supply is a source through 1 Ω.
- Charge injection and clock feedthrough are in the transistor runs, but the
  model leaves them out: its chopped offset is what the unequal clock phases
  leave of the OTA offset, not the residual of the table.
- The model has no supply or temperature dependence of its own; a chip
  simulation must take the parameters of the corner it runs.
- The noise figures are estimates from ``.noise`` with the choppers static, and
  the model's noise source is white at that density, with no 1/f corner.
- The layout covers the OTA and the input chopper only. The feedback network,
  the output chopper, the CMFB, the bias and the filter are simulated as
  schematics with estimated wire loads, and their matching is the schematic's.
- No trim is provided. The ripple-reduction loop is in release 2; a production
  gain trim is planned for later.
- Linearity is read at five DC levels and a 1 kHz tone only.
- A sampling ADC input is not supported without a buffer (above).
