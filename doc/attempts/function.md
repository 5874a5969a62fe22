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
| 5 | The stage benches set `.nodeset` on the outputs, so the operating point in reset is the one that power-up reaches | 0.0117 / 0.0011 | ss_cold 2.51 / 1.32, ss_hot 0.688 / 0.387, ff_cold 0.0129 / 0.0128, ff_hot 3.00 / 0.066 |

Attempt 5 is the run of `.ci/run` on commit 51d64d4. The slow and hot corners miss for reasons
that are not separated yet:

- At ss_cold the operating point in reset still starts with the outputs near 0.03 V despite the
  nodeset, and the output common mode is still settling after eight conversions (0.695 V in the
  second hold, 0.617 V in the eighth). The conversions after that still settle to static errors of
  1 to 8 mV whose sign is opposite to the input's.
- At ff_hot only the first conversion after reset is off (30 mV); the rest are within 0.07 %FS.
- At ss_hot the full-scale steps miss by 0.39 %FS, where A0 is 78 dB.
