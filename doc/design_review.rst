Design review
=============

The plan was reviewed twice before the first circuit was built. Each finding
below is a case that failed on the plan, with the fix we took and the row or
run that covers it. Where nothing covers it yet, the item is in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 500 kOhm, 23 pF ripple filter loads ampp inside the loop, so the
       in-band gain falls 1.8 to 2.7% at 1 kHz.
     - major
     - 2.5 MOhm a line and about 2 pF across the outputs; the pole sits
       near 9.9 kHz with the ADC's 2 pF.
     - ``gain_1k`` row, function bench
   * - R2
     - Gm of 150 uS does not fit the current budget.
     - major
     - alpha near 0.7 and about 2.3 uA in each M3.
     - ``power`` row
   * - R3
     - The FVF shunt devices fed from vdd leave no headroom at 1.98 V and
       the low input CM, and no nfet follower can make the core rail at the
       high CM at 1.62 V.
     - critical
     - BD gates near vss, BD devices in deep weak inversion, a replica-made
       core rail behind a native follower, lvt loads.
     - ``junction`` row; function bench at both CM ends
   * - R4
     - The kit lumps Rf's distributed capacitance at its ends, and a narrow
       Rf breaks the ratio across the res corners.
     - major
     - One unit width for every resistor, Rf as a chain of 164 units
       (204 in the first cut), explicit Cc and Cf.
     - ``pm_diff`` row with the segmented network; ``gain`` row at both
       extreme corners
   * - R5
     - A bias start-up timed from the start of a slow ramp passes with no
       margin.
     - minor
     - Timed from vdd at its final value, for 10 us and 1 ms ramps.
     - ``bias_startup`` row
   * - R6
     - Standard-threshold transmission gates are both off near mid-rail at
       slow_cold (365 kOhm).
     - major
     - lvt transmission gates, 17 kOhm or less from 0.4 to 1.4 V at
       slow_cold.
     - ``ron`` row of ``signoff/chopper_in.toml`` on the extracted input
       chopper; the R_on sweep in ``make crossings``; ``noise`` and
       ``pm_diff`` rows
   * - R7
     - alpha read as gm7/gm4 misses M6's degeneration, so the PPF pair can
       latch while alpha reads 0.7.
     - critical
     - Both alpha and the PPF loop gain are held between 0 and 1.
     - ``alpha`` and ``ppf_loop`` rows of ``signoff/operating_point.toml``,
       20 samples, three corners
   * - R8
     - Only the outer loops were probed.
     - major
     - Driving-point probes at the FVF shunt nodes; the core rail is a
       follower with no loop.
     - ``pm_inner`` row
   * - R9
     - The output chopper turns the OTA-side capacitance into a resistance
       to ground while chopping.
     - major
     - Cc, Cf and the CMFB sense sit on the ampp/ampn side; the chopper
       adds 12 fF or less on the OTA side. The model carries the chopped
       conductance 2 f_chop C_o, with C_o from its block run (0.15 pF).
     - ``function`` and ``gain`` rows, chopping; ``model_gain`` row
   * - R10
     - The noise budget had no flicker term.
     - major
     - Large lvt loads and BD devices.
     - ``noise`` row at both CM ends
   * - R11
     - The bulk current at 105 C was missing from the offset and CMRR
       budgets.
     - major
     - 30 nA or less an input at 105 C; the junction bench prints the bulk
       current of each input.
     - ``junction`` row; ``offset_cm_low`` and ``cmrr`` at fast_hot
   * - R12
     - A 0.5 MHz crossover leaves about 50 degrees at fast_hot.
     - major
     - Crossover near 120 kHz with 5 pF a side.
     - ``pm_diff`` and ``pm_cm`` rows at fast_hot
   * - R13
     - nfet_01v8 CMFB followers clip below 0.65 V at slow_cold.
     - major
     - nfet_03v3_nvt followers with a matched follower on vocm.
     - ``function`` row at full scale; ``pm_cm``
   * - R14
     - A res_high_po matching figure from the older model gives only
       80 dB.
     - none
     - Kept as margin, with Rin as two parallel strings.
     - ``offset`` and ``cmrr`` rows, 20 samples

Second review
-------------

A second reading of the plan gave five more cases. Each held for the plan as
written.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The 10 MOhm Rf strings carry several pF of poly capacitance (6.6 pF
       in the kit's model at tt), far more than the Cf = C_in/20 of the plan,
       and the differential loop loses its margin.
     - critical
     - Cf of 1.8 pF across each Rf and 34 pF across each Rin, so that
       Rin Cin matches Rf Cf and the feedback factor and the signal gain are
       flat past 20 kHz. Rf is simulated as 164 series units.
     - ``pm_diff`` row; ``noise`` row
   * - S2
     - No run combined full-scale input with OTA offset, so clipping at the
       swing ends could pass every row.
     - major
     - The offset bench adds +-25 mV at both input CMs under mismatch, and
       the project row ``gain_full_scale`` holds that chopped gain to 2%.
     - ``gain_full_scale`` row, 20 samples, three corners
   * - S3
     - The start-up rows timed the approach to whatever final value the run
       reached, so a dead bias or a latched output would pass.
     - major
     - The startup bench fails unless the final output average is within 2%
       of 0.4 V. The bias start-up bench fails unless both final currents lie
       between 0.5 and 2 uA.
     - ``startup`` and ``bias_startup`` rows; measurement tests
       ``settle_wrong_final``, ``settle_late``, ``bias_dead`` and
       ``bias_sign``
   * - S4
     - The port table gave the output range without the chop ripple, so an
       ADC scaled to +-0.5 V would clip.
     - major
     - The port table gives the range with ripple and asks the ADC to
       average whole chop periods.
     - README port table
   * - S5
     - A sampling ADC that resets 2 pF behind the 2.5 MOhm filter reads about
       17% low.
     - major
     - Not fixed. The port table and the datasheet give the output
       resistance and ask for a continuous-time or buffered ADC input. The
       bench reads 22% low for 2 pF at 40 kS/s, and 0.05 pF a side is the
       most that keeps 2% at slow_cold and 80 kS/s.
     - ``make adc-load`` (``doc/adc_load.rst``); open, ``adc_sampling_load``
       in ``signoff/pending``

Review of the first cut
-----------------------

The first cut was read as netlists and run at its corners and at crossings
of the ranges. Each case below failed on the first cut as it landed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The 20 kHz ``.noise`` reading sees Rin shunted by its 34 pF, so it
       misses the resistors' in-band share. In the band the first cut read
       about 197 nV/rtHz at fast_hot and CM 1.1 V.
     - major
     - An in-band estimate from the per-device contributions of one
       ``.noise`` run: the network at 1 kHz, the rest at 20 kHz, read at
       outp/outn. The OTA noise was cut by doubling M2 (300/1) with
       sinks of twice the current, and Rin went from 500 to 400 kOhm.
     - ``noise_in_band`` row, every corner, both CM ends
   * - R16
     - M1a/M1b sat 20 to 33 mV below saturation at fast_hot and CM 1.1 V,
       and MRS left saturation at slow_cold.
     - major
     - A new core rail stack (R17), M1's bulk on vdd, and MRS on its own
       low-overdrive gate.
     - ``headroom_m1`` and ``headroom_mrs`` rows, 20 samples, vdd 1.62 and
       1.98 V, CM 0.5 and 1.1 V; ``make crossings``
   * - R17
     - With a pfet diode as the replica of M1, the rail's stack does not
       fit 1.62 V at slow_cold and CM 1.1 V, whatever the sizes.
     - major
     - The replica is now a native diode MR matched to the follower MF,
       in series with RR, which drops a PTAT voltage set by the replica
       current. vcr sits near P plus that drop, which tracks the vdsat of
       M1 in temperature.
     - ``headroom_m1`` and ``headroom_mrs`` rows at slow_cold, CM 1.1 V,
       1.62 V
   * - R18
     - The junction bench read device parameters of the OTA, which an
       extracted netlist does not have.
     - major
     - Each OTA input's bulk current is read from a 0 V source between
       ``chopper_in`` and the OTA (``vbulk_p``, ``vbulk_n`` in the top
       level), and the forward bias from the labelled nets p, q and pr.
     - ``junction`` row on the extracted OTA
   * - R19
     - The plan put M1a/M1b and M1R in the vdd well, which LVS refuses and
       which breaks the replica.
     - major
     - M1R is gone (R17) and M1a/M1b now have their bulk on vdd by design,
       so the OTA has three well potentials: vdd, inp and inn, each with
       its own taps.
     - LVS of the OTA in ``signoff/ota.toml`` and ``signoff/twiba.toml``
   * - R20
     - ``.noise`` has no junction shot noise and no switched-capacitor
       noise of the input chopper.
     - major
     - Both are added in RSS: the bulk current from the 0 V sources at the
       same corner and CM, and the OTA input capacitance measured by an AC
       run in the same deck.
     - ``noise_in_band`` row (printed as ``shot_nv`` and ``chopper_nv``)
   * - R21
     - alpha, the PPF loop gain and the headroom were read on a bench whose
       resistor-fed bias falls 24% from 1.98 to 1.62 V.
     - major
     - A bench of the whole amplifier with every cell a schematic, at
       vdd 1.62 and 1.98 V and CM 0.5 and 1.1 V, replaces the alpha bench.
     - ``signoff/operating_point.toml``: ``alpha``, ``ppf_loop``,
       ``headroom_m1``, ``headroom_mrs``, 20 samples, four corners

Review of release 1 and of the release-2 plan
---------------------------------------------

Release 1, with the OTA and the input chopper extracted, was run on cases that
its own benches did not hold, and the release-2 plan was read against its
figures. Release 2 is built on the schematic in ``signoff/release2.toml`` and
``signoff/release2_operating_point.toml``, beside release 1, which stays the
product until release 2 meets every row that release 1 meets. Rows named below
without a configuration are release 2's.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The network loads the single-stage OTA to a loop gain of about 45, so
       the gain follows Gm and falls 0.65 to 0.84% from CM 0.5 to 1.1 V.
     - major
     - A Miller driver after the output chopper; the DC loop gain is
       69.5 dB or more.
     - ``gain_cm_shift`` and ``loop_gain`` rows
   * - R23
     - With res high at 105 C and 1.62 V the in-band noise of release 1
       reads 207 nV/rtHz.
     - major
     - The fourth locked corner ``hot_res_high``, and a network three times
       lighter (Rin 125 kOhm, Rf 2.5 MOhm) with about 1.2 times the resistor
       area.
     - ``noise_in_band`` at four corners in both configurations; release 1's
       miss is listed in ``signoff/pending``
   * - R24
     - Up to 210 mV pp of chop ripple behind 2.5 MOhm; a sampling input of
       more than 0.05 to 0.17 pF a side moves the gain by 2%.
     - major
     - The driver, the ripple-reduction loop and a 25 kOhm filter.
     - ``ripple``, ``ripple_sine``, ``adc_sampling_load`` and
       ``adc_sample_error`` rows
   * - R25
     - The model's chop clock ran at 50.11 us.
     - minor
     - The clock's four waits add up to exactly 50 us, and the self-check
       measures every period.
     - model self-check in Icarus and Verilator; ``make model-records``
   * - R26
     - Every model instance drew the same noise, and the model accepted any
       supply, CM and swing without a word.
     - minor
     - The seed mixes in the instance's path; warnings for the supply above
       its range, the input CM outside it and the output at its swing, where
       it is clipped.
     - model self-check cases (two instances, three warnings, clipping)
   * - R27
     - A 50 mV CM tone at 20 kHz moves the offset by up to about 110 uV at
       3 sigma, and a tone near 20 kHz beats in the band; the datasheet gave
       only the worst shift.
     - major
     - No circuit change; the datasheet gives the signed offset as mean and
       3 sigma at both CM ends and four corners, and the beat.
     - ``make cm-tone`` (``doc/cm_tone.rst``); the ``cm_beat`` run of
       ``characterization/loads.toml``
   * - R28
     - Bulk-source forward bias reaches 385 mV at -40 C, where the row only
       looks at 105 C.
     - minor
     - No design change; the datasheet gives the bias and the current at
       -40, 27 and 105 C.
     - junction bench swept in temperature (datasheet, Input junctions)
   * - R29
     - A stopped clock is silent: both phases low give about minus the
       input, ph1 held gives the OTA's raw offset.
     - major
     - The datasheet says so; release 2's RRL has ``hold``; the clock-loss
       flag is planned with the clock generator.
     - ``stopped_clock`` run of ``characterization/loads.toml``; ``hold`` in
       every static-clock bench of release 2
   * - R30
     - The OTA's unsplit pairs are drawn with opposite current directions and
       without dummies.
     - major
     - Planned for the OTA's redraw: one orientation, ABBA pairs with dummies,
       a and b alternating outside from row to row.
     - planned, with the redrawn OTA
   * - R31
     - ``layout/ota.tcl`` is a general placement and channel router, and
       half the OTA lies outside any tap ring.
     - major
     - Planned for the OTA's redraw: a hand-placed script in rows, as
       ``layout/chopper_in.tcl``.
     - planned, with the redrawn OTA
   * - R32
     - Magic's extraction misses most of the input wells' sidewall
       capacitance; the replicas are not quad-like units.
     - major
     - Planned for the OTA's redraw: the kit's n-well diode of each input
       well added to the simulated netlist, and quad-like replicas.
     - planned, with the redrawn OTA
   * - R33
     - A plain Miller stage with p2 at three times the crossover leaves about
       40 degrees at fast_hot.
     - critical
     - A 12.2 pF Miller capacitor with 56 kOhm of nulling resistance a side,
       sized on the feedback factor of about 1/7 that the network's band
       limit leaves above 20 kHz.
     - ``pm_diff``, ``pm_cm`` and ``pm_cm1`` rows, four corners, both CM
       ends, with the filter and the ADC load
   * - R34
     - An RRL that senses the output voltage turns the signal into a
       sawtooth of about 47 mV at full scale.
     - major
     - Current sensing through 0.1 pF into the integrator's virtual ground,
       f_u near 245 Hz.
     - ``ripple_sine`` row; ``adc_sample_error`` row with a full-scale step
   * - R35
     - With the choppers static the RRL has no DC feedback and rails.
     - major
     - ``hold`` shorts the integrating capacitors and ties the injection's
       gates; benches with static choppers assert it, and the chopped
       benches release it at 60 or 100 us and read once the ripple has
       settled.
     - ``rrl_settling`` row; every static-clock bench of release 2
   * - R36
     - The RRL's injection must cover Gm1 Vos1 with an output resistance of
       ten times stage 1's, and the power budget is tight.
     - major
     - A cascoded injection of +-0.6 uA a side, and stage 1 lowered from
       17.3 to 11.4 uA at tt.
     - ``stage1_gain`` row; ``power`` row and the per-block currents of the
       power bench
   * - R37
     - A bare 20 kOhm filter folds about eight times the white noise into an
       80 kS/s sampler's band.
     - major
     - The band limit is taken in the network: Cf across Rf puts a pole
       near 22 kHz on the signal and the noise gain, and Cin is five Cf, not
       twenty.
     - ``noise_sampled`` row

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Phases high for unequal times leave part of the OTA's own offset in
       every whole-period average; no document asked for equal phases.
     - major
     - The datasheet and README require equal phases from a divider.
     - Datasheet, Pins and Conditions; no bench
