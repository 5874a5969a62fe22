# Mismatch

`make mismatch` runs `stage20` at tt over 16 fixed-seed mismatch samples (`studies/mismatch.toml`),
on the drawn core with the parallel fingers joined. The run below was made on 21 December 2026 with
`make mismatch JOBS=8` on the tree of commit 2916948 (the design of 57dee94: switching nets of
`ota` symmetric, bottom plates held, every conversion judged from the first after reset), in about
12 minutes and 92 CPU-minutes of `stage20` runs. It ended SIGNOFF FAIL: `function_mismatch` missed
in every sample and `spread_mismatch` in two (9 and 16). The device order of the netlist changed
with the layout, so the samples draw other mismatch than those of the earlier run, which was made
on commit 327321f and reached 2.52 %FS raw and 0.134 %FS about the offset.

`offset_pct` is the mean error of the judged conversions and `spread_pct` the worst distance of
any of them from that mean. The leftover is the output difference at the sampling instant, and the
common mode the worst output common mode at the reads.

| Sample | err_pct (%FS) | offset_pct (%FS) | spread_pct (%FS) | leftover (mV) | output common mode (mV from vcm) |
|---|---|---|---|---|---|
| 1 | 2.772 | +2.747 | 0.041 | 1.50 | 9.5 |
| 2 | 0.527 | -0.453 | 0.074 | 0.23 | 39.3 |
| 3 | 1.928 | -1.867 | 0.061 | 0.78 | 49.5 |
| 4 | 0.724 | -0.674 | 0.060 | 0.15 | 12.2 |
| 5 | 2.170 | -2.082 | 0.087 | 0.90 | 25.8 |
| 6 | 1.844 | +1.787 | 0.075 | 3.09 | 34.9 |
| 7 | 2.823 | -2.753 | 0.098 | 2.36 | 29.2 |
| 8 | 1.869 | +1.773 | 0.096 | 2.01 | 50.8 |
| 9 | 1.965 | -1.832 | 0.132 | 1.45 | 14.4 |
| 10 | 1.616 | -1.568 | 0.052 | 1.37 | 26.1 |
| 11 | 0.473 | -0.402 | 0.071 | 0.49 | 33.5 |
| 12 | 0.853 | -0.774 | 0.087 | 0.14 | 32.6 |
| 13 | 0.498 | +0.445 | 0.052 | 0.77 | 63.2 |
| 14 | 0.941 | +0.914 | 0.034 | 0.44 | 51.4 |
| 15 | 1.249 | -1.200 | 0.058 | 1.56 | 10.9 |
| 16 | 1.865 | -1.751 | 0.114 | 2.14 | 8.3 |

Without mismatch the same bench gives 0.021 %FS at tt, with an offset of 0.0015 %FS and the output
common mode 7.6 mV from vcm (CI of commit 57dee94).

## What failed

- **Offset.** Every sample misses the 0.1 %FS of the raw error, by up to 2.8 %FS. Nearly all of it
  is a common offset of the residue, from -2.75 to +2.75 %FS over the samples with a spread of
  1.6 %FS (one sigma): 16 mV at the outputs, about 3 mV at the amplifier's input through the
  hold's noise gain of five. The reset
  leaves the outputs shorted and the top plates on `vcmin`, so nothing in the stage cancels the
  amplifier's offset, and the output short leaves up to 3.1 mV between the outputs when it opens.
  A residue offset of 25 mV stays inside the redundancy of the next stages (the residue may swing
  ±0.5 V, against ±0.25 V nominal plus 0.16 V for thresholds 40 mV off), where it becomes an
  offset of the converter, but the stage's own error row counts it. The symmetric routing of this
  version removed the systematic part (0.02 %FS at tt), not the random one.
- **Spread.** Two samples (9 and 16) also miss 0.1 %FS about their own offset, by up to
  0.132 %FS. As in the earlier run the errors follow the residue, a gain error of the stage such as
  a mismatch of the Cs to Cf ratio of the 125 fF halves would give, on top of the static error of
  A0. The runs do not separate that cause from the others.
- **Output common mode.** With mismatch the output common mode at the reads sits up to 63 mV from
  vcm (sample 13), against 7.6 mV without, so the loops' own offsets add to the systematic error of
  the rows `cm_read_20` and `cm_read_5`.

None is mended. The offset would need an offset-cancelling reset (the top plates sampled against
the amplifier's own inputs, or a correction in the back end), the spread larger unit capacitors or
a calibration of the stage gain, and the common mode less offset in cmfb1 and cmfb2.
