# Amplifier notes

## Design

The amplifier is a telescopic cascode first stage (NMOS pair, NMOS and PMOS cascodes, PMOS loads) driving cascoded NMOS common-source second stages with PMOS loads. Each side has a 1.0 pF Miller capacitor in series with a triode PMOS nulling device on the first-stage side. `amp` joins three leaves: `ota`, `cmfb1` and `cmfb2`. The file `spice/amp.spice` also holds `amp_core`, which brings the two loop-control nets out in pairs so that the loops testbench can open them. `amp` is `amp_core` with each pair tied.

Whenever `rst` is high (p2 low) three long-channel transmission gates short the first-stage outputs (xp to xn), the first-stage side of the two Miller capacitors (mp to mn) and, in `mdac`, the outputs, so neither Cf nor Cc carries a differential charge into the next hold. The nulling devices have seven fingers of the replica's size, so the nulling resistance is a seventh of the replica finger's.

The second stage sets the first-stage output level. Each side is a short common-source NMOS (20 fingers of 1 um at L = 0.13 um, 10 uA a finger) under an NMOS cascode (20 fingers of 5 um at L = 0.5 um) whose gate `vcn2` holds the common-source drains near 0.21 V at 20 MS/s. A larger shift would keep the NMOS further from triode in the hold, but its Vdsat and the cascode's add to 0.36 V at ff_hot, and the low end of the output swing is 0.35 V (see Failures met). The loads are PMOS at 200 uA a side. Half of each load is fixed at L = 1 um for output resistance, the other half is controlled by cm2 at L = 0.5 um, because the controlled half at L = 1 um put 4 pF on cm2 and cost the loop its margin. `vref1` is 0.58 V at tt, 0.65 V at ss_cold and 0.49 V at ff_hot. The NMOS stack under it is 0.16 V for the tail, 0.2 V for the pair and 0.22 V for the first-stage cascode at tt.

The cascode in the second stage is a change to the planned architecture, which has a plain common-source second stage. It was added because that stage gave only 24 to 26 dB. NMOS gm/gds in this kit is 6 to 12 for a short device at the 0.15 to 0.3 V of Vds the stage allows and at most about 25 at L = 1 um, so A0 could not reach the specification's 81.7 dB with the common-source stage whatever the sizing. With the cascode the second stage gives 37 dB at tt and A0 rose from 68.4 to 83.1 dB (`loops`, tt, lowrate 0). The short device runs at a lower density than the old L = 0.3 um one for the same `vref1`, so gm2 is higher and pm_dm rose as well. It still needs the review that an architecture change gets.

Every bias comes from `ibias` through replica legs that copy one finger of the device they stand for, at its own length and finger width:

- The tail leg stacks one pair finger (gate on `vcmin`) over one tail finger, so the tail replica sees the tail's own Vds.
- The `vcmin` leg is a pair finger whose source sits on an rppd shift (`vshift`, 0.17 V at tt), so the tail keeps that Vds in the hold phase.
- The NMOS cascode leg sets `vcn` from a cascode finger on a 0.36 V rppd shift. The PMOS cascode leg sets `vcp` from a cascode finger under a 0.22 V shift from vdd.
- The second-stage cascode leg sets `vcn2` from a cascode finger on a 0.21 V rppd shift.
- The second-stage leg sets `vref1`. Its common-source finger sits under its own cascode finger on `vcn2`, because the short device at the shifted Vds carries only about 65 % of its diode current. A second copy of that leg (`vrefz`) carries a nulling-device finger as a PMOS diode over a sink, and its gate node `vzp` drives the nulling devices. Each nulling device has its own well on its first-stage side, as does the replica finger, so its Vsg is the replica's and its resistance follows 1/gm2 with mode and corner.
- Two PMOS diodes (`vpl1`, `vpl2`) copy one load finger of each stage and bias the fixed part of the loads. Their sinks sit under NMOS cascode fingers on `vcn`, and the `vpl1` finger under a PMOS cascode finger on `vcp`, so each replica finger sees the Vds of the device it stands for.

At 5 MS/s the `lowrate` pin cuts the signal reference from 40 uA to 10 uA by grounding the gate of three quarters of its mirror. The level-shift currents (20 uA each) come from a separate line and keep their value.

Each load is split into a fixed part on its replica bias and a controlled part on the loop-control net (first stage 20 and 12 fingers, second stage 10 and 10 fingers). Only the controlled part sits on the loop's diode, so its gate pole stays high, and its range covers the mirror errors between the two parts. The cm1 diode is placed in `ota` and is cascoded on `vcp` like the loads, so the controlled current at balance is what the first stage needs. In both loops the sense device on the signal side drains into a dummy copy of the control diode, which gives both halves of each pair the same Vds. The sense devices are at L = 0.5 um to keep their gate capacitance small (see the loop measurement below).

## Ports

| Leaf | Ports |
|---|---|
| `amp` | vdd vss vgp vgn vop von vcm vcmin ibias lowrate rst |
| `ota` | vdd vss vgp vgn vop von xp xn vcmin vref1 nsink cm1 cm2 ibias lowrate rst |
| `cmfb1` | vdd vss xp xn vref1 nsink cm1 |
| `cmfb2` | vdd vss vop von vcm nsink cm2 |

`nsink` is the long-channel sink line that biases the tails of both loops. `xp` and `xn` are the first-stage outputs. `xn` is on the `vgp` side and drives `von`.

## Probe points

| Net in `amp` | Meaning |
|---|---|
| `xcore.xota.tail` | pair tail |
| `xcore.xp`, `xcore.xn` | first-stage outputs |
| `xcore.vref1` | first-stage common-mode reference |
| `xcore.xota.vcn`, `xcore.xota.vcp` | first-stage cascode gates |
| `xcore.xota.vcn2` | second-stage cascode gate |
| `xcore.xota.ntail` | tail gate |
| `xcore.xota.vzp` | nulling-device gate |
| `vcmin` (a port) | virtual-ground level |
| `cm1`, `cm2` | loop-control nets |

## Loop measurement

The amplifier benches (`loops`, `noise`, `amp_step`, `cm_step`) build the hold network from the
stage's own `mdac` subcircuit, with its switches, drivers and reset (`bench/amp_fixture.inc`), and
the next stage's switched 0.5 pF (`bench/next_stage.inc`). The AC and noise decks take their DC
path from a 1e9 H inductor from each top plate to `vcmin`.

Every loop is opened at its join with a series voltage probe and a shunt current probe and
combined by Middlebrook's formula. The differential current probe injects in antiphase on the two
top plates.

The output common mode reaches the pair through Cf and the floating top plates, and the tail
turns it into a common-mode current in the first stage. With either common-mode loop opened this
local path is positive and stronger than one, so both common-mode return ratios start near
180 degrees and the opened system has one right-half-plane pole. Such a loop is stable only if T
encircles -1 once counter-clockwise, that is if its phase rises from 180 towards 270 degrees
before the 0 dB crossing. `loops` therefore takes each margin from the nominal start (the multiple
of 180 degrees nearest the 1 kHz phase): for a loop that starts near 180 degrees the margin is the
phase rise at the crossing, for one near 0 degrees it is 180 degrees plus the phase there. A loop
that turns the wrong way reads a negative margin. The low-frequency return ratio of such a loop is
also its lower gain margin, so it is a row of its own (at least 10 dB).

In reset the top plates sit on `vcmin`, the local path is gone and both common-mode return ratios
start near 0 degrees (`pm_cm1_reset`, `pm_cm2_reset`). `cm_step` closes every loop and kicks the
output common mode by about 40 mV through 50 fF from each output, once in reset and once in the
hold, and judges the swing past the final level.

The large-signal A0 is the output swing of 1 V differential (0.25 V a side) over the input step
that produces it, from a DC sweep of one input with the loop open at DC.

## Results

Every figure below comes from `signoff sim` on the schematic (ota, cmfb1, cmfb2) at the named corner. `static_pct` is the error of `amp_step` at the end of each 50 ns hold (about 30 time constants) and `settle_pct` the error 15 ns into it, the worse of the two polarities of a 0.5 V residue. The `vdd` current, the offset of the first-stage outputs from `vref1` and the `vcmin` level come from the operating point of the `loops` deck in plain ngspice. `amp_step` was run at tt only on this version. `noise`, `startup` and `psrr` were not run on it.

`loops`, lowrate 0:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A0 | 83.0 dB | 83.9 dB | 78.0 dB | 85.6 dB | 72.0 dB |
| loop crossover | 114 MHz | 113 MHz | 85 MHz | 145 MHz | 105 MHz |
| pm_dm | 72.9 | 74.9 | 74.9 | 69.2 | 67.9 |
| pm_cm1 | 75.0 | 83.2 | 73.3 | 71.0 | 64.3 |
| pm_cm2 | 69.2 | 74.4 | 65.4 | 68.2 | 60.5 |
| output common mode | 0.592 V | 0.606 V | 0.595 V | 0.595 V | 0.605 V |
| xp minus vref1 | 1.8 mV | -7.6 mV | -0.2 mV | 3.6 mV | 3.6 mV |
| op_delta_mv | 1.0 | 0.7 | 0.9 | 1.3 | 1.3 |

`loops`, lowrate 1:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A0 | 85.3 dB | 88.8 dB | 81.2 dB | 88.2 dB | 77.5 dB |
| loop crossover | 45 MHz | 49 MHz | 33 MHz | 58 MHz | 44 MHz |
| pm_dm | 75.3 | 79.7 | 77.1 | 72.2 | 70.8 |
| pm_cm1 | 76.3 | 89.0 | 70.6 | 74.0 | 65.5 |
| pm_cm2 | 68.4 | 75.1 | 60.2 | 69.6 | 59.2 |
| output common mode | 0.597 V | 0.615 V | 0.590 V | 0.601 V | 0.615 V |
| xp minus vref1 | 3.7 mV | -8.3 mV | 5.6 mV | 3.9 mV | 5.0 mV |
| op_delta_mv | 1.0 | 0.7 | 2.6 | 1.0 | 1.7 |

`vcmin` is 0.724 V at ss_cold, lowrate 0, and 0.614 V at lowrate 1.

Other figures:

| Figure | Value | Bench, corner |
|---|---|---|
| settle_pct / static_pct, lowrate 0 | 0.025 / 0.026 %FS | amp_step, tt |
| positive / negative step at 15 ns, lowrate 0 | 0.022 / 0.025 %FS | amp_step, tt |
| vdd current, lowrate 0 | 1.47 mA | amp_step (reset) and loops operating point, tt |
| vdd current, lowrate 1 | 0.47 mA | loops operating point, tt |
| err_pct / fs_err_pct | 0.012 / 0.0011 %FS | stage20, tt |
| err_pct / fs_err_pct | 0.013 / 0.011 %FS | stage5, tt |

`stage20` and `stage5` ran before the cm1 diode moved from `cmfb1` into `ota`. The flattened `amp` is the same circuit, and `loops` gave the same figures within 0.4 degrees after the move.

The first cut gave A0 of 67 dB and settle_pct of 0.23 %FS at tt, and the second pass 68.4 dB and 0.154 %FS. The version before the replica fix gave 83.1 dB, settle_pct 0.023 %FS and an err_pct of 0.044 %FS in `stage20` at tt.

## Hold noise

`noise` integrates the differential output noise of the hold configuration from 1 kHz to 1 GHz at 100 C. At ff_hot on the schematic with Cc = 1.0 pF it gave 552 uV, and the spectrum shows where it comes from. About 12 % of the power lies below 100 kHz, where the top plates float and the gate-current shot noise of the pair and of the off top-plate switches (XMTP, XMTN) integrates on them. The rest is flat at 28 nV/rtHz up to about 100 MHz and falls off above 300 MHz, since the closed loop is wide (the loop crossed over at 105 MHz there). Per device, integrating each one's own output density, the pair gives 28 % of the power, the fixed first-stage loads 24 %, the controlled loads 13 %, the nulling devices 9 %, the top-plate switches 5 % and the second stage 14 %. The reference switches give less than 3 %.

The in-band part falls as 1/Cc, but much of the band above 100 MHz does not. With Cc at 1.25, 1.5, 2 and 4 pF the same deck gave 526, 508, 487 and 455 uV, which fits a floor of about 410 uV plus 370 uV at 1 pF that scales with 1/Cc. The floor is first-stage noise above the loop's crossover, which reaches the output through Cc and the second stage, so scaling the first stage up with Cc gains little. The trials are in `doc/attempts/noise.md`.

On the drawn core Cc = 1.5 pF gave 478, 493 and 507 uV at tt, ss_hot and ff_hot, but `stage20` then read 0.237 %FS at ss_hot, where the hold is settling-limited. Cc stays at 1.0 pF, and the noise at ff_hot (558.7 uV) stands in `signoff/pending`.

## Failures met and their fixes

- **Replicas off by 28 %.** A 2 um replica of a tail built from 10 um fingers gave 74 times its current instead of 62. Every replica now copies one finger of its original at the same width, and the big devices are drawn with that finger.
- **Tail replica Vds.** With the tail at 0.13 V and its diode at 0.4 V, the L = 0.5 um mirror lost 12 % of its current. A pair finger is now stacked on the tail finger, so the replica's Vds equals the tail's.
- **Sinks at high Vds.** Loop tails and load sinks mirrored from the tail line ran 12 to 35 % high at their larger Vds. They moved to a separate L = 1 um sink line (`nsink`).
- **Loads without control range.** With three quarters of each load fixed, mirror errors of 10 % left cmfb1 and cmfb2 at the end of their range and the output common mode at 0.69 V. The controlled share was raised, and the output common mode at tt is now 0.61 to 0.62 V.
- **Degenerated loop pairs.** Split-tail degeneration in cmfb1 and cmfb2 turned the tail mismatch into 25 to 50 mV of offset. It was removed, and each pair now carries more current instead.
- **cmfb1 pairs starved.** Pairs of 2 um by 2 um could not pass their tail current at the `vref1` level. They are now 20 um by 1 um.
- **Differential probe in phase.** The two current probes of the differential loop injected in phase, so the loop bench measured a common-mode quantity. The second probe now has 180 degrees.
- **NMOS nulling device off at ss_cold.** With `vref1` raised, the NMOS nulling gate had to sit above vdd. The nulling devices are now PMOS, biased from a replica finger.
- **Body effect on the PMOS nulling device.** With the wells on vdd the threshold rose to 0.47 V, the replica diode could not pass its current, `vzp` fell to 0.04 V and the nulling resistance rose to 3.3 kohm (pm_dm 54 degrees at tt). Each nulling device and its replica now sit in their own well on their source side.
- **Memory of the previous hold.** With A0 at 83 dB the negative step of `amp_step`, which follows a positive hold, still missed by 0.12 %FS at tt while the positive one was within 0.024 %FS. At the end of the reset a top-plate difference of 68 uV remained, and the first stage, only loaded by its 4 um reset switch (about 1.8 kohm against 42 kohm of output resistance), amplified it about five times into the first-stage outputs. The outputs then carried 0.54 mV into the next hold through Cf. The first-stage reset devices are now four times wider, and the negative step reads 0.023 %FS at tt.
- **Second-stage load too long for cm2.** The controlled half of the second-stage load at L = 1 um put about 4 pF on cm2, and pm_cm2 fell to 36 degrees at tt. The controlled half is back at L = 0.5 um. At L = 0.75 um A0 was 83.9 dB with pm_cm2 at 52 degrees.
- **Longer input pair.** A pair at L = 0.3 um raised A0 by only 0.1 dB and lowered the OTA unity-gain frequency from 620 to 450 MHz, so the pair stays at L = 0.2 um.
- **First-stage NMOS cascode.** At L = 0.5 um the first stage gave 44.5 dB. At L = 1 um it gives 46.2 dB, for 5 degrees of pm_dm.
- **Load replica sinks at high Vds.** The sinks under `vpl1` and `vpl2` sat at 0.7 to 0.78 V of Vds against 0.28 V on the `nsink` diode. In weak inversion at 5 MS/s they ran 52 % high (20 % at 20 MS/s), so the fixed first-stage loads carried 72 uA of the 87 uA a side. cm1 then held its control devices almost off with the first-stage outputs 37 mV above `vref1`, the second stage drew twice its replica current, cm2 ran out of range and the output common mode fell to 0.48 V at tt. Both sinks now sit under cascode fingers on `vcn`.
- **DIBL offset in the loop pairs.** With the replicas right, the first-stage outputs sat 17 to 31 mV below `vref1`, because the sense devices on xp and xn drained into vdd while their partners drained into the control diode. A dummy diode now matches their Vds, in cmfb1 and cmfb2.
- **Control diode at the wrong Vsd.** The cm1 diode fingers ran at 0.5 V of Vsd against 0.24 V on the loads they control, which left a 17 mV offset at 20 MS/s. The diode and the `vpl1` replica are now cascoded on `vcp`. The diode moved into `ota`, because `vcp` must stay an internal net of that leaf.

- **Compensation nodes not reset.** The reset shorted the outputs and the first-stage outputs, but the first-stage side of each Cc reached them only through the nulling device, so at ss_cold up to 24 mV was left at the next sampling instant. A long-channel transmission gate (XMcn, XMcp) now shorts mp to mn whenever `rst` is high.
- **Output short too weak at ss_cold.** With the Cc nodes reset, `amp_step` at ss_cold still left 1.36 mV between the outputs at the p1e fall and missed by 0.12 %FS. The 8 um devices at L = 0.5 um gave 3.2 kohm (NMOS) and 6.9 kohm (PMOS) at ss_cold, which a DC bench of the devices alone showed. The short is now 32 um and 64 um at L = 1 um, whose lower threshold gives 0.55 kohm together, the rst and rstb drivers are four times wider, and 0.002 mV is left (`amp_step`, ss_cold, 0.015 %FS).
- **Margin lost on the stage's own network.** With the hold network built from `mdac` itself, pm_dm at ff_hot, 20 MS/s, fell from 67.9 to 55.9 degrees. The wider output short costs 0.7 degrees of that, the Cc reset none. Seven nulling fingers instead of ten raise the nulling resistance by 1.4 times and give 63.3 degrees at ff_hot with the crossover at 119 MHz. Five fingers gave 58.4 degrees and a crossover of 168 MHz.
- **Margin read against a skewed start.** The first signed margin was taken against the phase at 1 kHz. The inductor DC path still turns that phase by up to 11 degrees at ff_hot, and an `rshunt` of 1e12 ohm moved it by 5 degrees more, which moved pm_dm by the same amount. The margin is now taken against the nominal start, 0 or 180 degrees.
- **Larger Miller capacitor.** Cc = 1.5 pF brought the hold noise at ff_hot from 558.7 to 507 uV on the drawn core, but `stage20` at ss_hot went from 0.061 to 0.237 %FS and at tt from 0.045 to 0.072 %FS. The hold at ss_hot is settling-limited, so Cc is back at 1.0 pF.
- **Hold-level transient stopped at its first steps.** With the drawn core simulated as joined fingers, the transient of `loops` that checks the hold levels stopped with a timestep too small in five of the ten locked runs, each time at a different bench node (vrefp, vcm, ibias, lowrate), and a run with only the operating point and that transient stopped the same way. Cause: the 1e9 H of the DC path, which leave the transient's matrix ill-conditioned. Neither reltol 1e-3 nor trapezoidal integration cured it. Fix: the inductors are 10 H during that transient only, which changes the hold levels by less than 0.02 mV against 1 H and 100 H.
- **Second stage in triode at ff_hot.** With the vcn2 shift resistor at 10.9 um, XM9 had 0.179 V of Vds against 0.202 V of Vdsat at ff_hot (design review RD4). At 16 um it kept 55 mV of margin in the hold, but XM9c then fell into triode on full-scale residues, where an output sits at 0.35 V, and `stage20` at ff_hot read 0.1017 against 0.0951 %FS. At 13 um XM9 keeps 10 mV at ff_hot and 35 mV or more elsewhere, and `stage20` reads 0.0957 %FS there.
- **Amplifier step read inside the next stage's kick.** `amp_step` read 0.042 %FS at tt against 0.0031 for the same steps in `stage20`. Both were read at 90 % of the p2e fall, where the next stage's gate edge had started to feed through. Read at 98 %, `amp_step` gives 0.014 %FS at tt.

## Open problems

- **A0 at the hot corners.** The large-signal A0 is 82.5 dB at tt but 76.8 dB at ss_hot and 71.6 dB at ff_hot (`loops`, 20 MS/s, schematic), against the 81.7 dB of the static budget. At ff_hot `vref1` falls to 0.49 V and the tail, the pair and the NMOS cascode all sit at the edge of triode. Three attempts are recorded in `doc/attempts/a0.md`. A gain-boosted (regulated) first-stage NMOS cascode would lift the first stage by more than 20 dB without more headroom, but it is a change of the architecture and needs its own review.
- **Input common mode.** At ff_hot an input common mode 25 mV below 0.6 V fails the residue, and 50 mV either way pulls the output common mode more than 100 mV from 0.6 V at the reads (RV1 and SB2 in `doc/design_review.rst`, row `input_cm` of `signoff/pending`). The tail needs Vds margin there and cmfb1 and cmfb2 more range.
- **Output common mode at the reads.** With the bottom plates held in reset and in the gaps (RV2, RD3), the first conversion after reset is as good as any other, but the output common mode at the reads is still up to 30 mV from vcm at ff_hot. The first-stage reset's charge at each p2 rise, the slow output loop at 5 MS/s and the tail in triode at ff_hot cause it (`doc/attempts/cm_read.md`).
- **Nulling sink.** XMNz is out of saturation at every corner (RV5). A cascode finger on vcn was tried and taken out, since vzp sits near 0.1 V; the sink needs a higher `vref1`.
- **Offset at ss_cold.** The first-stage outputs sit 8 mV below `vref1` at ss_cold in both modes.
- **Noise.** The hold noise on the drawn core is 558.7 uV at ff_hot against 550 (and the aim of 450). A larger Miller capacitor alone would not reach the aim, because about 410 uV of the total does not depend on Cc, and it slows the hold at ss_hot (see Hold noise and `doc/attempts/noise.md`).
