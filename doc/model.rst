Error model
===========

The error model solves the whole circulator at one corner as a linear periodically
time-varying network: the board ring, the package, the pads and the detector's input, and the
bank with its sixteen switches, its eight MIM paths and every capacitance of its extracted
netlist. The staggered network is the one of "Magnetic-free non-reciprocity based on staggered
commutation" (Reiskarimian and Krishnaswamy, section "Phase non-reciprocity through staggered
commutation"), with N = 8 and nothing idealised. Each switch is the kit transistor's
conductance and capacitance at its gate voltage, and the gate voltages are the waveforms of the
phase generator, drivers and bank over one period of 433.92 MHz, so the pulse widths, the
non-overlap, the edges and the signed skew all enter as simulated.

The model is in model/. It runs in CI as the command bench ``model`` of
signoff/circulator.toml at typical, which lists its blocks in ``cell`` and simulates them through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.

Solution
--------

We write the circuit in modified nodal form, d/dt (C(t) x) + G(t) x = b(t), with node voltages
and inductor currents in x. One period is split into 2048 steps and integrated with the
second-order Gear formula, the integration that the transistor benches use. That turns the
period into a linear map z_M = Φ z_0 + F on the pair z_k = (x_k, x_(k-1)). A drive
exp(jωt) has a Floquet-periodic steady state, z_M = exp(jωT) z_0, so one solve of
(exp(jωT) − Φ) z_0 = F gives it at any frequency. The direct wave is the phasor at the drive
frequency and the image is the phasor at the drive frequency less twice 433.92 MHz.
model/periodic.py holds the solver and model/circulator.py the circuit.

The noise figure estimate uses the same circuit as a harmonic-transfer (conversion-matrix)
network of 81 harmonics (model/harmonic.py). Every resistive branch gives 4kT Re(Y) at each
harmonic, and each switch gives a cyclostationary current whose harmonic covariance is 4kT
times the Toeplitz matrix of g(t), so noise folded from every harmonic reaches Rx. Only the
Ant source's noise at the signal frequency counts as input noise. ngspice has no periodic
noise analysis, so this figure is an estimate and is labelled so wherever it appears.

Parameters
----------

model/blocks.py runs four decks at the corner and writes parameters.json. No figure of the
circuit is typed in.

.. list-table::
   :header-rows: 1

   * - Deck
     - Gives
   * - device
     - Each switch of the bank's netlist as drawn (w, l, ng and the extracted junction areas):
       conductance at 1 mV and drain, source and channel capacitance at 433.92 MHz, against gate
       voltage from 0 to vdd + 0.2 V in 20 mV steps
   * - gates
     - The phase_gen bench as it stands (clock receiver, dividers, phase generator, drivers,
       bank, package and decoupling), with every switch gate over the last period of each
       stagger code
   * - pins
     - The admittance of the RF pads at vx and rx with the detector off, of one cap_cmim
       unit and of the decoupling cell, from 10 MHz to 40 GHz (the model takes each at
       433.92 MHz as a capacitance and a conductance)
   * - netlist
     - The bank's switches, MIM units and extracted capacitances, read from the bank's
       subcircuit in ``$SIGNOFF_NETLIST``. The ring and the package are read from their decks
       (benches/ring.sp, benches/package.sp)

vdd reaches the board through its bond wires and vss through its down-bonds, with the
decoupling cell between them. The switch gates and the last stages' inputs sit on their
drivers, so they are taken as vss.

Results at typical
------------------

From the clean-clone CI of commit 221d963, where the model bench and the transistor benches
ran on the same tree (extracted bank).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Tx to Rx isolation (dB)
     - 28.38
     - 29.07 (sparams_tx)
   * - Tx to Ant loss (dB)
     - 1.78
     - 1.80 (sparams_tx)
   * - Ant to Rx loss (dB)
     - 1.58
     - 1.68 (sparams_ant)
   * - Ant to Tx isolation (dB)
     - 16.5
     - 16.1 (sparams_ant), 15.5 to 18.3 over the corners
   * - Image at Ant below direct (dB), nominal
     - 86.6
     - 92.8 nominal, 54.9 worst of six mismatch samples
   * - Rx counter-clockwise over clockwise (dB)
     - 25.2
     - 24.9 (test_mode)
   * - Ant to Rx noise figure, estimate (dB)
     - 1.48
     - none (no periodic noise analysis)

The model's isolation lies 0.69 dB under the transistors', inside the 2 dB that the
specification allows. The nominal model has no mismatch, so its image term only shows the
finite-N conversion. The image in the transistor runs comes from the mismatch samples.

What sets the isolation
-----------------------

The isolation is a cancellation at Rx, so it is set by small residual errors of the whole ring.
The model takes them apart at typical:

- An ideal bank (a gyrator behind a lossless quarter wave, the N to infinity limit) in the same
  ring, with the chip capacitance that the ring absorbs, gives 28.5 dB. The ring's own loss
  (inductor Q of 30, capacitor Q of 200) limits it there.
- The transistor bank without the extracted capacitance of its wiring gives 43.3 dB. The
  schematic bank in sparams_tx gave 47.5 dB.
- The extracted capacitance (2.2 pF from the bottom plates to vss, 263 to 286 fF from each path
  to vss, 75 to 180 fF between paths and 45 fF from each path to vx and to rx) brings it to
  28.4 dB, which the transistors confirm at 29.1 dB.
- Moving the output set later improves it: 29.7 dB at 10 ps, 31.9 dB at 30 ps, back to 28.7 dB
  at 60 ps (make model-calibration, typical). The wiring capacitance shifts the best stagger
  away from two phases, which a stagger trim could recover. The design keeps the stagger at
  two phases, because the stagger rows hold it there.

Ground inductance
-----------------

The isolation depends as much on the package as on the bank. With the bonds of gnd_bank (four
down-bonds of 0.4 nH, 0.1 nH together) scaled in the model, and everything else as drawn:

.. list-table::
   :header-rows: 1

   * - gnd_bank inductance, times four bonds
     - 0.2
     - 0.3
     - 0.4
     - 0.5
     - 0.6
     - 0.75
     - 1.0
   * - typical (dB)
     - 39.7
     - 41.0
     - 42.7
     - 41.8
     - 37.0
     - 31.3
     - 28.4
   * - slow_cold (dB)
     - 38.2
     - 38.4
     - 38.3
     - 36.8
     - 33.9
     - 29.6
     - 27.0
   * - fast_cold (dB)
     - 40.6
     - 42.9
     - 48.1
     - 46.7
     - 37.9
     - 31.8
     - 29.1

Halving the vss bonds alone gives 33.0 dB, and removing the 2.2 pF from gnd_bank to vss or the
path capacitance to vss gives 36.4 and 35.5 dB at typical. The paths' coupling to each other
moves it by under 0.1 dB. The isolation peaks against the bond inductance, so a smaller
ground inductance does not always help: without the extracted capacitance the bank gives
43.3 dB with four bonds and 37.3 dB with a quarter of their inductance.

Eight down-bonds (0.5 times) were tried on transistors, with sparams_tx on copies of the
benches (tree of commit ef6c8a7 with the model added): 38.66 dB at typical and 35.41 dB at
slow_cold, against 41.87 and 36.87 dB from the model, with the Tx to Ant loss at 1.84 and
2.06 dB. The same run at typical with a 5 ps step in place of 10 ps gave 39.54 dB, so at this
depth of cancellation the bench's step costs about 0.9 dB. The package keeps four down-bonds,
because the model would then miss the transistors by 3.2 dB at typical, more than the 2 dB
that model_error_db allows, and because the bonds' mutual inductance, which the package model
leaves out, moves the operating point along the steep side of the peak. The row stands in
signoff/pending as extracted_isolation.

Ring tolerance and band
-----------------------

Each of the seven ring parts off by 2% at typical, one at a time. The worst is the capacitor at
Ant 2% low. Across the ISM band the isolation runs from 28.8 dB at 433.05 MHz to 28.0 dB at
434.79 MHz, and the Tx to Ant loss stays under 1.79 dB.

.. list-table::
   :header-rows: 1

   * - Part
     - +2% (dB)
     - −2% (dB)
   * - L1, vx to tx
     - 29.2
     - 27.4
   * - L2, tx to ant
     - 27.9
     - 28.3
   * - L3, ant to rx
     - 27.9
     - 28.3
   * - C at vx
     - 28.1
     - 28.6
   * - C at tx
     - 28.4
     - 28.4
   * - C at ant
     - 29.9
     - 26.4
   * - C at rx
     - 28.4
     - 28.4

.. image:: band.png

.. image:: ring_tolerance.png

The plots are made by ``build/venv/bin/python doc/model_plots.py PARAMETERS`` from the
parameters of the run above.

Tests and fault
---------------

tests/test_model.py holds the known answers: 32 ideal paths give a gyrator (S21 = −S12,
magnitude above 0.97, match better than 0.03), 8 ideal paths lose the harmonic conversion
((sin(π/8)/(π/8))² less the switches), zero stagger gives a reciprocal matrix, the opposite
stagger gives the transposed matrix, an ideal gyrator in the lossless ring circulates with more
than 50 dB of isolation and its opposite sign sends Tx to Rx, and a missing, truncated or
garbled parameter file fails.

The planted fault tests/faults/output_set_late.patch wires the clockwise output set three
phases late in phase_gen. The model then gives 4.0 dB of isolation at typical (run by hand on a
patched copy of the netlist with model/blocks.py and model/report.py), under the 20 dB of
model_isolation_typical, and CI runs it as a [[fault]] entry.

Other corners
-------------

``make model-corners`` ran the bench at the four corners on the tree of commit ef6c8a7 with
the model added (extracted bank), before the decoupling entered the model, which moved the
typical isolation by 0.01 dB. The transistor figures are those of the clean-clone CI of
commit 221d963.

.. list-table::
   :header-rows: 1

   * - Corner
     - Isolation, model (dB)
     - Isolation, transistors (dB)
     - Tx to Ant loss, model and transistors (dB)
     - Ant to Rx loss, model and transistors (dB)
     - Ant to Tx isolation, model (dB)
   * - typical
     - 28.37
     - 29.07
     - 1.78, 1.80
     - 1.58, 1.68
     - 16.5
   * - slow_hot
     - 27.18
     - 28.33
     - 2.27, 2.32
     - 1.24, 1.33
     - 18.6
   * - slow_cold
     - 27.05
     - 28.00
     - 2.02, 2.07
     - 1.33, 1.42
     - 17.8
   * - fast_cold
     - 29.07
     - 29.42
     - 1.63, 1.64
     - 1.73, 1.81
     - 15.8

The model stays 0.3 to 1.1 dB under the transistors at every corner. ``make touchstone``
writes build/touchstone/circulator_CORNER.s3p (clockwise, ports Tx, Ant, Rx, 13 points across
the ISM band) from these parameters with scikit-rf.

Screen calibration
------------------

``make model-calibration`` delays the output set in steps from 0 to 160 ps at each corner,
which moves the clockwise isolation from its best (31.7 to 32.5 dB near 30 to 40 ps) down to
about 16 dB, and gives the screen that a square-law detector at rx would read. The
reciprocal state is the model's own, with the same gate waveforms at stagger 00. Two screens
are given: the power at 433.92 MHz alone, and the mean square over every harmonic that the
model holds, which includes the commutation's sidebands.

.. list-table::
   :header-rows: 1

   * - Corner
     - Screen at 21.3 to 21.6 dB, 433.92 MHz alone
     - Same, all harmonics
     - Screen at 17.8 to 18.0 dB, 433.92 MHz alone
     - Same, all harmonics
   * - typical
     - 0.028
     - 0.041
     - 0.065
     - 0.079
   * - slow_hot
     - 0.030
     - 0.050
     - 0.065
     - 0.088
   * - slow_cold
     - 0.030
     - 0.049
     - 0.066
     - 0.087
   * - fast_cold
     - 0.028
     - 0.040
     - 0.065
     - 0.078

By the model, a 20 dB part reads about 0.04 at 433.92 MHz alone and 0.05 to 0.06 over all
harmonics, and the screen's limit of 0.027 marks about 21.5 dB. A healthy part reads 0.005 to
0.008 at 433.92 MHz and 0.015 to 0.019 over all harmonics. The transistor screen of test_mode
reads 0.061 to 0.102 on healthy parts, above the model's all-harmonic figure for a 20 dB part.
The detector's own response to the sidebands and to the clock feedthrough at rx is not in the
model, so the transistor screen cannot be calibrated from it yet, and the screen stays pending.

.. image:: screen_model.png
