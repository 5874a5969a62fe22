# Model agreement attempts

The row `model_agreement` holds the distance between the model's full-scale error and the
transistor stage's within 0.02 %FS at every corner. Both figures are the worst magnitude of a
-FS hold after +FS and a +FS hold after -FS, read at the `p2e` fall. The transistor figure comes
from `bench/model/stage_steps.sp` in the same run of `agreement`, and `stage20` is given beside it
where it was run. Each attempt below is one version of the model and its reductions.

| # | Model | tt: model / stage | ff_hot: model / stage | delta_pct, worst |
|---|---|---|---|---|
| 0 | A0 and beta from the top plates over the outputs at 1 MHz (0.195), no offset | 0.0193 / 0.0446 (`stage20`) | not run | 0.025 at tt |
| 1 | beta as loop gain over gate-to-output gain at 1 MHz (0.224), offset from the step run | 0.0375 / 0.0436 | not run | 0.006 at tt |
| 2 | the same beta read at 1 kHz (0.156) | 0.0448 / 0.0436 | 0.1166 / 0.1057 | 0.133 at ss_hot (0.1548 / 0.0216) |
| 3 | two warm-up conversions in the step run (as `amp_step`) | 0.0448 / 0.0436 | 0.1081 / 0.1057 | 0.032 at ss_hot (0.0535 / 0.0216) |
| 4 | transistor deck with four warm-up conversions, judged on the fifth and sixth | 0.0448 / 0.0447 | not run | 0.0059 at ss_hot (0.0535 / 0.0593) |
| 5 | transistor deck with three warm-up conversions (-FS, +FS, -FS), judged on the fourth and fifth | see the table below | | |

Attempt 0 missed because the stage carries an offset that the model did not have. In `stage20`
at tt every conversion is off by about +0.021 %FS (`offset_pct` 0.0228), and the two full-scale
holds sit at +0.0446 and -0.0028 %FS around it. The gain part, half their difference, is 0.0237
%FS, which is `50 / (A0 beta)` %FS for the large-signal A0 of 82.46 dB only with beta = 0.159.
The ratio of the top plates to the outputs leaves out the input pair's gate, and the Middlebrook
loop gain over the gate-to-output gain moves by up to 3 dB between 10 kHz and 10 MHz (0.156 at
1 kHz, 0.224 at 1 MHz, 0.178 at 10 to 100 MHz at tt). The static error follows the ratio at the
low end, so attempt 2 reads beta at the first point of the sweep.

The settling itself adds almost nothing: with the measured crossover, second pole and slew the
model's hold has settled to within 0.001 %FS of its final value at the `p2e` fall at every
corner. Attempt 2 met at tt, ss_cold (0.0393 against 0.0394) and ff_hot, where the gain parts
agreed (0.085 %FS in the model, 0.083 in the stage) and the offsets did not (0.032 %FS from the
step run, 0.022 in the stage). It missed at ss_hot by 0.133 %FS: with one warm-up conversion in
the step run, the first full-scale hold there was still 0.23 %FS off and the offset read from it
was 1.1 mV. Attempt 3 uses the stimulus of `amp_step`, with two warm-up conversions, which also
brought the offset at ff_hot to 0.023 %FS.

Attempt 3 met at tt, ss_cold, ff_cold and ff_hot (delta at most 0.0024 %FS) and missed at
ss_hot. There the stage's full-scale holds read +0.0087 and -0.0216 %FS, a gain error of only
0.015 %FS against the 0.044 that the large-signal A0 of 76.8 dB gives. The waveforms show why.
The first sampling after the reset state pulls vcmin from its operating point of 0.668 V down to
0.52 V, and the top plates follow. vcmin climbs back through 0.637, 0.653 and 0.656 V at the
second, third and fourth holds and reaches 0.670 V only after about 500 ns. The amplifier's
operating point in the third and fourth holds is therefore not the one where A0 was measured. A
run of the amplifier's step deck with twelve conversions at ss_hot shows the full-scale errors
moving with vcmin, from +0.035 and -0.016 %FS in the third and fourth holds to +0.055 and
-0.020 %FS in the eleventh and twelfth, against 0.0535 %FS from the model. Starting the
transistor deck with a shorter reset (release at 23.5 ns) changed nothing, since the kick comes
from the first sampling phase and not from the length of the reset.

Attempt 4 keeps the model and moves the transistor deck's judged conversions to the fifth and
sixth, the most that its limit of six conversions allows. At ss_hot it read +0.0593 and -0.0239
%FS, 0.0059 %FS from the model, and at ss_cold 0.0404 against 0.0393. The bench then took 375
CPU-seconds at tt and 360 at ss_cold, over its budget of 6 CPU-minutes. Attempt 5 drops the
+0.25 V warm-up conversion, so that the deck starts at -FS and judges the fourth and fifth
conversions, and leaves the sine test out of `agreement`, which needs only the model's
full-scale figure.

Attempt 5, each corner run once with `signoff sim signoff/mdac.toml agreement --corner C`:

| Corner | model err_pct | stage fs_err_pct | stage offset_pct | delta_pct | CPU time |
|---|---|---|---|---|---|
| tt | 0.0448 | 0.0445 | 0.0211 | 0.0002 | 253 s |
| ss_cold | 0.0393 | 0.0403 | 0.0174 | 0.0010 | 244 s |
| ss_hot | 0.0535 | 0.0582 | 0.0180 | 0.0047 | 278 s |
| ff_cold | 0.0426 | 0.0418 | 0.0243 | 0.0008 | 244 s |
| ff_hot | 0.1081 | 0.1120 | 0.0255 | 0.0038 | 230 s |

The row is met at every corner with attempt 5. The model describes the stage once its common
mode has come back from the reset state, and at ss_hot the transistor deck still reads its
conversions about 0.005 %FS from there. A faster restoring of vcmin (design review RV2) would take
that part away from the stage itself.


With the switching nets of `ota` routed symmetrically and the bottom plates held (CI run of
57dee94) the row is still met, but the worst figure moved from 0.0038 to 0.0116 %FS at ff_hot. The
model's parameters there hardly moved (A0 71.58 to 71.69 dB, beta 0.155, offset 0.23 to 0.002 mV),
while the transistor stage's full-scale steps read +-0.0953 %FS instead of +0.114 and -0.064 %FS.
Taken apart, that is an offset of 0.024 %FS gone and a symmetric part grown from 0.088 to
0.095 %FS. `stage20` at ff_hot on the core before the rerouting, with the hold and the vcn2 shift
at 10.9 um, still reads +0.1113 and -0.0638 %FS, and the rerouted core at 10.9 um reads
0.0951 %FS, so the growth comes with the new routing and not with the hold or the shift. The A0
that the model takes from the `loops` deck does not see it, and the cause inside the routing has
not been found yet. The two merged netlists hold the same
devices, so only the wiring differs. Its largest changes are on nets that do not carry the signal
in the hold: rst gives 19.6 fF less to vcsh2 (the vcn2 shift node), the tail has 12 fF less in all
(5 fF less to each of dn and dp), and the mode nets moved by up to 34 fF between them. Which of
these, if any, moves the full-scale steps was not run.
