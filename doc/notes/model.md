# Stage model notes

## Design

`model/stage_model.sv` is a real-number model of the stage for Icarus (`iverilog -g2012`). The sequencer drives it through the same phases and DAC drive as the transistor stage, and it returns the comparator thermometer and the differential residue. Every number in it comes from a parameter file of one corner, which the `model` and `agreement` benches write from their own block runs.

| Port | Direction | Type | Note |
|---|---|---|---|
| `vin` | in | real | vinp - vinn, V |
| `vref` | in | real | vrefp - vrefn, V |
| `p1`, `p1e`, `p2`, `p2e`, `strobe` | in | logic | from `sequencer` |
| `dacp[7:0]`, `dacn[7:0]` | in | logic | from `sequencer` |
| `cmp[5:0]` | out | logic | thermometer, bit 0 lowest, low while `strobe` is low |
| `residue` | out | real | vop - von, V, 0 while `p2` is low |

The file is given as `+stage_params=PATH` (or the `PARAMETER_FILE` parameter). `+noiseless` turns both noise sources off and `+noise_seed=N` changes the seed (1 by default).

The model follows the stage's equations:

- The input is sampled at the `p1e` fall with the kT/C noise of the top plates, `sqrt(kT / (2 beta Cs))` at the input, differential. With Cf = Cs/4 this is the budget's `2kT(Cs + Cf + Cp) / Cs^2`.
- At the `strobe` rise each comparator compares the sample with its threshold.
- D is the number of p-side halves on vrefp minus 4, as `tools/residue.tcl` reads it, and the final value is `vfinal = (4 vin - D vref) / (1 + 1 / (A0 beta)) + offset`.
- In the hold the output starts from the reset state (0 V) and follows a Miller integrator `u` behind the second pole: `du/dt = clip(wu (vfinal - x), slew)`, `dx/dt = p2 (u - x)`. Without clipping this is the two-pole closed loop `1 / (1 + s/wu + s^2 / (wu p2))`. `wu` is set so that the loop gain `wu / (s (1 + s/p2))` crosses 0 dB exactly at the measured crossover.
- The hold noise is one Gaussian draw a conversion, added to the output.

The hold is stepped every 78.125 ps, a twentieth of half a slot, so the `p2e` fall lands on a step. A linear step is the exact transition matrix of the two-pole system, and a slewing step is the exact ramp with its first-order lag, so the step size costs no accuracy outside the change from one to the other.

## Parameters

| Name | Unit | Source |
|---|---|---|
| `a0_db` | dB | `bench/model/loop.sp`: open-loop DC sweep, 1 V of differential output swing over the input step that gives it, as in `loops` |
| `beta` | | `loop.sp`: Middlebrook loop gain over the gate-to-output gain, at 1 kHz |
| `crossover_mhz` | MHz | `loop.sp`: first 0 dB fall of the loop gain |
| `phase_margin_deg` | deg | `loop.sp`, printed only |
| `pole2_mhz` | MHz | `crossover * tan(margin)`, the second pole of a two-pole loop with the same crossover and margin |
| `slew_v_per_us` | V/us | `bench/amp_step.sp`: steepest slope over 0.5 ns between 10 and 90 % of each full-scale hold, the slower polarity |
| `offset_mv` | mV | `amp_step.sp`: mean error of the two full-scale holds at the output |
| `noise_uv` | uV rms | `bench/model/noise.sp`: hold-phase output noise, 1 kHz to 1 GHz, at the corner's temperature |
| `cs_ff` | fF | `loop.sp`: eight of the MDAC's 125 fF halves at the corner's MIM, at 1 MHz |
| `temp_c` | C | the corner |
| `threshold_1_mv` to `threshold_6_mv` | mV | ideal, +-62.5, +-187.5 and +-312.5 mV |

The model stops with a non-zero exit and names the parameter and the file when a value is missing or is not a finite number. Lines with other names are ignored.

The step run is the judged `amp_step` deck itself, with its two warm-up conversions and one full-scale hold of each polarity. `bench/model/loop.sp` and `bench/model/noise.sp` are short copies of the judged `loops` and `noise` benches on the same hold network (`bench/amp_fixture.inc`); `loop.sp` leaves out the common-mode loops, the reset configuration and the hold-level transient. The thresholds are ideal because the `thresholds` bench costs 1.5 minutes a sample; the full-scale steps do not depend on them.

## Benches

`tools/model_bench.tcl` is the command of both benches. It writes each of its decks (`bench/model/` and `bench/amp_step.sp`) into the bench's folder with the corner's header and the bench's cells, runs ngspice on one thread, reduces the results with `tools/model_params.tcl`, writes `stage.params` and runs `model/stage_model_tb.sv`: the full-scale steps without noise and, in `model`, the sine with both noise sources.

| Bench | Prints | Rows |
|---|---|---|
| `model` | every parameter, `err_pct`, `sndr_db` | model_residue, sndr |
| `agreement` | every parameter, `model_err_pct`, `stage_err_pct`, `stage_offset_pct`, `delta_pct` | model_agreement |

`err_pct` is the worst full-scale error of the model against `4 vin - D vref`, -FS after +FS and the reverse, read at the `p2e` fall. The steps run without noise, because the transistor decks have none and a single noisy draw would move the figure by up to 0.07 %FS.

`sndr_db` comes from 1024 conversions of a 0.499 V sine at 511/1024 of 20 MS/s (9.98 MHz). Each conversion is rebuilt as `(D vref + Q(residue)) / 4`, where Q is an ideal 10-bit quantiser over the 1 V full scale, and the SNDR is the fitted sine's power over the power of what the fit leaves. With coherent sampling the fit is three correlations.

`agreement` runs the model's step test only, and then `bench/model/stage_steps.sp`, the whole stage as in `stage20` with five conversions: -FS, +FS and -FS as warm-up, then +FS and -FS. `tools/residue.tcl` reduces it, and `delta_pct` is the distance between the model's `err_pct` and the stage's `fs_err_pct`. Three warm-up conversions are needed at ss_hot, where the common mode is still recovering from the reset state in the third (see `doc/attempts/model_agreement.md`).

`make linearity` runs the `model` bench at each corner and then a ramp of 16 conversions a code through the model without noise. The DNL and INL come from the code density, with the two end codes left out (`doc/records/linearity.md`).

## Results

Each corner was run once with `signoff sim signoff/mdac.toml model --corner C` and `signoff sim signoff/mdac.toml agreement --corner C`, with `ota`, `cmfb1` and `cmfb2` from their merged extraction (`build/merged/`) and the other cells as schematics, one ngspice thread each. The parameters are the model bench's.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `a0_db` | 82.46 | 82.91 | 76.78 | 85.21 | 71.58 |
| `beta` | 0.1565 | 0.1598 | 0.1642 | 0.1488 | 0.1550 |
| `crossover_mhz` | 127.3 | 166.1 | 93.1 | 161.1 | 113.6 |
| `phase_margin_deg` | 73.4 | 75.5 | 81.2 | 65.4 | 64.9 |
| `pole2_mhz` | 428 | 643 | 603 | 351 | 243 |
| `slew_v_per_us` | 235 | 272 | 217 | 267 | 210 |
| `offset_mv` | 0.207 | 0.170 | 0.094 | 0.241 | 0.232 |
| `noise_uv` | 480 | 498 | 533 | 468 | 559 |
| `cs_ff` | 1012 | 1112 | 1112 | 912 | 912 |
| model `err_pct` (%FS, max 0.1) | 0.0448 | 0.0393 | 0.0535 | 0.0426 | 0.1081 |
| model `sndr_db` (dB, min 62) | 65.6 | 66.0 | 65.0 | 65.8 | 64.1 |
| stage `fs_err_pct` in `agreement` (%FS) | 0.0445 | 0.0403 | 0.0582 | 0.0418 | 0.1120 |
| `delta_pct` (%FS, max 0.02) | 0.0002 | 0.0010 | 0.0047 | 0.0008 | 0.0038 |
| `model` CPU time (s) | 91 | 93 | 104 | 100 | 110 |
| `agreement` CPU time (s) | 253 | 244 | 278 | 244 | 230 |

At every corner the model's hold has settled to within 0.001 %FS of its final value at the `p2e` fall, so `err_pct` is the static error `50 / (A0 beta)` %FS plus the offset. It misses 0.1 %FS at ff_hot for the same reason as `residue_20`, the large-signal A0 of 71.6 dB. The SNDR is set by noise: the kT/C noise (114 to 120 uV at the input) and a quarter of the hold noise (117 to 140 uV) against the 12-bit quantisation (70 uV).

## Failures met and their fixes

- **Associative arrays in Icarus.** Icarus 13 refused an associative array of parameters, an unpacked array parameter and whole-array assignment. The parameter names are a fixed string array and the transition matrix is four reals.
- **Edges out of the unknown state.** The `p2e` step from x to 0 at the first clock counted as a read, so every residue was paired with the wrong sample. Each edge is now only taken inside its own phase (`p1e` falls while `p1` is high, `p2e` while `p2` is high).
- **Clock rounded to 1 ps.** Half of 3.125 ns is 1.5625 ns, which a 1 ps precision rounds. The model and its testbench run at 1 fs.
- **Slow integration.** Fourth-order Runge-Kutta at 20 ps took 35 s for the sine. The exact transition matrix at 78 ps takes 6 s and gives the same figures.
- **Feedback factor without the gate.** The ratio of the top plates to the outputs gave beta = 0.195, which leaves out the input pair's gate capacitance. beta is now the loop gain over the gate-to-output gain.
- **Feedback factor at the wrong frequency.** Read at 1 MHz, that ratio gave 0.224. Between 10 kHz and 10 MHz it moves by up to 3 dB, while the stage's static error (0.0237 %FS of gain error at tt in `stage20`) matches the 1 kHz ratio, 0.156. beta is read at 1 kHz.
- **Offset missing.** With A0 and beta alone the model gave 0.024 %FS at tt against 0.045 for the stage. Every conversion of `stage20` carries about +0.021 %FS of offset as well (`offset_pct`), and the amplifier's own step run shows the same. The model takes that offset from the `amp_step` run.
- **Transistor deck too short.** The fourth read of `stage_steps.sp` falls at 301.6 ns, so the run went to 305 ns. With five conversions it goes to 355 ns.
- **One warm-up conversion in the step run.** At ss_hot the first full-scale hold after a single warm-up conversion was 0.23 %FS off, and the offset taken from it was 1.1 mV. The step run is `amp_step` with its two warm-up conversions.
- **Stage read during the common-mode recovery.** At ss_hot the first sampling after the reset state pulls vcmin from 0.668 to 0.52 V, and it takes about 500 ns to come back. The stage's third and fourth conversions read 0.022 %FS against 0.054 for the model. The transistor deck now judges the fourth and fifth conversions, after three at full scale.
- **Agreement over its CPU budget.** Judging the fifth and sixth conversions after four warm-up conversions took 375 CPU-seconds at tt. The +0.25 V warm-up was dropped and `agreement` no longer runs the sine.
