Design failures
===============

Each failure met while the first cut was built, with its cause and fix.

The figures below were read from schematic runs of single blocks or benches
at one corner (``make sim`` or ``signoff sim`` at tt unless a corner is named)
while each fix was made, on the design as it stood then. They are a record
of the cause, not results of this commit; the results are in the README,
from ``signoff run``.

OTA
---

PPF loop gain above one
   With M6's gate on the ibias node (0.45 V, near threshold), gm4 r6 was 0.75,
   alpha 0.93 and the PPF loop gain 1.6, so the loads latched. M6 now has its
   own bias vb1 at 0.73 V and sits in triode at 6/1, which gives a loop gain
   near 0.78.

Underdamped FVF shunt loop
   With M1 at 20/2 the impedance at P peaked near 11 MHz, about 38 degrees of
   margin. M1 is now 40/4, whose gate capacitance at Ra damps the loop
   (62 to 77 degrees).

Drain headroom of M2 at fast_hot
   A 20 um native follower for vcr has a Vgs near 0.02 V at ff and 105 C,
   which left 81 mV across M2. The follower is now 2 um wide, leaving 0.18 V.

Noise from the I_B sinks
   The sinks set the OTA noise at 123 nV/rtHz. They are now two long devices
   in series on vb1, which took the OTA alone to 100 nV/rtHz at tt.

Device bins
   nfet_03v3_nvt has no model above L = 0.9 um and nfet_01v8_lvt none at
   L = 40 um; ngspice stops with "could not find a valid modelname". Some
   multi-finger pfet_01v8 sizes at L = 2 to 4 um stop with "Vsat/Pclm not
   positive". Such devices are now repeated single-finger units, or kept
   inside the binned lengths.

Core rail stack at slow_cold
   The replica of M1 was a pfet diode, so cr sat a full pfet Vsg above P.
   At slow_cold, 1.62 V and CM 1.1 V that left MRS 102 mV below saturation
   and the replica current fell from 125 to 47 nA. No size of that diode
   fits, because an lvt pfet needs about 0.6 V there. The diode is now a
   native device MR matched to the follower MF, in series with RR, so vcr
   sits above P by RR's drop alone.

M1 into triode at fast_hot
   With M1's bulk on vcr, M1 and M2 share the window between vcr and P,
   and at fast_hot the window is about 50 mV wide. Raising vcr saved M1 and
   pushed M2 into triode (19 mV above vdsat). M1's bulk now sits on vdd, and
   the body effect raises its Vsg by enough to give both devices room.

Standard-threshold M1 tried
   A pfet_01v8 M1 had the same effect on M2 at fast_hot, but at slow_cold
   its Vsg pulled Ra down to 15 mV, which starved the I_B sinks and cut M1's
   current from 3.8 to 0.4 uA. M1 stays lvt.

Replica feed under mismatch
   MRS and the M1 headroom moved by 20 to 26 mV (one sigma) over 20
   samples, which took M1 to 48 mV at slow_cold. The bias cell's pfet
   mirrors (2/4) and the OTA's vfb and vb1 mirrors (1/4 and 0.8/4) work in
   weak inversion, where a small area gives several percent of current
   mismatch. They are now 4/8, 4/16 and 3.2/16, and the spread is 10 to
   15 mV.

Bias stuck low with large mirrors
   With bias mirrors of 8/16, the 1 ms supply ramp at slow_cold left the
   beta multiplier in a second, low state of 0.17 uA, while the 10 us ramp
   reached 0.74 uA. The start-up injector lets go before the larger gates
   have charged. At 4/8 both ramps settle within 4 us, and the mismatch
   spread is nearly the same.

Follower and replica at different finger widths
   With MF in 10 um fingers and MR as one 2.8 um finger, their Vgs differed
   by 44 mV at fast_hot at equal current density, which raised vcr there by
   the same amount. MF is now 30 fingers of 2.7 um, the width of MR.

FVF shunt loop with the larger core current
   With M2 doubled, M1 carries more current and its gm rose, and the
   margin at the P and Q nodes fell from 64 to 59 degrees at slow_cold and
   CM 1.1 V. M1 is now 60/6 at the same W/L, whose larger gate capacitance
   at Ra gives 70 degrees with the same headroom.

OTA noise in the band
   The in-band estimate read 199 nV/rtHz at fast_hot and CM 1.1 V, with
   140 from the network and 139 from the OTA. The OTA's largest share came
   from M2 and its sinks, whose noise reaches the input through M3's source.
   M2 is now 300/1 like M3 and carries twice the current, and Rin is
   400 kOhm. The estimate then reads 173.

Feedback network
----------------

Feedback factor rising at high frequency
   With Cf near C_Rf/6 alone, the feedback factor rose 5 to 12 times above
   its DC value, which would have pushed the crossover past 1 MHz. A
   compensating capacitor of 34 pF was added so that the capacitive divider
   matches the resistive one.

Closed-loop peaking
   With Cf of 1.1 pF the distributed Rf string let the closed-loop gain peak
   37% at 10 kHz. Cf is now 1.8 pF.

Noise at 20 kHz twice too high
   The first network placed the 34 pF from each sum node to vss. The signal
   gain then fell with Rf and Cf from 8.7 kHz, and was 10.5 at 20 kHz, so the
   static noise bench read 263 to 333 nV/rtHz against 200. The 34 pF now sits
   across each Rin, which makes Rin Cin match Rf Cf. The gain and the
   feedback factor are flat past 20 kHz and the bench reads 112 to 142
   nV/rtHz at tt.

Ripple filter pole
   With 2.2 pF across the outputs the filter's own poly capacitance (1.6 pF a
   line) moved the pole to 9.16 kHz. The capacitor is now 1.95 pF and the pole
   is at 9.86 kHz at tt.

CMFB and bias
-------------

CM loop margin with the real OTA
   The lag-lead zero at 25 kHz was sized against a stand-in output stage with
   2 uA sinks. The OTA's cmc sinks carry 0.58 uA, so the CM loop crossed over
   at 20 kHz with 51 degrees. CZ is now 100 x 100 um, which puts the zero near
   6 kHz and gives 78 degrees.

CM loop with the averaging resistors
   The end capacitance of the averaging resistors made a pole near 100 to
   150 kHz, and the first CM loop had 14 degrees. Capacitors across the
   averaging resistors (CFA, CFB) remove the pole.

CMFB offset
   The degenerated error pair amplified the tail, load and mirror mismatch, to
   24 mV of CM error (one sigma). One shared tail with split degeneration,
   long narrow loads and a larger pair give 11 mV.

Simulator mode
   signoff runs ngspice with ``ngbehavior=hsa``, and the bias current differed
   by 10% from a plain ngspice run. Block runs now use the same start-up file,
   and the bias resistor was retuned in that mode.

Layout
------

Model bins of split devices
   The first drawn OTA read 2.7 dB less open-loop gain extracted than on
   its schematic. Magic extracts every unit of a split device as its own
   instance, and ngspice picks the BSIM4 bin from each instance's width, so
   halves of M7 (5.45 um), M5 and M13 (4.75 um) and the sinks (4.3 um)
   fell into narrower bins than the whole devices and alpha dropped. M4, M7,
   M5 and M13 are now sized so that every half is at least 7 um, the sinks
   are drawn whole as ``MAa MAb MA2b MA2a``, and MF and MR use 4 um fingers.
   The extracted gain is now within 0.3 dB of the schematic.

Clock coupling in the input chopper
   The first clean chopper layout gave 4.4 uV of offset at tt with no
   mismatch. The ph1 inverter sat next to op's switch and the ph2 inverter
   next to on's, so op and on saw about 0.09 fF of unequal clock coupling,
   about 0.23 fC at each edge. Tap bars and vss lines now shield the
   outputs from the phase lines, and the offset is 0.05 uV.

Unequal a and b wiring in the OTA
   The first OTA wiring left fa and fb 25% apart in capacitance, because
   every riser and gate contact sat on one side of its unit and the tracks
   were in name order. Risers, gate contacts and tracks are now mirrored
   about the axis, and every a/b pair is within about 2% (ma/mb moved from
   5.2% to 0.8% once ra and rb took the tracks next to vb1 and vss).

Magic batch errors
   Magic exits 0 after a Tcl error in a batch script. Both scripts now
   stop with exit status 1 on an error, and the make rule deletes the GDS
   first and fails unless it was written again.

Wrong width on the drawn MF in plain ngspice
   A deck run without signoff's start-up file stops with "could not find a
   valid modelname" for MF (120 um in 30 fingers), because plain ngspice
   bins by total width and the native bins end at 101 um. signoff runs
   ngspice with ``ngbehavior=hsa``, which bins by finger width; a deck run
   by hand needs the same setting.

Layout extraction and the schematic netlist
   A ``[[cell]]`` layout key in a configuration whose ``[library]`` names a
   netlist is ignored without a word, so the first runs with the layout key
   still simulated the schematic. Both drawn cells now empty their
   ``netlist`` key in ``signoff/twiba.toml``.

Benches
-------

Bulk current read at one point only
   A DC sweep keeps device parameters such as ``[ibs]`` only when they are
   saved before the sweep, so the junction bench first read the reverse
   leakage at the last point (0.28 nA). It now saves them and reads 7.3 nA.

Node table taken for a record
   ngspice prints its initial node voltages, and a node named ``cm`` looked
   like an offset record. Every record tag now ends in a colon.

Settling rounded to zero
   signoff takes a figure under 0.5 us against a 500 us limit as a missing
   unit prefix, so the bias start-up bench rounds settling up to whole
   microseconds.

alpha rows sampled at typical only
   signoff draws mismatch samples at the typical corner unless a row names
   its corners, so ``signoff/ota_alpha.toml`` (since replaced by
   ``signoff/operating_point.toml``) first ran its 20 samples at tt
   alone, while the porting note gave figures for all three corners from
   ``signoff sim`` runs. Both rows now name tt, slow_cold and fast_hot, and
   ``signoff run signoff/ota_alpha.toml`` makes 60 runs a row.

Two-point AC run with one point
   ngspice 45 returns a single point for ``ac lin 2 1 20k``, so the noise
   bench found no 20 kHz admittance to read C_in from. It now asks for
   three points.

Noise vectors taken as figures
   Printing the per-device noise vectors put lines of the form
   ``onoise_rsource_p = (...)`` in the run log, which signoff reads as
   figures without a value. The bench now writes the noise plot to a file
   beside the log, and ``measure.tcl noise_split`` reads it there.

Model
-----

AC list in a control block
   ngspice 45 refuses ``ac list`` inside ``.control``, so the first block run
   of the model bench measured nothing. It now sweeps by decade and reads each
   figure with ``meas ac ... find ... at=``.

Half circuit blind to one-sided slips
   The model is one half of the differential circuit, and its first block run
   read only the p side of the network. A Cc left at half its value on the n
   side then moved neither the model nor its gain against the transistors.
   Every network and filter parameter is now read on both sides, the model
   takes the mean, and the bench prints the largest difference
   (``model_halves``). The ``fbnet_cc_half`` fault reads 39.1 to 40.8% over
   the three corners (the faults check of the fresh-clone CI run of 54df9f6).

Unequal chop phases in the self-check
   The model's own bench first used the fixture's clock, whose ph1 is 0.22 us
   longer than ph2. That leaves about 0.4% of the chopped offset square wave in a
   whole-period average (110 uV at the output for a 1 mV OTA offset), which
   the check took for an error. The self-check now runs equal phases, and the
   agreement bench keeps the fixture's clock so both sides see the same
   residue.

Noise density passed twice
   Verilator refuses a parameter set twice in one instance, which Icarus
   accepts with the last value. The generated parameter file now carries the
   noise density in its own macro.

Common-mode tone at the chop frequency
   A 20 kHz common-mode tone on the inputs moves the offset by up to
   1.5 mV per volt of tone at the worst of 20 samples (``make cm-tone``).
   The in-phase part is random over the samples and falls as 1/k with the
   harmonic, which points at the OTA's common-mode rejection under device
   mismatch rather than at a layout asymmetry. No cheap change was found,
   so the datasheet gives the figure, and the shunt lines need common-mode
   filtering where such a tone is present.

Model clock and levels
   The model's chop clock had a fifth wait of 20 ns in its loop, so its
   period was 50.11 us and the model bench's "whole" chop periods were not
   whole. The loop now has four waits of exactly 50 us, and the self-check
   measures every period. The release-1 levels bench set the inputs only
   when the level changed, so they sat at 0 V until 400 us and the 0 mV level
   ran at an input CM of 0 V, held at the range's end. The inputs are now set
   from time 0.

Release 2
---------

Driver compensated on the wrong feedback factor
   The first driver (3 pF of Miller capacitance, 40 kOhm of nulling
   resistance) was sized on a flat scratch network and kept 59 degrees or
   more there. On the release-2 network, whose Cin is five Cf for the band
   limit, the feedback factor rises from 1/21 below 20 kHz to about 1/7
   above, and the margins fell to 22 to 35 degrees with the crossover near
   300 kHz. The Miller capacitor is now 12.2 pF with 56 kOhm, sized on 1/7.

Driver current following the CM sinks
   With the driver's sinks on two different CM controls, the driver's current
   followed the OTA's CM sink current under mismatch, and the differential
   margin spread by 7 degrees at one sigma. All sinks now hang from the
   driver's own CM input, and the stage-1 CM diode was made smaller; the
   spread fell to 4.5 degrees.

Demodulator charge injection in the RRL
   The first RRL used ``chopper_in`` as its demodulator. Its larger switches'
   charge-injection mismatch, integrated, left up to 8.1 mV pp of ripple
   over 20 samples on release 1's loop at tt. Minimum switches of its own
   brought it to 5.6 mV, and the integrator's own offset then set the worst
   sample (12.8 mV in release 2). A 160/8 input pair with loads of four
   long devices in series cut the integrator's offset from 1.12 to 0.31 mV
   at one sigma, and the ripple row now holds.

Network band limit and the sampler
   A 2 pF sampler at 80 kS/s behind 25 kOhm moves the mean gain by about
   R f_s C_s plus what each kick has not recovered by the end of tracking. A
   filter capacitor big enough to band-limit the noise for the sampler (about
   400 pF with 15 kOhm) is too big, and 40 to 80 pF failed the gain shift.
   The band limit is now in the network (Cf across Rf, a pole near 22 kHz),
   and the filter keeps 10 pF across the outputs.

OTA input capacitance under a one-sided fault
   The release-2 noise bench first read each OTA input's capacitance from
   the admittance behind its own 0 V source, with the loop closed. With one
   Miller capacitor at half its value the two inputs no longer swing in
   antiphase, one side read -0.57 pF, the noise measurement refused it, and
   the model bench stopped before it could print the halves' mismatch. The
   bench now reads the differential admittance of the two sources, which
   stays right when the halves differ.

Sampling ADC and the RRL
   With the RRL running, a 2 pF sampler at 80.4 kS/s reads the gain 0.71% high
   at tt and a sample lands 13.6 mV off at slow_cold, against 0.5% and 10 mV.
   Holding the RRL for the whole run changes the gain shift little (0.68%
   against 0.71% at tt): each track pulls ampp - ampn down about 18 mV through
   the 25 kOhm filter, the main loop overshoots by 4 to 5 mV, and the track
   ends with ampp still 2.6 to 3.6 mV high. The sample error comes from the
   full-scale step, whose charge reaches the RRL's sense capacitors across a
   chop edge; the integrator jumps and leaves a decaying square wave of about
   7 mV at tt and 14 mV at slow_cold, where the RRL is fastest (354 us).
   Three attempts, schematic, OTA and input chopper extracted, no mismatch:

   - 15 pF across the outputs: gain shift 0.19 to 0.39% at the four corners,
     sample error 15.2 mV at slow_cold (20 pF: 10.2 mV at tt).
   - 20 pF across and the RRL's integrating capacitors doubled to 8 pF: 0.54%
     and 11.0 mV at slow_cold.
   - 15 pF across and 10 pF of integration: both ADC rows met at every corner
     (0.39% and 9.55 mV at worst), but the slower RRL has not settled by the
     offset bench's first window, and the ripple row reads up to 18.4 mV at
     tt (3 of 20 samples over 10 mV).

   The design stays as it was, and both ADC rows are listed in
   ``signoff/pending`` with these figures. A step's share of ripple goes as
   T/(4 tau), so the RRL must be slow for the step and fast for the start;
   a sense window gated to the chop edges, or an RRL that runs fast after
   hold is released and slow afterwards, would part the two, and both need a
   timing signal that the cell does not have yet.
