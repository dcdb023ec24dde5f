# TWIBA

TWIBA is a chopper-stabilized, fully differential instrumentation amplifier IP on SKY130 for per-rail power telemetry. It reads a shunt drop of up to ±25 mV at an input common mode of 0.5 to 1.1 V, amplifies it by 20 V/V over a 1 kHz band and drives the telemetry ADC, from a 1.62 to 1.98 V always-on rail. Its core is the bulk-driven super class-AB adaptive-biasing OTA of Pandey, Bhadauria and Singh (Bulletin of Electrical Engineering and Informatics, 2024), carried from ±0.25 V and nanoamps to 1.8 V and microamps, with a fully differential output and continuous-time CMFB.

```
        Rin||Cin       ┌────────────┐   ┌───────┐   ┌─────────────┐  ampp   ┌───────────────┐
 inp ───/\/\──── sump ─►│ chopper_in │──►│  ota  │──►│ chopper_out │──┬─────►│ ripple_filter │──► outp
 inn ───/\/\──── sumn ─►│            │──►│ (vcr) │──►│             │──┼──┬──►│               │──► outn
                        └─────▲──────┘   └─▲───▲─┘   └──────▲──────┘  │  │   └───────────────┘
                              ph1,ph2      │   │cmc        ph1,ph2   Cc  Cc ampn
 Rf||Cf: ampn → sump         bias ─────────┘   └──── cmfb ◄── ampp, ampn, vocm
         ampp → sumn
```

Both choppers sit inside the resistive feedback network, so the resistors see DC and the OTA sees the signal at 20 kHz. The OTA's offset leaves the output chopper as a 20 kHz square wave at ampp/ampn, which the RC ripple filter reduces before the ADC. The ADC averages whole chop periods.

## Results

Release 1, drawn above, is the product. Every row of the specification and of the project is given below as its worst case over the four corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, −40 C, res and cap high), fast_hot (ff, 1.98 V, 105 C, res and cap low) and hot_res_high (ff, 1.62 V, 105 C, res and cap high), at input CM 0.5 and 1.1 V where the row says so, and over 20 fixed-seed mismatch samples where it has samples. The figures come from `signoff run signoff/twiba.toml` (and the other configurations named) in the fresh-clone CI run of commit 80bf537, on 2026-12-24. In the `twiba` rows the OTA and the input chopper are their extracted layouts (Magic, capacitance only), and the other cells are schematic netlists with junction areas and estimated wire loads. The `operating_point` rows read device operating points, so that configuration keeps every cell a schematic. The model row compares the real-number model with the transistors at the same corner.

| Row | Limit | Figure | Where | Netlists | Status |
|---|---|---|---|---|---|
| function_tt: transfer error over ±25 mV, chopping, typical | ≤ 2 % | 0.55 % | tt, CM 1.1 V | extracted core | met |
| function: transfer error over ±25 mV, chopping | ≤ 2 % | 0.71 % | hot_res_high, CM 1.1 V | extracted core | met |
| offset_cm_low: residual offset, CM 0.5 V, 3σ | ±100 µV | −17.2 µV | hot_res_high | extracted core | met |
| offset_cm_high: residual offset, CM 1.1 V, 3σ | ±100 µV | 14.5 µV | slow_cold | extracted core | met |
| gain: closed-loop gain, chopping | 19.6 to 20.4 | 19.86 to 20.04 | hot_res_high, CM 1.1 V | extracted core | met |
| cmrr: DC CMRR, CM 0.5 to 1.1 V, every sample | ≥ 80 dB | 90.6 dB | fast_hot | extracted core | met |
| pm_diff: differential loop phase margin, choppers static | ≥ 55° | 73.0° | fast_hot, CM 0.5 V | extracted core | met |
| pm_cm: common-mode loop phase margin, choppers static | ≥ 55° | 74.9° | hot_res_high, CM 0.5 V | extracted core | met |
| noise: input-referred at 20 kHz, .noise, choppers static (an estimate) | ≤ 200 nV/√Hz | 155 nV/√Hz | hot_res_high, CM 1.1 V | extracted core | met |
| startup: output average within 1% after a 10 µs ramp | ≤ 500 µs | 240 µs | slow_cold, CM 0.5 V | extracted core | met |
| power: supply power at typical | ≤ 45 µW | 39.1 µW | tt | extracted core | met |
| junction: bulk-source forward bias at 105 C, CM 0.5 to 1.1 V | ≤ 300 mV | 173 mV | slow_cold process | extracted core | met |
| bias_startup: bias within 5% after 10 µs and 1 ms ramps | ≤ 500 µs | 4 µs | slow_cold | schematic (bias cell) | met |
| model_gain: model against transistors, closed-loop gain | ≤ 0.5 % | 0.15 % | hot_res_high | model and extracted core | met |
| gain_1k (project): gain at 1 kHz through the filter | 19.6 to 20.4 | 19.83 to 20.01 | hot_res_high, CM 1.1 V | extracted core | met |
| pm_inner (project): FVF shunt and mirror loops, estimate from the driving-point impedance | ≥ 55° | 69.0° | slow_cold, CM 0.5 V | extracted core | met |
| noise_in_band (project): in-band estimate, see below | ≤ 200 nV/√Hz | 207 nV/√Hz | hot_res_high, CM 1.1 V | extracted core | **missed**, pending |
| gain_full_scale (project): chopped gain at ±25 mV under mismatch, every sample | 19.6 to 20.4 | 19.77 | slow_cold | extracted core | met |
| model_halves (project): the two halves of the network and filter in the model's block runs | ≤ 0.1 % | 0 % | every corner | schematic network | met |
| alpha (project, `signoff/operating_point.toml`): gm7/gm4 of the PPF pair, every sample | 0 to 1 | 0.71 to 0.83 | slow_cold, 1.62 V | schematic | met |
| ppf_loop (project): (gm7/gm4)(1 + gm4 r6), every sample | 0 to 1 | 0.77 to 0.89 | slow_cold, 1.62 V | schematic | met |
| headroom_m1 (project): M1a/M1b above vdsat, every sample, vdd 1.62 and 1.98 V | ≥ 50 mV | 64 mV | slow_cold, CM 1.1 V, 1.62 V | schematic | met |
| headroom_mrs (project): MRS above vdsat, every sample, vdd 1.62 and 1.98 V | ≥ 50 mV | 119 mV | slow_cold, CM 1.1 V, 1.62 V | schematic | met |
| open_loop_gain (project, `signoff/ota.toml`): the OTA alone | ≥ 50 dB | 58.2 dB | hot_res_high | extracted OTA | met |
| ron (project, `signoff/chopper_in.toml`): input chopper at 0.9 V | ≤ 20 kΩ | 12.6 kΩ | slow_cold | extracted chopper | met |
| offset stretch, CM 0.5 and 1.1 V, 3σ | ±30 µV | −17.2 µV | hot_res_high | extracted core | met (stretch) |
| cmrr stretch | ≥ 90 dB | 90.6 dB | fast_hot | extracted core | met (stretch) |

Both drawn cells are clean in the kit's KLayout deck and in Magic's full rules, and match their schematics in netgen (`signoff/ota.toml` and `signoff/chopper_in.toml` end in SIGNOFF PASS). The OTA is 43,121 µm² with 2.6 pF of extracted wiring, and the input chopper 255 µm² with 50 fF. `signoff/twiba.toml` ends in SIGNOFF OPEN: the one row it misses, `noise_in_band` at hot_res_high, is in `signoff/pending`. Release 1 meets it at the other three corners (175 nV/√Hz at worst, fast_hot); at hot_res_high the network's resistors, hot and high, give about half of it. Release 2's lighter network is the repair, and it meets the row at every corner (below).

Both noise rows are estimates, because ngspice has no periodic noise analysis. The `noise` row is the specification's: `.noise` at ampp/ampn at 20 kHz with the choppers held in ph1, referred to the input. At 20 kHz the 34 pF across each Rin shunts the network's resistors, so that row shows the OTA's chopped noise but understates the resistors' share in the signal band. The `noise_in_band` row is our in-band estimate from one `.noise` run at outp/outn: the feedback network's devices at 1 kHz, every other device at 20 kHz, each referred to the input by the gain at its own frequency. Two terms that `.noise` cannot give are added in RSS: the shot noise of the bulk-driven junctions through Rin, from the current of the 0 V sources in front of the OTA inputs, and the input chopper's switched OTA input capacitance, measured in the same deck. The inner-loop margin is estimated from the steepest fall of the phase of the node impedance at the OTA's P, Q, fa and fb nodes, read as a second-order loop.

The corners were also crossed outside CI: `make crossings` ran each block's shortest bench at ss, −40 C, 1.62 and 1.98 V; ff, 105 C, 1.62 V; ff with res and cap high; and ss with res and cap low. Every one of its 58 rows was met on release 1's schematic (record in `doc/crossings.rst`, with its date). The crossings have not been run on release 2's new cells.

The open items, with their reasons, are in `signoff/pending`, which CI prints. For release 1 they are the in-band noise at hot_res_high and a sampling ADC input: only 0.05 to 0.17 pF of sampling capacitance a side keeps release 1's gain within 2% (`make adc-load`), so with release 1 a sampling ADC needs a buffer.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics with their curves, the ADC interface, the common-mode tones, the input junctions, what a stopped clock does, and the model.

## Release 2

Release 2 takes the drawn OTA as its first stage and moves the loop gain, the ripple and the output's drive out of it:

```
        Rin||Cin       ┌────────────┐  ┌───────┐ ota_p ┌─────────────┐ drv ┌────────┐  ampp  ┌────────────────┐
 inp ───/\/\──── sump ─►│ chopper_in │─►│  ota  │──┬───►│ chopper_out │────►│ driver │──┬────►│ ripple_filter2 │──► outp
 inn ───/\/\──── sumn ─►│            │─►│       │──┼┬──►│  (crossed)  │────►│ (Cm,Rz)│──┼┬───►│                │──► outn
                        └────────────┘  └───▲───┘  ││   └─────────────┘     └─▲───▲──┘  ││ ampn └────────────────┘
 Rf||Cf (fbnet2): ampn → sump, ampp → sumn  │cmc1  └┴──── rrl (injection) ◄───┼───┼─────┴┴──── rrl (sense)
                                            └─────── driver (stage 1 CM) ◄──┘   └── cmfb ◄── ampp, ampn, vocm
```

- `fbnet2`: Rin 125 kΩ (four strings of ten res_high_po units) and Rf 2.5 MΩ (two strings of 100), so Rf/Rin is 20 by construction. Cf (4.5 pF) across Rf puts a pole near 22 kHz on the signal and on the noise gain, the band limit that an 80 kS/s sampler needs; Cin is five Cf.
- `driver`: a common-source pfet a side with a 12.2 pF Miller capacitor and 56 kΩ of nulling resistance, its output CM set by release 1's `cmfb`, and stage 1's CM control, which senses the driver's gates and drives the OTA's MC sinks. The output chopper's outputs are crossed, the loop's only crossing, because the driver inverts.
- `rrl`: the ripple-reduction loop after Wu, Makinwa and Huijsing (IEEE JSSC, 2009). 0.1 pF sense capacitors into an integrator's virtual ground, a demodulator on ph1/ph2, and a cascoded injection of up to ±0.6 µA a side into stage 1's outputs, ahead of the output chopper. `hold` shorts the integrating capacitors and stops the injection.
- `ripple_filter2`: 25 kΩ a line and 10 pF across the outputs.
- `bias2`: release 1's beta multiplier with four legs; stage 1 runs at 11.4 µA where release 1's OTA took 17.3 µA.

Release 2 is judged in `signoff/release2.toml` and `signoff/release2_operating_point.toml`, beside release 1. Its rows repeat every locked limit and every project row of release 1, and add its own. Figures from the same fresh-clone CI run, schematic netlists but the extracted OTA and input chopper, worst of four corners:

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt, function: transfer error over ±25 mV, chopping | ≤ 2 % | 0.059 % (tt), 0.066 % | slow_cold, CM 1.1 V | met |
| gain: closed-loop gain, chopping | 19.6 to 20.4 | 19.988 to 19.992 | slow_cold, CM 1.1 V | met |
| offset_cm_low, offset_cm_high: residual offset, 3σ of 20 samples, RRL settled | ±100 µV (stretch ±30) | −15.8 µV, −10.3 µV | tt | met |
| cmrr: DC CMRR, every sample | ≥ 80 dB (stretch 90) | 91.8 dB | tt | met |
| pm_diff: differential loop, filter and ADC load | ≥ 55° | 70.0° | fast_hot, CM 0.5 V | met |
| pm_cm: driver's CM loop through cmfb | ≥ 55° | 64.9° | fast_hot, CM 0.5 V | met |
| pm_cm1: stage 1's CM loop | ≥ 55° | 115.8° | slow_cold, CM 1.1 V | met |
| pm_inner: stage 1's inner loops | ≥ 55° | 67.7° | slow_cold, CM 0.5 V | met |
| noise: input-referred at 20 kHz (an estimate) | ≤ 200 nV/√Hz | 185 nV/√Hz | hot_res_high, CM 1.1 V | met |
| noise_in_band: in-band estimate | ≤ 200 nV/√Hz (aim 150) | 188 nV/√Hz | hot_res_high, CM 1.1 V | met (aim missed at hot_res_high, CM 1.1 V) |
| noise_sampled: output noise folded at 80 kS/s, input-referred (an estimate) | ≤ 200 nV/√Hz | 176 nV/√Hz | fast_hot, CM 1.1 V | met |
| startup: output within 1% after a 10 µs ramp, hold released at 60 µs | ≤ 500 µs | 340 µs | slow_cold, CM 0.5 V | met |
| power: supply power at typical | ≤ 45 µW (aim 42) | 41.6 µW | tt | met |
| junction: forward bias at 105 C | ≤ 300 mV | 151 mV | slow_cold process | met |
| bias_startup: four bias legs within 5% | ≤ 500 µs | 4 µs | slow_cold | met |
| model_gain: release-2 model against transistors | ≤ 0.5 % | 0.0022 % | slow_cold | met |
| model_halves: halves of network, filter and Miller branch | ≤ 0.1 % | 0 % | every corner | met |
| gain_1k: gain at 1 kHz through the band limit and filter | 19.6 to 20.4 | 19.94 | hot_res_high, CM 1.1 V | met |
| gain_full_scale: chopped gain at ±25 mV, every sample | 19.6 to 20.4 | 19.989 | tt | met |
| loop_gain: DC loop gain, choppers static | ≥ 60 dB | 69.5 dB | slow_cold, CM 1.1 V | met |
| stage1_gain: stage 1 into the driver, RRL attached | ≥ 60 dB | 61.3 dB | slow_cold, CM 1.1 V | met |
| gain_cm_shift: gain change from CM 0.5 to 1.1 V | ≤ 0.1 % | 0.017 % | tt | met |
| ripple: outp − outn pp, no input and ±25 mV, every sample | ≤ 10 mV (aim 5) | 3.7 mV | tt | met |
| ripple_sine: under a full-scale 1 kHz sine, less its fit | ≤ 10 mV | 3.5 mV | hot_res_high | met |
| rrl_settling: ripple envelope overshoot after a 3 mV offset step | ≤ 10 % | 0 % | every corner | met |
| surge_recovery: back within 1% after ±100 mV for 300 µs | ≤ 500 µs | 300 µs | tt | met |
| adc_sampling_load: mean gain moved by a 2 pF sampler at 80.4 kS/s | ≤ 0.5 % | 0.71 % | tt | **missed**, pending |
| adc_sample_error: each sample from its ideal, with a full-scale step | ≤ 10 mV | 13.6 mV | slow_cold | **missed**, pending |
| alpha, ppf_loop (`release2_operating_point`), every sample | 0 to 1 | 0.89, 0.94 | slow_cold, 1.62 V | met |
| headroom_m1 (`release2_operating_point`), every sample | ≥ 50 mV | 9.0 mV | slow_cold, CM 1.1 V, 1.62 V | **missed**, pending |
| headroom_mrs (`release2_operating_point`), every sample | ≥ 50 mV | 234 mV | slow_cold, CM 1.1 V, 1.62 V | met |

The planted faults `driver_miller_half` (one Miller capacitor at half its value, caught by `model_halves`) and `rrl_demod_phases_crossed` (the RRL's demodulator on the wrong phases, caught by `rrl_settling`) are caught. The sampling-ADC rows are missed after three recorded attempts (`doc/failures.rst`, Sampling ADC and the RRL): a larger filter capacitor fixes the gain shift, but the error after a full-scale step needs a slower RRL, which then does not settle in the ripple row's window.

Release 2 meets every locked limit at every corner, but it does not yet meet every row that release 1 meets: with stage 1 at its lower current, the FVF shunts M1a/M1b fall to 9.0 mV above saturation at slow_cold, CM 1.1 V and 1.62 V in the worst mismatch sample, against 50 mV (release 1: 64 mV). So release 1 stays the product, and release 2's misses are listed in `signoff/pending`. Before release 2 can replace it, the core rail's headroom must be mended at release 2's current, release 2's new cells need their crossings, and the datasheet, its curves and the characterization records must move to release 2.

## Layout

| OTA (`layout/ota.tcl`) | Input chopper (`layout/chopper_in.tcl`) |
|---|---|
| ![OTA layout](layout/ota.png) | ![Input chopper layout](layout/chopper_in.png) |

The OTA's bulk-driven quad sits in one common-centroid row at the top, `D | M3a M2b M3b M2a | M2a M3b M2b M3a | D`, with the replicas M2RP and M2RN beside it. Every half has its own n-well, tapped to its input, and every well has the same size. M1, M4, M7, M5 and M13 are drawn as halves in ABBA pairs with dummies, and the I_B sinks as `MAa MAb MA2b MA2a`, which puts both sides' series pairs on one centroid. Every split device keeps units as wide as its model bin needs, so the extracted OTA simulates like its schematic: the `ota_gain` bench read 60.50 and 60.35 dB at tt on the schematic and the extraction (`signoff sim signoff/ota.toml ota_gain`, with and without `--schematic`, while the OTA was drawn, before the bench's network was set to 400 kΩ). The wells sit at three potentials, vdd, inp and inn. The input chopper's four gates are mirrored about the cell's axis, with the phase lines crossing every switch the same way and shielded from the outputs. The PNGs are made by `make layout-png` (`scripts/layout_png.py`, a KLayout script, because Magic draws almost nothing in its batch mode).

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | always-on rail |
| inp, inn | input | CM 0.5 to 1.1 V, ±25 mV differential | shunt sense lines, 400 kΩ ‖ 34 pF to the virtual ground each |
| outp, outn | output | CM 0.9 V; ±0.5 V differential of signal plus up to 0.21 V peak-to-peak of chop ripple, so about ±0.61 V | ADC input |
| vocm | input | 0.9 V | output CM reference from the ADC, a gate input |
| ph1, ph2 | input | 0/vdd, 20 kHz, non-overlapping, both phases high for equal times | chop clock; straight in ph1, crossed in ph2 |
| hold (release 2 only) | input | 0/vdd | high holds the ripple-reduction loop; asserted while the bias comes up and whenever the clock stops |

The ripple figure is the largest peak-to-peak of outp − outn with no input over the 20 mismatch samples at the first three corners (offset bench, `output_ripple_mv`, in the fresh-clone CI run of 54df9f6, extracted core: 210 mV at fast_hot, CM 1.1 V; hot_res_high reads 138 mV at most). Each output has 2.5 MΩ of ripple-filter resistance in series and about 2 pF across the pair, and is built to drive the ADC's 2 pF a side as a continuous load. The ADC must average whole chop periods, and its input must be continuous-time or buffered: a sampling input that resets 2 pF to vocm before each sample at 40 kS/s reads about 22% low (`make adc-load`, record in `doc/adc_load.rst`, extracted core).

## Supply current

The power benches split the supply current at tt by block, each block from its own 0 V source in its supply line, averaged over four whole chop periods with no input (`benches/power.sp` in `signoff/twiba.toml`, `benches/release2/power.sp` in `signoff/release2.toml`, the fresh-clone CI run). The bias cell's figure includes the currents its legs source into the other blocks.

| Block | Release 1 | Release 2 |
|---|---|---|
| OTA (stage 1) with its core rail | 17.34 µA | 11.37 µA |
| driver with stage 1's CM control | | 5.22 µA |
| ripple-reduction loop | | 2.78 µA |
| bias | 3.12 µA | 3.08 µA |
| CMFB | 1.16 µA | 0.59 µA |
| choppers | 0.03 µA | 0.03 µA |
| total | 21.64 µA (39.0 µW) | 23.06 µA |

The plan's budget puts the OTA at 15 µA and the bias at 2.5 µA; release 1's OTA and bias are over it, which the stretch rows `current_ota` and `current_bias` print. Release 2's driver is 0.2 µA over its 5 µA budget (`current_driver`). The OTA's bulk-driven core alone carries about 10 µA at tt in release 1 (M2 and M3 at 2.5 µA each a side), read from device currents in a scratch `signoff sim` deck on the schematic while the OTA was resized; no committed bench prints it.

## Running it

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells from xschem, draws the OTA and the input chopper in Magic (`make layout`), and runs `signoff run` on each configuration in `signoff/` |
| `make test` | the project's own tests (`tests/run.tcl`), then the same sign-off; this is what `.ci/run` calls |

`make sim BENCH=function CORNER=tt` runs one bench at one corner while designing (`SIM_FLAGS="--samples 0"` drops the mismatch samples); release 2's benches are named with their folder, as `BENCH=release2/function`. Outside CI, `make crossings` rewrites the crossings record `doc/crossings.rst`, `make model-records` the model's long records `doc/model_records.rst`, `make adc-load` and `make cm-tone` the interface records `doc/adc_load.rst` and `doc/cm_tone.rst` (the stopped-clock and CM-beat runs of the datasheet are benches of the same configuration, `characterization/loads.toml`, run with `signoff sim`), `make datasheet-plots` the datasheet's curves from the last `make signoff`, and `make layout-png` the layout pictures.

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, Verilator, tclsh and the SKY130 kit (`sky130A`) under `$PDK_ROOT`, and gnuplot for the datasheet's curves. `.ci/run` installs tcl, make, rsync and gnuplot-nox from Debian where missing, and Debian's xschem, ngspice, magic, netgen-lvs, klayout, iverilog and verilator only where the machine's own builds are missing.

CPU time of one run of each bench at tt, one ngspice thread. Release 1: user time of `ngspice -b` on the run decks of the fresh-clone CI run of commit bd0b773, run one at a time on this machine (8 cores) on 2026-12-24. Release 2: user time of `signoff sim` on one bench at tt on the working tree on 2026-12-24 (the function bench), or the RRL designer's reading of its own runs (ripple, settling, surge). The OTA and the input chopper are extracted in these decks.

| Bench | Release 1 | Release 2 |
|---|---|---|
| function (one CM) | 28 s | 41 s |
| offset (one mismatch sample) | 13 s | about 45 s (7.4 ms, the RRL settles first) |
| startup (one CM) | 7 s | |
| stability (one CM) | 5 s | |
| noise, junction | 2 s each | |
| ripple (sine), rrl_settling, surge | | about 40, 24 and 24 s |
| operating_point, bias_startup, ota_gain (one run) | 1 s each | |
| model (the command at tt) | 28 s | 97 s |

`signoff run` makes 125 runs of `signoff/twiba.toml`, 320 of `signoff/operating_point.toml`, 85 of `signoff/release2.toml` and 320 of `signoff/release2_operating_point.toml` at the four corners, besides the faults. The whole of `.ci/run` took 18 min 19 s on 8 cores (5,919 s of CPU) in the fresh clone of 80bf537, with the planted faults and an empty HOME; the project's own tests take about 3 min of it, half of that the release-2 model's self-check in Icarus.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/twiba.spice`, `spice/twiba2.spice` | the hand-written top levels of release 1 and release 2, which only wire the leaf cells and the ammeters in front of the OTA inputs |
| `layout/` | the Magic Tcl scripts of the drawn OTA and input chopper, and their PNGs |
| `wireload/` | estimated wire loads of each cell, merged only into the simulated schematic netlist; the drawn cells use theirs only in the schematic configurations (operating point, crossings) |
| `benches/`, `benches/release2/` | ngspice decks, one for each row's bench, and the bench-side fixture; release 2's decks in their own folder |
| `signoff/` | sign-off configurations (release 1: `twiba`, `ota`, `chopper_in`, `operating_point`; release 2: `release2`, `release2_operating_point`), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings record, kept out of CI |
| `characterization/` | the configuration of the ADC-load, common-mode tone, CM-beat and stopped-clock runs, kept out of CI |
| `model/` | the real-number SystemVerilog models of release 1 (`twiba.sv`) and release 2 (`twiba2.sv`) with the code they share (`twiba_common.svh`), their self-checking benches, their agreement and record benches, and the configuration of the records |
| `benches/model/` | the model bench's block run and closed-loop decks |
| `scripts/netlist.tcl` | netlists a cell and merges its wire loads |
| `scripts/measure.tcl` | figures from the records that the benches print |
| `scripts/regular_cells.tcl` | generates the regular cells (choppers, fbnet, ripple_filter, fbnet2, ripple_filter2) |
| `scripts/crossings.tcl` | runs the crossings and writes their record |
| `scripts/layout_png.py` | draws the layout PNGs with KLayout |
| `scripts/model_bench.tcl`, `scripts/model2_bench.tcl` | the model benches of release 1 and release 2: block runs, parameters, model and transistors |
| `scripts/model_records.tcl` | the model's 100 ms records and their figures |
| `scripts/characterize.tcl` | figures and records of the ADC-load and common-mode tone benches |
| `scripts/datasheet_plots.tcl` | the datasheet's curves, with gnuplot |
| `scripts/rst.tcl` | the table writer that the crossings and characterization records share |
| `tests/` | tests of the measurement, netlist, crossings, model, characterization and plot scripts, the model's self-check in Icarus and Verilator, and the planted faults |
| `doc/` | datasheet and its curves, porting note, design review, design failures, and the generated records |

Release 2 is kept beside release 1 until it meets every row that release 1 meets, so several release-2 benches repeat a release-1 bench with the release-2 top and `hold` (junction, operating point, start-up, power), and the two models' self-checks and level benches repeat each other's structure. When release 2 replaces release 1, release 1's copies go.

The rrl schematic was placed from a device list by a scratch script, the bias2 schematic was made from bias's by a scratch edit, and the driver and bias2 symbols were written by a scratch script; none of those scripts is kept, because the schematics and symbols are what we maintain (the rrl schematic says so). The ota, cmfb and bias schematics were first typed out from device lists by short scripts that are not kept. They were then redrawn as wired circuits by per-cell placement scripts that took each device's attributes from the old schematic and were saved by xschem; those scripts are not kept either, because the schematics are what we maintain. The sorted netlists before and after are byte-identical, and the drawn OTA still matches in LVS. The regular cells are generated by `scripts/regular_cells.tcl`, and say so. `doc/crossings.rst`, `doc/model_records.rst`, `doc/adc_load.rst`, `doc/cm_tone.rst` and the datasheet's PNGs are generated by the scripts named above, and say so.
