# Layout notes

The amplifier core is drawn as three cells, `ota`, `cmfb1` and `cmfb2`, each from its own
schematic in `spice/`. The loop cells are small, so their layouts are a single row of
transistors each, with the averaging network of `cmfb2` stacked above its row. Every cell is
checked on its own in `signoff/core.toml`: DRC in the kit's KLayout deck, LVS of Magic's
extraction against the schematic, and a short bench on the extracted netlist at the five
corners.

## Method

Each cell has one Magic script, `layout/CELL.tcl`, which `make build/layout/CELL.gds` runs from
the project root with the kit's magicrc. The script:

- checks that `$PDK_ROOT` holds the kit and that every generator it calls is defined, and exits
  non-zero with a message if not;
- places each device as a subcell drawn by the kit's generator (`sg13g2::*_defaults` merged
  with the device's parameters, then `sg13g2::*_draw`), each transistor row in its own guard
  ring;
- draws the wires itself and labels every port on metal2 in the top cell, plus the inner net
  `dump` for the benches;
- takes its drawing primitives (rectangles, vias, pins, buses, gate straps, finger positions)
  from `layout/drawing.tcl`, which `cmfb1` and `cmfb2` share;
- runs its body inside `catch`, so a Tcl error ends Magic with exit 1, and writes the GDS as its
  last step.

Every transistor row is generated with `conn_gates 0` and a via on both ends of each gate, so
two devices can share one row. The wiring then decides which finger belongs to which device.
Source and drain columns are metal1, joined by horizontal metal2 buses that carry a via1 only
on the columns of their own net. Gates are joined by metal2 stubs to a bus above or below the
row. Metal3 runs vertically between buses, and metal4 to TopMetal1 are used only at the
capacitors of `cmfb2`.

Note that the kit's via procedures (`sg13g2::via1_draw` and the others) read the box in internal
units and only print a warning when it is too small. The scripts switch units around each call
and check the box size, so a via that cannot be drawn stops the script.

Magic writes rhigh without its nSD (7/0) and EXTBlock (111/0) layers, although `cif see` shows
both, and Magic's own extraction of the GDS then reads plain poly. `layout/cmfb2.tcl` takes the
extent of nSD from `cif see NSD` in the resistor cell, writes it on both layers into a small
cell (`build/layout/cmfb2_rhigh_markers.gds`), reads that back with `gds readonly true` and
places it over the resistors, so Magic copies it into the output unchanged.

`tools/layout_png.py` renders `doc/layout_CELL.png` from the GDS in the kit's layer colours.

## Simulated netlist

Magic writes every finger of a drawn transistor as a device of its own, so the extracted `ota`
has 566 PSP instances where the schematic has about 70. The stage's configurations
(`signoff/mdac.toml`, `signoff/crossed.toml` and the studies) simulate instead the netlist of
`make merged`: `signoff extract` writes Magic's netlist of each cell into `build/extracted/`,
and `tools/merge_fingers.tcl` joins the fingers that share all four nets and their size into one
instance with `m`, carrying the mean of their diffusion areas and perimeters. Every capacitor is
kept. The kit's models scale the mismatch of such an instance with its whole area, as for the
fingers apart. `signoff/core.toml` still judges Magic's netlist as extracted.

The `ota` goes from 566 instances to 96. On the `cm_step` deck at tt the joined netlist gave the
same figures as the finger-by-finger one within 0.005 % of the kick (ring in reset 1.0035
against 1.0035 %, in the hold 2.679 against 2.683 %) in 38 % of the CPU time. Joining the
fingers into one device with `ng` instead moved the ring in the hold to 2.10 %, so the tool
uses `m`.

## ota

The cell holds all 85 devices of `spice/ota.spice` in 19 rows of fingers centred on one
vertical axis. The compensation pair sits above the rows on either side of the axis, and the
decoupling capacitors stand in a column on the right with the four level-shift resistors above
them. The cell is 117.5 um by 254.2 um (29,856 um2). `layout/ota.tcl` keeps the finger width,
length and count of every device in one table at its top, so a re-size is an edit of that table
and a rerun. The script stops if a finger of the table is not drawn, and it prints the row
heights and the centroid of every matched pair to `build/layout/ota.log`.

### Floorplan

| Row, from the bottom | Devices |
|---|---|
| `nbias_mirror` | XMB0 to XMB3 and XMS5, then XMg1, XMg3, XMi2n, XMi1n |
| `nbias_sink` | XMK0 between XMN5, XMN7, XMNz and XMN11 |
| `tail_lower`, `tail_upper` | XM0 (32 and 30 fingers), XMT0 on the axis of the lower row |
| `input_pair` | XM1 and XM2, XM1t and XM1r on the axis |
| `ncascode_lower`, `ncascode_upper` | XM3 and XM4 (16 and 15 fingers of each), XM3r, then XMN7c and XMN11c |
| `second_stage` | XM9 and XM10, XM9r and XM9z on the axis |
| `second_cascode` | XM9c and XM10c, XM9cr, XM9cx and XM9zc on the axis |
| `nreset`, `preset` | XMrn and XMcn, XMrp and XMcp |
| `nulling` | XMzp and XMzn, each in its own well, XMzr in a third well between them |
| `pcascode_lower`, `pcascode_upper` | XM5 and XM6 (16 and 15 fingers of each), XM5r and XM7rc, then XM7dc |
| `load_lower`, `load_upper` | XM7 and XM8 (10 a row), XM7c and XM8c (6 a row), XM7r, then XM7d |
| `second_control`, `second_load` | XM11c and XM12c, then XM11 and XM12 with XM11r |
| `pbias` | XMPs and XMPc with their copies, then XMg2, XMi2p, XMi1p |

- Every finger is an instance of the kit's generator (one cell per finger geometry, flattened
  before the GDS is written). Neighbouring fingers with the same net, size and well share
  their diffusion contact, and any other neighbours are set apart.
- The devices on xp and xn (both cascodes, the second stage, the reset and nulling devices) sit
  within a few rows of the NMOS and PMOS boundary, which keeps the first-stage outputs short.
- Each contact carries a Metal2 stripe down to a Metal3 track of its net that runs along the
  row, mostly over the diffusion. Each gate has a pad and a Metal2 stub up to a gate track
  above the row. Most nets have one Metal4 spine in a band about the axis, the tail on the
  axis itself. The switching nets (rst, rstb, lowrate, lowrateb, nhigh) have two each, mirrored
  about the axis beyond the input pair. vss and vdd run on 2 um spines at both edges.
  Substrate and well ties are strips under each row.
- XCcp and XCcn are one 25.8 um cmim each. Their bottom plates sit on the vop and von spines,
  and their top plates leave in TopMetal1 to a Metal5 landing on the mp and mn spines.
- Each decoupling capacitor is one cmim device as in the schematic, XCvcm a single 45 um
  square. The generator's dialog limits w and l to 30 um, but its draw procedure takes 45 um
  and the deck allows 5625 um2 a device (MIM.g). Metal5 feeders join the plates to the spines.
- The resistors are straight rppd bars drawn with `bar 0`, each starting above the top of the
  one before, so that no feeder passes over a resistor body. XR5 is the top bar, so that the
  highest feeder ends at the vdd spine and stays clear of the compensation plates.

| Port | Layer | Where |
|---|---|---|
| `vdd`, `vss` | Metal4 | supply spines on the left edge |
| `vop`, `von`, `xp`, `xn`, `vref1`, `nsink`, `cm1`, `ibias` | Metal4 | own spine |
| `lowrate`, `rst` | Metal4 | left one of their two spines |
| `vcmin` | Metal5 | feeder of XCvcm at its spine |
| `vgp`, `vgn`, `cm2` | Metal3 | gate tracks of `input_pair` and `second_control` |

### Matching

- Every differential row is mirror-symmetric about the axis with the two halves exchanged in
  the mirror image. Fingers come in two-finger units that share their drain. The script assigns
  the units of the left half to A or B, weighs every assignment by the distance of A and B from
  the axis, plans the best 256 in full and keeps the one whose centroids lie nearest the axis.
- The input pair has 31 fingers a side, an odd count, so no exact common centroid exists. One
  finger of each side flanks the middle, where the replica fingers XM1t and XM1r sit, and the
  centroids end 0.038 um either side of the axis.
- The cascodes and loads take two rows, each row symmetric on its own, so both devices of a pair
  also have their centroid at the same height.
- Replica fingers stand among the fingers they copy: XMT0 on the axis of the tail, XM3r,
  XMN7c and XMN11c among XM3 and XM4, XM5r, XM7rc and XM7dc among XM5 and XM6, XM9r and XM9z
  among XM9 and XM10, XM9cr, XM9cx and XM9zc among XM9c and XM10c, XM7r and XM7d among the
  loads, XM11r among XM11 and XM12, and XMzr between XMzp and XMzn.
- Each end of a matched row has a dummy finger whose gate and contacts are on the diffusion net
  at that end. LVS drops them as shorted dummies, and they stay in the extracted netlist.

| Pair | Centroids from the axis |
|---|---|
| XM1, XM2 | 0.038 um |
| XM3, XM4 | 0.051 um |
| XM5, XM6 | 0.062 um |
| XM7, XM8 | 0.074 um |
| XM7c, XM8c | 0.123 um |
| XM9, XM10 | 0.042 um |
| XM9c, XM10c | 0.032 um |
| XM11, XM12 | 0.474 um |
| XM11c, XM12c | 0.176 um |

XM11 and XM12 have five units a side with XM11r between them, where no assignment does better.

The wiring is symmetric as well. The spines of a pair lie at the same distance from the axis.
In each row the two halves of a pair run between guard tracks on the row's supply, and the
stripes of both halves reach the farther of their two tracks. A vss spine on either side
shields the pair spines from the others, and the capacitor and resistor nets take the right
side, so no Metal5 feeder crosses a pair's spine. The extracted wiring of the two halves agrees
within 0.6 fF:

| Pair | Left half | Right half |
|---|---|---|
| xp, xn | 146.4 fF | 146.3 fF |
| dp, dn | 101.3 fF | 101.5 fF |
| sp, sn | 112.2 fF | 112.4 fF |
| vop9, von9 | 60.1 fF | 60.0 fF |
| vop, von | 109.3 fF | 109.9 fF |
| mp, mn | 74.6 fF | 75.0 fF |
| vgp, vgn | 21.6 fF | 21.6 fF |

Both halves also see the same other nets. The switching nets have two spines each, mirrored
about the axis at a 1.2 um pitch and starting 1.2 um beyond the ends of the input gate tracks,
with a vss shield between rstb and the rate controls. Every differential row is mirrored with
its halves exchanged, so the two spines of a net couple equally onto both halves of every
pair, and none of these spines crosses the input pair. The tail follows the common mode of the
inputs, so its spine runs on the axis. In a row whose gates move (a pair half or a switching
net), the two tracks of a pair lie both over the gates or both beyond their ends. For this the
input pair has its tail track and one more guard above dp and dn, and `second_stage` and
`nreset` have one more guard each.

Magic's extraction gives these differences in aF, the coupling onto the first half minus that
onto the second (`tools/coupling.tcl` reads the same):

| Net | vgp, vgn | xp, xn | mp, mn | vop, von |
|---|---|---|---|---|
| rst | 0.0 | +3.8 | -3.3 | -2.4 |
| rstb | 0.0 | +4.5 | +1.4 | +0.6 |
| lowrate | 0.0 | -1.3 | -1.1 | -2.1 |
| lowrateb | 0.0 | -0.7 | 0.0 | -0.1 |
| nhigh | 0.0 | -1.7 | 0.0 | -1.8 |

Onto dp and dn, sp and sn, and vop9 and von9 no switching net differs by more than 4.2 aF.
Over all nets, the largest difference onto vgp and vgn is 28.9 aF from vss, and then 25.3 aF
from vpsh, whose spine crosses the input pair on one side, as those of the other bias nets
do. Each switching net carries 84 to 109 fF of wiring, against 60 to 94 fF with one spine.

### Results

The cell was checked with `signoff run signoff/core.toml --only drc,lvs -j 3`. DRC is clean and
LVS matches for all three cells. The netlist of `make merged` holds 2702 fF of wiring, against
2612 fF before the present routing.

The row `ota_a0` runs `bench/ota_gain.sp`: `amp` in the hold-phase network at 20 MS/s, with the
extracted `ota`, `cmfb1` and `cmfb2` (`signoff sim signoff/core.toml ota_gain -j 3`). The
schematic rows come from the same decks in ngspice with `spice/ota.spice` in place of the
extracted `ota`. The limit is the static budget of 81.7 dB.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A0, layout | 83.54 dB | 84.26 dB | 78.55 dB | 86.18 dB | 72.15 dB |
| UGF, layout | 501 MHz | 475 MHz | 388 MHz | 601 MHz | 422 MHz |
| tail | 0.155 V | 0.152 V | 0.156 V | 0.154 V | 0.151 V |
| xp minus vref1 | 1.64 mV | -7.78 mV | -0.41 mV | 3.49 mV | 3.44 mV |

The row misses at ss_hot and ff_hot, as the schematic does. With XR8 at 10.9 um and the present
routing, A0 read 82.97, 83.89, 77.98, 85.56 and 71.99 dB, the figures of the layout before, so
the longer bar raises A0 by 0.4 to 0.6 dB at every corner. The smallest margin over Vdsat in the
second stage, which the bench prints, is 10 mV at ff_hot and 35 to 65 mV at the other corners.

A copy of the hold-phase `loops` deck of commit b2df2cc also ran at lowrate 0 with the
extracted `ota` of the layout before the present routing. It has not been rerun since; the
`loops` rows of the README come from the CI run on the present layout.

| Margin | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pm_dm, layout | 68.5 | 63.9 | 72.5 | 64.7 | 65.8 |
| pm_dm, schematic | 81.1 | 78.5 | 84.0 | 77.0 | 75.5 |
| pm_cm1, layout | 80.2 | 88.7 | 78.4 | 76.3 | 69.6 |
| pm_cm2, layout | 71.8 | 77.0 | 67.6 | 71.4 | 63.8 |

The differential margin loses 10 to 15 degrees on the extracted netlist and stays above the
55 degrees of the specification. On an earlier version (XMzp at ten fingers), deleting the
wiring capacitance of xp and xn alone from the netlist gave back 4 of the 6.6 degrees lost at
ff_hot, so the first-stage outputs are the node to watch.

### Failures met and their fixes

- **Generators draw at the origin.** Painting every finger into the top cell put them all in
  one place. Each finger geometry is now a cell of its own, placed as instances and flattened.
- **rppd without EXTBlock.** Magic wrote no 111/0 on the resistors, and LVS found no rppd. The
  script writes the poly extent plus 0.18 um on 111/0 into `build/layout/ota_rppd_markers.gds`
  and places that cell read-only, as `cmfb2.tcl` does for rhigh.
- **NW.e.** The nSD of a well tie reaches 0.07 um beyond its contact box, so wells drawn 0.24 um
  around the box enclosed the tie by only 0.17 um. Wells now extend 0.4 um beyond the box.
- **Small metal (M2.d, M3.d).** A track with a single contact and a tie stub ending next to its
  own track were below the minimum area. Both now have a minimum length.
- **Two ties in one row (M2.b, V1.b, V2.b).** A gap split `pbias` into two tie strips whose stubs
  met 0.4 um apart. A row now has one tie strip a bulk net.
- **Asymmetric wiring.** The first extraction gave one half up to 7 fF more than its partner
  (sn against sp, vop9 against von9, mn against mp). The causes were the track order, stripes of
  unequal length, decoupling feeders that crossed only the right-hand spines, and reset switches
  mirrored without exchanging their nets. The guards, the stripe rule, the spine order and a
  mirror that keeps the switches' orientation removed them.
- **Coupling between halves.** With the two halves on adjacent tracks, xp and xn coupled by
  33 fF. A guard between them brought it to 9 fF.
- **Phase margin.** The first extracted version lost 8 degrees of pm_dm at tt (with XMzp at ten
  fingers). Moving every device on xp and xn next to the NMOS and PMOS boundary, putting the xp
  and xn tracks nearest the diffusion and ending each stripe at its track took xp from 175 fF
  to 145 fF of wiring. Doubling the track spacing saved only 17 fF for 45 um more height and
  was not kept.
- **Crossing feeders.** With the resistors left of the rows, their Metal5 feeders ran into
  those of the capacitors. The resistors moved above the capacitor column, and the script now
  checks the Metal5 of different nets against each other before it writes.
- **Floating resistor bodies.** Magic extracts each rppd body as a node that only capacitors
  reach, and signoff ties it to ground through 1e15 ohm. With feeders over the bodies, the
  transient of the loops deck stopped with "timestep too small" at ff_hot and ff_cold. The bars
  now lie under no wire, but the transient still stops at ff_cold and ff_hot on the final
  version (and did at ss_cold on the one before), and it runs once the 16 elements on those
  four nodes are deleted from the netlist.
- **Switching nets over one half of the input pair.** rst coupled 54.4 aF onto vgp and 30.7 aF
  onto vgn, and rstb, lowrate, lowrateb and nhigh 14 to 18 aF more onto vgn. Each had one spine
  in the band, which crosses the input pair over the gate stubs and pads of one half only (rst
  at +11.4 um over XM1, the others left of the axis over XM2). Each switching net now has two
  spines, mirrored about the axis and beyond the input gate tracks, and the differences are
  below 0.1 aF.
- **Pair tracks across the gate ends.** A track over the gate poly couples to it more than one
  beyond the poly ends. With the 1.5 um input fingers, the dp track lay over the gate ends and
  dn beyond them, and vgn coupled onto dp 77 aF more than vgp onto dn. In `nreset` the mp track
  lay over the ends of the 4 um XMcn gates and mn beyond, which gave rst 46 aF more onto mp
  once its spines were mirrored. In rows whose gates move, a pair that would straddle the gate
  ends now moves down behind one more guard. The three rows that this moved grew by 2.7 um in
  all.
- **Resistor feeder under a compensation plate.** With XR8 at 16 um, a length that was tried and
  not kept, the resistor column grew by 5 um, and the upper feeder of XR3, then the top bar, met
  the Metal5 of the von plate. XR5 is now the top bar, and its upper feeder ends at the vdd spine
  right of the rows.

### Open items

- `ota_a0` misses at ss_hot (78.9 dB) and ff_hot (71.9 dB), as on the schematic.
- The extraction puts 146 fF of wiring on each of xp and xn.
- A cascode finger for the nulling sink XMNz (XMNzc, among the XM3 and XM4 fingers) was drawn and
  taken out again. vzp sits near 0.1 V, so XMNzc had 9 to 16 mV across it and XMNz 90 to 106 mV
  against a Vdsat of 131 to 193 mV, where XMNz alone has 102 to 121 mV, and the hold noise at
  ff_hot rose by 10 uV (design review RV5).
- The bias nets still have one spine each, and those that cross a pair's rows on one side
  couple up to 1.1 fF more onto one half (vcsh onto dn, vpsh onto sn, vrefz onto vop9, vpl2 and
  k7 onto xp or xn). They are static, so they leave no charge at the phase edges.
- Transients of `loops` on the extracted core stopped with "timestep too small" at vrefp. The
  cause was the pins' decoupling drawn as cap_cmim in the bench fixture, not the extraction's
  floating resistor-body nodes (see `doc/notes/stage.md`).
- The widest row is 56 um with its ties, in a cell 117.8 um wide, so the capacitor column and
  the space beside the narrower rows take much of the area. No wire resistance is extracted,
  and no row samples mismatch.

## cmfb1

The cell is one row, 29.7 um by 12.8 um (379 um2): the two tails, the xp pair, the xn pair and
the dummy diode.

- Each sense pair is one row of four 10 um fingers, dump A s B cm1 B s A dump, where A is the
  signal device (XM1 or XM3) and B the vref1 device (XM2 or XM4). Both devices of a pair have
  their centroid at the middle of the row.
- The tails XM5 (E) and XM6 (F) share one row of eight 4 um fingers, E E F F F F E E, with the
  sources on the even columns.
- The dummy diode XM8 is a row of four 6.45 um fingers whose gates drop onto the dump bus. Its
  partner, the cm1 control diode XM7d, sits in `ota`, so the two cannot be placed side by side
  in this cell.
- All three ptap rings tie to the vss bus, which runs across both pairs.

| Port | Layer | Where |
|---|---|---|
| `xp`, `xn` | metal2 | gate bus above each pair |
| `vref1` | metal2 | gate bus below both pairs |
| `cm1` | metal2 | bus across the middle columns of both pairs |
| `nsink` | metal2 | gate bus above the tails |
| `vss`, `vdd` | metal2 | tail bus, diode bus |

## cmfb2

The devices form one row at the bottom (tail, sense pair, control and dummy diodes), the rhigh
array sits above it and the two feedforward capacitors are on top. The cell is 27.7 um by
49.5 um (1370 um2).

- The sense pair is one row of four 8 um fingers, dump A s B cm2 B s A dump, with A the vsense
  device XM1 and B the vcm device XM2.
- The control diode XM4 (C) and the dummy diode XM5 (D) share one row of eight 5 um fingers,
  C C D D D D C C, so the two have a common centroid.
- The tail XM3 is a row of eight 4 um fingers at L = 1 um.
- Each rhigh resistor is ten straight 22 um segments in series, drawn by the generator as one
  array of twenty in one ring. The order is ABBA five times, so both resistors have their
  centroid at the middle of the array. Neighbouring segments join in metal1 and the others in
  metal2. vop enters segment 0, von segment 1, and vsense leaves the join of segments 18
  and 19 at the bottom. LVS merges the ten segments of each resistor back into 220 um. The
  straight segments avoid the tolerance that a bent resistor needs, and the 18 extra contacts
  add about 2.9 kohm to the 650 kohm of each resistor.
- The two 8 um by 8 um cap_cmim sit side by side in the same orientation. Each top plate
  leaves through a TopMetal1 strip to a landing below its capacitor, and the bottom plates
  join across the gap in metal5, where vsense rises in metal3 from below the resistor array.
- The ptap rings of the tail and the pair tie to the vss bus, and the ring of the resistor
  array reaches the same bus in metal3.

| Port | Layer | Where |
|---|---|---|
| `vop`, `von` | metal2 | the two feeds below the resistor array |
| `vcm` | metal2 | gate bus below the pair |
| `cm2` | metal2 | bus across the pair and the diode row |
| `nsink` | metal2 | gate bus above the tail |
| `vss`, `vdd` | metal2 | tail bus, diode bus |

## Results

From `signoff run signoff/core.toml -j 1`. DRC is clean and LVS matches for both cells. The
wiring figures are Magic's capacitance extraction (no wire resistance).

| Cell | Area | Wiring | DRC | LVS |
|---|---|---|---|---|
| `cmfb1` | 379 um2 | 45 fF | clean | matched |
| `cmfb2` | 1370 um2 | 109 fF | clean | matched |

The rows `cmfb1_offset` and `cmfb2_offset` sweep the common input of each cell on its extracted
netlist and take the input level at which the control node and `dump` are equal. The tails run
at their design current from a 10 uA reference into a copy of the `nsink` diode of `ota`. In
`cmfb1_offset` a plain PMOS diode of the size of XM7d stands in for the cascoded control diode
of `ota`, and vref1 is held at 0.58 V. The limit is 5 mV.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cmfb1 offset (mV) | 0 | 0 | 0 | 0 | 0 |
| cmfb2 offset (mV) | +0.0010 | +0.0006 | +0.0005 | +0.0016 | +0.0017 |

Both pairs are symmetric, so the systematic offset is at the resolution of the simulation. The
figure therefore shows that the extracted devices and their wiring are what the schematic
says, not the random offset, which no row samples yet. To check that the bench reads an
unbalance, the tt deck ran once in plain ngspice with the stand-in diode of `cmfb1_offset`
5 % narrower, and it printed 2.3 mV.

## Failures met and their fixes

- **Helper named `port`.** A script procedure of that name hid Magic's own `port` command and
  the first run stopped with a Tcl error. It is now `pin`.
- **Vias not drawn.** With the units in microns, every call of the kit's via procedures printed
  a warning and drew nothing, and the script still wrote a GDS. The scripts now call them in
  internal units and stop on a box below the via size.
- **Metal2 area (M2.d).** The gate vias on the unused end of each finger and the stacked via
  pads were below 0.144 um2. Each open gate end and each stacked via now has more metal2.
- **rhigh markers.** Magic's GDS had no nSD or EXTBlock on the resistors, so they would have
  been extracted as poly. The marker cell above adds both.
- **Microvolt figures.** The offset of a symmetric pair looked to the unit check like a value
  printed without its prefix. The benches declare the figure in `as_printed`.

## Not done

- No dummy fingers at the row ends.
- No mismatch samples on the offset rows, and no wire resistance in the extraction.
