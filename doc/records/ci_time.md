# CI time

CI has to finish within 30 minutes on 8 cores and 200 CPU-minutes in all, because it stops at
120 minutes and a machine may have only 2 cores. `.ci/run` prints both. Each run below is
`.ci/run` on a clean clone, with an empty HOME and nothing else running on the machine.

| Commit | What changed | Wall | CPU-minutes |
|---|---|---|---|
| 7b69cf3 | power's 5 MS/s logic in a second ngspice | 1560 s | 176.2 |
| 52367ce | model, agreement, logic and flow benches added; stage benches at reltol 1e-3 | 1513 s | 176.9 |
| c121b34 | documents and `.ci/run` only | 1654 s | 194.9 |
| 4bbe74c | the model's reductions only, the same figures | 1956 s | 232.0 |
| 80458ca | digital clock for the cosimulated logic, longer steps (below) | 1562 s | 166.2 |
| 35a7111 | comments and documents only, the same figures to every digit | 1226 s | 126.6 |
| 3a3148c | bottom-plate hold, symmetric switching nets, coupling and margin benches, two more faults; failed, one `thresholds` sample stopped | 1548 s | 173.4 |
| 57dee94 | `thresholds` at steps of at most 1 ns | 1664 s | 186.6 |
| dd3eb12 | stage benches drive the stage's pins through kit buffers; `signoff/low_supply.toml` added | 727 s | 80.6 |

The same design ran 30 % slower in one run than in another: the `thresholds` bench, unchanged
from 52367ce to 4bbe74c, took 38.5 CPU-minutes in the run of 52367ce and 52.2 in that of 4bbe74c.
By the same measure the run of 80458ca was the slowest of all (41.2 CPU-minutes for six halvings,
where eight took 52.2 in the run of 4bbe74c), so its 1562 s and 166.2 CPU-minutes hold the aim at
the machine's slowest seen, with 13 % of the wall time and 17 % of the CPU time to spare. The
run of 35a7111, on a faster machine (27.3 CPU-minutes for `thresholds`), took 1226 s and 126.6.

The run of 57dee94 holds the aim with 8 % of the wall time and 7 % of the CPU time to spare.
Its `thresholds` took 43.0 CPU-minutes, of which the 1 ns steps account for about a tenth (a
sample at tt took 132 s at 1 ns against 121 s at 1.5 ns on its own), and its `stage20` 35.7, against 29.2
in the run of 80458ca on the same number of conversions, so this machine ran slow as well.

The run of dd3eb12 ran on a faster machine: its `thresholds` took 17.0 CPU-minutes, against
43.0 in the run of 57dee94 with the same bench. `signoff/low_supply.toml`, new in it, took 195 s
beside `signoff/mdac.toml` for its one `stage20` run.

## Time of each bench

The sum of its runs' times in each run of `signoff/mdac.toml`, in minutes, from the times of each
run's deck and log files. Each ngspice runs on one thread, so a run's time is its CPU time while
no more runs than cores are active. That is not so while `power` runs, whose second ngspice is a
ninth process beside eight runs, so the runs beside it (`agreement` most of all) read long.

| Bench | 52367ce | c121b34 | 4bbe74c | 80458ca | 35a7111 | 57dee94 | dd3eb12 |
|---|---|---|---|---|---|---|---|
| `thresholds` | 38.5 | 42.4 | 52.2 | 41.2 | 27.3 | 43.0 | 17.0 |
| `stage20` | 30.4 | 33.9 | 36.6 | 29.2 | 20.1 | 35.7 | 17.0 |
| `agreement` | 20.0 | 22.5 | 27.5 | 20.6 | 20.1 | 26.3 | 11.8 |
| `psrr` | 17.5 | 18.1 | 22.8 | 16.2 | 10.3 | 18.9 | 7.0 |
| `stage5` | 18.5 | 20.7 | 22.2 | 14.3 | 9.5 | 16.0 | 7.3 |
| `loops` | 13.1 | 14.1 | 18.7 | 11.1 | 7.9 | 12.2 | 4.7 |
| `power` | 7.5 | 8.1 | 9.9 | 9.3 | 8.6 | 9.1 | 4.3 |
| `model` | 8.5 | 9.2 | 11.3 | 7.6 | 7.3 | 7.5 | 3.7 |
| `cm_step` | 10.0 | 12.1 | 14.5 | 4.8 | 5.3 | 5.7 | 2.0 |
| `flow` | 3.0 | 3.2 | 4.4 | 3.9 | 3.9 | 4.2 | 1.7 |
| `startup` | 6.7 | 7.4 | 8.4 | 3.0 | 2.0 | 3.0 | 1.2 |
| `noise` | 0.3 | 0.3 | 0.4 | 0.4 | 0.2 | 0.4 | 0.2 |
| `logic` | 0.1 | 0.1 | 0.2 | 0.1 | 0.1 | 0.2 | 0.1 |
| sum | 174.1 | 191.9 | 229.1 | 161.9 | 122.7 | 182.2 | 78.0 |

`power` is its main ngspice only; the second one, which runs the 5 MS/s logic, is in the CPU
total of `.ci/run` and not here.

## Changes of 80458ca

- The cosimulated sequencer runs on a digital 320 MHz clock (`bench/sequencer_rtl.inc`), whose
  outputs follow it by 200 ps (`doc/notes/stage.md`, the failure "Cosimulated logic on an analog
  clock"). This serves `stage20`, `stage5`, `power` and the step runs of `agreement`.
- `thresholds` takes six halvings instead of eight (1.6 mV brackets, against the row's 40 mV).
- `loops` takes 20 AC points a decade instead of 40, DC steps of 10 uV instead of 2 uV for A0,
  and steps of up to 1 ns in its hold-level check.
- `cm_step` and `amp_step` (in `model` and `agreement`) take steps of up to 200 ps instead of
  50 ps, `psrr` steps of up to 10 ns instead of 2 ns, and `startup` steps of up to 10 ns
  instead of 2 ns.

## Moves of the figures

Each row's largest move at any corner or sample, the CI run of 80458ca against that of 4bbe74c
(`spec/values.csv` of each configuration). No row changed its status.

| Row | Where | 4bbe74c | 80458ca | Move |
|---|---|---|---|---|
| `function` | ff_hot | 0.1149 %FS | 0.1145 %FS | -0.0004 |
| `residue_20` | ff_cold | 0.04197 %FS | 0.04168 %FS | -0.0003 |
| `residue_5` | ff_hot | 0.06813 %FS | 0.06766 %FS | -0.0005 |
| `pm_dm` | ss_cold, 20 MS/s | 75.51 deg | 75.45 deg | -0.06 |
| `pm_cm1` | ss_cold, 5 MS/s | 96.78 deg | 96.75 deg | -0.03 |
| `pm_cm2` | ff_hot, 5 MS/s | 60.19 deg | 60.17 deg | -0.02 |
| `startup` | ss_cold, 5 MS/s | 1.940 us | 1.936 us | -0.004 |
| `psrr` | ff_cold, sample 11 | 87.29 dB | 87.25 dB | -0.04 |
| `thresholds` | tt, sample 5 | 11.13 mV | 11.72 mV | +0.59 |
| `power_20` | tt | 2.3307 mW | 2.3310 mW | +0.0003 |
| `model_residue` | ff_hot | 0.10811 %FS | 0.10822 %FS | +0.0001 |
| `model_agreement` | ff_hot | 0.00385 %FS | 0.00366 %FS | -0.0002 |
| `sndr` | ff_hot | 64.11 dB | 64.06 dB | -0.05 |
| `pm_cm1_reset` | ff_cold, 20 MS/s | 88.30 deg | 88.26 deg | -0.04 |
| `pm_cm2_reset` | ss_hot, 5 MS/s | 86.75 deg | 86.77 deg | +0.02 |
| `cm_ring_hold` | ff_hot, 5 MS/s | 3.682 % | 3.692 % | +0.010 |
| crossed `pm_cm2` | ss_hot with fast passives, 20 MS/s | 47.70 deg | 47.66 deg | -0.04 |

`noise`, `power_5`, the logic and flow rows, the return ratios at 1 kHz and every row of
`signoff/core.toml` moved by less than 0.0001 of their unit or not at all. The A0 that `loops`
prints moved by up to 0.07 dB (82.92 to 82.85 dB at ss_cold, 20 MS/s; 71.58 to 71.57 dB at
ff_hot).
