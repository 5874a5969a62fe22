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
       is also checked by the logic bench (not built yet)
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
       at most 0.026 mV over the five corners (``stage20``), and ss_cold now reads 0.0087 %FS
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
     - ``thresholds`` drives the sub-ADC through the stage's own sampling network.
     - ``thresholds``, 16 samples
   * - FC6
     - CI took 66 minutes on 8 cores and about 400 CPU-minutes.
     - risked every landing
     - The power bench counts the logic as transistors in a transient of its own, ``startup``
       holds the phases at their reset levels with no clock, ``psrr`` simulates only the
       sampling network and the amplifier, and the stage benches keep the raw time points (no
       resampling) with a 50 ps print step, which moved no figure by more than 0.002 %FS at tt.
     - CI time printed by ``.ci/run``

Changes since the review
------------------------

The first cut departs from the reviewed plan in the points below. None of them has had an
independent review yet, so each stands in ``signoff/pending`` under ``review``.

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
- Each ladder tap carries 0.75 pF, so the comparators' gate-charge kick on the taps matches the
  kick on the inputs. Without it every threshold moved about 50 mV towards zero.
- The PSRR hold is 1.5 us and the tone is taken over its last whole microsecond, which halves
  the 80 runs of that row.
