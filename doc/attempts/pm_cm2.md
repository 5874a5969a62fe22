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
