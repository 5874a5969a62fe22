# Mismatch

`make mismatch` runs `stage20` at tt over 16 fixed-seed mismatch samples (`studies/mismatch.toml`),
on the drawn core with the parallel fingers joined. The run below was made on 20 December 2026
with `make mismatch JOBS=6` on the tree of commit 327321f, in 24 minutes and 127 CPU-minutes on
a machine that other simulations loaded. It ended SIGNOFF FAIL: `function_mismatch` missed in
every sample.

The offset and spread columns were not printed by that run. They come from `tools/residue.tcl`
of the next commit, run afterwards on each sample's own waveform, which the run left in its
folder. `offset_pct` is the mean error of the judged conversions and `spread_pct` the worst
distance of any of them from that mean. `spread_mismatch` in `studies/mismatch.toml` judges the
spread from now on.

| Sample | err_pct (%FS) | offset_pct (%FS) | spread_pct (%FS) | leftover (mV) |
|---|---|---|---|---|
| 1 | 1.250 | +1.222 | 0.045 | 0.63 |
| 2 | 2.187 | -2.112 | 0.075 | 1.22 |
| 3 | 0.522 | -0.457 | 0.065 | 0.30 |
| 4 | 0.598 | +0.537 | 0.061 | 0.55 |
| 5 | 1.473 | -1.383 | 0.090 | 1.58 |
| 6 | 2.100 | +2.039 | 0.078 | 0.97 |
| 7 | 0.270 | +0.168 | 0.102 | 0.08 |
| 8 | 0.873 | -0.784 | 0.096 | 0.71 |
| 9 | 1.193 | +1.117 | 0.134 | 0.57 |
| 10 | 0.220 | -0.171 | 0.053 | 1.06 |
| 11 | 0.457 | +0.388 | 0.069 | 0.33 |
| 12 | 0.722 | -0.640 | 0.089 | 0.35 |
| 13 | 0.920 | -0.877 | 0.053 | 1.44 |
| 14 | 1.009 | +0.987 | 0.036 | 1.33 |
| 15 | 1.616 | +1.556 | 0.059 | 1.72 |
| 16 | 2.522 | +2.453 | 0.116 | 1.51 |

Without mismatch the same bench gives 0.045 %FS at tt (CI of commit 9e3c75a).

## What failed

- **Offset.** Every sample misses the 0.1 %FS of the raw error, by up to 2.5 %FS. Nearly all of it
  is a common offset of the residue, with a spread of 1.3 %FS (one sigma) over the samples: 13 mV
  at the outputs, about 2.7 mV at the amplifier's input through the hold's noise gain of five.
  The reset leaves the outputs shorted and the top plates on `vcmin`, so nothing in the stage
  cancels the amplifier's offset, and the output short leaves up to 1.7 mV between the outputs
  when it opens. A residue offset of 25 mV stays inside the redundancy of the next stages (the
  residue may swing ±0.5 V, against ±0.25 V nominal plus 0.16 V for thresholds 40 mV off), where
  it becomes an offset of the converter, but the stage's own error row counts it.
- **Spread.** Three samples (7, 9 and 16) also miss 0.1 %FS about their own offset, by up to
  0.134 %FS. In sample 9 the errors follow the residue, a gain error of the stage of about
  0.17 % between the two full-scale steps, as a mismatch of the Cs to Cf ratio of the 125 fF
  halves would give, on top of the static error of A0. The runs do not separate that cause from
  the others.

Neither is mended. The offset would need an offset-cancelling reset (the top plates sampled
against the amplifier's own inputs, or a correction in the back end), and the spread larger unit
capacitors or a calibration of the stage gain.
