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
       drive exactly that; the README gives +-25 mV as the tolerance that was run. The
       fix is wider common-mode loops and Vds margin for the tail at ff_hot, which the
       first-stage headroom work below needs too.
     - listed in ``signoff/pending`` (``input_cm``)
   * - RV2
     - While reset holds p1, p2 and the DAC drive low, the bottom plates float, and at the hot
       corners they leak to about 1 V. The first p1 rise pulls vcmin from 0.563 to 0.395 V
       (ff_hot), the tail collapses, and the first conversion misses by 9.9 %FS.
     - the first conversions after reset, inside the 64 frames of ``ready`` low
     - The stage benches judge no conversion before the third after reset (warm-up conversions,
       printed). Holding the bottom plates in reset is left for the next version.
     - ``stage20``, ``stage5`` and ``amp_step`` print the warm-up conversions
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
     - Not fixed in this version: the sink should sit under a cascode finger on vcn like the
       load replica sinks, which changes the drawn cell.
     - listed in ``signoff/pending`` (``nulling_sink``)

The reviewer also checked, with its own runs, and found sound: headroom of every signal-path
device at ss_cold over the output swing (tightest 18 mV above Vdsat), the nulling resistance
tracking 1/gm2 in both modes (Rz times gm2 from 2.2 to 2.8, so the zero stays in the left half
plane), no forward-biased nulling wells over full-scale holds and resets, the compensation
network clearing within the 28 ns reset at ss_cold (0.002 mV left), and the reset switches'
charge injection showing up as settling and not as static error.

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
