# Sequencer layout flow notes

The sequencer is placed and routed by the stock OpenROAD-flow-scripts flow for ihp-sg13g2,
starting from the gate netlist of `make gates`, which is the netlist that the power bench
simulates. `flow/run.sh` (or `make flow`) runs the flow in `build/flow/` on two cores, then the
flow's KLayout run of the kit's minimal DRC deck, and prints the three figures of the `flow`
bench from the flow's own reports. The flow has no typical corner of its own. It repairs and
times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit in one session.

## Settings

| Variable | Value | Reason |
|---|---|---|
| `SYNTH_NETLIST_FILES` | `build/synth/sequencer.v` | the power bench simulates the same synthesis |
| `CORNERS` | `slow fast` | the flow repairs only the corners it is given |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 35 %, 0.6 | a small block with room for repair buffers |
| `MAKE_TRACKS` | `flow/tracks.tcl` | tracks of 0.48 um by 0.42 um on Metal1 to Metal5, the cells' grid |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment 0.3 |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 holds on the clock nets too |
| `HOLD_SLACK_MARGIN` | 0.05 ns | the repair aims past zero, so the routed hold slack stays positive |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells |

With the platform's own tracks the sequencer routed clean as well, but global and detailed
routing took 149 s against 71 s, and the whole flow 3 min 41 s against 2 min 19 s.

The platform names no LVS deck, so the flow's `make lvs` checks nothing and is not run.

## Constraints

`flow/constraint.sdc` holds a 3.125 ns clock on `clk`, 50 ps of uncertainty and 5 % early and
late derates on cells and nets. Every input is driven by `sg13g2_buf_2` and every output carries
10 fF (the first inverters of the stage's switch drivers).

| Port | Constraint | Reason |
|---|---|---|
| `cmp[5:0]` | input, 2.2 ns max and 0.6 ns min after the falling edge | see below |
| `lowrate`, `rst_n` | false path | two synchronising registers, and a reset release that `running` holds off for two edges |
| every output | output delay 0 on both edges | each output settles before the next edge of either polarity |

The comparators fire at the later of `strobe` and `tpoff`, and the decision is captured at the
next falling edge. At ss the `p1e` fall leaves the routed block 0.84 ns after the edge, `tpoff`
follows 0.35 ns later (`mdac_switch`), the comparator clock 0.19 ns after that and a decision at
5 mV overdrive 0.71 ns after that (`subadc_tran`, ss_hot). That is 2.09 ns, and the constraint allows 2.2 ns
for the wire from the sub-ADC and a smaller overdrive. At ff the `p1e` fall takes 0.35 ns,
`tpoff` 0.16 ns and the comparator clock 0.09 ns, so no decision comes before 0.6 ns.

The outputs are held to half a period because the stage orders its phases by edges half a slot
apart (the `p1e` fall before the `p1` fall).

## Results

From `make flow` on the sequencer with `hold` and the first layer of the sorting network before
the capture (232 s on two cores, 3 min 52 s with synthesis and the figures):

| Figure | Value | Where |
|---|---|---|
| `setup_ns` | 0.149 ns | slow, `captured[4]` through the last four layers of the sorting network into `dacp[3]` (half a period) |
| `hold_ns` | 0.062 ns | fast, `reset_sync[0]` to `reset_sync[1]` |
| `violations` | 0 | routing DRC 0, antenna nets 0, slew, capacitance and fanout 0, deck 0 |

The `cmp` inputs keep 0.61 ns of setup slack at slow into the capture registers. The `hold`
output has 0.57 ns of setup slack at slow and 0.27 ns of hold slack, from an OpenSTA run on
`6_final.odb` and `6_final.spef` with the flow's constraints and both corners. The worst output
path of the first routed block had 0.48 ns of slack at slow (`p2e`).

`violations` adds the detailed router's DRC count and the antenna nets of its last check
(`5_2_route.json`), the slew, capacitance and fanout violations of the final report
(`6_report.json`) and the results of the kit's minimal DRC deck on the final GDS
(`6_drc.lyrdb`). The deck also reports the global density and coverage rules of every layer
(AFil, GFil, M1 to M5 density and fill coverage, TM1 and TM2 density), which a block only meets
once the chip is filled, so those 15 results are printed by name and not counted.

## Netlist against the power bench

The flow keeps 212 of the 232 cells of `build/synth/sequencer.v` under their own names. The
routed netlist (`6_final.v`, 301 cells without fill) differs from it where the flow adds, removes
or resizes cells, and the power bench simulates none of these:

- cells upsized by the repair (one `nor2_1` and one `nor3_1` to their `_2` drive);
- the five `insbuf` buffers removed, and input (8) and output (25) buffers on the ports;
- the 13 inverters that clock the falling-edge registers replaced by copies beside those registers;
- the two tie cells replaced by one for each tied input (six);
- repair buffers (21), clock buffers (nine `buf_4`) and dummy clock loads (seven).

## Failures met

- **Setup miss on the comparator inputs.** The first constraint put the comparator outputs at
  1.5 ns, which left out `tpoff` and the comparator clock, and the routed block met setup by
  0.080 ns and hold by 0.059 ns. Once the delay followed the stage's own chain (2.2 ns) the path
  from `cmp` through the ones count into the `decision` registers missed. It takes 1.56 ns at
  slow from the pin, and 1.02 ns would fit. Three attempts, all with no routing, antenna or
  electrical violation and at least 0.073 ns of hold slack (the deck ran on the first only):
  - the stock flow on the netlist of `make gates`: -0.540 ns;
  - the flow's own synthesis of `rtl/sequencer.sv` (ABC speed script): -0.148 ns;
  - the same with ABC aimed at 1 ns and no port buffers (`ABC_CLOCK_PERIOD_IN_PS=1000`,
    `DONT_BUFFER_PORTS=1`): -0.150 ns.

  Fix, in `rtl/sequencer.sv`: only the six comparator outputs are registered at the capture, a
  sorting network of depth five makes the DAC's thermometer code from them in the half period
  before the `p2` rise, and the binary decision follows at the next falling edge. Setup is then met
  by 0.013 ns on that half-period path, with the logic bench unchanged at 0 failures.
- **Second make call from synthesis.** A `make drc` after a finished run started again from
  synthesis, because the flow does not keep `1_1_yosys_canonicalize.rtlil` when it is given a
  netlist, so every later target looks out of date. Fix: `flow/run.sh` asks for `finish` and
  `drc` in one make call.
- **Setup miss after adding `hold`.** The two `hold` registers changed how Yosys mapped the rest
  of the logic, and the stock flow missed setup by 0.0002 ns at slow, on the same half-period
  path from `captured` into `dacp`. A setup margin of 0.05 ns in the repair
  (`SETUP_SLACK_MARGIN`) gave -0.052 ns and was dropped. Fix, in `rtl/sequencer.sv`: the first
  layer of the sorting network comes before the capture register, which gives 0.149 ns
  (`doc/notes/logic.md`). Hold slack was 0.073 ns in both failed runs and is 0.062 ns now.
