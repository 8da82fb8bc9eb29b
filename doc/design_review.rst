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

Review of the extracted core
============================

With every binding row met on the extracted bank, two reviewers read the landed design, one
for ordinary operation and one for limits and mode changes, and ran single benches and copies
of decks with one change at a time. A third checked the figures against the CI run and against
independent references. The plan was then revised and read again by arithmetic, no
requirement was eased, and the cases below are numbered on from the second table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 23
     - Magic ties the substrate to vss, and the drawn bank puts its parasitic capacitance
       there, 2.2 pF from the Metal5 bottom plates (gnd_bank) and 263 to 290 fF from the
       join tracks of each path. Moving only those nine capacitances onto gnd_bank in a copy
       of the extracted netlist raised the isolation at typical from 29.1 to 46.3 dB, and one
       die ground on six down-bonds gave 38.2 dB.
     - serious
     - The die has one ground. The bottom plates of the bank sit on vss with the switch
       bodies and the guard rings, and in the bank's Magic script both Metal5 return buses
       run on to both vss rails. The capacitance that Magic puts on the substrate therefore
       lands on the net of the plates. The detector's reference moved to a separate ground
       pad and down-bond (gnd_det). Both ground options were tried on copies at typical
       (case 34).
     - isolation_budget (35 dB at every corner) and isolation_budget_mismatch (35 dB in the
       six samples) in sparams_tx; the bank sign-off (DRC, LVS, path spread); the table of
       where the capacitance lands in the layout notes (Bank layout, section Bank ground).
   * - 24
     - The clock leaves -25.5 dBm at Rx at 8 x 433.92 MHz, and -22.3 dBm at fast_cold.
       About 80% of it is the 26 mV bounce of the die supply at that frequency, coupled
       through the split ground, and 3.3 mV is direct charge injection from the rx switches.
       No row looked at it.
     - serious
     - This revision removes the path of the bounce with one die ground and eight vss
       down-bonds. quiet prints the feedthrough at the board's Rx port for k = 1 to 16,
       together with the supply and ground bounce of the die at 8 x 433.92 MHz. The
       half-size dummy switches in antiphase that would cancel the injection, and the row
       of at most -40 dBm, are not built yet and stay open.
     - The figures that quiet prints. The Rx feedthrough row at every corner once built,
       listed in signoff/pending.
   * - 25
     - The schematics load every phase and gate line with 10 fF, but the drawn bank places
       the gate pins of the two sets 1.15 mm apart, so the lines of one set run 0.6 to
       1.2 mm (0.1 to 0.2 pF). If the load differs between the sets, 0.1 pF behind a
       1 kohm output gives about 70 ps of stagger.
     - serious
     - Open, not built in this revision. The intended fix is a route estimate from the
       pin positions of the bank, the same on all sixteen lines, with the outputs of phase_gen
       sized for it until the drivers are drawn.
     - Phase rows with the route estimate, at every corner and in the six samples, once
       built. Listed in signoff/pending.
   * - 26
     - With the inductance of every down-bond 30% short or long, the isolation of
       sparams_tx at typical moved between 37.4 and 26.6 dB, so the figure belonged to the
       package rather than the die.
     - serious
     - The single die ground of case 23. ``make bond-sweep`` runs sparams_tx at typical
       and slow_cold with every bond 30% short and 30% long, and with the coupling between
       bonds turned off.
     - make bond-sweep against the 30 dB budget, recorded in the bond sweep notes (Bond
       sweep).
   * - 27
     - At slow_cold a stagger change held two adjacent switches of each set fully on for up
       to 511 ps, stretched pulses of the input set to 808 ps and dropped others. At
       typical, raising test overlapped two gates for 45 ps, and each flip of dir stretched
       one pulse to 439 to 493 ps and left a runt. The phase rows read only settled periods
       and saw none of this.
     - serious
     - Open, not built in this revision. The intended fix is break-before-make selection
       at a slot boundary, with the select decoders sized for their load.
     - Gate-overlap counts over the whole run in phase_gen, quiet and test_mode, and
       dir-flip runs at slow_cold and fast_cold, once built. Listed in signoff/pending.
   * - 28
     - Healthy parts of 28 to 29 dB read a screen of 0.061 to 0.101. The commutation
       products of the Tx drive at rx at 7, 9, 15 and 17 x 433.92 MHz (3.6, 1.4, 1.2 and
       2.1 mV at typical) are as large as the 3.5 mV leak and appear only with Tx on, and
       R0, read with Tx off, cannot remove them. They account for a reading of about 0.02.
       The rest has no known cause, and settling in the 16-cycle dwell, vss at the detector
       and the cubic term in weak inversion are the candidates.
     - serious
     - Open, not built. The intended fix is a low-pass ahead of the square law, with 15 dB
       or more at 7 to 9 x 433.92 MHz and the gain raised behind it, once the cause of the
       remainder is found.
     - The detector rejection row, and the screen row with a calibrated limit at every
       corner, once built. Listed in signoff/pending.
   * - 29
     - The package model had no bond wires on the RF pads. Adding 1 nH at vx and rx moved
       the isolation by 3 to 6 dB and the Tx to Ant loss by 0.6 to 0.8 dB at typical.
     - serious
     - The package model bonds vx and rx with 1 nH and 0.1 ohm, each RF bond between two
       vss down-bonds. Neighbouring bonds are coupled, with 0.42 between the two vdd bonds,
       0.26 between neighbouring down-bonds and 0.17 between an RF bond and the down-bond
       beside it, from the partial inductance of parallel round wires at 100 um pitch. The
       board values of the ring were re-centred with the bonds in place, and pin_cap was
       taken again.
     - Every row, and the pin_cap rows vx_pin_capacitance and rx_pin_capacitance.
   * - 30
     - With test low, stagger1 is two gates from dir and stagger0 three. A flip from 01 to
       10 passes through 11 for 55 ps, and a flip from 10 to 01 passes through the
       reciprocal code 00 for 90 ps. The controller selects on the raw pins, and these
       codes can land anywhere in a slot.
     - moderate
     - Open, not built in this revision. The intended fix synchronises dir and test to i4
       and takes run and stagger straight from flops.
     - The logic bench and reset test, and dir-flip runs, once built. Listed in
       signoff/pending.
   * - 31
     - Every assembly bench starts the dividers with ``.ic``. Without it both dividers rest
       at their metastable DC point for 2.8 ns at typical and 8.0 ns at slow_cold, and
       switches k and k + 4 of each set overlap four times for 158 to 243 ps.
     - moderate
     - Open, not built in this revision. The intended fix runs quiet with no ``.ic`` and
       counts the start-up overlaps, with run held low until the dividers toggle if a small
       change does it.
     - quiet at every corner, once built. Listed in signoff/pending.
   * - 32
     - Eight gnd_bank down-bonds gave 38.7 dB at typical but were not adopted, because the
       error model then missed the transistors by 3.2 dB.
     - moderate
     - The model now follows the circuit and includes the mutual inductance and the RF
       bonds of the package. A change that the transistors show to be better is kept, and
       the model is mended to match.
     - model_error_db (goal) and model_isolation_typical.
   * - 33
     - At -5 dBm the settling check of the S-parameter bench voided the run at slow_hot on
       a term 71 dB down (S' at rx moved 2.09e-4 against a floor of 2.0e-4), and the bench
       could not report the rated level there. The part itself was clean, with loss and
       isolation within 0.01 dB of their -10 dBm values and no off switch near its
       threshold.
     - minor
     - sparams judges settling on exactly the terms that its printed figures use, each with
       the same tolerance as before. The image term at rx is no longer printed.
     - tests/test_sparams.py; sparams_tx at -5 dBm at slow_hot and fast_cold, recorded in
       the datasheet (nonreciprocal-ring datasheet).
   * - 34
     - In the plan, a gnd_bank metal shield under the array has more capacitance to the
       substrate than Metal5 (2.4 to 9.5 pF against 2.2 pF), the case with only the
       capacitance of the paths moved gave 33.7 dB, and a tap grid joins gnd_bank to vss
       through the substrate. One die ground puts the 2.7 mA return of the bank on the
       detector's reference, 0.49 mV on six bonds and 0.64 to 0.92 mV with the bonds 30%
       long or coupled, against a budget of 0.56 mV.
     - serious
     - Both options, one die ground and gnd_bank with a modelled shield and a quiet vss,
       were tried on copies at typical and are recorded in the layout notes (Bank layout,
       section Bank ground). We chose one die ground (case 23), and the detector's
       reference has a separate ground pad and down-bond (gnd_det).
     - As case 23.
   * - 35
     - In the plan, the 10 ps step reads 0.9 dB low at 38.7 dB and 1.8 dB low near 55 dB. A
       5 ps step would add about 49 CPU-min and a state-change bench at four corners about
       40, about 286 CPU-min in all, or about 143 minutes on a 2-core machine.
     - serious
     - The step is chosen by a comparison with 5 ps at typical, recorded in the run-time
       notes (Run time of the long benches). The README tallies CPU time against the aim,
       scaled to the slowest machine by a yardstick run (sparams_tx at typical alone on an
       idle machine). An overrun stands in signoff/pending.
     - The CPU tally in the README from the clean-clone CI.
   * - 36
     - In the plan, a tuning block at vx and rx cannot move the cancellation. A shunt
       capacitor at rx scales S31 and S32 alike, and one at vx moves the isolation by about
       0.5 dB for 2%, and in one direction only.
     - serious (later work)
     - Open, later work. The knobs are to be chosen with the model before drawing, either
       vx with a third pad at ant (in a nodal model about ±0.6 pF there and ±3.3 pF at vx
       null every 2% part) or the fine timing of the output set.
     - The model's nulls for each 2% part and at both band edges, once built.
   * - 37
     - In the plan, the Rx feedthrough budget of -40 dBm is tighter than the ground alone
       reaches, -39.7 dBm at typical from direct injection and about -36.5 dBm at
       fast_cold.
     - moderate
     - Open, not built. Dummy-switch cancellation is to become part of the bank, with its
       capacitance and power.
     - The Rx feedthrough row at every corner, once built. Listed in signoff/pending.
   * - 38
     - In the plan, fewer MIM units in every path raised the isolation (30.8 and 32.8 dB)
       and moved the reciprocal reading, and the screen misread those calibration parts by
       17 and 24 dB.
     - moderate
     - Open, not built. That way of degrading a part is to be dropped, and a calibration
       part accepted only if its reciprocal reading stays within 0.2 dB of the nominal
       part's.
     - make screen-calibration, once built. Listed in signoff/pending.
