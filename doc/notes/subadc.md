# Sub-ADC notes

## Design

The sub-ADC is six StrongARM comparators on one rppd ladder. Each comparator has two equal NMOS pairs on a common clocked tail: the input pair (`vinp`, `vinn`) and a tap pair (`vtp`, `vtn`). The tap pair is crossed onto the drains, so the left drain integrates `vinp + vtn` and the right one `vinn + vtp`. At the trip point `vinp = vtp` and `vinn = vtn`, so the threshold is exact for matched devices even though the pairs are far from linear at 312 mV. A negative threshold uses the taps of its positive twin, swapped.

The ladder has 16 equal rppd segments of 1 um x 3.6 um (about 995 ohm each at tt). The taps sit at +-1/16, +-3/16 and +-5/16 of `vr` around the midpoint. Each tap carries a 0.75 pF cap_cmim to `vss` (see the kickback section below). The ladder draws 31.3 uA from the references at tt.

The comparators are clocked by `strobe AND tpoff`, built as a NAND2 and an inverter in `subadc` (1 um NAND devices, a 2 um / 4 um inverter for the 0.1 pF clock net). The clock rises a gate delay after the later of the two edges, so a comparator never fires before the top plates are open. During reset (clock low) all four internal nodes are pulled to `vdd` and `q` is low. Both latch outputs drive equal inverters, one of which is `q`.

| Device | Size | Reason |
|---|---|---|
| input and tap pairs | 8 um / 0.5 um, 4 fingers | 4 um2 for 2 mV Vt sigma, short L for integration speed |
| latch NMOS | 6 um / 0.25 um, 2 fingers | its offset reaches the input at about 0.7x |
| latch PMOS | 1.5 um / 0.13 um | offset reaches the input at about 0.1x, so sized for speed |
| tail | 2 um / 0.13 um | low Ron |
| reset PMOS | 0.5 um / 0.13 um | resets in well under a slot |

### subadc ports

| Port | Direction | Note |
|---|---|---|
| `vdd`, `vss` | supply | |
| `vinp`, `vinn` | in | stage input, 0.6 V common mode |
| `vrefp`, `vrefn` | in | 0.85 V and 0.35 V, ladder ends |
| `strobe` | in | logic level, middle of slot 6 to end of slot 7 |
| `tpoff` | in | logic level, high once the top plates are open |
| `c5` to `c0` | out | `cK` high when `vinp - vinn` is above threshold K (+312.5 mV for K = 5 down to -312.5 mV for K = 0), low during reset |

### Comparator input capacitance

From an `.ac` run of one comparator at 0.6 V on every input (plain ngspice, tt, not a bench): 10.8 fF per input while the clock is low and 46 fF while it is high. Six comparators add about 65 fF per side while the stage tracks, and about 280 fF per side after the clock edge.

## Results

Schematic, `signoff sim`. Power is from `vdd` only, averaged over whole frames. The ladder's 15.7 uW comes from the references and is not in it.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| threshold error, worst of 16 mismatch samples (mV) | 17.5 | | | | | thresholds |
| threshold error, no mismatch (mV) | 3.8 | 3.4 | 3.2 | 8.5 | 3.6 | thresholds, `--samples 0` |
| wrong codes, 9 conversions at 20 MS/s and 9 at 5 MS/s | 0 | 0 | 0 | 0 | 0 | subadc_tran |
| worst decision delay, 5 mV overdrive (ns) | 0.42 | 0.68 | 0.71 | 0.28 | 0.32 | subadc_tran |
| differential kickback at the input pins (mV) | 19.3 | 13.6 | 13.4 | 25.6 | 23.5 | subadc_tran |
| supply power at 20 MS/s (uW) | 20.1 | 14.8 | 16.7 | 24.7 | 27.9 | subadc_tran |
| supply power at 5 MS/s (uW) | 5.1 | 3.7 | 4.2 | 6.2 | 7.1 | subadc_tran |
| ladder current (uA) | 31.3 | 28.8 | 28.4 | 34.6 | 34.3 | subadc_tran |

The 16-sample run at tt gave a worst `err_mv` of 17.5 mV (sample 6) and a least of 7.3 mV, with a spread of 5.0 to 7.2 mV (one sigma) on each of the six trip points. It takes about 57 s of CPU a sample. The clock rose 92 ps (ff_cold), 128 ps (tt) and 192 ps (ss_cold) after the later of `strobe` and `tpoff` in both orders of the two edges.

Regeneration was measured on one comparator with ideal sources at ss_cold (plain ngspice, not a bench): the decision took 0.47, 0.82, 1.02 and 1.22 ns for 10 mV, 1 mV, 100 uV and 10 uV of overdrive. That is about 200 ps a decade, a time constant near 87 ps, so a decision is late for the capture 3.1 ns after the strobe only for an input far below 10 uV from a threshold.

## Kickback and the tap capacitors

When the clock rises the tail falls from about 0.77 V to ground and each pair device draws its channel charge from its gate. A device at 0.756 V takes more than one at 0.444 V, so every gate node is pulled down by an amount that grows with its own level. The input nodes carry 1 pF behind 50 ohm and move little. The bare taps (1 to 4 kohm, a few fF) followed the tail, which shrank `vtp - vtn` by about 40% during integration and pulled every threshold towards zero.

The tap capacitor sets how far the taps move against the inputs. It was swept at tt without mismatch (earlier sizing, 4 um / 1 um pairs and a 1 um / 0.25 um latch): 0.5 pF left the outer thresholds 13 mV inside their ideal, 0.8 pF gave 5.8 mV, and 1 pF and 2 pF pushed them 12 mV and 26 mV outside. The design took 0.75 pF.

The balance depends on the impedance that drives the inputs. With 0.35 pF per side in place of 1 pF on the input nodes, the outer thresholds move 14 mV outwards (tt, no mismatch, a copy of the thresholds deck). In the stage, once the top plates open, `Cs` is in series with the top-plate capacitance, so the input nodes carry less than the bench's 1 pF. The stage bench will show the effect, and the 2.5-bit redundancy covers it, but the thresholds row sees only the bench's network.

## Design failures

- **Thresholds pulled to zero.** First cut, no tap capacitors: every trip point ended at the inner edge of the 50 mV bracket (thresholds, tt, `err_mv` 49.9). Cause: the taps followed the tails, as above. Fix: 0.75 pF on each tap, which gave 5.8 mV at tt without mismatch.
- **Latch offset.** With 1 um / 0.25 um latch NMOS, 4 samples at tt already reached 21.4 mV, and the one-sigma spread per trip point was 5 to 12 mV. A 10 mV shift on one latch NMOS gate moved the trip points by 5 to 8 mV, against 2 to 18 mV for an input device. Fix: latch NMOS 1.5 um2.
- **Slow decision.** The larger latch at 0.5 um length took 1.73 ns at ss_cold for a conversion 2 mV above the -62.5 mV threshold. Fix: same gate areas at shorter lengths (pairs 8 um / 0.5 um, latch NMOS 6 um / 0.25 um, latch PMOS 0.13 um), which gave 0.98 ns for the same conversion.
- **Bench, near-threshold inputs.** The conversion 2 mV above -62.5 mV read code 2 at ss_cold and 5 MS/s, because that comparator's own error there is 1.9 mV. The two slow conversions now sit 5 mV above the threshold.
- **Bench, read check.** A settled low output reads slightly below 0 V at ss_cold, which the first version counted as a failed read. A read now fails only when the measure leaves its -1 V preset.

## Thresholds through the input network

The `thresholds` bench now drives the sub-ADC through `mdac`, from the 50 ohm sources. In every frame `p1` stays high and `p2` and every DAC drive low. The amplifier is in reset in this phase, so sources hold its nodes: `vcmin` at 0.654 V (what the amplifier gives at tt, 20 MS/s) and both outputs at 0.6 V. `p1e` falls with the strobe, so the comparators fire once `tpoff` is high, on the sampling capacitors with their top plates open, as in the stage. The frame is the 20 MS/s one (50 ns). Each of the eight passes is one transient of seven frames, the first of which converts without being judged. Eight halvings leave the trip point known to 0.4 mV. With nine the 16 samples at tt gave a worst error of 17.48 mV and with eight 17.38 mV, in 11 % less time. The bench now takes six halvings (1.6 mV brackets, the trip point read within 0.8 mV): in the clean-clone CI run of 80458ca the 16 samples gave a worst error of 17.97 mV, and no sample's worst moved by more than 0.59 mV against eight halvings (CI of 4bbe74c), for a quarter less time (`doc/records/ci_time.md`).

The amplifier as drawn has about 600 devices, more than the rest of the bench, and with it a sample took about 8 minutes of CPU. Against the schematic amplifier in its place, the sources moved the thresholds by less than 1 mV, and `vcmin` from 0.55 to 0.75 V moved them by less than 0.2 mV (tt, no mismatch).

The tap capacitors were sized again for this load, with the schematic amplifier in place of the sources and no mismatch:

| Tap capacitor | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.5 pF | 9.1 | | | | |
| 0.55 pF | 6.0 | 8.5 | 8.9 | 5.2 | 5.8 |
| 0.575 pF | 4.6 | | 7.9 | 7.5 | |
| 0.6 pF | 4.8 | 6.0 | | 9.7 | 3.0 |

Worst threshold error in mV. Smaller capacitors pull the thresholds inwards at the slow corners and larger ones push the outer pair outwards at ff_cold, so the design takes 0.575 pF. The ±187.5 mV pair stays 4 to 8 mV inside its ideal at every value, and the ±62.5 mV pair 2 to 4 mV.

The bench costs more than before. Each frame has two events (the fire, and the strobe fall with `p1e` rising), about 250 time points in all, and the network adds some 200 PSP devices. A sample took 3.1 minutes of CPU at tt (16 samples, 49 minutes on the loaded machine).

### Design failures

- **Thresholds pushed outwards.** With the stage's network in place of 1 pF on each input, the 0.75 pF taps left the outer thresholds 16 to 19 mV outside their ideal (tt, no mismatch, 20 ns frames). Cause: the inputs now carry far less capacitance, so they move more under the kick than the taps do. Fix: 0.575 pF taps.
- **Bench, first conversion.** The first conversion after the operating point read comparator 0 on the wrong side of its trip point, and in five of nine runs its error then ended at +0.1 mV, the first step above ideal. Cause: the tails start the first fire from 0.79 V, against 0.61 to 0.63 V after a reset 45 ns earlier, so the kick differs. Fix: the first frame of each pass converts without being judged.
- **Bench, short frames.** With 20 ns frames the ±187.5 mV thresholds moved by up to 5 mV against 40 ns frames. Cause: 15 ns between the reset kick and the next fire, and an average kick current into the ladder 2.5 times that of 20 MS/s. Fix: 50 ns frames, as at 20 MS/s.
- **Bench, timestep too small.** A version that ran all 54 conversions in one transient, pausing at each frame's start to set the input with `alter`, stopped in 5 of 44 mismatch samples at tt with a timestep too small, at the start of a strobe edge (trouble with node `vrefp`). It happened only once `rshunt=1e12` was among the project's options, and moving the edges or `rshunt=1e15` each cured some samples and not others. Fix: one transient a pass again, with the guesses set by `alterparam` and `reset`. The 16 samples at tt, those five among them, then ran through.
- **Bench, timestep too small again.** With the bottom-plate hold switches on the sampling capacitors (off throughout this bench), mismatch sample 1 at tt stopped at 195.3 ns, on a strobe edge, with a timestep too small at `vrefp` (CI run of 3a3148c). The same run without the hold switches, or with a largest step of 1.5 or 1 ns, ran through. Fix: a largest step of 1 ns, which costs about a tenth more time a sample. The worst threshold error at tt is 14.8 mV over the 16 samples (CI run of 57dee94).
