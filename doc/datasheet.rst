nonreciprocal-ring datasheet
============================

nonreciprocal-ring is a magnet-free three-port circulator for the shared antenna of a
433.92 MHz full-duplex ISM transceiver on IHP SG13G2. An eight-path bank of cap_cmim
capacitors, at 0 V DC, is commutated by an input set of switches at rx and an output set at
vx, with the output set clocked two phases (a quarter period) after the input set. At
433.92 MHz the bank then acts as a gyrator, and it closes a lumped 3λ/4 ring of three C-L-C
sections on the board. Rx sits beside the bank, where a Tx drive cancels. Flipping the
stagger reverses circulation. With the clocks stopped and every switch open, the circuit is a
reciprocal passive ring. A test mode steps the circulator through its states and reports
them, so that a tester can screen the isolation with DC readings.

Block diagram
-------------

::

    clkp,clkn 1735.68 MHz
        |
    clock_rx --clk,clkb--> div2 --i8,q8 867.84 MHz--> div2 --i4,q4 433.92 MHz--+
                             |                                                 |
                             +--------------------------------> phase_gen <----+
                                                                  |   ^ run, stagger[1:0]
    test, dir --> test_ctrl (clocked by i4) ----------------------------+
                    | det_en, mode[1:0]                       | pin[7:0], pout[7:0]
                    v                                         v
                detector <-- rx                        16 x driver --> bank (16 last stages,
                    |  gnd_det                                           16 switches, 8 x 29.8 pF)
                   det                                                  vx     rx     vss
                                                                         |      |      |
                                                                  RF bonds (1 nH)   8 down-bonds
                                                                         |      |
    board ring:   vx --L1-- tx --L2-- ant --L3-- rx   (shunt C at every node)
    decap (762 pF) between vdd and vss, both through the package

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clkp, clkn
     - in
     - differential 1735.68 MHz clock, 0 to vdd
   * - dir
     - in
     - low: clockwise (Tx to Ant to Rx), high: counter-clockwise
   * - test
     - in
     - high: test mode, stepping passive, reciprocal, clockwise, counter-clockwise
   * - vx, rx
     - RF
     - the two RF pads, joined by the board ring (rx is the Rx port)
   * - gnd_det
     - ground
     - the detector's reference, on a down-bond of its own that carries no bank current
   * - det
     - out
     - detector voltage, driven only in test mode
   * - mode1, mode0
     - out
     - state code: 00 passive, 11 reciprocal, 01 clockwise, 10 counter-clockwise
   * - vdd, vss
     - supply
     - 1.2 V

The ports of the circulator are Tx (1) at the ring's tx node, Ant (2) at ant and Rx (3) at rx,
each at 50 Ω.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - −40 °C
     - 27 °C
     - 85 °C
   * - Clock, differential, real edges (40 ps in the benches), from 50 Ω
     -
     - 1735.68 MHz
     -
   * - Tx drive, available power
     -
     - −10 dBm (every row)
     - −5 dBm (rated)

The locked corners are typical (tt, 1.2 V, 27 °C), slow_hot (ss, 1.08 V, 85 °C, wcs
passives), slow_cold (ss, 1.08 V, −40 °C, wcs) and fast_cold (ff, 1.32 V, −40 °C, bcs).
Crossed corners beyond them are in crossed_corners.rst.

Electrical characteristics
--------------------------

Every transistor figure below comes from the whole circuit (clock receiver, dividers, phase
generator, drivers, the extracted bank, detector, the controller as standard cells in quiet
and phase_gen and co-simulated from its RTL elsewhere) through the package, with -10 dBm of
drive. The model figures come from the error model (model.rst), fed by block simulations at
the same corner.

.. include:: characteristics.rst

At the rated −5 dBm (sparams_tx with 0.3557 V of source EMF, ``signoff sim
signoff/circulator.toml sparams_tx --corner CORNER --samples 0 --at amplitude=0.3557``,
extracted bank) the figures stay within 0.05 dB of those at −10 dBm at the two corners where
the switches see the most stress. The slow_hot pair ran on the tree of commit 0544f00 and the
fast_cold pair on the same circuit with drives four periods shorter, which settled there with
a wide margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tx to Ant loss, −10 / −5 dBm (dB)
     - Isolation, −10 / −5 dBm (dB)
   * - slow_hot
     - 2.784 / 2.780
     - 44.88 / 44.90
   * - fast_cold
     - 1.800 / 1.801
     - 44.68 / 44.72

The switches see little of the Tx swing, because Rx, beside the bank, is where a Tx drive
cancels.

The clock also reaches Rx, which is the receiver's input, because rx is a pad of the bank.
quiet reads it at the board's Rx port, behind the RF bond, for every harmonic of 433.92 MHz
from 1 to 16. The worst is at 8 × 433.92 MHz (3.47 GHz) at every corner (characteristics
table). The die's supply bounce at 8 × 433.92 MHz is 0.4 to 0.9 mV with one die ground and eight vss
down-bonds, against 26 mV with the first drawing's split ground, so the bounce no longer
dominates. With the supply and ground bonds made ideal and the RF bonds kept (quiet,
``signoff sim`` on a copy of the tree of commit 049cec9 with those inductances scaled to a
thousandth), the Rx port reads −36.2, −37.4, −38.1 and −33.0 dBm at typical, slow_hot,
slow_cold and fast_cold. Taken as phasors against the CI's runs, the bounce's share is 4 to 9%
of the amplitude (−58 to −64 dBm). The rest is the rx switches' direct charge injection. With
every bond ideal as well, so that the port is the pad, it reads −39.7, −39.5, −40.3 and
−38.0 dBm (copy of the tree of commit 0544f00), so the RF bond and the board capacitor at rx
raise it by about 3.5 dB at 3.47 GHz. The specification has no row on it yet. Half-size dummy
switches in antiphase at rx are the planned cure for the injection.

Board ring and its tolerance
----------------------------

Each λ/4 section at 433.92 MHz and 50 Ω is L = 18.34 nH (Q 30) with 7.336 pF (Q 200) at each
end. At vx and rx the board capacitor is the section end less the chip's capacitance at
typical (pin_cap bench, extracted bank, seen from the board through the RF bond). The RF bonds
move the cancellation at rx, so L1 carries 1 nH more and the vx board capacitor 0.7 pF less,
fixed values that balance the isolation over the corners (README, section Board ring).

.. list-table::
   :header-rows: 1

   * - Node
     - Chip capacitance
     - Board capacitor
     - Inductor to the next node
   * - vx
     - 1.281 pF
     - 5.355 pF
     - L1, 19.34 nH, to tx
   * - tx
     -
     - 14.67 pF
     - L2, 18.34 nH, to ant
   * - ant
     -
     - 14.67 pF
     - L3, 18.34 nH, to rx
   * - rx
     - 1.324 pF
     - 6.012 pF
     -

The values are nominal and never trimmed per part. With any one of the seven parts off by 2%,
the error model gives 34.8 dB (the capacitor at ant 2% low) to 50.8 dB of isolation at
typical, and 34.0 dB or more at every corner (``make model-corners`` on the tree of commit
0544f00, model.rst, section Ring tolerance and band), so a 2% ring keeps the 20 dB row. Over
the ISM band the model keeps 39.8 dB or more at every corner.

.. image:: ring_tolerance.png

.. image:: band.png

Antenna mismatch
----------------

An antenna is never exactly 50 Ω, and a reflection at Ant returns to Rx through the ring. From
the model's S-matrix with the Ant load's reflection swept over every phase (the same run):

.. list-table::
   :header-rows: 1

   * - Tx to Rx isolation (dB), error model
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Ant at 50 Ω
     - 47.0
     - 47.8
     - 52.3
     - 43.9
   * - Ant at VSWR 1.5, worst phase
     - 16.8
     - 17.6
     - 17.4
     - 16.5
   * - Ant at VSWR 1.5, median phase
     - 17.1
     - 17.8
     - 17.6
     - 16.9
   * - Ant at VSWR 2, worst phase
     - 12.4
     - 13.3
     - 13.0
     - 12.2
   * - Ant at VSWR 2, median phase
     - 12.7
     - 13.3
     - 13.1
     - 12.5

The reflection, not the circulator, then sets the isolation. A load at a VSWR of 1.5 sends
back the Tx power that reaches Ant 14 dB down, and the circulator passes it on to Rx with its
Ant to Rx loss, so the receiver must allow for the antenna's match.

Package and ground
------------------

Every figure assumes the package of benches/package.sp, with the ring, the ports and every
source on the board's ground.

.. list-table::
   :header-rows: 1

   * - Connection
     - Bonds
     - Each bond
   * - vdd
     - two bond wires side by side, about 1 mm of 25 µm gold
     - 1 nH, 0.1 Ω
   * - vx, rx
     - one bond wire each, between two vss down-bonds
     - 1 nH, 0.1 Ω
   * - vss, with the bank's bottom plates
     - eight down-bonds to the exposed paddle
     - 0.4 nH, 0.05 Ω
   * - gnd_det
     - one down-bond, between the det and mode bonds
     - 0.4 nH, 0.05 Ω

Neighbouring bonds couple with factors of 0.42 (the two vdd bonds), 0.26 (two down-bonds) and
0.17 (an RF bond and a down-bond beside it), from the partial inductance of parallel round
wires at a 0.1 mm pitch (README, section Package). The bank's bottom plates share vss with
the switch bodies, so every capacitance of the drawn bank to the substrate lands on the
plates' own net, and the detector's reference sits on a ground that carries no bank current.
The die carries
762 pF of decoupling, 508 pF of it behind 1.3 Ω to damp the package resonance near 200 MHz.
The RF pads are estimated at 80 fF each with the kit's ESD diodes, because the kit's bondpad
model is empty.

Test mode and the screen
------------------------

With test high the controller steps passive (00), reciprocal (11), clockwise (01) and
counter-clockwise (10), each for 16384 cycles of 433.92 MHz (37.8 µs), overrides dir, enables
the detector and reports the state on mode1 and mode0. With test low the detector is off and
dir selects the direction. The procedure:

- Hold test high and wait for mode 00.
- With −10 dBm at Tx, read det in the reciprocal and clockwise dwells (R_reciprocal and
  R_clockwise).
- With the Tx drive off, read det in the same two dwells of a later pass (R0).
- Compute screen = (R_clockwise − R0_clockwise) / (R_reciprocal − R0_reciprocal) and compare
  it with the limit.

The limit is 0.027, not yet calibrated. On transistors a healthy part of 44 to 49 dB reads
0.10 to 0.27 over the corners (clean-clone CI of commit 049cec9), because the detector also
squares the commutation's products of the Tx drive at rx (9.2 mV at 7 × 433.92 MHz at the Rx
port at typical, against a leak of about 0.4 mV). By the error model the detector's pad sees
0.006 to 0.009 at 433.92 MHz alone on such a part and 0.12 to 0.25 over every harmonic
(model.rst, section Screen calibration). The screen is not usable until the detector has a
low-pass ahead of its square law, and it stands in signoff/pending with its calibration. The detector step between the
reciprocal and clockwise states holds its 10 mV row at every corner.

.. image:: test_mode.png

The detector follows a square law up to about 46 mV peak at rx (1000 mV² above the 3.5 mV
reference), where its gain K is 42 to 85 per V² over the corners, and compresses above
80 mV peak (``make detector-transfer``: the detector bench at typical, slow_hot and
fast_cold with its larger input at 10 to 160 mV peak, tree of commit 4172a75, schematic
detector from a 50 Ω source). In test mode at −10 dBm the reciprocal reading lies 56 mV
above its offset at typical, inside the square-law range.

.. image:: detector_transfer.png

Layout
------

The bank is drawn in Magic, common-centroid (layout.rst).

.. image:: bank_layout.png

Plots
-----

band.png and ring_tolerance.png are made by doc/model_plots.py from the model's parameters at
typical of ``make model-corners`` on the tree of commit 0544f00 (the same ring and package,
the pair gates' gap resistor 0.07 µm longer). detector_transfer.png is made by
doc/detector_transfer.py from ``make detector-transfer`` on the first drawing of the bank.
test_mode.png, ports.png and phases.png are made by doc/plots.py from the typical runs of the
clean-clone CI of commit 049cec9 (transistors, extracted bank). bank_layout.png is made by
doc/bank_layout.py from the drawn bank.
