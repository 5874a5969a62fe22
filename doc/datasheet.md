# porres datasheet

porres is the first residue stage of a 12-bit pipeline ADC in IHP SG13G2, for the baseband of a
radio receiver. It samples a 1 Vpp differential input on 1 pF a side, resolves it with a 2.5-bit
sub-ADC (six StrongARM comparators on an rppd ladder) and amplifies the difference between the
input and the DAC level by 4 in a non-flip-around MDAC around a two-stage Miller OTA. The residue
`vop - von` is valid at the fall of `p2e`, where the next stage ends its sampling. The stage runs
from one 1.08 to 1.32 V supply over -20 to 100 C.

## Ports

| Port | Direction | Level | Note |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V | one supply for analog and logic |
| `vinp`, `vinn` | in | 0.6 V common mode, 1 Vpp differential | The input common mode must be 0.6 V. +25 mV passed at ff_hot. 25 mV below 0.6 V fails the residue limit at ff_hot, and 50 mV either way pulls the output common mode more than 100 mV from 0.6 V at the reads (design review RV1 and SB2). |
| `vrefp`, `vrefn` | in | 0.85, 0.35 V | The ladder draws about 31 uA from vrefp to vrefn. The residue is referred to vrefp - vrefn at the pins, and the figures hold with each pin driven through 20 ohm with 50 pF. |
| `vcm` | in | 0.6 V | |
| `ibias` | in | 10 uA into the pin | |
| `clk` | in | 320 MHz at 20 MS/s | 16 slots a conversion, 64 at 5 MS/s |
| `rst_n` | in | low holds the reset state | asynchronous assert, synchronous release |
| `lowrate` | in | high for 5 MS/s | applied at a frame boundary, or at once in reset |
| `vop`, `von` | out | residue, 0.6 V common mode | valid at the fall of `p2e` |
| `p2e` | out | end of the next stage's sampling | |
| `code[2:0]` | out | D + 3, 0 to 6 | registered once a conversion |
| `ready` | out | low for 64 frames after reset or a mode change | the benches judge every conversion from the first after reset |


## Timing

One conversion is 16 slots of the 320 MHz clock at 20 MS/s and 64 slots at 5 MS/s, where both
phases stretch to 31 slots. The table gives the 20 MS/s frame.

| Signal | High during | Note |
|---|---|---|
| `p1` | slots 0 to 6 | bottom plates track the input |
| `p1e` | from the `p2` fall to the middle of slot 6 | top plates held at `vcmin` |
| `strobe` | middle of slot 6 to the end of slot 7 | the comparators fire on `strobe` AND `tpoff` |
| capture | middle of slot 7 | comparator outputs, through the first layer of the sorting network, registered one slot after the strobe; the decision at the next falling edge |
| `p2` | slots 8 to 14 | hold; DAC drive is the registered decision |
| `p2e` | slot 8 to the middle of slot 14 | the residue is read as its fall begins |
| `hold` | first halves of slots 7 and 15, and throughout reset | bottom plates on the zero level, even halves on `vrefp`, odd halves on `vrefn` |
| reset | whenever `p2` is low | outputs, first-stage outputs and Miller capacitor nodes shorted pairwise |

These rules hold at every corner:

- `p1` and `p2` never overlap, with at least one slot between them.
- `p1e` falls before `p1`, and `p2e` before `p2`.
- No reference switch closes before `p2` rises, and the DAC drive never changes while `p2` is high.
- `hold` is high only while neither `p1` nor `p2` is, and falls half a slot before either rises.
  Its switches close about 0.3 ns after the input and reference switches have opened.
- The reset switches open only when the reference switches close.
- The comparators fire only after the top-plate switches have opened. Their clock is the strobe
  gated by `tpoff`, a buffered copy of the driven gate of those switches, so a decision's kickback
  can never reach a capacitor that still tracks the input.

## Modes

| `lowrate` | Rate | Frame | Amplifier bias |
|---|---|---|---|
| low | 20 MS/s | 16 slots | full |
| high | 5 MS/s | 64 slots, both phases 31 slots | a quarter |

A change of `lowrate` is applied at the next frame boundary, or at once while `rst_n` is low, and
`ready` then stays low for 64 frames while the bias settles. In reset the phases rest with `p1e`
and `hold` high and every reset switch closed, so the stage starts from a defined state with the
bottom plates on the zero level, and the first conversion after reset reads as any other.

## Figures

Each figure is the worst at its corner. The corners are tt (1.2 V, 27 C, typical resistors and
capacitors), ss_cold (1.08 V, -20 C) and ss_hot (1.08 V, 100 C) with the worst-case resistors and
capacitors, and ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 100 C) with the best-case ones. Rows
on mismatch take the worst of 16 fixed-seed samples. The netlist column says what was simulated.
The amplifier core (`ota`, `cmfb1`, `cmfb2`) is always Magic's extraction of its drawn layout
with the parallel fingers joined, the other blocks are their schematics, and the model rows run
the real-number model on parameters from block runs of that extracted core. The stage benches
drive the phase and DAC pins through kit buffers (`sg13g2_buf_2`), load each comparator output
with an `sg13g2_inv_1`, and feed ibias from 10 uA with 10 Mohm to vdd.

<!-- figures table: begin -->
<!-- generated by tools/datasheet_table.py from the clean-clone CI run of dd3eb12; do not edit by hand -->

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Stage transfer at typical, every code, 20 MS/s (`function_typ`) | at most 0.1 %FS | 0.02108 |  |  |  |  | extracted core | met |
| Stage transfer, every code, 20 MS/s, every corner (`function`) | at most 0.1 %FS | 0.02108 | 0.01905 | 0.04356 | 0.01518 | 0.1006 | extracted core | missed at ff_hot |
| Residue error of a full-scale step, both polarities, 20 MS/s, extracted OTA (`residue_20`) | at most 0.1 %FS | 0.02108 | 0.01839 | 0.04238 | 0.01518 | 0.1006 | extracted core | missed at ff_hot |
| Residue error of a full-scale step, both polarities, 5 MS/s (`residue_5`) | at most 0.1 %FS | 0.01536 | 0.01185 | 0.02745 | 0.01094 | 0.0462 | extracted core | met |
| Phase margin of the differential loop (`pm_dm`) | at least 55 deg | 74.8 | 75.54 | 81.74 | 66.48 | 65.69 | extracted core | met |
| Phase margin of the first-stage common-mode loop (`pm_cm1`) | at least 55 deg | 82.14 | 87.48 | 75.62 | 78.34 | 70.99 | extracted core | met |
| Phase margin of the output common-mode loop (`pm_cm2`) | at least 55 deg | 69.42 | 78.01 | 59.76 | 71.65 | 60.12 | extracted core | met |
| Power-up to operating point (`startup`) | at most 5 us | 1.526 | 1.912 | 1.828 | 1.278 | 1.128 | extracted core | met |
| Differential PSRR at 1 MHz, hold phase, referred to the output, extracted (`psrr`) | at least 45 dB | 60.46 | 58 | 55.09 | 62.02 | 58.4 | extracted core | met |
| Hold-phase differential output noise, 1 kHz to 1 GHz, 100 C, an estimate from .noise (`noise`) | at most 550 uV | 529.7 |  | 541.6 |  | 560 | extracted core | missed at ff_hot |
| Sub-ADC threshold error, offset, ladder and kickback, no trim (`thresholds`) | at most 40 mV | 14.84 |  |  |  |  | schematic (no amplifier in that bench) | met |
| Power at 20 MS/s, logic included (`power_20`) | at most 8 mW | 2.41 |  |  |  |  | extracted core, logic as kit-cell transistors | met |
| Power at 5 MS/s, reduced bias, logic included (`power_5`) | at most 2.5 mW | 1.069 |  |  |  |  | extracted core, logic as kit-cell transistors | met |
| Model: residue error of a full-scale step, 20 MS/s (`model_residue`) | at most 0.1 %FS | 0.02266 | 0.02172 | 0.04232 | 0.01718 | 0.08862 | model, parameters from the extracted core | met |
| Model against transistors, settling error of a full-scale step, 20 MS/s (`model_agreement`) | at most 0.02 %FS | 0.001167 | 0.003381 | 0.0003368 | 0.00142 | 0.01256 | model and extracted core | met |
| Model SNDR, ideal back end, full-scale sine near Nyquist (`sndr`) | at least 62 dB | 65.67 | 66.08 | 64.89 | 65.81 | 63.94 | model, parameters from the extracted core | met |
| Self-checking logic bench around the model and reset test in Icarus: failures (`logic_bench`) | at most 0 | 0 |  |  |  |  | RTL | met |
| Logic setup slack, slow and fast corners, 5% derate (`setup_slack`) | at least 0 ns | 0.1491 |  |  |  |  | routed gates | met |
| Logic hold slack, slow and fast corners, 5% derate (`hold_slack`) | at least 0 ns | 0.06171 |  |  |  |  | routed gates | met |
| Logic routing and DRC violations after the stock flow (`route`) | at most 0 | 0 |  |  |  |  | routed gates | met |
| First-stage common-mode return ratio at 1 kHz, hold phase (`gain_margin_cm1`) | at least 10 dB | 17.91 | 19.44 | 12.67 | 21.15 | 14.39 | extracted core | met |
| Output common-mode return ratio at 1 kHz, hold phase (`gain_margin_cm2`) | at least 10 dB | 19.98 | 21.8 | 13.98 | 24.21 | 15.43 | extracted core | met |
| Phase margin of the first-stage common-mode loop in the reset configuration (`pm_cm1_reset`) | at least 55 deg | 93.19 | 96.07 | 95.03 | 88.56 | 86.79 | extracted core | met |
| Phase margin of the output common-mode loop in the reset configuration (`pm_cm2_reset`) | at least 55 deg | 88.21 | 89.81 | 86.76 | 86.48 | 81.34 | extracted core | met |
| Output common mode after a 40 mV common-mode kick in the hold: swing past the final level, share of the kick (`cm_ring_hold`) | at most 20 % | 3.864 | 2.238 | 4.214 | 4.734 | 11.28 | extracted core | met |
| Output common mode after a 40 mV common-mode kick in the reset: swing past the final level, share of the kick (`cm_ring_reset`) | at most 20 % | 0.998 | 0.8384 | 1 | 1.23 | 1.994 | extracted core | met |
| Output common mode at the reads, distance from vcm, 20 MS/s (`cm_read_20`) | at most 10 mV | 8.022 | 10.73 | 12.35 | 5.303 | 28.74 | extracted core | missed at ss_cold, ss_hot, ff_hot |
| Output common mode at the reads, distance from vcm, 5 MS/s (`cm_read_5`) | at most 10 mV | 1.313 | 19.34 | 3.609 | 2.936 | 21.1 | extracted core | missed at ss_cold, ff_hot |
| Output common mode at the reads, slope over the nanosecond before, 20 MS/s (`cm_slope_20`) | at most 0.2 mV/ns | 0.2877 | 0.4791 | 0.9061 | 0.5929 | 0.8601 | extracted core | missed at tt, ss_cold, ss_hot, ff_cold, ff_hot |
| Output common mode at the reads, slope over the nanosecond before, 5 MS/s (`cm_slope_5`) | at most 0.2 mV/ns | 0.2173 | 0.1509 | 0.174 | 0.1764 | 0.3125 | extracted core | missed at tt, ff_hot |
| Model: residue error of a full-scale step, 20 MS/s, typical (`model_residue_typ`) | at most 0.1 %FS | 0.02266 |  |  |  |  | model, parameters from the extracted core | met |
| cmfb1 systematic offset, magnitude of xp = xn minus vref1 (0.58 V) where cm1 and dump balance (`cmfb1_offset`) | at most 5 mV | 0 | 0 | 0 | 0 | 0 | extracted cell | met |
| cmfb2 systematic offset, magnitude of vop = von minus vcm (0.6 V) where cm2 and dump balance (`cmfb2_offset`) | at most 5 mV | 0.001 | 0.0006 | 0.0005 | 0.0016 | 0.0017 | extracted cell | met |
| amplifier open-loop differential gain at 1 kHz in the hold-phase network, 20 MS/s (static budget) (`ota_a0`) | at least 81.7 dB | 83.54 | 84.2 | 78.49 | 86.19 | 71.7 | extracted cell | missed at ss_hot, ff_hot |
| smallest Vds minus Vdsat of the signal-path devices of both stages, hold-phase network, 20 MS/s (`ota_margin`) | at least 30 mV | 23.08 | 40.55 | -3.99 | 36.94 | -38.32 | extracted cell | missed at tt, ss_hot, ff_hot |
| amplifier open-loop differential gain at 1 kHz in the hold-phase network, 20 MS/s, typical (`ota_a0_typ`) | at least 81.7 dB | 83.54 |  |  |  |  | extracted cell | met |
| largest difference of a switching net's coupling onto vgp and onto vgn, ota (`coupling_top_plates`) | at most 2 aF | 0 | 0 | 0 | 0 | 0 | extracted cell | met |

<!-- figures table: end -->

## Model parameters

The real-number model (`model/stage_model.sv`) samples with kT/C noise, decides on six
thresholds, and settles each hold from the reset state by a slew segment and a two-pole loop to
the static value set by A0 and beta, plus an offset and the hold-phase output noise. The `model`
bench measures its parameters on the extracted core at each corner:

<!-- model parameters: begin -->
<!-- generated by tools/datasheet_table.py from the clean-clone CI run of dd3eb12; do not edit by hand -->

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| large-signal A0 (dB) | 83 | 83.2 | 77.17 | 85.84 | 71.23 |
| feedback factor | 0.1564 | 0.1597 | 0.1641 | 0.1487 | 0.1549 |
| loop crossover (MHz) | 131.8 | 174.6 | 96.38 | 166.9 | 116.4 |
| second pole (MHz) | 486.9 | 678.7 | 771.5 | 384.6 | 258.1 |
| phase margin (deg) | 74.85 | 75.57 | 82.88 | 66.54 | 65.74 |
| slew rate (V/us) | 413.9 | 374.7 | 314 | 434.9 | 332 |
| output-referred offset (mV) | 0.0003985 | 0.0007279 | 0.001447 | -0.0001947 | -0.001594 |
| hold-phase output noise (uV) | 486 | 502.4 | 541.6 | 472.3 | 560 |
| sampling capacitance a side (fF) | 1012 | 1112 | 1112 | 911.8 | 912.2 |

<!-- model parameters: end -->

The sub-ADC thresholds of the model are the ideal ones (+-62.5, +-187.5 and +-312.5 mV). The
`thresholds` row gives the measured spread. With an ideal back end the model gives the SNDR of a
full-scale sine near Nyquist (`sndr`), and `make linearity` the DNL and INL of a 12-bit
converter at each corner (`records/linearity.md`).

## Curves

The curves come from `make plots`, which runs `stage20`, `loops`, `noise` and `thresholds` at tt
and draws them with `tools/plots.py`. These were drawn by `tools/plots.py` from runs of those four
benches at tt on the design of commit 57dee94, made with `signoff sim` while it was built. The
small steps in the residue error at 14.8 and 15.8 ns fall at the start and the end of the bench's
1 ns ramp to the next input, which reaches the held residue at about 0.005 %FS. Before the p2e
rise the outputs are already 25 mV apart: in the gap the held bottom plates put about -0.7 times
the input difference on the top plates, and the amplifier drives its shorted outputs a little
apart in that direction until the reset opens.

![Full-scale residue settling](plot_residue.png)

![Loop gains](plot_loops.png)

![Output noise](plot_noise.png)

![Threshold spread](plot_thresholds.png)

## Layout

The amplifier core is drawn by one Magic Tcl script a cell (`layout/`). The input pair is
common-centroid with dummies, each replica leg sits among the fingers it copies, and the two
Miller capacitors are a matched pair.

| Cell | Area | Extracted wiring |
|---|---|---|
| `ota` | 29,856 um2 | 2,702 fF |
| `cmfb1` | 379 um2 | 45 fF |
| `cmfb2` | 1,370 um2 | 109 fF |

![ota](layout_ota.png)

![cmfb1](layout_cmfb1.png)

![cmfb2](layout_cmfb2.png)

## Known limits

- At ff_hot the amplifier's A0 is 71.7 dB at 1 kHz (`ota_a0`) and 71.2 dB large-signal (the
  model's parameters) against the 81.7 dB of the static budget, and the full-scale residue misses
  0.1 %FS there (0.1006 %FS). At ff_hot on 1.08 V the full-scale residue
  misses 0.1 %FS (A0): 0.1142 %FS (`signoff/low_supply.toml`, CI of dd3eb12).
- The hold-phase output noise reaches 560.0 uV at ff_hot against 550 uV.
- The output common mode at the reads is up to 28.7 mV from 0.6 V at ff_hot and 19.3 mV at
  ss_cold at 5 MS/s, and still moves by up to 0.91 mV/ns, so the next stage samples a common mode
  that depends on the corner.
- A second-stage replica finger 40 mV off the second stage in threshold collapses the output
  common mode (row `replica_mismatch` of `signoff/pending`). The mismatch runs drew no such sample.
- Over 16 mismatch samples at tt the amplifier's offset moves the residue by up to 2.8 %FS, and
  about that offset the error reaches 0.132 %FS in the worst sample. The output common mode at the
  reads reaches 63 mV from 0.6 V there (`records/mismatch.md`, on benches that drove the stage's
  pins from ideal bridges).
- The input common mode must be 0.6 V. +25 mV passed at ff_hot. 25 mV below 0.6 V fails the
  residue limit at ff_hot, and 50 mV either way pulls the output common mode more than 100 mV from
  0.6 V at the reads (design review RV1 and SB2).
- At ss_hot with fast passives the output common-mode loop keeps 44.1 degrees of margin at 5 MS/s
  (`signoff/crossed.toml`).

Every missed row is listed in `signoff/pending` with its reason, and the attempts at each are in
`attempts/`.
