Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. They worked concrete cases through it by arithmetic
(nodal solves of the ring, a time-stepped ideal-switch bank, the PDK's Liberty and DRC
decks). A second review of the plan later added cases 10 and 11. Each row below gives the
failing case, its severity, what we changed, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A bank of 256 MIM units of 30 x 30 um is 230,400 um², above the 174,800 um² that
       the PDK's MIM.gR rule allows on a chip, so the drawn bank would fail DRC.
     - serious
     - 22 units a path (29.8 pF, 158,400 um² in all). Ron and finite-C loss are budgeted
       on Tx to Ant, where the bank carries the full current.
     - DRC of the drawn bank (pending until the layout exists); tx_ant_loss at every
       corner in sparams_tx.
   * - 2
     - The planned CPU time came to 342 CPU-min, and its fallback (fewer mismatch samples)
       would break the six locked samples.
     - serious
     - S-parameter runs settle for 50 ns and compare two windows; quiet runs 40 ns;
       test_mode uses DWELL = 16.
     - CPU time of each bench at typical, recorded in the README from the first full run.
   * - 3
     - The detector step was estimated as K·A² where a square-law detector answers the
       mean square A²/2, and the reciprocal level is 46 mV peak rather than 57 mV. At
       K = 10 V⁻¹ the step would sit on the 10 mV limit.
     - serious
     - K is defined against the mean square at the rx pin and must be at least 30 V⁻¹ at
       every corner.
     - detector bench (detector_gain, detector_block_step) and test_mode
       (detector_step) at four corners.
   * - 4
     - A driver taper ten times too wide adds only about 4 mW, so a planted power fault
       would still pass the 15 mW row.
     - serious
     - The planted circuit fault takes the detector's enable with the wrong polarity and
       aims at the short detector bench.
     - the detector_enable_polarity fault in signoff's faults check.
   * - 5
     - The reciprocal-to-clockwise step changes by only 3% between a 28 dB and a 15 dB
       part, so the step cannot screen isolation.
     - serious
     - test_mode also reports screen = (R_cw - R_passive)/(R_reciprocal - R_passive),
       held to 0.027 by an own row.
     - screen and mode_sequence rows of test_mode at four corners.
   * - 6
     - Only the output set passed through the stagger select. A select delay of 124 to
       216 ps is 14 to 31 degrees of stagger error and about 18 dB of isolation.
     - serious
     - Both sets pass through identical select cells, the input set's with every data
       pin tied to pk.
     - phase_gen bench: signed stagger error at the switch gates for each code, rows
       stagger_skew and stagger_skew_typical.
   * - 7
     - The co-simulation shim writes 0 to every input at time zero without an edge, so a
       test pin high from the start never resets test_ctrl.
     - serious
     - test is held low for the first 10 ns; the outputs are selected on the raw test
       pin so they are defined from time zero.
     - test_mode prints the start of each state and mode_errors (row mode_sequence).
   * - 8
     - With the input set at vx, p(k+2) circulates counter-clockwise, and 5 degrees of
       stagger error costs up to 4.7 dB.
     - minor
     - Input set at rx and output set at vx, so p(k+2) is clockwise. The skew budget is
       signed, 5 ps at typical.
     - function_typical (sparams_tx circulation_db) and the phase_gen bench.
   * - 9
     - With test_ctrl co-simulated, the supply power leaves the controller out and i4
       carries no controller load.
     - minor
     - test_ctrl is synthesised to the kit's standard cells (make gates), and quiet and the
       phase_gen bench simulate it at transistor level, clocked by i4.
     - quiet.power_mw (supply_power) and the phase_gen rows.
   * - 10
     - The clock feedthrough also falls at 433.92 MHz, so a port wave is
       b = S a + S' a* + b0. Two drives cannot separate three unknowns, and 0.71|b0| goes
       into both S and S'. With 0.018 of feedthrough at Ant opposing a true image 33 dB
       below a direct term of 0.785, the bench would report 44 dB and pass.
     - serious
     - Every S-parameter run first holds the drive off and reads b0 over the last two
       periods before the drive starts, then subtracts it from the port waves of both
       drives. This runs at every corner and in every mismatch sample, since it is part of
       the bench.
     - tests/test_sparams.py (the case above, recovered as 33.0 dB); sparams_tx and
       sparams_ant.
   * - 11
     - The screen limit of 0.027 marks about 21.5 dB, not 20 dB, by the plan's levels (a
       20.5 dB part gives 0.036 and is rejected). The clocked states also carry a detector
       response from switch feedthrough and harmonics at rx that the passive reading does
       not, and it adds to the screen.
     - serious
     - A Tx-off reading of each clocked state is now subtracted (cases 16 and 17). The
       limit of 0.027 was set from the plan's levels, not from a calibration, and is still
       open (case 18).
     - signoff/pending (screen_limit).

Review of the first circuit
===========================

After the first circuit met every binding row on the schematic, the landed design and a
revision of the plan were read again for ordinary operation, for limits and mode changes,
and for budgets and the honesty of the figures, with short single benches where a case
needed proof. The cases below are numbered on from the first table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - The first clean-clone CI took about 208 CPU-min, and Magic extracts every finger
       as a device, which would double the assembly's simulation time. On a 2-core
       machine CI would overrun its 120 minutes.
     - serious
     - The S-parameter benches, quiet and test_mode step at 10 ps (40% fewer points than
       5 ps). The extracted bank is our own merged netlist, each transistor back as one
       device of ng fingers with every capacitance that Magic extracts. Samples and
       settling checks are as before.
     - CPU tally of the final clean-clone CI in the README; an overrun stands in
       signoff/pending.
   * - 13
     - Pulse width, gap and skew were read at vdd/2, although the switch conducts from its
       threshold, which is 0.25 V lower at fast_cold. Read there, the first phase
       generator overlapped.
     - serious
     - The phase_gen bench finds the switch threshold from a replica at each corner and
       reads every gate at the threshold less 0.1 V. The pair gates were re-centred
       (design failures, "Phases overlapped when read at the switch threshold").
     - phase_gen rows at four corners.
   * - 14
     - vdd and vss were ideal at the die, with no decoupling, while the drivers draw
       about 25 mA peaks at 3.47 GHz and the bottom plates return the RF current
       through vss.
     - serious
     - The benches feed the die through a package model (bond wires to vdd, down-bonds to
       vss and to a ground pin of the bank's own). The decap cell holds 254 pF directly
       and 508 pF behind 1.3 ohm, which damps the package resonance near 200 MHz.
     - every bench through benches/chip.sp and the phase_gen bench; supply_droop in quiet
       at four corners.
   * - 15
     - About 2.7 mA of Tx current returns through the bottom plates in the clockwise
       state. Through a bond shared with the detector's reference it would put a
       Tx-coherent voltage under the detector that the Tx-off reading cannot remove.
     - serious
     - The bottom plates have their own pin, gnd_bank, with four down-bonds and no
       substrate tap. The detector's reference is vss, which carries no bank current.
     - screen calibration runs (doc/screen_calibration.rst).
   * - 16
     - The passive reading was taken as the detector's offset, but the off switches at vx
       conduct on a fast part at 85 C and move the passive level.
     - moderate
     - The offset of each clocked state is its own Tx-off reading:
       screen = (R_cw - R0_cw)/(R_reciprocal - R0_reciprocal).
     - test_mode at four corners; test_mode at the crossed corner fast_hot_low.
   * - 17
     - A Tx-off reading gated into half of a 16-cycle dwell keeps a residue of the
       previous state as large as a 20 dB part's signal.
     - serious
     - test_mode runs the sequence twice in one transient, the first pass with the Tx
       drive on and the second with it off, each reading 11 periods into its dwell. The
       run ends once the last Tx-off reading is taken.
     - test_mode; tests/test_test_mode.py (readings with exponential settling).
   * - 18
     - Setting the screen limit by moving a ring component shifts the reciprocal level,
       which chip faults do not.
     - serious
     - Open. Parts degraded on the chip are patches in tests/calibration, run by
       ``make screen-calibration``. No single path, switch or last stage took the
       isolation below 40 dB, and parts degraded in every path reached only 22.9 to
       32.8 dB, so no 19 dB or 21 dB part exists yet. The two-pass screen also has a
       floor of about 0.03 from the N-path sidebands at rx (design failures, "Screen
       floor from the N-path sidebands").
     - doc/screen_calibration.rst; signoff/pending (screen, screen_limit).
   * - 19
     - Merging fingers into m = 30 keeps the kit's threshold and mobility mismatch but
       not its per-instance w and l draws.
     - moderate
     - The merged netlist gives each transistor back as one device with its ng, as the
       schematic does, so both draw w and l once per transistor.
     - six-sample comparison of the schematic and the extracted bank in the README.
   * - 20
     - b0 was read once with no settling check, and the synthetic test waveforms were
       flat in each state.
     - moderate
     - b0 is read over two windows that must agree, from 37 ns of quiet, and the fit holds
       32 harmonics. The synthetic waveforms settle exponentially after each change and
       carry a start-up transient.
     - tests/test_sparams.py, tests/test_phases.py, tests/test_test_mode.py.
   * - 21
     - The stagger rows ran without mismatch, so the skew they reported was only the
       symmetry of identical cells.
     - moderate
     - The phase_gen rows also run in the six samples. They miss there (width spread up
       to 25 ps, skew up to 8 ps), from the 867.84 MHz divider's quadrature and duty
       errors and the drivers' mismatch.
     - phase_gen with samples; signoff/pending.
   * - 22
     - The dividers' toggle margin of 1.3 times at the slow corners has no bench.
     - moderate
     - The clock receiver and both dividers run at 2256.384 MHz, loaded by phase_gen,
       its drivers, the bank and the controller's clock buffer. At slow_hot and slow_cold
       no output period is lost, the outputs swing at least 99.7% of the supply, and the
       quadrature error stays under 0.5 degrees.
     - div2_margin (divide_errors, divider_swing, divider_quadrature).
