# function and residue_20 attempts

The stage's residue error from `stage20` (whole stage on the schematic, every conversion judged
but the overrange one), for each version of the amplifier. Each row is one version run through the
same deck; the figures are err_pct and, after the slash, fs_err_pct, in %FS.

| # | Change | tt | Other corners |
|---|---|---|---|
| 1 | First cut of the amplifier (A0 about 67 dB); reduction reading at the middle of the p2e fall | 0.106 / 0.038 | not run |
| 2 | Reduction reads where the p2e fall begins, before the next stage's kick | 0.237 / 0.162 | not run |
| 3 | Cascoded second stage (A0 83 dB at tt), wider first-stage reset | 0.044 / 0.0028 | ff_hot 10.5 / 0.044 (first three conversions), ss_cold and ss_hot voided by d_cosim time-reversal errors |
| 4 | Replica sinks cascoded, common-mode loops rebuilt for 5 MS/s; sequencer at 10 ps precision | 0.0117 / 0.0011 | ss_cold 2.51 / 1.32, ss_hot 3.44 / 0.388, ff_cold 0.0129 / 0.0128, ff_hot 3.00 / 0.066 |

In attempt 4 the slow and hot corners miss for two reasons that are not separated yet:

- At ss_cold the output common mode starts the run at 0.15 V and is still settling after eight
  conversions (0.695 V in the second hold, 0.617 V in the eighth), so the early conversions are
  judged before the common-mode loops have reached their periodic state.
- At ss_hot and ff_hot a single early conversion is off by 30 to 34 mV while the rest are within
  0.07 %FS (ff_hot) or 0.39 %FS (ss_hot, full-scale steps, where A0 is 78 dB).
