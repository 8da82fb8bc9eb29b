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
     - The power figure says so until the controller is synthesised and simulated as
       PDK standard cells.
     - quiet.power_mw (pending until the gate-level controller exists).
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
     - Open. A Tx-off reading in each clocked state must be subtracted, and the limit set
       from test_mode runs with the bank degraded to about 20 dB, with parts either side
       sorted correctly. The test_mode run at typical (schematic) shows the residue:
       R_clockwise - R_passive is 0.83 mV where the 40.6 dB of isolation that sparams_tx
       measures would give a few tens of uV, and screen is 0.0317 at slow_cold.
     - signoff/pending (screen_limit).
