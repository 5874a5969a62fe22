# Crossed corners

`make crossed` runs each block's shortest bench on the stage's configuration with five corners of
its own (`studies/crossed.toml`): the slow process at both temperatures with the fast resistors
and capacitors, the fast process at both temperatures with the slow ones, and the fast process at
100 C on 1.08 V with fast passives. The amplifier core was the extracted layout. One run of it,
on the tree of this round before the final CI run, gave the figures below.

## Amplifier loops (`loops`)

Margins in degrees and figures as printed, 20 MS/s / 5 MS/s.

| Corner | pm_dm | pm_cm1 | pm_cm2 | cm1 / cm2 return ratio at 1 kHz (dB) | A0 (dB) |
|---|---|---|---|---|---|
| ss_cold, fast passives | 68.6 / 66.4 | 79.9 / 88.8 | 72.8 / 68.8 | 18.9 / 22.1, 16.8 / 18.3 | 81.9 / 87.2 |
| ss_hot, fast passives | 74.3 / 73.7 | 59.0 / 57.7 | 47.7 / 44.8 | 10.7 / 11.9, 9.2 / 9.9 | 75.2 / 78.8 |
| ff_cold, slow passives | 72.2 / 75.7 | 84.0 / 86.2 | 76.5 / 76.1 | 21.1 / 24.7, 21.6 / 24.5 | 85.2 / 89.0 |
| ff_hot, slow passives | 67.7 / 72.6 | 80.8 / 81.0 | 74.3 / 71.6 | 18.7 / 21.3, 17.8 / 19.5 | 63.7 / 71.0 |
| ff_hot, 1.08 V | 67.5 / 69.2 | 67.5 / 68.4 | 58.7 / 56.1 | 14.0 / 16.0, 12.5 / 13.6 | 70.5 / 76.0 |

The margins of the reset configuration were 77.8 degrees or more, except one figure of
444 degrees (ss_hot, fast passives, cm1, 20 MS/s), where the phase unwrapping stepped by a whole
turn; `loops` now takes the turn within one revolution.

## Common-mode kicks (`cm_step`) and start-up (`startup`)

| Corner | ring in reset (%) | ring in hold (%) | start-up (us) |
|---|---|---|---|
| ss_cold, fast passives | 1.8 / 1.5 | 2.4 / 1.3 | 1.11 / 1.77 |
| ss_hot, fast passives | 2.8 / 1.0 | 8.7 / 0.1 | 1.11 / 1.83 |
| ff_cold, slow passives | 0.5 / 0.3 | 2.2 / 1.2 | 1.04 / 1.51 |
| ff_hot, slow passives | 0.8 / 0.2 | 2.8 / 0.4 | 1.06 / 1.42 |
| ff_hot, 1.08 V | 2.3 / 1.2 | 8.5 / 2.7 | 1.04 / 1.42 |

## What failed

- At ss_hot with fast passives the output common-mode loop has 47.7 and 44.8 degrees, and the
  low-frequency return ratios of both common-mode loops fall to 9.2 and 9.9 dB at 5 MS/s.
- At ff_hot on 1.08 V the output common-mode loop keeps 58.7 and 56.1 degrees, close to 55.
- A0 falls to 63.7 dB at ff_hot with slow passives, below the 71.6 dB of the locked ff_hot.

`signoff/crossed.toml` keeps the failing loop rows at ss_hot with fast passives, and ff_hot on
1.08 V beside it because its output common-mode margin is within 1.1 degrees of the limit; CI runs
it, and its rows stand in `signoff/pending`. The loops were not mended in this round.

In the CI run of this version the `loops` transient (the check of the hold levels) stopped at its
first step with "timestep too small" at vrefp in three of the four runs of that configuration, so
those rows gave no figure there. In `make crossed` the same transient stopped as well (ss_hot
with fast passives in both modes, ff_hot on 1.08 V at 5 MS/s), but `signoff sim` prints the
figures of the AC analyses before it, which the table above gives. The cause is not found. With the pins' 50 pF drawn as ideal capacitors instead of cap_cmim (a trial on a
copy, not in this version) the run at ss_hot with fast passives, 20 MS/s, stopped at 22.4 ns
instead of at its first step, still at vrefp.

## Not run

The second half of `make crossed` (`amp_step`, `mdac_switch` and `subadc_tran` at the five
crossed corners) did not run in this round: the first version of the target stopped after the
first half's missed rows, and a later start was stopped before any of its runs finished to free
the machine for CI. The sampling network and the sub-ADC have no figure at the crossed corners
yet.
