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
Miller capacitors pairwise, so no differential charge survives into the next conversion. In reset
and in the first half of each slot between the phases, the sequencer's `hold` puts the bottom
plates on the zero level, half on `vrefp` and half on `vrefn`, so no plate floats and the first
conversion after reset is as good as any other.

The amplifier core (`ota`, `cmfb1`, `cmfb2`) is drawn by one Magic Tcl script a cell from the
kit's device generators, with a common-centroid input pair, each replica leg among the fingers it
copies and the two Miller capacitors side by side. Every switching net runs on two spines mirrored
about the axis, so it couples equally onto both halves of each pair. Every row of the stage
simulates the extracted core.

| Cell | Area | Extracted wiring |
|---|---|---|
| `ota` | 29,856 um2 | 2,702 fF |
| `cmfb1` | 379 um2 | 45 fF |
| `cmfb2` | 1,370 um2 | 109 fF |

![ota](doc/layout_ota.png)

The ports, the timing of the phases and the two modes are given in `doc/datasheet.md`.

## Results

The datasheet, `doc/datasheet.md`, gives every row with its limit and its worst figure at each
corner, the netlist it was simulated on, the model's parameters and the main curves. Its figures
come from `.ci/run` on a clean clone of commit dd3eb12 (727 s and 80.6 CPU-minutes on 8 cores),
named CI below, inside CI's aim of 30 minutes and 200 CPU-minutes. Clean-clone runs of nearly the
same design have taken from 727 to 1956 s on different machines (`doc/records/ci_time.md`). Every
figure of the stage is simulated on the drawn amplifier core, from Magic's extraction with the
parallel fingers joined (`make merged`).

Met at every corner (CI): `residue_5` (0.046 %FS at ff_hot), the three phase margins (59.8 deg at
worst, cm2 at ss_hot and 5 MS/s), `startup` (1.91 us), `psrr` over 16 mismatch samples a corner
(55.1 dB), the model's residue (0.089 %FS at ff_hot) and its agreement with the transistors (0.0126
%FS at worst against 0.02), the model's SNDR (63.9 dB at worst, a stretch row), the logic testbench
(0 failures), the sequencer's routed timing (setup slack 0.149 ns, hold 0.062 ns, no routing or DRC
violation) and the coupling of every switching net of `ota` onto the two top plates (equal to 0.01
aF against the 2 aF of the design's own row).

Met at tt (CI): `thresholds` over 16 samples at tt (14.8 mV); the other corners were not run with
mismatch. The specification gives power at tt, where it is met (2.41 mW at 20 MS/s and 1.07 mW at
5 MS/s, the logic included).

Missed, each in `signoff/pending` with its reason and attempts:

- `function` and `residue_20` at ff_hot: 0.1006 %FS on the full-scale steps, every conversion
  from the first after reset judged, and 0.1142 %FS at ff on 1.08 V and 100 C
  (`signoff/low_supply.toml`). The stage benches drive the phase and DAC pins through kit buffers.
  Most of the error is the static error of A0, and five attempts at it are recorded in
  `doc/attempts/residue_ff_hot.md`.
- `noise` at ff_hot: 560.0 uV against 550 (541.6 at ss_hot, 529.7 at tt).
- The output common mode at the reads, rows of the design's own: up to 28.7 mV from vcm at
  ff_hot (10 mV asked) and moving by up to 0.91 mV/ns (0.2 asked), `doc/attempts/cm_read.md`.
- A0 of the extracted `ota` in `signoff/core.toml`: 78.5 dB at ss_hot and 71.7 dB at ff_hot
  against the static budget's 81.7 dB, and the headroom row `ota_margin` (-38 mV at ff_hot, the
  first-stage NMOS stack under `vref1`).
- At ss_hot with fast passives (`signoff/crossed.toml`): the output common-mode margin is 46.4
  and 44.1 degrees at 20 and 5 MS/s, and the common-mode return ratios start at 9.1 and 9.7 dB at
  5 MS/s.

The core (`signoff/core.toml`, CI) is DRC clean and LVS matched for its three cells. Of the
planted faults, the cmfb1 finger swap is caught by LVS, `rst` routed beside one input by
`coupling_top_plates` (20.8 aF), the cascode shift by `ota_a0_typ`, the sequencer's early `p2` and
its late `hold` by `logic_bench`, and a starved second stage by `model_residue_typ` (the model's
error at tt rises from 0.023 to 0.499 %FS).

Over 16 mismatch samples at tt (`make mismatch`, `doc/records/mismatch.md`, run on commit 2916948,
whose benches drove the stage's pins from ideal bridges) the stage's error reaches 2.8 %FS, nearly
all of it the amplifier's random offset, and about that offset 0.132 %FS in the worst of two samples
that miss 0.1 %FS. The output common mode at the reads reaches 63 mV from vcm there. The crossed
corners of passives against transistors are in `doc/records/crossed.md` and `signoff/crossed.toml`.
The stage benches run at reltol 1e-3, which moved no settling figure by more than 0.0003 %FS against
1e-4 on the version before (`make tolerance`, `doc/records/tolerance.md`).

The power bench simulates the gate netlist of `make gates`, and the flow places and routes that
same netlist. `doc/notes/flow.md` lists the cells that the flow adds or resizes, which the power
bench does not simulate.

## Use

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim and converts the `stage20` input sequence with the whole stage at typical, printing every conversion and the figures (about 5 minutes) |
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
| `tools/` | Tcl reductions of the waveforms, of the extracted couplings and of the devices' margins, the gate-netlist converter, the finger merge of the extracted cells and the layout picture script |
| `tests/` | tcltest cases of the reductions, the converter and the finger merge, the logic testbench, and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet, design review, design notes, records of the attempts at missed limits and of the studies, plots and layout pictures |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, and it is the
project's sign-off. `signoff run signoff/mdac.toml` runs every bench of the stage at its corners
and holds each figure to the specification's limits, which are locked in
`signoff/mdac.limits.toml`, and to the design's own rows on the loops and the output common mode.
`signoff run signoff/core.toml` checks the drawn cells (DRC in the kit's deck, LVS, extraction), a
short bench on each cell alone, the headroom of every signal-path device of `ota` and the coupling
of its switching nets onto both halves of each pair. `signoff run signoff/crossed.toml` holds the
loops at crossings of passives against transistors, and `signoff run signoff/low_supply.toml` the
stage's residue rows at ff on 1.08 V and 100 C. Each configuration also plants its faults from
`tests/faults/`. The last line of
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
