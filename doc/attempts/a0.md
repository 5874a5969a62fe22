# A0 attempts

The static budget asks A0 of at least 81.7 dB at the worst corner (A0 times beta of 2000 with
beta near 0.165). The figures below are the small-signal differential gain at 1 kHz of `amp` in
the hold network with the inductor operating point, from a copy of the `loops` deck run in plain
ngspice at each locked corner, lowrate 0. The first-stage gain is the part from the top plates to
xp and xn.

| # | Change | tt | ss_cold | ss_hot | ff_cold | ff_hot | First stage at ff_hot |
|---|---|---|---|---|---|---|---|
| 0 | Version of this round (Cc reset added, sizes as before) | 83.0 | 83.9 | 78.0 | 85.6 | 72.0 | 35.8 dB |
| 1 | Second-stage fingers of 0.6 um instead of 1 um (replicas too), so vref1 rises by 55 mV | 81.2 | 79.8 | 74.6 | 83.7 | 75.8 | 42.0 dB |
| 2 | NMOS cascode shift from 22.2 to 26 um of rppd, for 0.06 V more on the pair drains | 83.3 | 84.3 | 77.7 | 86.1 | 66.4 | 30.4 dB |
| 3 | Both | 81.8 | 79.8 | 74.9 | 84.5 | 72.9 | 39.3 dB |

None was kept. At ff_hot the first-stage NMOS stack sits under `vref1` = 0.49 V: the tail has
0.151 V against a saturation voltage of 0.165 V, the pair 0.181 V against 0.186 V and the cascode
0.159 V against 0.190 V, so all three are at the edge of triode and the NMOS side of the first
stage gives 12 kohm against 44 kohm at tt. Raising `vref1` gives the stack room but costs the
second stage the same gain at every other corner (attempt 1), and moving the cascode shift only
trades the pair's Vds for the cascode's (attempt 2). The first-stage output level is tied to the
second stage's Vgs, which spreads by 160 mV from ff_hot to ss_cold, so the stack cannot be placed
for both ends with these devices. A gain-boosted first-stage NMOS cascode would lift the first
stage by more than 20 dB without more headroom; it changes the architecture and needs its own
review before it is drawn.

Best figure: 72.0 dB at ff_hot (version 0), 71.6 dB as the large-signal figure of `loops`. The
residue rows that A0 serves miss there: `stage20` reads 0.094 %FS at ff_hot on the schematic and
0.115 %FS with the core extracted, most of it the static error of this A0.

The plan's gate coupling and two DC-coupled sizing changes were tried again against the
full-scale residue at ff_hot, on benches that drive the stage's pins through kit buffers
(`residue_ff_hot.md`). None was kept, and A0 at ff_hot is 71.7 dB (`ota_gain`) on this version.
