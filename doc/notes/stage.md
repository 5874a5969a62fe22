# Stage integration notes

The stage joins `mdac`, `amp` and `subadc` in `spice/stage.spice`. The sequencer's outputs are
ports of the stage, so the transient benches drive them from the RTL in d_cosim through kit output
buffers (or, in the power bench's logic run, from the mapped gate netlist as kit-cell
transistors), and the PSRR bench holds them from sources.

## Failures met

- **Residue read inside the next stage's edge.** The first reduction read the outputs at the
  50 % point of the p2e fall. The next-stage load switch in the bench kicks the outputs by 2 to
  2.5 mV during that edge, in the direction of the residue, which hid a gain error of the same
  size in the opposite direction (full-scale conversions read 0.04 %FS where the settled output
  was 0.16 %FS short). The residue is now read where the p2e fall begins (90 % of the logic
  level), and a tcltest case holds a kick in the middle of the edge.
- **Ideal drivers on the stage's pins.** The stage benches drove the phase and DAC pins straight
  from the bridges with 80 ps edges, and the 10 Mohm beside the ibias source went to ground, which
  ran the bias 0.5 % low. Kit buffers (`sg13g2_buf_2`) now drive every phase and DAC pin, an
  `sg13g2_inv_1` loads each comparator output, and the 10 Mohm goes to vdd. The full-scale residue
  at ff_hot on the drawn core went from 0.0953 to 0.1006 %FS, over the limit.
- **Read during a ringing p2e.** The buffered p2e overshoots and rings about its top early in the
  hold, and p1e reaches 1.356 V at ff_hot, so 98 % of the largest p1e lay above p2e's own level
  and the reduction took crossings of the ringing for reads (44 %FS at ff_hot). The 98 % are now
  of p2e's level 1 ns before it passes the logic level, and a tcltest case rings p2e.
- **Shorted ports in the gate netlist.** Yosys merged registers with equal inputs, so `p2` and
  `dacn[7]` (and the constant-zero `dacp[7]` and `dacn[0]`) came out as one net, which a SPICE
  subcircuit can't express. `insbuf` now puts a buffer between such ports.
- **Unknown logic at the operating point.** The RTL outputs are unknown until the first clock
  edges in reset, and a bridge showed them as mid-rail, so the operating point had every switch
  half on and the bias in neither mode. Each output bridge now shows an unknown as the level that
  reset gives within three cycles (p1e high, the mode that the pin asks for, every other output
  low).

## Open points

- The bootstrapped switches see up to 1.52 V between two terminals for tens of picoseconds at the
  `p1` fall (`mdac_switch`, every corner), above vdd though below the kit's 1.65 V rating.

## Short benches

The `power`, `startup` and `psrr` benches now simulate only what their figures depend on.

- `power` has two circuits in one deck, chosen by the parameter `part`. The stage with the sequencer in cosimulation gives the analog power, in one run that starts at 5 MS/s and drops `lowrate` at 100 ns, so the first frame is measured at 5 MS/s and a frame four frames after the switch at 20 MS/s. The mapped sequencer alone, as kit-cell transistors, then runs with the same clock, reset and `lowrate`, with the decisions of the 0.1 V input at the times the comparators gave them, and with copies of the first gates of the stage on each output. Each figure is the sum of the two parts.
- `startup` holds the phases and DAC drives at their reset levels from sources, with no sequencer and no clock. The references, `vcm`, the inputs and every logic level come up with the supply.
- `psrr` holds the phases from sources as before, with `mdac` and `amp` only. At tt without mismatch it gave 89.44 dB against 89.46 dB for the whole stage. Its largest time step is 2 ns, which moved no sample of tt and ss_hot by more than 0.02 dB against 1 ns, in about 28 % less time.

The planted cascode-shift slip of `ota` is judged by `ota_a0_typ` in `signoff/core.toml`, a DC bench of seconds. Aimed at `function_typ` it ran `stage20` once more after the whole sign-off, which took 26 minutes of wall time in CI.

Figures with the drawn amplifier, from one run at each row's corners:

| Bench | Figure | CPU |
|---|---|---|
| power (tt) | 2.271 mW at 20 MS/s (1.864 analog, 0.407 logic), 0.989 mW at 5 MS/s (0.613 analog, 0.376 logic) | 16.9 min |
| startup, 10 runs | 1.94 us worst (ss_cold, 5 MS/s), 1.01 and 1.58 us at tt | 12.2 min, about 73 s a run |
| psrr, 80 samples | 55.0 dB worst (ss_hot), 58.8 at tt, 57.7 at ss_cold, 59.2 at ff_cold, 55.6 at ff_hot | 61.3 min, about 46 s a sample |

### Design failures

- **Logic as transistors, alone.** The 50 minutes of the old `power` came from the mapped netlist itself, not from the stage. Alone it has some 2,600 PSP devices and took 3.7 s of CPU a nanosecond at reltol 1e-4 (tt, loaded machine), so one 5 MS/s frame costs minutes whatever runs beside it. Fix: the logic is read over one frame of each mode, in one run of 262.5 ns at reltol 3e-4, which moved its power by 0.3 % against 1e-4 with 20 ps steps. At reltol 1e-3 it moved by 3 %. The logic part now runs at 1e-3 all the same: the bench is the last run of the sign-off and set CI's wall time, and at 1e-3 it takes 11 minutes instead of 15 (tt) for a logic power 2.5 to 3 % low (2.261 against 2.271 mW at 20 MS/s, 0.978 against 0.989 mW at 5 MS/s). Most of the logic's time is device evaluation (90 of 109 s of a 62.5 ns run at 20 MS/s, 875 time points), so a faster solver does not help. Fix: the 5 MS/s frame runs in a second ngspice on the same deck (`bench/beside.sh`, the variable `logic5` selects that part), beside the stage run and a 62.5 ns logic run at 20 MS/s, which reads the first frame after reset. The bench took 6.3 minutes at tt instead of 11, with the same figures within 0.5 % (0.399 against 0.397 mW at 20 MS/s, 0.365 against 0.365 mW at 5 MS/s).
- **Decisions from a file.** A `filesource` carrying the recorded decisions is an XSPICE device, and ngspice then lowers trtol to 1 for the whole run, which doubled the logic run's time points. Fix: the decisions are the known code of the constant input, as PWL sources at the measured times.
- **Cosimulation after a reset.** After `alterparam` and `reset` the `d_cosim` sequencer never strobed again, and the stage sat in reset with the 20 MS/s bias (1.27 mW read as the 5 MS/s analog power). Fix: one stage run for both modes, with `lowrate` changed while the run is paused.
- **Cosimulated logic on an analog clock.** The sequencer's clock was an analog pulse through a bridge, and each of its edges set breakpoints and a run of short steps in the whole stage: about a quarter of the 61,000 iterations of a `stage20` run at tt. Fix: a digital `d_osc` clock feeds the logic directly. With it, d_cosim's 10 ps output delay let a time step end past an output of the logic, which d_cosim cannot take back, and a `stage20` run at tt reported a "time reversal" 11 to 15 times. Fix: the logic's outputs follow the clock by 200 ps, about the kit flip-flop's clock-to-output and no shorter than the stage decks' largest step. A `stage20` run at tt then took 44,000 iterations, and no settling figure of `stage20` or `stage5` moved by more than 0.0005 %FS at any corner (the clean-clone CI of 80458ca against that of 4bbe74c).
- **Start-up operating point.** With the inputs and the next stage's common mode at 0.6 V on an unpowered stage, the operating point at ss_cold had no solution and ngspice fell back to a transient one. Fix: the inputs and that common mode ramp with the supply too.

## Reset state and the first conversions

Every transient bench starts from the reset state: `p1e` high, the top plates on `vcmin`, the
outputs, first-stage outputs and Miller nodes shorted, and no `.nodeset`. A `dac_bridge` gives
0 V at the operating point whatever its `out_undef`, so `bench/sequencer_rtl.inc` holds p1e,
p2e_b and mode at their reset levels from a bench source (`reset_state`) until half the reset
time has passed, by which time the logic drives the same levels itself. `hold` is held high the
same way. The stage benches print
the operating point: the top plates equal `vcmin` and the outputs sit at 0.59 to 0.61 V at every
corner, and the "second DC solution in reset" of the first cut is gone with the undefined start.

In the reset state, and in the first half of each slot between `p1` and `p2`, the sequencer's
`hold` puts the bottom plates on the zero level (even halves on `vrefp`, odd halves on `vrefn`).
Before it, the bottom plates floated there. At the hot corners they leaked to about 1 V during
reset, the first sampling phase kicked the top plates and `vcmin` by up to 0.17 V and the first
conversion missed by 9.9 %FS at ff_hot, and in each gap the input switches' charge pulled the
top-plate common mode down by 90 mV, which the output common mode carried into the read. With the
hold, the first conversion after reset is as good as any later one at every corner, so the stage
benches judge every conversion from the first (`amp_step` still prints its first two, because the
model takes its steps from the last two). The hold switches close about 0.3 ns after the input
and reference switches have opened and open half a slot before `p1` or `p2` rises, so they never
pass current from the input or between the references.

## Failures met in the reset and read-out

- **Slow corner accuracy.** The static errors of 1 to 8 mV against the input's sign at ss_cold
  were the difference left on the Miller nodes and the outputs after the reset (design review
  FC1), which the next conversion carried. The Miller nodes are now shorted too.
- **Output short too weak.** After the Miller nodes were reset, `stage20` at ss_cold still read
  0.144 %FS with 1.27 mV left between the outputs at the p1e fall. The output short (8 um at
  L = 0.5 um) was 2.2 kohm at ss_cold. At 32 and 64 um with L = 1 um it is 0.55 kohm, and ss_cold
  reads 0.0087 %FS on the schematic with 0.0016 mV left.
- **Print step in the reduction.** With `linearize` the waveform was resampled at the print step
  and the p2e edge was read between grid points. A 50 ps step moved conversions by up to
  0.012 %FS against a 20 ps one. The stage benches now write the simulator's own time points, and
  a 50 ps step then moves no conversion by more than 0.002 %FS at tt while taking a third less
  CPU time. The step is now 200 ps, which only bounds the largest time step, as every edge sets
  its own breakpoints. At tt it gave 0.0446 against 0.045 %FS, and with a trial Cc of 1.5 pF
  0.0719 against 0.0721 %FS, with 26,000 time points instead of 38,000.
- **Residue read inside the next stage's kick.** The reduction read the residue at 90 % of the
  p2e fall, where a tenth of the next stage's gate edge has already fed through (design review
  RV3). It now reads at 98 %. The schematic's worst conversion at ff_hot went from 0.070 to
  0.094 %FS, which is the static error of A0 = 71.6 dB that the old reading had partly hidden.
- **Transient stops at vrefp.** With the core extracted, the hold-level transient of `loops`
  stopped at its first steps with "timestep too small" at vrefp (ff_hot at 5 MS/s first, then tt
  and ss_hot). An `rshunt` of 1e12 ohm on every node, tried first against the extraction's
  floating resistor-body nodes, made it worse. The cause was the pins' 50 pF drawn as cap_cmim in
  `bench/amp_fixture.inc`: with ideal bench capacitors, as in the stage fixture, and no `rshunt`,
  the tt run went through (op_delta_mv 3.3). At ss_hot with fast passives the same transient still
  stopped at 22 ns with `rshunt`; that case was not run again without it.
