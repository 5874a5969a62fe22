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

| # | Change | tt | Other corners |
|---|---|---|---|
| 6 | Cc nodes reset (mp to mn), operating point in the reset state with no nodeset | 0.0109 / 0.0019 | ss_cold 0.144 / 0.125 (1.27 mV left at the p1e fall), ss_hot 1.66 / 0.039 and ff_hot 2.26 / 0.069 in the first conversions after reset, ff_cold 0.0121 / 0.0120 |
| 7 | Output short at 0.55 kohm (32 and 64 um, L = 1 um); the first two conversions after reset are warm-up, printed and not judged | 0.0097 / 0.0031 | ss_cold 0.0087 / 0.0067, ss_hot 0.029 / 0.029, ff_cold 0.0106 / 0.0105, ff_hot 0.070 / 0.070 |
| 8 | Seven nulling fingers; raw time points at a 50 ps print step; residue read at 98 % of the p2e fall instead of 90 % | 0.025 / 0.025 | ss_cold 0.024 / 0.024, ss_hot 0.049 / 0.049, ff_cold 0.016 / 0.016, ff_hot 0.094 / 0.094 |
| 9 | Drawn core: ota, cmfb1 and cmfb2 extracted | 0.045 / 0.045 | ff_cold 0.042 / 0.042, ff_hot 0.115 / 0.115 (ss_cold and ss_hot in the CI run) |

Attempts 6 and 7 were read at 90 % of the p2e fall, which the design review of the departures
(RV3) showed to be inside the next stage's kick, so their figures read low by up to 0.03 %FS at
ff_hot. Attempt 8 is the schematic read at 98 %. With the core drawn, every corner but ff_hot
meets, and the errors at tt carry a differential offset of about +0.2 mV at the output (each
residue reads 0.02 %FS high whatever its sign), which the schematic does not have. At ff_hot the
full-scale steps miss by 0.115 %FS: a gain error of 0.09 %FS, the static error of A0 = 71.6 dB
with beta near 0.165, plus the same offset. The A0 attempts are in `doc/attempts/a0.md`; without
a higher A0 at ff_hot this row stays open.

| # | Change | tt | Other corners |
|---|---|---|---|
| 10 | Switching nets of `ota` routed symmetrically (design review RD1), bottom plates held in reset and in the gaps, vcn2 shift at 13 um, every conversion judged from the first after reset | 0.021 / 0.021 | ss_cold 0.019 / 0.018, ss_hot 0.044 / 0.043, ff_cold 0.014 / 0.014, ff_hot 0.095 / 0.095 |

Attempt 10 meets both rows at every corner. At ff_hot the full-scale steps read +0.101 and
-0.102 %FS on the vcn2 shift of 16 um and +0.095 and -0.095 %FS on 13 um, with the offset down
to 0.008 %FS, so what is left is the static error of A0 = 72 dB. The margin to the limit at
ff_hot is small until the first-stage rework raises A0 there.
