Design review
=============

The plan of the stage was reviewed before any circuit existed, by reviewers who saw only the
requirements and the plan and worked concrete cases by hand. Each fault below is fixed in the
plan, and the table names the test or run that covers it. A run that belongs to a part which is
not built yet is named all the same and listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In the hold-phase AC, noise and PSRR decks the top plates see only capacitors and an off
       switch, and the differential loop is open at DC, so a few millivolts of offset rail the
       outputs and there is no operating point.
     - blocks psrr, risks the loop and noise rows
     - PSRR is a transient with a real sampling phase and a 2.5 us static hold. The loop and
       noise decks take their DC path from a bench-only 1e9 H inductor from each top plate to
       vcmin and compare their operating point with a transient's hold levels.
     - ``psrr`` row (transient, 16 samples, five corners); ``op_delta_mv`` printed by ``loops``
       and ``noise``
   * - DR2
     - The ladder's 31 uA through the 20 ohm reference sources lowers vr to about 0.4988 V at the
       pins. Judged against 0.5 V a perfect stage reads 0.37 %FS at D = +-3.
     - blocks every residue row
     - The ideal residue takes vin and vrefp - vrefn at the stage's pins at the sampling instant.
     - tcltest ``residue-reference-drop`` (1.24 mV drop reads no error) and
       ``residue-reference-drop-read``
   * - DR3
     - Shorting only the outputs leaves the first stage open loop at the p2 fall. Its outputs
       swing to a rail and carry about 40 mV into the next sample.
     - blocks the residue rows
     - The first-stage outputs are shorted whenever p2 is low, and p1e rises at the p2 fall so
       the top plates never float against the shorted outputs.
     - ``stage20`` and ``stage5`` convert +FS right after -FS and the reverse
   * - DR4
     - A plain switch passing 0.6 V has no overdrive at ss, 1.08 V, -20 C, so a mid-level DAC
       switch leaves a 2 to 4 ns pole and about 16 mV of residue error.
     - blocks the residue rows at ss_cold
     - Each unit is two 125 fF halves and the zero level puts one half on each reference, so
       every reference switch sits near a rail. Reset switches are long-channel transmission
       gates.
     - ``function`` and ``residue_20`` at ss_cold
   * - DR5
     - The noise budget counted only first-stage thermal noise. With flicker, the second stage,
       the reference switches and the nulling device the total reached 470 to 520 uV.
     - risks noise
     - Full noise budget, input pair of 8 um2 or more, larger PMOS loads, Cc of 1.0 pF, reference
       switches of 600 ohm or less per half at ss_hot.
     - ``noise`` row at tt, ss_hot and ff_hot
   * - DR6
     - The overrange input was judged, and at 0.55 V its ideal residue clips the output.
     - blocks function at the slow corners
     - The overrange conversion is printed and not judged. The conversion after it is judged.
     - ``stage20`` (role 2 conversion, then a judged recovery conversion)
   * - DR7
     - Reading the residue at the p2 fall races the reset switch and the reference switches'
       opening.
     - risks the residue rows
     - The early phase p2e ends the next stage's sampling half a slot before p2 falls, and the
       residue is read there.
     - ``stage20`` reads at the p2e fall with the next-stage load switched by p2e; the ordering
       is also checked by the logic bench (``p2e_before_p2`` in ``tests/sequencer_checker.sv``)
   * - DR8
     - The CI estimate left out the second lowrate runs, the planted faults and the tolerance
       runs.
     - costs CI time
     - Long sweeps are make targets with recorded results, faults aim at short benches.
     - CI time printed by ``.ci/run``
   * - DR9
     - Start-up at lowrate = 1 ran at full bias, because the mode applied only at a frame
       boundary and reset freezes the frame.
     - leaves startup unmeasured at lowrate = 1
     - While in reset the applied mode follows the synchronised pin, and the start-up bench
       checks the applied mode before it judges.
     - ``startup`` row at lowrate = 1 (``tools/startup.tcl`` refuses a run in the wrong mode)
   * - DR10
     - A fixed nulling resistor of about 1/gm2 turns into a right-half-plane zero at quarter
       bias and leaves 54 to 59 degrees.
     - risks pm_dm at lowrate = 1
     - The nulling device takes its gate from the second-stage replica leg, so it tracks 1/gm2
       in both modes.
     - ``pm_dm`` at lowrate = 1, every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The p1e fall and the strobe rise leave on the same clock edge. If the strobe reaches the
       comparators before the top-plate switches open, their kickback crosses the 50 ohm source
       while Cs still tracks, and 0.25 mV at the input is the whole 1 mV limit at the output.
       RTL in d_cosim launches both edges together, so no accuracy bench would see it.
     - risks every residue row on silicon
     - The comparators' clock is strobe AND tpoff, where tpoff is a buffered copy of the driven
       top-plate switch gate taken inside the MDAC. A decision can then only follow the opening.
     - ``subadc_tran`` shows the gate with tpoff both before and after the strobe; ``stage20``
       runs the gated clock at every corner

Review of the first cut
-----------------------

The first cut of the whole stage was read and simulated by a reviewer who had no part in it. Each
finding came with the run that showed it; the table gives the fix and the run of this version that
covers it. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The reset shorted the outputs and the first-stage outputs but not the first-stage side of
       each Cc, so at ss_cold a difference of 8 to 24 mV was left at each p1e fall and came back
       as the next conversion's error (``stage20`` 2.51 %FS at ss_cold).
     - blocked function and residue_20 at the slow corners
     - A long-channel transmission gate shorts mp to mn on rst (XMcn, XMcp in ``ota``). The output
       short was too weak as well: 8 um devices at L = 0.5 um gave 2.2 kohm at ss_cold, and
       1.27 mV was still left at the p1e fall. It is now 32 um and 64 um at L = 1 um (0.55 kohm),
       with stronger rst and rstb drivers.
     - ``stage20`` and ``stage5`` print ``leftover_mv``, the output difference at each p1e fall:
       at most 0.025 mV over the five corners with the core extracted (``stage20``), where ss_cold
       reads 0.041 %FS
   * - FC2
     - At t = 0 the bridges gave p1e = 0, so the top plates floated with no DC path and the
       operating point of the stage benches was not the reset state.
     - blocked function and residue_5 at ss_cold
     - The fixture holds p1e, p2e_b and mode at their reset levels until the logic drives them
       (``bench/sequencer_rtl.inc``), the ``.nodeset`` is gone and reset is released at 98.5 ns.
       Conversions that start from the reset state at the hot corners see the bottom plates,
       which leak to about 1 V while reset holds them floating, kick the common mode at the first
       sampling phase; the stage benches treat the first two conversions after reset as warm-up
       (printed, not judged), as ``ready`` does for 64 frames.
     - ``stage20`` and ``stage5`` print the operating point (top plates equal to vcmin, outputs
       at 0.59 to 0.61 V at every corner); ``startup`` from a supply ramp
   * - FC3
     - The margin 180 - abs(phase) could not tell a stable loop from an unstable one, the
       common-mode return ratios started near 180 degrees with their low-frequency gain not
       judged, and the reset configuration was not checked.
     - the pm_cm1 and pm_cm2 figures meant nothing as printed
     - ``loops`` now takes the margin with its sign: a loop that starts near 180 degrees (one
       right-half-plane pole of the opened system) must turn towards 270 degrees, and its margin
       is that turn; a loop near 0 degrees keeps 180 plus its phase change. A loop that turns the
       wrong way reads a negative margin. The low-frequency return ratios are rows of their own
       (``gain_margin_cm1``, ``gain_margin_cm2``, at least 10 dB), the reset configuration has
       its own margins (``pm_cm1_reset``, ``pm_cm2_reset``), and ``cm_step`` kicks the output
       common mode by about 40 mV in the reset and in the hold (``cm_ring_reset``,
       ``cm_ring_hold``, at most 20 % swing past the final level).
     - ``loops`` and ``cm_step`` at every corner, both modes
   * - FC4
     - ``amp_step``, ``loops`` and ``noise`` built their own hold network with other switches and
       a 50 ns reset, which hid FC1.
     - misled every amplifier figure
     - The three benches include ``bench/amp_fixture.inc``, which places the ``mdac`` subcircuit
       itself with its switches, drivers and reset, and ``amp_step`` runs the 20 MS/s frame with
       the 28 ns reset.
     - ``amp_step`` at ss_cold: 0.12 %FS with the old output short, as ``stage20`` (0.12), and
       0.029 %FS with the new one
   * - FC5
     - ``thresholds`` loaded each sub-ADC input with 1 pF behind 50 ohm, where the stage gives
       about 0.35 pF, and the tap capacitors were sized against the wrong load.
     - risked thresholds
     - ``thresholds`` drives the sub-ADC through the ``mdac`` subcircuit with its switches in the
       phase where the comparators fire, from the 50 ohm sources. The amplifier is in reset there,
       so sources hold vcmin and the outputs at the levels it gives (they moved the thresholds by
       less than 1 mV against the schematic amplifier in their place). The tap capacitors are
       0.575 pF for this load.
     - ``thresholds``, 16 samples
   * - FC6
     - CI took 66 minutes on 8 cores and about 400 CPU-minutes.
     - risked every landing
     - The power bench counts the logic as transistors in a transient of its own, ``startup``
       holds the phases at their reset levels with no clock, ``psrr`` simulates only the
       sampling network and the amplifier, and the stage benches keep the raw time points (no
       resampling) with a 200 ps step, which moved no figure by more than 0.0005 %FS at tt. The
       stage's configurations simulate the drawn cells with the parallel fingers of each device
       joined (565 instances of ``ota`` become 95), which ran ``cm_step`` in 38 % of the time
       with the same figures, and the planted cascode-shift slip is judged by a DC row of
       ``signoff/core.toml`` instead of a ``stage20`` run after the sign-off. The two small
       configurations run beside ``signoff/mdac.toml``, ``power`` reads the logic at reltol
       1e-3, ``psrr`` takes steps of up to 10 ns and ``thresholds`` six halvings. ``power``
       runs its 5 MS/s logic in a second ngspice beside the stage and the 20 MS/s logic
       (``bench/beside.sh``), 7 minutes instead of 11 to 15, and ``.ci/run`` counts that process
       too. ``stage20`` and ``stage5`` run at reltol 1e-3, which moved no settling figure by
       more than 0.0003 %FS against 1e-4 (``make tolerance``). The cosimulated sequencer runs
       on a digital clock, whose analog pulse had set a run of short steps in the whole stage
       at each edge, and the amplifier, supply and start-up benches take longer steps where
       their figures allow. The same design ran up to 30 % slower from one clean-clone run to
       another (1513 s and 176.9 CPU-minutes for 52367ce, 1956 s and 232.0 for 4bbe74c); after
       these changes the run of 80458ca, the slowest machine seen, took 1562 s and 166.2
       CPU-minutes; no settling figure moved by more than 0.0005 %FS, no margin by more than
       0.07 degrees and no threshold by more than 0.6 mV (``doc/records/ci_time.md``).
     - CPU and wall time printed by ``.ci/run``

Review of the departures
------------------------

The departures listed below, and the resets added for FC1, were reviewed by a reviewer who got
only the specification, the plan and the changed netlists (``ota``, ``cmfb1``, ``cmfb2``,
``amp``, ``mdac``, ``ladder``) and simulated each case on the schematic. Its decks stay outside
the repository; the table names the project's run that covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - An input common mode 50 mV away from 0.6 V moves the top plates by about 0.67 times that
       in the hold, and at ff_hot the output common mode collapses: a full-scale conversion
       missed by 1.2 %FS at +50 mV and 2.4 %FS at -50 mV (``amp_step`` with the input common
       mode moved, 20 MS/s). At tt and ss_cold +50 mV passed with the output common mode 60 to
       85 mV low, and at ff_hot +25 mV passed (0.014 %FS). The tail has no Vds margin at ff_hot,
       cmfb1 controls 12 of the 32 first-stage load fingers, and cmfb2 has 83 mV of range left.
     - risks function and the residue rows at ff_hot for an input common mode that is not 0.6 V
     - Not fixed in this version. The input common mode is specified as 0.6 V and the benches
       drive exactly that; the datasheet names the offsets that were run (SB2). The
       fix is wider common-mode loops and Vds margin for the tail at ff_hot, which the
       first-stage headroom work below needs too.
     - listed in ``signoff/pending`` (``input_cm``)
   * - RV2
     - While reset holds p1, p2 and the DAC drive low, the bottom plates float, and at the hot
       corners they leak to about 1 V. The first p1 rise pulls vcmin from 0.563 to 0.395 V
       (ff_hot), the tail collapses, and the first conversion misses by 9.9 %FS.
     - the first conversions after reset, inside the 64 frames of ``ready`` low
     - Fixed after the review of the drawn core (RD3 below): the bottom plates are held on the
       zero level in reset and in each gap, and the stage benches judge every conversion from the
       first after reset.
     - ``stage20`` and ``stage5`` at every corner, first conversion judged
   * - RV3
     - The reduction read the residue at 90 % of the p2e fall, where about a tenth of the next
       stage's gate edge had already fed through: at ff_hot the full-scale residue read
       0.070 %FS against 0.097 %FS before the edge.
     - hid part of the residue_20 error at ff_hot
     - ``tools/residue.tcl`` reads at 98 % of the fall, and its synthetic case kicks the output
       from 90 % on. The A0 shortfall at ff_hot that this uncovers is recorded in
       ``doc/attempts/a0.md``.
     - tcltest ``residue-read-before-kick`` (fails at 90 %); ``stage20``
   * - RV4
     - With ten nulling fingers pm_dm at ff_hot was 55.9 degrees on the stage's own network. The
       margin is steep in the nulling resistance (half of it gave 42 degrees).
     - risked pm_dm on the extracted layout
     - Seven fingers: 63.3 degrees at ff_hot on the schematic, with the crossover at 119 MHz.
     - ``loops`` at every corner, both modes
   * - RV5
     - The sink XMNz under the nulling replica diode is out of saturation (Vds 0.119 V against
       0.131 V at ss_cold), so vrefz sits 12 mV above vref1 and the nulling resistance is a
       little higher than a plain copy gives.
     - low
     - Not fixed. A cascode finger on vcn was drawn and taken out again: vzp sits near 0.1 V,
       so the finger had 9 to 16 mV across it, the sink fell further into triode (90 to 106 mV
       against 131 to 193 mV of Vdsat) and the hold noise at ff_hot rose by 10 uV (551.9 to
       562.0 uV, schematic). The sink needs the headroom that a higher ``vref1`` gives (RD5).
     - ``ota_gain`` prints the sink's margin; listed in ``signoff/pending`` (``nulling_sink``)

The reviewer also checked, with its own runs, and found sound: headroom of every signal-path
device at ss_cold over the output swing (tightest 18 mV above Vdsat), the nulling resistance
tracking 1/gm2 in both modes (Rz times gm2 from 2.2 to 2.8, so the zero stays in the left half
plane), no forward-biased nulling wells over full-scale holds and resets, the compensation
network clearing within the 28 ns reset at ss_cold (0.002 mV left), and the reset switches'
charge injection showing up as settling and not as static error.

Review of the drawn core
------------------------

The landed stage, with the amplifier core drawn and extracted, was read and simulated by one
reviewer who got the specification, the plan and the project. Its decks stay outside the
repository. The table gives what was done about each finding and the project's run that covers it
now. The figures are from ``signoff sim`` on this version (extracted core, joined fingers), and the
clean-clone CI run of 57dee94 repeats those of the rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RD1
     - The reset lines coupled unequally onto the floating top plates (``rst`` 54.4 aF onto vgp
       against 30.7 aF onto vgn, ``rstb`` the reverse), which gave 0.21 mV of output offset at
       each p2 rise and took ``stage20`` at ff_hot from about 0.091 to 0.115 %FS.
     - blocked function and residue_20 at ff_hot
     - Each switching net of ``ota`` (rst, rstb, lowrate, lowrateb, nhigh) runs on two spines
       mirrored about the axis, outside the input gate tracks, and no pair straddles the gate
       ends of a row any more. Every switching net now couples onto vgp and vgn within 0.01 aF,
       onto xp and xn within 4.5 aF, onto mp and mn within 3.3 aF and onto vop and von within
       2.4 aF. ``stage20``'s offset fell from 0.034 to 0.008 %FS at ff_hot and from 0.022 to
       0.002 %FS at tt, and the model's output-referred offset from 0.21 mV to about 0.002 mV.
     - ``coupling`` bench and row ``coupling_top_plates`` (at most 2 aF) in
       ``signoff/core.toml``, planted fault ``ota_rst_beside_vgp`` (20.8 aF); ``stage20``
       ``offset_pct`` at every corner
   * - RD2
     - The hold noise is 558.6 uV at ff_hot, 187 uV of it below 100 kHz, most of that gate
       current shot noise integrating on the top plates that only the bench inductor holds.
     - risks noise at every hot corner
     - Not fixed in this version. The noise bench does not print each group's share yet, and
       the circuit's noise is left for the first-stage rework. This version reads 562 uV at
       ff_hot.
     - ``noise`` row and ``noise_groups`` in ``signoff/pending``
   * - RD3
     - At ff_hot the output common mode at the reads was 19 to 37 mV above vcm and still moving
       by up to 1.9 mV/ns. In each gap between p1 and p2 the bottom plates floated and the input
       switches' charge pulled the top-plate common mode down 90 mV. In reset they leaked to
       about 1 V at the hot corners, and the first conversion after reset missed by 9.9 %FS
       (RV2).
     - risked the next stage, blocked judging the first conversions
     - A new phase ``hold`` from the sequencer puts the bottom plates on the zero level in reset
       and in the first half of each gap, and falls half a slot before p1 or p2 rises. The first
       conversion after reset now reads as any other at every corner, so ``stage20`` and
       ``stage5`` judge every conversion from the first. The output common mode at the reads is
       still up to 29.7 mV from vcm at ff_hot and moves by up to 0.9 mV/ns: the first-stage
       reset's charge at each p2 rise, the slow output loop at 5 MS/s and the tail in triode at
       ff_hot, all three tied to ``vref1`` (``doc/attempts/cm_read.md``).
     - logic bench rules on ``hold`` and fault ``sequencer_hold_late``; rows ``cm_read_20``,
       ``cm_read_5``, ``cm_slope_20`` and ``cm_slope_5`` (pending)
   * - RD4
     - At ff_hot the second-stage NMOS XM9 and XM10 were in triode (Vds 0.179 V against 0.202 V
       of Vdsat) under the fixed vcn2 shift.
     - part of the A0 miss at ff_hot
     - The shift resistor XR8 went from 10.9 to 13 um, and XM9 keeps 10 mV above Vdsat at ff_hot
       and 35 mV or more at the other corners in the hold. A 16 um resistor gave 55 mV at ff_hot,
       but the Vdsat of XM9 and of its cascode XM9c add to 0.36 V there, more than the 0.35 V of
       the low end of the output swing, so XM9c fell into triode on full-scale residues and
       ``stage20`` at ff_hot read 0.1017 %FS against 0.0957 %FS at 13 um (0.0951 %FS at 10.9 um).
     - ``ota_gain`` prints every signal-path device's Vds minus Vdsat; row ``ota_margin`` (at
       least 30 mV, pending for the first stage and for XM9 at ff_hot)
   * - RD5
     - The first-stage output level equals the second stage's Vgs, 0.49 V at ff_hot, so the tail,
       the pair and the NMOS cascode sit at the edge of triode and A0 is 71.6 dB there.
     - blocks the static budget at ff_hot and ss_hot
     - Not fixed in this version (the first-stage rework). With RD1 fixed the residue rows are
       met at every corner on this A0 (``stage20`` 0.0953 %FS at ff_hot).
     - ``ota_a0``, ``ota_margin``, ``a0`` in ``signoff/pending``

Review of the bottom-plate hold
-------------------------------

The hold of RD3 changed the sampling network and the sequencer, so it was reviewed before the
benches judged it, by a reviewer who got only the specification, the plan and the changed
netlists (``mdac``, ``bootstrap``, ``stage``, ``sequencer``). It simulated each case with the
kit in decks of its own, with a behavioural amplifier in those decks only. Those decks stay
outside the repository. Three of its decks were run again on the final netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - HR1
     - Through three plain inverters the hold switches closed 100 to 200 ps before the
       bootstrapped gates had fallen. At ff_hot with +FS the input pin dipped 15.5 mV more than
       without the hold, and an odd half's input switch passed charge from the input into vrefn.
     - low
     - hold reaches the switches through two L = 0.5 um inverters and a NAND with itself, so
       they close 0.23 to 0.37 ns after the input switches have opened and open at once. The
       pin then dips as without the hold (0.8371 V at ff_hot).
     - the reviewer's decks on the final netlist; ``stage20`` and ``mdac_switch`` at every
       corner
   * - HR2
     - The 2 um hold switches left a bottom plate 106 mV off its level at the end of the hold
       at ss_cold with +FS, and the top-plate common mode 14 mV off.
     - low
     - 6 um switches: within 14 mV at ss_cold and 23 mV at ss_hot, top-plate common mode 4 mV
       off at ss_cold.
     - the reviewer's decks on the final netlist
   * - HR3
     - ``holdp`` and ``holdn`` run to 16 gates across both capacitor arrays with no estimated
       wire load.
     - low
     - 20 fF on each (XWHP, XWHN).
     - every schematic run of ``mdac``

The reviewer also named a risk it could not test without the amplifier: with the plates held,
the top plates carry about -0.7 times the input difference in the gap (-0.35 V at full scale)
while the amplifier is in reset. ``stage20`` converts +FS right after -FS and the reverse at
every corner, and its leftover difference at each sampling instant stays at or below 0.0013 mV,
so no charge of that state reaches the next conversion. The reviewer found the sequencer's
``hold`` exact in Icarus (falls 1.5625 ns before every p1 and p2 rise, never overlaps them or a
DAC drive, no unknown through reset and mode changes), the hold's own charge on the residue at
most 16 uV, no crowbar between the references at the p2 fall, and the change free of ideal
elements.

Stage benches
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SB1
     - Bridges drove the phase and DAC pins and the bias ran 0.5 % low, reading 0.0953 %FS at
       ff_hot against 0.1006 with kit buffers.
     - hid a miss
     - Kit buffers drive the pins, and the bias resistor goes to vdd.
     - ``stage20``, ``signoff/low_supply.toml``
   * - SB2
     - The datasheet allowed an input common mode 25 mV off; at 0.575 V, ff_hot, the residue read
       0.141 %FS, the output common mode 67 mV off.
     - overstated a limit
     - The datasheet asks 0.6 V.
     - ``stage20``, inputs moved, outside CI

Changes since the review
------------------------

The first cut departs from the reviewed plan in the points below. Each was part of the review
of the departures above.

- The second stage is a cascoded common-source stage. With the plan's plain NMOS common-source
  device the measured A0 was 67 to 68 dB at tt, because the short NMOS that lifts the first-stage
  output level has an intrinsic gain near 15. The cascode raised A0 to 83 dB at tt (``loops``) and
  brought ``stage20`` at tt from 0.24 to 0.044 %FS.
- The nulling devices are PMOS, each in its own well on the first-stage side, with the gate from a
  PMOS replica under the second-stage leg. An NMOS nulling gate would need vref1 plus a Vgs,
  which is above vdd at ss_cold. Their resistance still tracks 1/gm2 in both modes (DR10).
- The first-stage reset switches are four times wider than in the first layout of the block. A
  weaker short left a top-plate difference amplified into the next hold (0.24 %FS after an
  overrange conversion), which DR3 did not foresee.
- Each ladder tap carries 0.575 pF, so the comparators' gate-charge kick on the taps matches the
  kick on the inputs that the stage's own sampling network gives (0.75 pF matched the 1 pF load
  of the first thresholds bench). Without it every threshold moved about 50 mV towards zero.
- The PSRR hold is 1.5 us and the tone is taken over its last whole microsecond, which halves
  the 80 runs of that row.
