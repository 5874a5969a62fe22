# Output common mode at the reads

`stage20` and `stage5` print the output common mode at each read (the p2e fall) against vcm and
its slope over the nanosecond before. The rows `cm_read_20` and `cm_read_5` ask for at most 10 mV,
`cm_slope_20` and `cm_slope_5` for at most 0.2 mV/ns, over the judged conversions and the
full-scale steps. Figures are the worst over a run, magnitude of the distance and of the slope.

| # | Change | stage20 | stage5 |
|---|---|---|---|
| 0 | Drawn core before this round, bottom plates floating in the gaps and in reset (`amp_step`, 20 MS/s) | ff_hot 35.4 mV, 0.75 mV/ns; ss_hot 15.4 mV, 2.30 mV/ns; tt 3.1 mV, 1.47 mV/ns | not run |
| 1 | Bottom plates held on the zero level in reset and in the first half of each gap (`hold`), same core | ff_hot 20.3 mV, 0.46 mV/ns; ss_hot 17.9 mV, 0.73 mV/ns; tt 13.9 mV, 0.43 mV/ns | ff_hot 28.1 mV, 0.22 mV/ns; ss_cold 18.9 mV, 0.06 mV/ns; tt 4.2 mV, 0.12 mV/ns |
| 2 | As 1, plus a dummy PMOS on vcmin that takes back the top-plate switches' charge | ff_hot 24.8 mV, 0.28 mV/ns; ss_hot 14.5 mV, 0.83 mV/ns; tt 10.6 mV, 0.54 mV/ns; ss_cold 8.4 mV, 0.67 mV/ns; ff_cold 5.6 mV, 0.41 mV/ns | not run |
| 3 | As 1 on the redrawn core (switching nets symmetric, vcn2 shift at 13 um) with the hold switches of the review (6 um, delayed closing), the version kept | ff_hot 29.7 mV, 0.86 mV/ns; ss_hot 11.9 mV, 0.90 mV/ns; ss_cold 11.1 mV, 0.49 mV/ns; tt 7.6 mV, 0.28 mV/ns; ff_cold 5.4 mV, 0.57 mV/ns | ff_hot 21.9 mV, 0.30 mV/ns; ss_cold 19.8 mV, 0.13 mV/ns; tt 1.8 mV, 0.20 mV/ns |
| 4 | As 3, cmfb2's feedforward capacitors from 96 to 216 fF for a faster output loop (`amp_step`, 20 MS/s, against 3 in the same deck) | ff_hot 19.9 against 25.2 mV, 0.02 against 0.09 mV/ns; ss_hot 12.1 against 11.9 mV, 0.86 against 0.88 mV/ns; tt 8.2 against 7.9 mV | not run |

Attempt 3 is the CI run of 57dee94. Attempt 4 was not kept: the faster loop helps only at ff_hot,
leaves ss_hot as it was, and the same capacitors cost pm_dm 2 degrees at ff_hot in an earlier
round (`doc/attempts/pm_cm2.md`, attempt 7).

Attempt 2 was not kept. The dummy held vcmin still through the p1e edges, but the tail replica
takes its gate from vcmin, while the sampled top plates sit 12 to 18 mV above it in the hold
after the top-plate switch's own charge. Without the dummy, vcmin rose with them. With it the
tail replica no longer followed the input common mode, so the common mode at ff_hot got worse
and `stage20` at ff_hot read 0.1157 %FS against 0.1112.

What the waveforms show (`stage5` at ff_hot, attempt 1, extra nodes saved in a copy of the deck):

- At each p2 rise the first-stage reset opens. Its transmission gates (XMrn and XMrp, XMcn and
  XMcp) sit near `vref1` = 0.39 V, where the NMOS carries several times the channel charge of the
  PMOS, so the common mode of xp and xn falls by about 45 mV (0.385 to 0.347 V). The second stage
  turns that into a rise of the output common mode of about 30 mV.
- In the hold the output common mode then falls back with a time constant of about 40 ns at
  5 MS/s (+64 mV at the start of the hold, +28 mV at its end), and in reset it climbs from
  -35 mV with a similar one. The loop never settles within a phase at 5 MS/s.
- The top plates sit 12 to 18 mV above vcmin in the hold, after the top-plate switch's charge, and
  at ff_hot the tail is in triode (0.151 V against 0.165 V of Vdsat), so that top-plate common mode
  reaches the first-stage current and moves the level at which the output loop settles.

Each of the three causes is tied to the first stage's level `vref1`: the charge balance of the
first-stage resets, the tail's Vds and the bias of the loops at a quarter current. The rework of
the first stage that couples the second-stage gates through Ccp and places `vref1` near 0.6 V
changes all three, so the rows stay open until that rework, and are then rerun.
