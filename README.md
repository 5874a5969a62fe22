# porres: first residue stage of a 12-bit pipeline ADC in IHP SG13G2

porres is the first stage of a 12-bit pipeline ADC for the baseband of a radio receiver. It samples
a 1 Vpp differential input, resolves it with a 2.5-bit sub-ADC and amplifies the difference between
the input and the sub-ADC's DAC level by 4, at 20 MS/s or, with `lowrate` high, at 5 MS/s on a
quarter of the bias. It runs from one 1.08 to 1.32 V supply over -20 to 100 C, on sg13_lv devices,
cap_cmim and the kit's resistors. Every analog block is a hand-written SPICE subcircuit, and the
phases come from synthesisable SystemVerilog.

```
           +---------------------- mdac ----------------------+
 vinp/n -->| bootstrapped NMOS --> Cs 4 x (2 x 125 fF) --+ top  |     +----- amp -----+
           | PMOS to vrefp, NMOS to vrefn per half ------+ plate|---->| ota           |--> vop/von
           |              Cf 2 x 125 fF, output to top plate    |<----| cmfb1  cmfb2  |
           +----------------------------------------------------+     +---------------+
      |                                                                  ^ ibias, mode
      +--> subadc: 6 StrongARM comparators on an rppd ladder --> c[5:0]
           clocked by strobe AND tpoff (top plates open)
                                                        |
 clk (320 MHz), rst_n, lowrate --> sequencer (SystemVerilog) --> phases, DAC drive, code, ready, mode
```

The OTA is a telescopic cascode with an NMOS pair into cascoded common-source second stages, with
Miller compensation through a triode nulling device. Its bias comes from replica legs that copy
the input pair, the cascodes and the second stage at their own current density, so the tail keeps
its Vds over process and temperature. A differential-pair loop holds the first-stage common mode
and a resistor-averaged loop holds the output common mode. Whenever `p2` is low, long-channel
transmission gates short the outputs, the first-stage outputs and the first-stage side of the two
Miller capacitors pairwise, so no differential charge survives into the next conversion.

The amplifier core (`ota`, `cmfb1`, `cmfb2`) is drawn by one Magic Tcl script a cell from the
kit's device generators, with a common-centroid input pair, each replica leg among the fingers it
copies and the two Miller capacitors side by side. Every row of the stage simulates the extracted
core.

| Cell | Area | Extracted wiring |
|---|---|---|
| `ota` | 29,539 um2 | 2,612 fF |
| `cmfb1` | 379 um2 | 45 fF |
| `cmfb2` | 1,370 um2 | 109 fF |

![ota](doc/layout_ota.png)

## Results

Every `mdac` figure below is on the drawn core, simulated from Magic's extraction with the
parallel fingers joined (`make merged`). They come from `.ci/run` on a clean clone of commit
7b69cf3 on an otherwise idle machine (1560 s and 176.2 CPU-minutes on 8 cores), named CI.

| Row | Limit | Result | Where | Run | Status |
|---|---|---|---|---|---|
| Stage transfer at typical, 20 MS/s (function_typ) | 0.1 %FS | 0.045 %FS | tt | CI | met |
| Stage transfer, every corner (function) | 0.1 %FS | 0.115 %FS | ff_hot (tt 0.045, ss_cold 0.041, ss_hot 0.061, ff_cold 0.042) | CI | missed at ff_hot |
| Full-scale residue, 20 MS/s, extracted core (residue_20) | 0.1 %FS | 0.115 %FS | ff_hot | CI | missed at ff_hot |
| Full-scale residue, 5 MS/s (residue_5) | 0.1 %FS | 0.068 %FS | ff_hot (tt 0.035, ss_cold 0.029, ss_hot 0.044, ff_cold 0.034) | CI | met |
| Differential loop margin (pm_dm), both modes | 55 deg | 64.9 deg | ff_hot, 20 MS/s | CI | met |
| First-stage common-mode margin (pm_cm1), both modes | 55 deg | 71.0 deg | ff_hot, 20 MS/s | CI | met |
| Output common-mode margin (pm_cm2), both modes | 55 deg | 60.0 deg | ss_hot, 5 MS/s | CI | met |
| Start-up to within 5 mV, both modes | 5 us | 1.94 us | ss_cold, 5 MS/s | CI | met |
| PSRR at 1 MHz, 16 mismatch samples a corner | 45 dB | 54.8 dB | ss_hot (tt 57.5, ss_cold 56.2, ff_cold 59.0, ff_hot 59.0) | CI | met |
| Hold-phase output noise at 100 C, an estimate | 550 uV | 558.6 uV | ff_hot (tt 524, ss_hot 533) | CI | missed at ff_hot |
| Sub-ADC threshold error, 16 mismatch samples | 40 mV | 17.4 mV | tt, sample 2 | CI | met |
| Power at 20 MS/s, logic included | 8 mW | 2.26 mW (1.86 analog, 0.40 logic) | tt | CI | met |
| Power at 5 MS/s, logic included | 2.5 mW | 0.978 mW (0.613 analog, 0.365 logic) | tt | CI | met |

The design's own rows (CI): the common-mode return ratios at 1 kHz are at least 12.7 dB (cm1)
and 14.1 dB (cm2), both at ss_hot, 5 MS/s, and the reset-configuration margins at least 81.2
degrees. The large-signal A0 is 82.5 dB at tt, 76.8 dB at ss_hot and 71.6 dB at ff_hot against the
81.7 dB of the static budget, and that A0 is most of the 0.115 %FS at ff_hot. `cm_step` rang by at
most 7.6 % in the hold and 2.0 % in reset.

The core (`signoff/core.toml`, CI): DRC clean and LVS matched for the three cells, the offsets of
both common-mode loops within 0.002 mV, and A0 of the extracted `ota` 83.0 dB at tt but 78.0 dB at
ss_hot and 72.0 dB at ff_hot against 81.7 dB. The planted layout slip (a cmfb1 finger pair
swapped) is caught by LVS. The planted cascode-shift slip drops `ota_a0` by about 17 dB, which
`ota_a0_typ` catches; `ota_a0` itself already misses at the hot corners, so that catch is a
listed miss.

Over 16 mismatch samples at tt (`make mismatch`, `doc/records/mismatch.md`) the stage's error
reaches 2.5 %FS, nearly all of it the amplifier's offset, and about that offset 0.134 %FS in the
worst of three samples that miss 0.1 %FS.

Every row that is not met, and every part that is not built, is in `signoff/pending` with its
reason. The crossed corners are in `doc/records/crossed.md`.

## Use

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim and converts the `stage20` input sequence with the whole stage at typical, printing every conversion and the figures (about 10 minutes) |
| `make layout` | draws `ota`, `cmfb1` and `cmfb2` into `build/layout/` |
| `make merged` | extracts the three cells with `signoff extract` and joins the parallel fingers of each device into `build/merged/`, the netlists that the stage's configurations simulate |
| `make check` | everything that CI runs: the logic builds, the layouts, the reduction tests and `signoff run` on every configuration in `signoff/` |
| `make logic` | the sequencer's self-checking testbench with the stage model in Icarus (`tests/logic_tb.sv`), both rates, resets and mode changes |
| `make flow` | the kit's stock OpenROAD flow on the sequencer's gate netlist, slow and fast corners, into `build/flow/` (`flow/run.sh`) |
| `make mismatch` | `stage20` over 16 fixed-seed mismatch samples at typical (`studies/mismatch.toml`), too long for CI |
| `make crossed` | each block's shortest bench at the crossings of passives against transistors and at ff_hot on 1.08 V (`studies/crossed.toml`), outside CI |
| `make tolerance` | `stage20` and `stage5` at every corner at their reltol of 1e-3 and at 1e-4 (`doc/records/tolerance.md`) |
| `make linearity` | DNL and INL of a 12-bit converter from the stage model and an ideal back end at each corner (`doc/records/linearity.md`) |
| `make plots` | the datasheet's curves from one run of their benches at tt (needs matplotlib, which it installs from PyPI into `build/venv`) |

`.ci/run` installs what it needs, calls `make check` and prints its wall time and CPU time.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: leaves `ota`, `cmfb1`, `cmfb2`, `bootstrap`, `comparator`, `ladder`; parents `amp`, `mdac`, `subadc`, `stage` |
| `layout/` | one Magic Tcl script a drawn cell: `ota`, `cmfb1`, `cmfb2` |
| `rtl/` | the sequencer |
| `model/` | the real-number model of the stage and its testbench |
| `flow/` | the OpenROAD flow script, its settings and constraints for the sequencer |
| `synth/` | the Yosys script that maps the sequencer to the kit's standard cells |
| `bench/` | ngspice testbenches, one a bench of `signoff/mdac.toml` or `signoff/core.toml`, and their shared fixtures |
| `signoff/` | the configurations that CI runs, the locked limits and the pending list |
| `studies/` | configurations of the recorded studies that are too long for CI |
| `tools/` | Tcl reductions of the waveforms, the gate-netlist converter, the finger merge of the extracted cells and the layout picture script |
| `tests/` | tcltest cases of the reductions, the converter and the finger merge, the logic testbench, and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet, design review, design notes, records of the attempts at missed limits and of the studies, plots and layout pictures |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, and it is the
project's sign-off. `signoff run signoff/mdac.toml` runs every bench of the stage at its corners
and holds each figure to the specification's limits, which are locked in
`signoff/mdac.limits.toml`, and to the design's own rows on the loops. `signoff run
signoff/core.toml` checks the drawn cells (DRC in the kit's deck, LVS, extraction) and one row on
each cell alone. Each configuration also plants its faults from `tests/faults/`. The last line of
each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list, `signoff/pending`.

## Packages

- From Debian: `tcl` and `tcllib` (tcltest for the reduction tests) and `make`, installed by `.ci/run`.
- On the machine image: ngspice 45 with its d_cosim bridge to Icarus Verilog 13, Yosys, Magic,
  Netgen and KLayout (the layout scripts and signoff's DRC and LVS), OpenROAD with
  OpenROAD-flow-scripts in `$FLOW_HOME` (the sequencer's flow), `python3` (the datasheet table,
  and the child-subreaper wrapper of `.ci/run`), `$PYTHON_EXE` with the `klayout` module (the
  layout pictures), `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`.
- From PyPI: matplotlib, for `make plots` only, into `build/venv`.

Every package that the specification names was served.
