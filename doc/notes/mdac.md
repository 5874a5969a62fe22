# MDAC network notes

## Design

Each side has eight 125 fF cap_cmim halves for Cs and two more for Cf, all with the top plate (PLUS) on the summing node `vgp` or `vgn`. Every half has its own bootstrapped NMOS input switch (4 um / 0.13 um) and its own reference pair, a PMOS to `vrefp` (10 um) and an NMOS to `vrefn` (8 um), each behind its own inverter driver in `mdac_refsw`. One `bootstrap` cell per side drives the gates of that side's eight input switches. The top plates go to `vcmin` through PMOS switches (24 um / 0.13 um) whose n-wells sit on `vcmin`, so the switch has no body effect. The output reset is a transmission gate of 32 um (NMOS) and 64 um (PMOS) devices at L = 1 um.

Each half also has a hold switch to the zero level, a PMOS to `vrefp` on the even halves and an NMOS to `vrefn` on the odd ones (6 um / 0.13 um), closed while `hold` is high: in reset and in the first half of each slot between `p1` and `p2`. So no bottom plate floats for more than half a slot, and the top plates keep their common mode when the input switches open.

The p side connects half K to `vrefp` while `dacpK` is high and to `vrefn` while `dacnK` is high. The n side is the mirror image. The residue is `vop - von = 4 (vinp - vinn) - D vr` with D the number of p-side halves on `vrefp` less 4, so the amplifier must take `vgp` as the input whose inverted output is `vop`.

### bootstrap ports

| Port | Direction | Note |
|---|---|---|
| `vdd`, `vss` | supply | |
| `vin` | in | the side's input, source of the unit switches |
| `gate` | out | boosted gate net of the unit switches, about vin + 0.86 vdd while `p1` is high, 0 otherwise |
| `p1` | in | logic-level sampling phase |

The boost capacitor is 600 fF. The gate net is pulled down through an NMOS cascode (gate at vdd) whose source is held at vdd while the gate is boosted. The capacitor's lower plate is released and grounded by a copy of `p1` delayed by five stages, two of them long-channel, so the plate is held until the gate has turned the plate switch on and is grounded only after the gate has come down.

### Phase drivers

- Top-plate gate `tpg`: three inverters from `p1e`. `tpoff` is two more inverters on the gate net, so it rises only once the switches are open.
- `holdp` and `holdn`: `hold` through two long-channel inverters (L = 0.5 um) into a NAND with `hold` itself, and one more inverter for the NMOS gates. The NAND closes the switches only 0.23 to 0.37 ns after the input switches have opened (the rising edge of `hold` comes with the `p1` or `p2` fall) and opens them at once. With the plain three-inverter chain of the first version they closed 100 to 200 ps before the bootstrapped gates had fallen, and at ff_hot a hold NMOS passed charge from the input into `vrefn`.
- `rst`: three inverters from `p2`, and `rstb` one more. The reference switches are one (PMOS) or two (NMOS) inverters behind the DAC drive, so the output short opens after the reference switches close and closes after they open.

## Results

From bench `mdac_switch` (schematic, `signoff sim`), vcmin 0.6 V. `ron_rst_ohm` is from the run of the present output short at four corners (`doc/records/crossed.md`), the rest from the run before it was widened:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Target |
|---|---|---|---|---|---|---|
| track_pct (%FS) | 0.00004 | 0.0002 | 0.00002 | 0.00006 | 0.00006 | 0.1 |
| ron_ref_ohm | 416 | 507 | 500 | 335 | 336 | 600 at ss_hot |
| ron_rst_ohm | | 538 | 523 | 129 | 201 | 2500 at ss_cold |
| cp_top_ff (network side) | 34.8 | 37.0 | 36.8 | 31.1 | 30.5 | 250 with the OTA pair |
| tpoff_ns | 0.23 | 0.35 | 0.35 | 0.16 | 0.17 | |
| boot_vmax (V) | 1.50 | 1.51 | 1.47 | 1.52 | 1.48 | vdd |

`track_pct` is the worse of two readings in frames 1 to 3: the voltage across each half at the `p1e` fall (top plates included) and the bottom plates alone at the `p1` fall, both against the input at the pins. `ron_ref_ohm` comes from a lone `mdac_refsw` with its plate forced 10 mV off each reference. `cp_top_ff` is the charge of a 10 mV step on the p-side hold source less what leaves through the reference pins and `vop`, so it excludes the amplifier's input pair. `boot_vmax` is the worst gate, drain or source pair of the bootstrap devices and the unit switches over the run.

The input capacitance at `vinp` and `vinn` is about 1.05 pF while `p1` is high (Cs, the bus wire load and the switch junctions) and about 50 fF otherwise. Both are estimates from the devices and were not measured.

## Open points

- `boot_vmax` is above vdd at every corner, but below the 1.65 V rating. The excess is transient and comes at the `p1` fall, where the discharge cascode XM15 sees the boosted gate on its drain while its source is already low (1.50 V at tt). Other pairs reach 1.3 V for tens of picoseconds at the same edge. Outside the edges every pair stays at or below vdd in the tt waveforms. Gate to substrate of the boosted NMOS devices is vin + vdd by construction (1.98 V at ff_cold); their channels are formed then, so the oxide sees only the boost.
- The top-plate switch needs vcmin of at least 0.6 V at ss_cold. At 0.55 V the sampled voltage is 18 mV off and at 0.5 V the switch is practically off (235 mV), because a PMOS with its gate at vss has only vcmin of Vsg and its threshold at ss, -20 C is about 0.55 V even without body effect. Working at 0.5 V would need a gate driven below vss.
- The bench's charge check (`resid_err_mv`, hold-phase charge difference over the measured Cf against `4 vin - D vr`) reads 1.7 to 6.9 mV. The measured Cf to Cs ratio is 0.252 rather than 0.25 at every corner, and with Cs/4 in place of the measured Cf frame 1 at tt agrees within 0.3 mV. The source of the 1 % in the Cf reading has not been found, so the figure is printed but not relied on.

## Failures met

- Code select `s2` in the bench had the wrong pattern for frame 2, so the DAC code there was -2 and the charge check read 0.5 V off. Fixed in the PWL.
- The first boost drive released the capacitor's lower plate as soon as `p1` rose. The gate then drew its charge from a floating capacitor and pulled the plate to -0.49 V, and the PMOS gate net with it, so boot_vmax read 1.70 V at tt. Holding the plate until the gate is up (five-stage delayed release) brought the plate to -0.14 V and boot_vmax to 1.50 V.
- With 12 um top-plate switches track_pct was 0.46 % at ss_cold (vcmin 0.6 V), with the bottom plates settled to 0.1 uV but the top plates still 4.6 mV apart at the `p1e` fall. Doubling the width to 24 um gave 0.0002 % and raised cp_top_ff from 30 to 37 fF.
- A 5 ps transient step stopped with "timestep too small" on the first `p1e` fall at tt; a 20 ps step runs at every corner.
