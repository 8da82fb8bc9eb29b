Error model
===========

The error model solves the whole circulator at one corner as a linear periodically
time-varying network. It holds the board ring, the package with its bond wires and their mutual
coupling, the pads and the detector's input, and the bank with its sixteen switches, its eight
MIM paths and all the capacitance of its extracted netlist. The staggered network is the one of
"Magnetic-free non-reciprocity based on staggered commutation" (Reiskarimian and Krishnaswamy,
section "Phase non-reciprocity through staggered commutation"), with N = 8 and nothing
idealised. Each switch is the kit transistor's conductance and capacitance at its gate voltage,
and the gate voltages are the waveforms of the phase generator, drivers and bank over one period
of 433.92 MHz, so the pulse widths, the non-overlap, the edges and the signed skew all enter as
simulated.

The model is in model/. It runs in CI as the command bench ``model`` of signoff/circulator.toml
at typical, which lists its blocks in ``cell`` and simulates them through ``$SIGNOFF_HEADER``
and ``$SIGNOFF_NETLIST``.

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
network of 81 harmonics (model/harmonic.py). Each resistive branch gives 4kT Re(Y) at each
harmonic, and each switch gives a cyclostationary current whose harmonic covariance is 4kT
times the Toeplitz matrix of g(t), so noise folded from all harmonics reaches Rx. Only the
Ant source's noise at the signal frequency counts as input noise. ngspice has no periodic
noise analysis, so this figure is an estimate and is labelled so wherever it appears.

Coupled bond wires enter both solvers from the package's K cards. In the time-stepped
solution a group of coupled inductors carries its full inductance matrix over its branch
currents, and in the harmonic network the group is stamped through the inverse of that matrix
at each harmonic's frequency. A set of couplings whose inductance matrix is not positive
definite is refused.

Parameters
----------

model/blocks.py runs four decks at the corner and writes parameters.json. No figure of the
circuit is typed in.

.. list-table::
   :header-rows: 1

   * - Deck
     - Gives
   * - device
     - Each switch of the bank's netlist as drawn (w, l, ng and the extracted junction areas),
       with its conductance at 1 mV and its drain, source and channel capacitance at
       433.92 MHz, against gate voltage from 0 to vdd + 0.2 V in 20 mV steps
   * - gates
     - The phase_gen bench as it stands (clock receiver, dividers, phase generator, drivers,
       bank, package and decoupling), with each switch gate over the last period of each
       stagger code
   * - pins
     - The admittance of the RF pads at vx and rx with the detector off, of one cap_cmim
       unit and of the decoupling cell, from 10 MHz to 40 GHz (the model takes each at
       433.92 MHz as a capacitance and a conductance)
   * - netlist
     - The bank's switches, MIM units and extracted capacitances, read from the bank's
       subcircuit in ``$SIGNOFF_NETLIST``. The ring and the package, K cards included, are
       read from their decks (benches/ring.sp, benches/package.sp)

The package is that of the benches. vdd reaches the die through two 1 nH, 0.1 Ω bond wires
side by side, coupled by 0.42. vx and rx reach the board ring through one 1 nH, 0.1 Ω RF bond
each, placed between two vss down-bonds and coupled to each of them by 0.17. vss has eight
down-bonds of 0.4 nH and 0.05 Ω. Four of them flank the RF bonds and four sit in a row at the
drivers, where neighbours couple by 0.26. The bank's bottom plates share vss with the switch
bodies, so the bank has one die ground, and the model refuses a bank netlist that still holds
a gnd_bank net. The detector's reference has a ground pad and down-bond of its own (gnd_det).
In the model the rx pad's admittance, which includes the detector's input, returns to vss, and
the gnd_det down-bond carries no current.

The package sits between the board ring's nodes vx and rx and the die pads vx_pad and rx_pad.
The bank and the pads' admittance, with the detector's input, sit on the die pads, and the
S-parameters are read at the board's ports, as in the transistor benches. A package that joins a
board node to no die pad is refused. vdd reaches the board through its bond wires and vss
through its down-bonds, with the decoupling cell between them. The switch gates and the last
stages' inputs sit on their drivers, so they are taken as vss.

The ring is re-centred on the bonds (section Ring re-centred on the bonds). L1 is 19.34 nH,
1 nH more than the other sections, and the vx board capacitor is 5.355 pF, 0.7 pF under the
section end less the chip. The chip capacitance that the ring absorbs is 1.281 pF at vx and
1.324 pF at rx, seen through the RF bonds at typical (pin_cap).

Results at typical
------------------

The model figures come from ``make model-corners`` on the tree of commit 0544f00 (model bench,
block simulations of the schematic cells and the extracted bank's netlist). The transistor
figures come from ``signoff sim signoff/circulator.toml sparams_tx --corner typical --samples
0`` and the same command for sparams_ant, on copies of the same circuit with the extracted bank
and a 5 ps step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors, extracted bank
   * - Tx to Rx isolation (dB)
     - 46.97
     - 48.48 (sparams_tx)
   * - Tx to Ant loss (dB)
     - 2.02
     - 2.01 (sparams_tx)
   * - Ant to Rx loss (dB)
     - 1.13
     - 1.20 (sparams_ant)
   * - Ant to Tx isolation (dB)
     - 20.0
     - 19.2 (sparams_ant)
   * - Image at Ant below direct (dB), nominal
     - 95.6
     - not compared here
   * - Rx counter-clockwise over clockwise (dB)
     - 44.5
     - not compared here
   * - Ant to Rx noise figure, estimate (dB)
     - 1.10
     - none (no periodic noise analysis)

The model's isolation lies 1.51 dB under the transistors', inside the 2 dB that the
specification allows. The losses agree within 0.07 dB and the reverse isolation lies 0.8 dB
apart. The noise figure estimate is close to the Ant to Rx loss, as for a passive network at 290
K. The nominal model has no mismatch, so its image term only shows the finite-N conversion. On
the first drawing, with the split ground described below, the model gave 28.38 dB against 29.07
dB on transistors (clean-clone CI of commit 221d963).

Near a deep null the difference in dB says little about the model's error. At typical the
model's \|S31\| is 0.0045 against 0.0038 on transistors, 0.0007 apart. At the ring's null, with
the vx board capacitor 0.8 pF under nominal, the transistors gave 53.99 dB (sparams_tx at
typical with a 5 ps step on copies of the tree of commit f38d4f6) and the model 50.48 dB (from
the stored parameters of the run above, section Ring re-centred on the bonds), 3.5 dB apart for
an error of about 0.0016 in S31. That is no more than the 0.0029 between the magnitudes of 28.38
and 29.07 dB on the first drawing. The model's absolute error did not grow, but a smaller S31
turns it into more decibels.

Ground and package
------------------

The first drawing had a split ground. The bank's bottom plates were a net of their own
(gnd_bank, on four 0.4 nH down-bonds), vss had two down-bonds, and the package had neither RF
bonds nor coupling. The model traced its 28.4 dB to the extracted capacitance from the bottom
plates and the paths to vss, which worked against the ground inductance.

A trial with eight gnd_bank down-bonds then gave 38.66 dB on transistors at typical (sparams_tx
on copies of the benches, tree of commit ef6c8a7 with the model added), against 41.87 dB from
the model. The trial was dropped at the time because the model missed the transistors by
3.2 dB, more than the 2 dB that the specification allows. That was the wrong way round. The
model follows the circuit, so a change that the transistors show to be better is kept and the
model is mended. The bank now has one die ground on eight vss down-bonds with RF bonds at vx
and rx (Bank layout, section Bank ground), and the model gained the mutual inductance, the RF
bonds and the bank on vss to follow it.

The bonds now belong to the ring as much as to the ground. We scaled the package in the model
from the stored parameters of each corner of the run above, with each bond's inductance times
0.7 and 1.3 and, apart, with the K cards removed (``circulator.build`` on a copy of the
parameters whose package cards were changed, S31 from ``circulator.drive``, one thread).

.. list-table::
   :header-rows: 1

   * - Package, model
     - typical (dB)
     - slow_hot (dB)
     - slow_cold (dB)
     - fast_cold (dB)
   * - as drawn
     - 46.97
     - 47.84
     - 52.35
     - 43.89
   * - each bond 30% short
     - 38.86
     - 36.16
     - 37.07
     - 38.91
   * - each bond 30% long
     - 44.71
     - 47.90
     - 50.48
     - 43.14
   * - no coupling
     - 58.53
     - 44.44
     - 44.22
     - 52.90

By the model the isolation stays above the 30 dB that the isolation budget sets with all bonds
30% off either way. Short bonds cost 5 to 15 dB because the RF bonds are part of the ring's end
sections. Leaving the coupling out moves the isolation by up to 11.6 dB, so the ring's balance
depends on the coupling factors as well as on the inductances. The transistor runs of ``make
bond-sweep`` are recorded apart and were not compared here.

What sets the isolation
-----------------------

The isolation is a cancellation at Rx, so it is set by small residual errors of the whole ring.
The model bench of the run above takes them apart:

- An ideal bank (a gyrator behind a lossless quarter wave, the N to infinity limit) between the
  die pads, in the same ring and package and with the chip capacitance that the ring absorbs,
  gives 35.0 dB. The ring's loss (inductor Q of 30, capacitor Q of 200) and the RF bonds limit
  it there, and the ring was re-centred for the real bank, not for this one.
- The transistor bank without the extracted capacitance of its wiring gives 39.1 dB at typical
  and 32.9 to 40.8 dB at the other corners.
- With the extracted capacitance it gives 46.97 dB. The bank's netlist holds 8.95 pF of it,
  450 to 521 fF from each path to vss (the plates' net), 173 to 179 fF between neighbouring
  paths, 77 to 83 fF between the others, 45 fF from each path to vx and to rx, and 100 fF from
  vx and from rx to vss. With one die ground none of it lands on another ground. The ring was
  re-centred with it in place, so leaving it out detunes the ring rather than removing an
  error.
- The output set's timing no longer offers a trim. Delaying it (the sweep of
  ``make model-calibration``, section Screen calibration) takes typical from 46.97 dB to
  44.3 dB at 10 ps and 35.9 dB at 20 ps, and fast_cold from 43.89 to 43.99 dB at 10 ps.

Ring re-centred on the bonds
----------------------------

With one die ground on six down-bonds the isolation was 38.2 dB at typical on transistors, and
the 1 nH RF bonds took it to 34.2 dB (sparams_tx with the extracted bank and a 10 ps step,
Bank layout, section Bank ground), because the board capacitors at vx and rx then sit a bond
away from the die (Design failures, section RF bonds moved the cancellation at rx). One
transistor run for each of L1, L3 and the vx and rx board capacitors gave the complex change of
S31, and the model reproduced those sensitivities within a few percent. The model's
sensitivities at typical, from the stored parameters of the run above
(``circulator.build(parameters, scale={part: factor})``, S31 from ``circulator.drive``), are
these, against \|S31\| = 0.0045:

.. list-table::
   :header-rows: 1

   * - Change, model at typical
     - Change of S31, magnitude
     - Isolation after the change (dB)
   * - L1 1 nH longer
     - 0.0199
     - 33.75
   * - L3 1 nH longer
     - 0.0267
     - 32.02
   * - vx board capacitor 0.1 pF smaller
     - 0.0018
     - 50.48
   * - rx board capacitor 0.1 pF smaller
     - 0.0002
     - 47.27

The inductors are the coarse knobs and the vx capacitor the fine one. With L1 1 nH longer and
the vx board capacitor 0.8 pF under nominal the null fell at typical, with 53.99 dB on
transistors and 50.48 dB in the model. We then predicted each corner from its transistor S31 and
the model's sensitivities at that corner. The prediction put the balanced point at 0.7 pF under
nominal, and the transistors confirmed it within 0.1 dB. On transistors (sparams_tx at each
corner) the worst corner rose from 41.6 to 44.7 dB. The model's absolute figures would not have
shown that, as its worst corner hardly moves (the 0.8 pF row was computed from the stored
parameters in the same way).

.. list-table::
   :header-rows: 1

   * - vx board capacitor under nominal
     - typical (dB)
     - slow_hot (dB)
     - slow_cold (dB)
     - fast_cold (dB)
   * - 0.8 pF, model
     - 50.48
     - 44.09
     - 46.47
     - 45.17
   * - 0.7 pF, model
     - 46.97
     - 47.84
     - 52.35
     - 43.89
   * - 0.7 pF, transistors
     - 48.48
     - see the README
     - 47.11
     - 44.68

Ring tolerance and band
-----------------------

The model bench of the run above takes each of the seven ring parts 2% off, one at a time, and
the isolation at seven points across the ISM band, at each corner.

.. list-table::
   :header-rows: 1

   * - Part, model isolation +2%, −2% (dB)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - L1, vx to tx
     - 40.7, 41.3
     - 40.3, 41.7
     - 43.3, 40.2
     - 41.3, 38.9
   * - L2, tx to ant
     - 41.1, 37.8
     - 39.9, 39.9
     - 38.8, 42.2
     - 39.2, 37.5
   * - L3, ant to rx
     - 41.1, 37.8
     - 39.9, 39.9
     - 38.8, 42.2
     - 39.2, 37.6
   * - C at vx
     - 44.0, 50.8
     - 50.6, 43.9
     - 76.7, 46.2
     - 42.4, 45.2
   * - C at tx
     - 47.0, 47.0
     - 47.9, 47.8
     - 52.4, 52.3
     - 43.9, 43.9
   * - C at ant
     - 40.2, 34.8
     - 35.9, 39.7
     - 36.1, 39.3
     - 40.2, 34.0
   * - C at rx
     - 46.6, 47.3
     - 47.9, 47.8
     - 52.6, 52.1
     - 43.5, 44.3

The worst part is the capacitor at Ant, which leaves 34.0 dB at fast_cold when 2% low and
34.8 dB at typical. The capacitors at tx and rx move the isolation by under 0.4 dB.

.. list-table::
   :header-rows: 1

   * - Frequency (MHz), model isolation (dB)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - 433.05
     - 62.2
     - 39.8
     - 41.4
     - 48.3
   * - 433.34
     - 54.2
     - 41.9
     - 43.8
     - 46.6
   * - 433.63
     - 49.9
     - 44.6
     - 47.1
     - 45.2
   * - 433.92
     - 47.0
     - 47.8
     - 52.3
     - 43.9
   * - 434.21
     - 44.8
     - 50.5
     - 67.0
     - 42.8
   * - 434.50
     - 43.1
     - 49.0
     - 55.7
     - 41.8
   * - 434.79
     - 41.6
     - 45.7
     - 48.8
     - 40.9
   * - least in the band
     - 41.6
     - 39.8
     - 41.4
     - 40.9
   * - Tx to Ant loss, most in the band (dB)
     - 2.02
     - 2.79
     - 2.54
     - 1.82

The null lies just below the band at typical and fast_cold and near 434.2 MHz at the slow
corners, and the isolation stays at 39.8 dB or more across the band.

.. image:: band.png

.. image:: ring_tolerance.png

Both plots come from the model with the typical parameters of the run above, made with
``OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 build/venv/bin/python doc/model_plots.py
build/model/spec/model/typical/parameters.json``. In the tolerance plot L2 and L3 lie on one
curve.

Antenna mismatch
----------------

The specification's isolation is for a matched antenna. With a load of VSWR 1.5 or 2 at Ant,
the model bench takes the 3 x 3 direct S-matrix at 433.92 MHz and gives
S31' = S31 + S21 G S32 / (1 − S22 G) over the phase of the reflection G in 5° steps. The
figures are from the run above.

.. list-table::
   :header-rows: 1

   * - Corner
     - VSWR 1.5, worst (dB)
     - VSWR 1.5, median (dB)
     - VSWR 2, worst (dB)
     - VSWR 2, median (dB)
   * - typical
     - 16.80
     - 17.13
     - 12.43
     - 12.69
   * - slow_hot
     - 17.58
     - 17.78
     - 13.27
     - 13.35
   * - slow_cold
     - 17.39
     - 17.56
     - 12.97
     - 13.12
   * - fast_cold
     - 16.49
     - 16.93
     - 12.16
     - 12.50

The Tx wave reflected at Ant sets these figures. An ideal circulator would give 13.98 dB at
a VSWR of 1.5 and 9.54 dB at 2, which is −20 log \|G\|, and the Tx to Ant and Ant to Rx
losses add to that (3.15 dB at typical, which gives the median). The residual S31 puts the
worst phase 0.1 to 0.4 dB below the median.

Tests and fault
---------------

tests/test_model.py holds the known answers. For the bank, 32 ideal paths give a gyrator
(S21 = −S12, magnitude above 0.97, match better than 0.03), 8 ideal paths lose the harmonic
conversion ((sin(π/8)/(π/8))² less the switches), zero stagger gives a reciprocal matrix and
the opposite stagger the transposed one. For the coupled inductors, a transformer gives its
turns ratio times k in both solvers, a reversed winding flips the sign, series aiding and
opposing windings give L1 + L2 ± 2M, and couplings that cannot be built fail. For the board
and package, the ring reads its bond from the package, a package with a bank ground and pads
without bonds are refused, an ideal gyrator behind lossless bonds circulates, and an ideal bank
behind the coupled bonds circulates and gives a finite noise figure. For the antenna mismatch,
an ideal circulator isolates by the load's return loss (13.98 and 9.54 dB), and the worst and
median phases are checked on known answers. A missing, truncated or garbled parameter file
fails.

The planted fault tests/faults/output_set_late.patch wires the clockwise output set three
phases late in phase_gen, and CI runs it as a [[fault]] entry against
model_isolation_typical (at least 20 dB). On the first drawing the model gave 4.0 dB for it at
typical, from model/blocks.py and model/report.py on a patched copy of the netlist. That run
has not been repeated on this circuit. As a check, delaying the healthy output set's gates by
three slots in the model (``circulator.build(parameters, output_delay=3 / 8 / 433.92e6)`` on the
typical parameters of the run above) gives 3.4 dB, which the row also fails.

Other corners
-------------

The model figures are those of the run above, and the transistor figures come from the runs
named under Results at typical at each corner. The README holds the slow_hot transistor
figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Isolation, model (dB)
     - Isolation, transistors (dB)
     - Tx to Ant loss, model and transistors (dB)
     - Ant to Rx loss, model and transistors (dB)
     - Ant to Tx isolation, model (dB)
     - Noise figure estimate, model (dB)
   * - typical
     - 46.97
     - 48.48
     - 2.02, 2.01
     - 1.13, 1.20
     - 20.0
     - 1.10
   * - slow_hot
     - 47.84
     - see the README
     - 2.79, see the README
     - 1.02, 1.04
     - 20.2
     - 1.00
   * - slow_cold
     - 52.35
     - 47.11
     - 2.53, 2.53
     - 1.05, 1.07
     - 20.1
     - 1.03
   * - fast_cold
     - 43.89
     - 44.68
     - 1.81, 1.80
     - 1.15, not in these runs
     - 20.0
     - 1.11

The losses agree within 0.07 dB at each corner compared. Only typical is bound by the 2 dB. At
slow_cold the model lies 5.2 dB above the transistors and at fast_cold 0.8 dB under, which in
\|S31\| is 0.0024 against 0.0044 and 0.0064 against 0.0058. The model puts the null deepest at
slow_cold. ``make touchstone`` writes build/touchstone/circulator_CORNER.s3p (clockwise, ports
Tx, Ant, Rx, 13 points across the ISM band) from the corner parameters with scikit-rf. It has
not been run on this circuit.

Screen calibration
------------------

``make model-calibration`` delays the output set in steps from 0 to 160 ps at each corner and
gives, beside the isolation, the screen that a square-law detector would read at its input,
the die's rx pad, one RF bond from the Rx port where S31 is taken. The reciprocal state is the
model's, with the same gate waveforms at stagger 00. Two screens are given, the power at
433.92 MHz alone and the mean square over all the harmonics that the model holds, which
includes the commutation's sidebands at 7 and 9 x 433.92 MHz. We ran its sweep on the stored
parameters of the run above with ``OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1
build/venv/bin/python -m model.calibration
build/model/spec/model/{typical,slow_hot,slow_cold,fast_cold}/parameters.json --plot
doc/screen_model.png``, which made the plot below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Healthy, isolation (dB), screen at 433.92 MHz, all harmonics
     - 100 ps late
     - 130 ps late
   * - typical
     - 46.97, 0.0060, 0.129
     - 20.31, 0.087, 0.211
     - 17.97, 0.128, 0.252
   * - slow_hot
     - 47.84, 0.0089, 0.254
     - 20.21, 0.103, 0.339
     - 18.01, 0.151, 0.384
   * - slow_cold
     - 52.35, 0.0089, 0.250
     - 20.07, 0.103, 0.340
     - 17.86, 0.151, 0.386
   * - fast_cold
     - 43.89, 0.0058, 0.118
     - 20.21, 0.086, 0.200
     - 17.86, 0.127, 0.241

Read at the pad, the screen no longer follows \|S31\|² at the Rx port. A healthy part of 44 to
52 dB reads 0.006 to 0.009 at 433.92 MHz alone, because the bond and the board capacitor at rx
put a leak on the pad that the port does not see, and the limit of 0.027 marks only 29 to
30 dB (interpolated between the 20, 30 and 40 ps points). Over all harmonics a healthy part
reads 0.12 to 0.25, above any useful limit, with the slow corners highest. The detector's
low-pass ahead of its square law is what must remove the sidebands.

The transistor screen of test_mode read 0.061 to 0.101 on healthy parts of the first drawing
(clean-clone CI of commit 221d963). The detector's response to the sidebands and to the clock
feedthrough at rx is not in the model, so the transistor screen cannot be calibrated from it
yet, and the screen stays pending.

.. image:: screen_model.png
