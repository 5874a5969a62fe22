# Stage integration notes

The stage joins `mdac`, `amp` and `subadc` in `spice/stage.spice`. The sequencer's outputs are
ports of the stage, so the transient benches drive them from the RTL in d_cosim (or, in the power
bench, from the mapped gate netlist as kit-cell transistors), and the PSRR bench holds them from
sources.

## Failures met

- **Residue read inside the next stage's edge.** The first reduction read the outputs at the
  50 % point of the p2e fall. The next-stage load switch in the bench kicks the outputs by 2 to
  2.5 mV during that edge, in the direction of the residue, which hid a gain error of the same
  size in the opposite direction (full-scale conversions read 0.04 %FS where the settled output
  was 0.16 %FS short). The residue is now read where the p2e fall begins (90 % of the logic
  level), and a tcltest case holds a kick in the middle of the edge.
- **Shorted ports in the gate netlist.** Yosys merged registers with equal inputs, so `p2` and
  `dacn[7]` (and the constant-zero `dacp[7]` and `dacn[0]`) came out as one net, which a SPICE
  subcircuit can't express. `insbuf` now puts a buffer between such ports.
- **Unknown logic at the operating point.** The RTL outputs are unknown until the first clock
  edges in reset, and a bridge showed them as mid-rail, so the operating point had every switch
  half on and the bias in neither mode. Each output bridge now shows an unknown as the level that
  reset gives within three cycles (p1e high, the mode that the pin asks for, every other output
  low).

## Open points

- The `thresholds` bench loads each input with 1 pF behind 50 ohm, and the ladder's tap
  capacitors balance the comparators' kick against that load. In the stage the top plates are
  open when the comparators fire, so the inputs carry much less than 1 pF. With 0.35 pF per side
  the outer thresholds moved 14 mV outwards (tt, no mismatch, a copy of the `thresholds` deck),
  which still leaves the worst sample (17.5 mV) inside 40 mV, but the bench does not yet load the
  inputs with the real sampling network.
- The bootstrapped switches see up to 1.52 V between two terminals for tens of picoseconds at the
  `p1` fall (`mdac_switch`, every corner), above vdd though below the kit's 1.65 V rating.
- **Second operating point in reset.** With the stage in reset, the DC solution at the slow and
  hot corners can put the outputs near 0.03 to 0.15 V, while a 1 us supply ramp reaches the right
  one (output common mode 0.59 to 0.62 V) at every corner and in both modes (`startup`). A
  `.nodeset` of the outputs at 0.6 V steers the stage benches to the right solution at ss_hot; at
  ss_cold it does not, and the first conversions there start from the low state.
- **Common-mode loops in reset at 5 MS/s.** At ff_hot with `lowrate` high the output common mode
  swings between 0.03 and 1.3 V through reset and the first holds (`stage5`). The `loops` bench
  opens the loops with the hold-phase loads only, where both margins are 59 degrees or more, so
  it does not see this. The loops need a check in the reset configuration (outputs and
  first-stage outputs shorted, top plates on `vcmin`).
- **Slow corner accuracy.** At ss_cold the residues settle to static errors of 1 to 8 mV whose
  sign is opposite to the input's, far more than A0 of 84 dB explains. The cause is not found yet.
