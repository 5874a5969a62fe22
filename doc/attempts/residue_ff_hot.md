# Full-scale residue at ff_hot

With the phase and DAC pins of the stage driven by kit buffers (`sg13g2_buf_2`) and ibias fed
with its 10 Mohm to vdd, `stage20` reads 0.1006 %FS at ff_hot and 0.1142 %FS at ff on 1.08 V and
100 C on the drawn core, both on the full-scale steps, against the 0.1 %FS of `function` and
`residue_20`. About 0.084 %FS of it is the static error of A0 (71.7 dB at 1 kHz at ff_hot, `ota_a0`),
because the first-stage NMOS stack sits under `vref1` = 0.48 V there (design review RD5, `a0.md`).
Every change below was left out, since each moved a listed miss by more than a tenth or broke a
row that holds, most of all the output common mode at the reads (`cm_read.md`).

The figures come from `signoff sim --schematic` on a scratch copy of this version with the change,
on these benches. On the same benches this version reads, on the schematic, 0.0963 %FS and
26.7 mV of output common mode at the reads at ff_hot (`stage20`), and in `amp_step` 0.0097,
0.0102, 0.0352, 0.0012 and 0.0856 %FS with 6.6, 2.9, 9.7, 4.4 and 22.0 mV at tt, ss_cold, ss_hot,
ff_cold and ff_hot.

| # | Change | Residue | Output common mode at the reads |
|---|---|---|---|
| 1 | Second-stage gates coupled through Cg (1 pF a side) and refreshed to a replica level vb2 whenever p2 is low, as the plan has it; vref1 from a follower on the cascode replica gate; tail and pair-drain shifts from 10.9 and 22.2 to 13 and 26.5 um | `stage20` 0.18 to 0.66 %FS | 47 to 127 mV |
| 2 | As 1 with the shifts of this version, the refresh on p1e, so it opens before the top plates do, balanced refresh switches, and an ideal source for vref1 to judge the coupling alone | `amp_step` 0.012, 0.015, 0.040, 0.002, 0.023 %FS | 7.8, 16.2, 6.8, 20.8, 43.9 mV |
| 3 | Cg charged between vref1 and vb2 in the refresh and switched in between each first-stage output and its gate in the hold; shifts of 13 and 26.5 um; ideal source for vref1 | `stage20` 0.015, 0.032, 0.034, 0.009, 0.026 %FS, and 0.040 at ff on 1.08 V | 7.0, 17.3, 11.4, 10.8, 13.4 mV, and 8.2 |
| 3b | As 3 with vref1 built as the higher of a follower on the cascode replica gate at a low density and a copy of vb2, at 2.5 uA, and the nulling device at nine fingers | `stage20` 0.034 %FS at worst (ss_cold) | 77.0 mV at ss_cold |
| 3c | As 3b with the follower at 12.5 uA, then also with the refresh and series phases made non-overlapping in the cell | `stage20` 0.040, 0.029, 0.030 %FS at ss_cold, ss_hot, ff_hot, then 0.024, 0.053, 0.031 | 64.3, 23.4, 30.7 mV, then 66.6, 38.8, 18.9 |
| 4 | Tail shift from 10.9 to 10.2 um and pair-drain shift from 22.2 to 20.5 um, so the pair and cascode take Vds from the tail | `stage20` 0.0715 %FS at ff_hot, 0.0914 at ff on 1.08 V | 34.5 and 37.8 mV |
| 4b | As 4 with 9.5 and 19 um | `stage20` 0.060 and 0.089 %FS | 43.5 and 47.1 mV |
| 5 | NMOS cascodes twice as wide (62 fingers a side, replica of two fingers) | `amp_step` 0.053 %FS at ff_hot | 32.2 mV |

Five figures in a cell are tt, ss_cold, ss_hot, ff_cold and ff_hot.

Attempt 1 stored the first-stage reset's kick. The refresh opened on the edge at which the
first-stage outputs jump by -45 to -130 mV, Cg kept that jump, and once cmfb1 brought the outputs
back the second-stage gates sat tens of mV away from vb2.

Attempt 2 refers the gates' common mode to the first-stage level at the end of the reset. At
ff_hot cmfb1 holds the first-stage outputs 5 mV lower at the read than in the reset, still
falling, and the second stage turned that into 44 mV of output common mode. With the DC-coupled
gate of this version the same offset is referred to the replica itself.

Attempt 3 restores that reference and met the residue at every corner. It rests on an ideal
vref1. With the one that was built (3b) every loop margin held, 63.2 degrees at worst (`pm_dm` at
ff_hot), with A0 from 75.9 to 88.2 dB large-signal (`loops`) and noise 532.3 uV at ss_hot and
531.5 uV at ff_hot, but the output common mode at the reads came back at 77.0 mV at ss_cold,
`psrr` read 43.9 dB in one of 16 samples at tt and `cm_ring_hold` 23.4 % at ff_hot. A stiffer
follower and non-overlapping phases (3c) did not mend it. Its waveforms show vref1 moved by a few
millivolts at each refresh edge and cmfb1 holding the first-stage outputs 15 mV below vref1 in
the hold at ss_cold. With the stiffer follower `psrr` read 37.4 dB in one of 16 samples at tt,
and in another sample the output common mode sat at 0.21 V from the start of the run, where that
sample's second-stage replica finger was 40 mV above the second stage in threshold (row
`replica_mismatch` in `signoff/pending`). A stiff vref1, a second-stage bias that the replica's
mismatch cannot upset, and the phases are an architecture change with its own review.

Attempts 4 and 5 raise A0 at ff_hot from 71.7 dB to 74.4 to 76.0 dB (operating point and AC of
the hold-phase network in a deck outside the project) with the DC-coupled gate kept. Both leave
the tail in triode at ff_hot or put it deeper in, and a first stage with more gain then carries
more of the top plates' common-mode movement to the second stage.

Best figure: this version, 0.1006 %FS at ff_hot and 0.1142 %FS at ff on 1.08 V and 100 C.
