# pm_cm1 attempts

The margin of the first-stage common-mode loop, from `loops` on the schematic. The local path from the output common mode through Cf, the top plates and the tail back to the first-stage outputs is positive with a gain above one while cm1 is open. Its strength is set by the tail's output conductance and the first-stage common-mode impedance, which cannot be made small enough to lose to the loop at these levels.

| # | Change | Figure |
|---|---|---|
| 1 | First cut, tail at 0.11 V, margin taken against a low-frequency phase rounded to a multiple of 360 degrees | 393 to 410 degrees printed at tt, not a margin because the return ratio starts at 180 degrees |
| 2 | `vref1` raised to 0.56 V (second-stage NMOS at L = 0.3 um and 10 uA a 0.4 um finger), tail shift 0.17 V, margin taken as the angle between T and -1 at the crossing | 65.0 degrees at tt, lowrate 0 (lowrate 1 not run) |
| 3 | Tail at L = 1 um (10 um fingers) for a lower output conductance | tt 65.2 / 53.4 degrees at lowrate 0 / 1, ff_cold 56.2 / 24.3, ff_hot 53.3 / 12.0 |

The best figure is 12.0 degrees (ff_hot, lowrate 1), with the return ratio still starting at 180 degrees in every run.
| 4 | Cascoded second stage (A0 from 68 to 83 dB at tt), first-stage NMOS cascode at L = 1 um, wider first-stage reset devices | tt 65.4 degrees at lowrate 0, no 0 dB crossing at lowrate 1 (return ratio -2.3 dB at 180 degrees); ff_hot 44.7 / 33.9, ss_hot 64.3 / 27.0 |

After attempt 4 the best figure at lowrate 1 is 27.0 degrees (ss_hot), with no crossing at tt. The higher second-stage gain strengthened the local path, which was expected from its loop gain (β times the ratio of first-stage output resistance to tail resistance times the second-stage common-mode gain).

| # | Change | Figure |
|---|---|---|
| 5 | Load replica sinks cascoded on `vcn`, `vpl1` replica and cm1 control diode cascoded on `vcp`, dummy diodes under the sense devices on xp and xn | tt 66.5 / 70.2 degrees at lowrate 0 / 1, ss_hot 59.8 / 59.0, ff_hot 49.4 / 54.6 |
| 6 | Sense devices of cmfb1 and cmfb2 at L = 0.5 um, cm1 diode moved into `ota` | tt 75.0 / 76.3 degrees, ss_hot 73.3 / 70.6, ff_hot 64.3 / 65.5 |

Attempt 5 found the cause of the failure at lowrate 1. The sinks that bias the load replicas ran 52 % high at their 0.7 V of Vds in weak inversion, so the fixed loads carried most of the first-stage current and cm1 had to hold its control devices almost off, which left the first-stage outputs 37 mV above `vref1`. With the operating point right, the return ratio starts at +16 dB (tt) instead of -2.3 dB. Attempt 6 meets 55 degrees at every corner in both modes, with the lowest figure 64.3 degrees (ff_hot, lowrate 0).

