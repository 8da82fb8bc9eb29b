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

At the rated −5 dBm (sparams_tx at typical with 0.3557 V of source EMF, ``signoff sim
signoff/circulator.toml sparams_tx --corner typical --samples 0 --at amplitude=0.3557`` on the
tree of commit ef6c8a7 with the model and the controller's gates added, extracted bank), the
Tx to Ant loss is 1.80 dB and the isolation 29.08 dB, within 0.02 dB of the figures at
−10 dBm. The switches
see little of the Tx swing, because Rx, beside the bank, is where a Tx drive cancels.

The clock feedthrough at Rx is much higher than at Ant, because rx is a pad of the bank. In
quiet with the extracted bank it reaches −25.5 dBm at typical and −22.3 dBm at fast_cold, at
8 × 433.92 MHz (3.47 GHz). It is not a row of the specification and is listed for the receiver's
design, which must reject 3.47 GHz at its input.

Board ring and its tolerance
----------------------------

Each λ/4 section at 433.92 MHz and 50 Ω is L = 18.34 nH (Q 30) with 7.336 pF (Q 200) at each
end. At vx and rx the board capacitor is the section end less the chip's capacitance at
typical (pin_cap bench, extracted bank, through the package).

.. list-table::
   :header-rows: 1

   * - Node
     - Chip capacitance
     - Board capacitor
     - Inductor to the next node
   * - vx
     - 1.270 pF
     - 6.066 pF
     - L1, 18.34 nH, to tx
   * - tx
     -
     - 14.67 pF
     - L2, 18.34 nH, to ant
   * - ant
     -
     - 14.67 pF
     - L3, 18.34 nH, to rx
   * - rx
     - 1.312 pF
     - 6.024 pF
     -

The values are nominal and never trimmed per part. With any one of the seven parts off by 2%,
the error model at typical gives 26.4 dB (the capacitor at ant 2% low) to 29.9 dB of
isolation (model.rst, section Ring tolerance and band), so a 2% ring keeps the 20 dB row.

.. image:: ring_tolerance.png

.. image:: band.png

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

The limit is 0.027. By the error model a part with 20 dB of isolation reads about 0.04 at
433.92 MHz alone and 0.05 to 0.06 over every harmonic, and 0.027 marks about 21.5 dB
(model.rst, section Screen calibration). On transistors a healthy part reads 0.06 to 0.10,
because the detector also squares the commutation's sidebands at rx, so the screen is not
usable yet and stands in signoff/pending with its calibration. The detector step between the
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
typical in the clean-clone CI of commit 221d963. detector_transfer.png is made by
doc/detector_transfer.py from ``make detector-transfer``. test_mode.png, ports.png and phases.png are made by doc/plots.py from the typical
runs of the same CI (transistors, extracted bank). bank_layout.png is made by
doc/bank_layout.py from the drawn bank.
