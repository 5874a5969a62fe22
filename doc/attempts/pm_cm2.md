# pm_cm2 attempts

The margin of the output common-mode loop, from `loops` on the schematic. After the second stage was cascoded, its return ratio starts near 180 degrees at every corner, as the cm1 return ratio did before, because the local path through Cf, the top plates and the tail is now stronger than one with cm2 open. The margin is taken as the angle between T and -1 at the first 0 dB crossing.

| # | Change | Figure |
|---|---|---|
| 1 | Second stage cascoded, both load halves at L = 1 um (6 fixed and 14 controlled fingers) | 36.5 / 16.9 degrees at tt, lowrate 0 / 1 |
| 2 | Controlled half back at L = 0.5 um | 59.7 / 26.3 degrees at tt |
| 3 | Controlled half at L = 0.75 um | 52.0 degrees at tt, lowrate 0 |
| 4 | 14 fixed and 6 controlled fingers | 54.2 degrees at tt, lowrate 0, output common mode 0.64 V |
| 5 | 10 fixed and 10 controlled fingers at L = 1 and 0.5 um, first-stage cascode at L = 1 um | tt 59.6 degrees at lowrate 0, no crossing at lowrate 1; ss_hot 53.2 / 23.4, ff_hot 39.5 / no crossing |

The best figure at lowrate 1 is 23.4 degrees (ss_hot). At tt, ff_cold and ff_hot the loop has no 0 dB crossing at lowrate 1.

| # | Change | Figure |
|---|---|---|
| 6 | Operating point corrected as in pm_cm1 attempt 5 (cascoded replica sinks and cm1 diode, dummy diodes in both loops) | tt 59.5 / 59.8 degrees at lowrate 0 / 1, ss_hot 50.8 / 47.4, ff_hot 43.8 / 46.1 |
| 7 | cmfb2 feedforward capacitors from 96 to 216 fF (12 um square) | ff_hot 53.7 at lowrate 0, ss_hot 56.0 at lowrate 1, but pm_dm at ff_hot fell by 2 degrees, and at 384 fF pm_dm at tt fell to 66.7, so it was not kept |
| 8 | cmfb2 sense pair at 8 um instead of 16 um | ff_hot 40.3 at lowrate 0, tt 57.8, not kept |
| 9 | Sense devices of cmfb1 and cmfb2 at L = 0.5 um, feedforward capacitors at 96 fF | tt 69.2 / 68.4 degrees, ss_hot 65.4 / 60.2, ff_hot 60.5 / 59.2 |

The loop margin rises with the loop gain above a few MHz, because the return ratio starts near 180 degrees and must turn towards 270 degrees before it crosses 0 dB. The feedforward capacitors and the sense gate form a divider above the averaging pole, so a smaller gate helps as a larger capacitor does, without loading the outputs in differential mode. After attempt 9 the lowest figure is 59.2 degrees (ff_hot, lowrate 1).

