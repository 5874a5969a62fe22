# Logic testbench notes

## Design

The logic testbench (`tests/logic_tb.sv`) runs the sequencer at 320 MHz with the stage model (`model/stage_model.sv`) on its `cmp` inputs, so the decisions come from the model's sub-ADC. A checker module (`tests/sequencer_checker.sv`) samples every output 200 ps after each clock edge. Every output moves only at a clock edge, so these samples see each state that the RTL takes, and the order of events inside one time step never decides a check. The checker counts failures, prints the first 20 of each rule with their time, and ends with `failures = N`.

The model reads `tests/cases/logic_stage_params.txt`, whose thresholds are the ideal +-62.5, +-187.5 and +-312.5 mV, and runs with `+noiseless`, so every decision is exact. The checker keeps its own ideal comparison of the input at the strobe and holds the model's `cmp` to it.

A new input is applied at each `p2` rise. The 19 inputs are the middle of every code, 5 mV on both sides of every threshold and both ends of the 1 Vpp range. The sequence is:

| Step | Rate | What it shows |
|---|---|---|
| power-up reset, `lowrate` moved twice | | rest state, mode follows the pin in reset |
| release, 70 frames | 20 MS/s | timing, codes, `ready` after reset |
| `lowrate` pulse of 4 slots inside one frame | 20 MS/s | the pulse is never applied |
| `lowrate` high in slot 5, 70 frames | 5 MS/s | mode at the frame boundary, `ready` after a mode change |
| `lowrate` low at a `p2` rise, 70 frames | 20 MS/s | the same, changed in `p2` |
| reset in `p2`, then at a falling and at a rising edge | 5 MS/s | asynchronous assert, mode in reset |
| release, 70 frames | 5 MS/s | `ready` after reset at 5 MS/s |

## Bottom-plate hold

`hold` closes the switches that keep the bottom plates of the sampling capacitors on their hold level whenever neither the input switches (`p1`) nor the reference switches (`p2` and the DAC drive) drive them. It is high in the first half of each gap slot and low in its second half. With `h` slots a phase the gap slots are `h - 1` and `2h - 1` of the frame (7 and 15 at 20 MS/s, 31 and 63 at 5 MS/s).

| Event at 20 MS/s | Edge | Time in the frame |
|---|---|---|
| `p1` falls, `hold` rises | rising, start of slot 7 | 21.875 ns |
| `hold` falls | falling, middle of slot 7 | 23.4375 ns |
| `p2` rises | rising, start of slot 8 | 25 ns |
| `p2` falls, `hold` rises | rising, start of slot 15 | 46.875 ns |
| `hold` falls | falling, middle of slot 15 | 48.4375 ns |
| `p1` rises | rising, start of the next frame | 50 ns |

At 5 MS/s the same edges fall in slots 31 and 63, 96.875 and 196.875 ns into the 200 ns frame. `hold` falls half a slot (1.5625 ns) before `p1` or `p2` rises, so the hold switches are open before the input or reference switches close, and a plate is never left floating for more than half a slot. At the rise the logic gives no margin. `hold` rises at the edge at which `p1` or `p2` falls, and the stage's drivers delay the hold switches until the other switches have opened.

| Register | Clock | Reset | Next value |
|---|---|---|---|
| `hold_slot` | rising edge | 1 | high when neither `p1` nor `p2` is due in the coming slot |
| `hold_first_half` | falling edge | 1 | low when `running` and `hold_slot` are high |

`hold` is the AND of the two. They never move at the same edge, so `hold` has no glitch. Both are set by the asynchronous reset, so `hold` is high from the assert on and stays high until the middle of the slot before the first `p1`, which is one slot after `running` rises. A mode change needs nothing of its own, because the gap slots follow the slot counter, which takes the new mode at the frame boundary. An assert inside `p1` or `p2` drops that phase and raises `hold` at the same instant, with no clock edge between them.

## Rules

The frame starts at the `p1` rise. With `h` slots a phase (8 at 20 MS/s, 32 at 5 MS/s) the frame is `2h` slots long.

| Rule | Fails when |
|---|---|
| `unknown_output` | any output is x or z, from the fourth clock of the first reset on |
| `rest_in_reset` | an output other than `hold` is not at rest (`p1e` high, all else low) in reset, 100 ps after the assert or before the first frame |
| `hold_in_reset` | `hold` is low in reset or 100 ps after the assert, or low for more than one half slot between the release and the first frame |
| `reset_release` | the first frame starts more than 4 rising edges after the release |
| `frame_length` | the frame is not 16 slots at mode 0 or 64 at mode 1 |
| `p1_slots`, `p1e_slots`, `strobe_slots`, `p2_slots`, `p2e_slots` | a phase differs from the Timing table, scaled to `h` |
| `hold_slots` | `hold` is not high in exactly the first halves of slots `h - 1` and `2h - 1` |
| `p1_p2_gap` | `p1` and `p2` overlap, or follow each other with less than one slot between them |
| `p1e_before_p1`, `p2e_before_p2` | `p1` or `p2` falls before its early phase, outside reset |
| `strobe_gated` | `strobe` is high while `p1e` is high |
| `strobe_before_p2` | `strobe` is high in `p2` |
| `hold_overlap` | `hold` is high while `p1` or `p2` is high |
| `hold_before_p1`, `hold_before_p2` | `hold` was high at the sample before a `p1` or `p2` rise, so it fell less than 1.5625 ns before the rise |
| `hold_dac` | a bit of `dacp` or `dacn` is high while `hold` is high |
| `dac_outside_p2` | `dacp` or `dacn` is not all low while `p2` is low |
| `dac_steady` | the DAC drive moves while `p2` stays high |
| `dac_decision` | in `p2`, `dacp` is not halves 0 to the decision, or `dacn` is not its complement (half 7 of `dacn` high) |
| `subadc` | the number of ones of `cmp` in the capture slot is not the ideal code of the input |
| `code` | `code` at the frame start is not the decision of the frame before |
| `code_steady` | `code` moves inside a frame |
| `ready` | `ready` is high in frames 0 to 63 after a release or a mode change, or low after them |
| `mode_boundary` | `mode` moves inside a frame |
| `mode_follows` | `mode` differs from `lowrate` three rising edges after its last move, in reset or at a frame start |
| `coverage` | a code, a side of a threshold or a high `ready` was never judged at one of the rates, or fewer than two releases or mode changes were seen |
| `timeout` | the sequence has not ended at 100 us of simulated time |

The README's rule that the reset switches open only when the reference switches close is `dac_decision` in logic terms, because the reset is `p2` low and every decision drives at least one half of each side.

## Use

`make logic` compiles and runs the testbench into `build/logic/`. The `logic` bench of `signoff/mdac.toml` runs the same target into its own folder. The run exits 0 whenever it printed its count, so the `logic_bench` row judges the count, and a missing model, a missing parameter file or a compile error stops it with a non-zero exit. One run takes about 6 s.

The planted fault `tests/faults/sequencer_p2_early.patch` starts `p2` one slot early. It fails `p2_slots`, `p2e_slots`, `hold_slots`, `p1_p2_gap`, `strobe_before_p2`, `dac_steady` and `dac_decision`.

The planted fault `tests/faults/sequencer_hold_late.patch` clocks `hold_first_half` on the rising edge, so `hold` stays high through the gap slot and falls at the `p1` or `p2` rise. It fails `hold_slots`, `hold_before_p1` and `hold_before_p2`.

## Results

| RTL | failures | Rules |
|---|---|---|
| `rtl/sequencer.sv` before the two fixes below | 161 | `ready` 160, `code` 1 |
| `rtl/sequencer.sv` before `hold` | 0 | |
| `rtl/sequencer.sv` before `hold`, with the early `p2` | 2335 | `p2_slots` 575, `p2e_slots` 575, `strobe_before_p2` 575, `p1_p2_gap` 288, `dac_decision` 215, `dac_steady` 107 |
| `rtl/sequencer.sv` | 0 | |
| `rtl/sequencer.sv` with the early `p2` | 2623 | `p2_slots` 575, `p2e_slots` 575, `strobe_before_p2` 575, `hold_slots` 288, `p1_p2_gap` 288, `dac_decision` 215, `dac_steady` 107 |
| `rtl/sequencer.sv` with the late `hold` | 1153 | `hold_slots` 575, `hold_before_p1` 290, `hold_before_p2` 288 |

## Failures met

- **`ready` one frame early after reset (RTL).** The frame end at the release, which only starts frame 0, increments the settling count, so `ready` rises at the start of frame 63 after a release but of frame 64 after a mode change. Fix: count no frame end until the first frame has begun (a `started` flag cleared while not running), with no other rule moved.
- **`code` lost at a mode change (RTL).** The branch that clears `ready` at a mode change comes before the branch that registers `code`, so the last decision of the old rate never reaches `code`, and the first frame at the new rate shows the decision before it. Fix: register `code` at every frame end while running, beside the settling logic.
- **Every sample was read as waiting for the first frame (testbench).** The frame start never set the in-frame flag. Fixed in `start_frame`.
- **`mode_follows` failed in reset (testbench).** A `lowrate` move at a rising edge counted that edge, which the synchroniser may not have seen. An edge at the very time of a move is no longer counted.
- **Unknowns reported on known outputs (Icarus 13).** `$isunknown` of a concatenation returned 1 with every bit known. The checker compares the reduction XOR with `1'bx` instead.
- **Setup miss from the comparators (RTL).** The routed sequencer missed setup by 0.54 ns at the
  slow corner (`doc/notes/flow.md`): the comparator outputs arrive up to 2.2 ns after the falling
  edge of the strobe, and the ones count into the `decision` register at the next falling edge
  took 1.56 ns of the 0.9 ns left. Fix: only the six comparator outputs are registered at the
  capture (`captured`), a sorting network of depth five makes the DAC's thermometer code from them
  in the half period before the `p2` rise, and the binary decision follows at the next falling
  edge. Setup is met by 0.013 ns, and the testbench gives 0 failures, and 2335 with the planted
  fault, as before. The seven registers
  that the fix and the `ready` fix add (`captured` and `started`) raise the logic's power from
  0.399 to 0.466 mW at 20 MS/s and from 0.365 to 0.428 mW at 5 MS/s (`power` in the clean-clone
  CI run of 52367ce), all of it clock load at 320 MHz.
- **Setup miss after adding `hold` (RTL).** With the two `hold` registers, Yosys mapped the rest of
  the logic differently, and the routed setup slack of the half-period path from `captured`
  through the sorting network into `dacp` fell from 0.013 to -0.0002 ns at the slow corner
  (`doc/notes/flow.md`). The `hold` logic is not on that path. Fix: the first layer of the
  sorting network is placed before the capture register (`presorted`), so four layers remain in
  the half period. Setup is met by 0.149 ns, and the path from `cmp` to the capture keeps 0.61 ns.
  A cycle-by-cycle comparison of the two versions in Icarus over 77,000 half slots of random
  comparator outputs, bubbles included, gave no difference in any output, and the testbench gives
  0 failures.
