# Crossed corners

`make crossed` runs each block's shortest bench on the stage's configuration with five corners of
its own (`studies/crossed.toml`): the slow process at both temperatures with the fast resistors
and capacitors, the fast process at both temperatures with the slow ones, and the fast process at
100 C on 1.08 V with fast passives. The amplifier core is Magic's extraction with the parallel
fingers joined (`build/merged`), with Cc = 1.0 pF and 1 pF on the `ibias` pin of the fixture.

The figures below come from `make crossed JOBS=2`, run on 20 December 2026 from 17:59 to 18:32 UTC
on the tree of commit 9e3c75a. The whole study took 62 CPU-minutes (33 minutes on two jobs). In that
run the hold-level transient of `loops` stopped in three of the ten runs (see below), so `loops` was
run again after commit 51c7f2f, which lowers the DC-path inductors for that transient. The `loops`
table comes from that second run, `signoff sim studies/crossed.toml loops` at the same corners and
modes (14 CPU-minutes).

The locked corners beside the second half come from `signoff sim signoff/mdac.toml amp_step
mdac_switch subadc_tran --corner ss_cold,ss_hot,ff_cold,ff_hot` on the tree of 9e3c75a, the same
day.

## Amplifier loops (`loops`)

Margins in degrees, 20 MS/s / 5 MS/s.

| Corner | pm_dm | pm_cm1 | pm_cm2 | cm1 return ratio at 1 kHz (dB) | cm2 return ratio at 1 kHz (dB) | A0 (dB) | op_delta_mv |
|---|---|---|---|---|---|---|---|
| ss_cold, fast passives | 68.6 / 66.4 | 80.0 / 88.9 | 72.8 / 68.8 | 18.9 / 16.8 | 22.1 / 18.3 | 81.9 / 87.2 | 3.4 / 3.2 |
| ss_hot, fast passives | 74.3 / 73.7 | 58.9 / 57.7 | 47.7 / 44.8 | 10.7 / 9.2 | 11.9 / 9.9 | 75.2 / 78.8 | 6.1 / 17.5 |
| ff_cold, slow passives | 72.2 / 75.7 | 84.1 / 86.2 | 76.5 / 76.1 | 21.1 / 21.6 | 24.7 / 24.5 | 85.2 / 89.0 | 3.1 / 3.0 |
| ff_hot, slow passives | 67.7 / 72.7 | 80.8 / 81.0 | 74.3 / 71.7 | 18.7 / 17.8 | 21.3 / 19.5 | 63.7 / 71.0 | 3.3 / 6.1 |
| ff_hot, 1.08 V | 67.5 / 69.2 | 67.5 / 68.4 | 58.8 / 56.1 | 14.0 / 12.5 | 16.0 / 13.6 | 70.5 / 76.0 | 4.5 / 10.7 |

The margins of the reset configuration were 77.7 degrees or more in every run. The AC figures of the
second run equal those printed in `make crossed`, and they agree with the earlier run of this study
within 0.1 degree and 0.1 dB, as do the kicks and start-up times below. `op_delta_mv` is the largest
distance of the hold levels after a reset from the inductor operating point. It reaches 17.5 mV at
ss_hot with fast passives and 10.7 mV at ff_hot on 1.08 V, both at 5 MS/s, against at most 2.6 mV at
the locked corners on the schematic (`doc/notes/amp.md`).

## Common-mode kicks (`cm_step`) and start-up (`startup`)

20 MS/s / 5 MS/s.

| Corner | ring in reset (%) | ring in hold (%) | start-up (us) |
|---|---|---|---|
| ss_cold, fast passives | 1.8 / 1.5 | 2.4 / 1.2 | 1.11 / 1.77 |
| ss_hot, fast passives | 2.8 / 1.0 | 8.7 / 0.1 | 1.11 / 1.83 |
| ff_cold, slow passives | 0.5 / 0.3 | 2.2 / 1.2 | 1.04 / 1.51 |
| ff_hot, slow passives | 0.8 / 0.2 | 2.8 / 0.4 | 1.06 / 1.42 |
| ff_hot, 1.08 V | 2.3 / 1.2 | 8.5 / 2.7 | 1.04 / 1.42 |

## Residue steps (`amp_step`)

Error of the two judged full-scale steps at 20 MS/s, in %FS, against the nearest locked corner.

| Corner | -FS step | +FS step | Locked corner | -FS step | +FS step |
|---|---|---|---|---|---|
| ss_cold, fast passives | +0.044 | -0.002 | ss_cold | +0.034 | +0.000 |
| ss_hot, fast passives | -0.014 | -0.016 | ss_hot | +0.035 | -0.016 |
| ff_cold, slow passives | +0.029 | +0.012 | ff_cold | +0.033 | +0.016 |
| ff_hot, slow passives | +0.190 | -0.159 | ff_hot | +0.100 | -0.053 |
| ff_hot, 1.08 V | +0.113 | -0.079 | ff_hot | +0.100 | -0.053 |

At ff_hot with slow passives the error is the static error of A0, which is 63.7 dB there against
71.6 dB at the locked ff_hot. The differential return ratio at 1 kHz is 48.3 dB, and 0.5 V over that
ratio is 1.9 mV, the error of the -FS step. The first two conversions are warm-up and are not
judged. At the locked hot corners only the first of them is far off (-6.5 %FS at ss_hot, -11.0 %FS
at ff_hot). At ss_hot with fast passives the second read -18.7 %FS, so the stage there recovers from
the start one frame later.

## Sampling network (`mdac_switch`)

| Corner | track_pct (%FS) | ron_ref_ohm | ron_rst_ohm | cp_top_ff | Cs / Cf measured (fF) | tpoff_ns | boot_vmax (V) | resid_err_mv |
|---|---|---|---|---|---|---|---|---|
| ss_cold, fast passives | 0.000008 | 507 | 538 | 32.7 | 905 / 228 | 0.35 | 1.49 | 3.2 |
| ss_hot, fast passives | 0.00002 | 500 | 523 | 32.3 | 906 / 228 | 0.35 | 1.44 | 3.9 |
| ff_cold, slow passives | 0.00006 | 335 | 129 | 36.0 | 1104 / 278 | 0.16 | 1.55 | 5.8 |
| ff_hot, slow passives | 0.00006 | 336 | 201 | 34.5 | 1106 / 278 | 0.17 | 1.50 | 3.9 |
| ff_hot, 1.08 V | 0.00005 | 301 | 316 | 32.5 | 905 / 228 | 0.23 | 1.39 | 9.3 |
| ss_cold | 0.0002 | 507 | 538 | 37.0 | 1104 / 278 | 0.35 | 1.51 | 6.9 |
| ss_hot | 0.00002 | 500 | 523 | 36.6 | 1105 / 278 | 0.35 | 1.47 | 3.4 |
| ff_cold | 0.00006 | 335 | 129 | 31.7 | 906 / 228 | 0.16 | 1.52 | 5.5 |
| ff_hot | 0.00006 | 336 | 201 | 30.2 | 908 / 228 | 0.17 | 1.48 | 6.6 |

The switch resistances follow the process and the supply, and the measured capacitors follow the
passives. Three figures fall outside the locked corners:

- `boot_vmax` at ff_cold with slow passives is 1.55 V against 1.52 V, still below the kit's 1.65 V
  rating.
- `ron_ref_ohm` at ff_hot on 1.08 V is 301 ohm, lower than at any locked corner.
- `resid_err_mv` at ff_hot on 1.08 V is 9.3 mV against 3.2 to 6.9 mV in the other runs. That
  figure is printed but not relied on (see `doc/notes/mdac.md`).

## Sub-ADC (`subadc_tran`)

20 MS/s / 5 MS/s where two figures are given.

| Corner | wrong codes | decision (ns) | kickback (mV) | supply power (uW) | ladder current (uA) | clock lag (ps) |
|---|---|---|---|---|---|---|
| ss_cold, fast passives | 1 / 1 | 0.84 / 0.82 | 14.9 | 14.7 / 3.7 | 34.6 | 187 |
| ss_hot, fast passives | 0 / 1 | 0.91 / 1.01 | 14.7 | 16.6 / 4.2 | 34.3 | 188 |
| ff_cold, slow passives | 0 / 0 | 0.29 / 0.29 | 23.3 | 24.8 / 6.2 | 28.8 | 95 |
| ff_hot, slow passives | 0 / 0 | 0.33 / 0.34 | 21.4 | 27.9 / 7.2 | 28.4 | 100 |
| ff_hot, 1.08 V | 0 / 0 | 0.48 / 0.48 | 20.2 | 20.0 / 5.1 | 34.3 | 131 |
| ss_cold | 0 / 0 | 0.85 / 0.88 | 13.7 | 14.8 / 3.7 | 28.8 | 192 |
| ss_hot | 0 / 0 | 0.76 / 0.78 | 13.5 | 16.7 / 4.2 | 28.4 | 193 |
| ff_cold | 0 / 0 | 0.31 / 0.31 | 25.7 | 24.7 / 6.2 | 34.6 | 93 |
| ff_hot | 0 / 0 | 0.35 / 0.35 | 23.6 | 27.8 / 7.1 | 34.3 | 98 |

Every wrong code is the last conversion, 5 mV above the -62.5 mV threshold, which read code 2
instead of 3. The slow process with the fast ladder and tap capacitors therefore moves that
threshold by more than 5 mV towards zero. At no locked corner does that conversion miss. The longer
decision at ss_hot with fast passives, 5 MS/s, is the same conversion with less overdrive.

## What failed

Rows of `signoff/mdac.toml` and `signoff/mdac.limits.toml` missed at a crossing:

| Row | Limit | Corner | Mode | Figure |
|---|---|---|---|---|
| pm_cm2 | 55 deg | ss_hot, fast passives | 20 MS/s | 47.7 deg |
| pm_cm2 | 55 deg | ss_hot, fast passives | 5 MS/s | 44.8 deg |
| gain_margin_cm1 | 10 dB | ss_hot, fast passives | 5 MS/s | 9.2 dB |
| gain_margin_cm2 | 10 dB | ss_hot, fast passives | 5 MS/s | 9.9 dB |

Every other row that the study runs was met. pm_dm was at least 66.4 deg, pm_cm1 at least 57.7 deg,
the reset margins at least 77.7 deg, the rings at most 8.7 % and start-up at most 1.83 us. The
closest are pm_cm2 at ff_hot on 1.08 V (58.8 and 56.1 deg) and pm_cm1 at ss_hot with fast passives
(58.9 and 57.7 deg). `signoff/crossed.toml` keeps the failing loop rows at those two corners, and
they stand in `signoff/pending`.

Beyond the rows:

- In `make crossed` the hold-level transient of `loops` stopped at its first step in three of the
  ten runs (ss_hot with fast passives and ff_cold with slow passives at 20 MS/s, ff_hot with slow
  passives at 5 MS/s), with "Timestep too small" at about 1.5e-17 s, trouble with node `vrefp`.
  signoff voids such runs, so every `loops` row of that run read "not measured". The cause is the
  1e9 H of the DC path (`doc/notes/amp.md`). Reduced to the operating point and the transient, the
  three decks stopped the same way in plain ngspice. With 1e3 H for the transient they ran through,
  while at reltol 1e-3 the one at ff_hot with slow passives, 5 MS/s, still stopped. With 10 H
  (commit 51c7f2f) all ten runs went through.
- `subadc_tran` gave wrong codes at ss_cold with fast passives at both rates and at ss_hot with
  fast passives at 5 MS/s (see above). No row judges it.
- `amp_step` gave 0.190 %FS at ff_hot with slow passives and 0.113 %FS at ff_hot on 1.08 V. It has
  no row of its own. `residue_20` (0.1 %FS) is judged on `stage20`, which the study does not run.
  At ff_hot on 1.08 V `signoff/low_supply.toml` runs `stage20` in CI, with the residue rows of the
  locked configuration, and the full-scale residue misses 0.1 %FS there (A0): 0.1142 %FS in the
  clean-clone CI run of dd3eb12.

## Not run

`stage20`, `stage5`, `noise`, `psrr`, `thresholds` and `power` are not part of the study.
