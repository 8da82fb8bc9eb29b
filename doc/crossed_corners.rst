Crossed corners
===============

The locked corners pair slow transistors with wcs passives at 1.08 V and fast transistors
with bcs passives at 1.32 V. The operating ranges also allow the crossings below, and we
ran each block's shortest bench once at each of them, outside CI, with
``make crossed-corners`` (corners/crossed.toml, which adds these corners to the locked
ones). The run was made on the tree of commit 09c9a31, the one that the clean-clone CI ran, with
only documents changed, with the extracted bank and the package and no mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - slow_bcs_passives
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - fast_wcs_passives
     - ff
     - 1.32 V
     - -40 C
     - wcs

Results
-------

Figures in bold miss the row that holds them at the locked corners.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - fast_hot_low
     - slow_cold_high
     - slow_bcs_passives
     - fast_wcs_passives
   * - phase_gen pulse width (ps)
     - 250 to 275
     - 261.1 to 262.2
     - 252.5 to 253.4
     - **283.5 to 285.4**
     - **239.6 to 239.9**
   * - phase_gen least gap (ps)
     - at least 13
     - 25.8
     - 34.6
     - **2.8**
     - 48.2
   * - phase_gen worst stagger error (ps)
     - at most 10
     - 0.62
     - 0.83
     - 3.36
     - 0.19
   * - detector gain K (1/V²)
     - at least 30
     - 35.6
     - 95.8
     - 36.3
     - 96.4
   * - detector pass drift (mV)
     - within 0.1
     - 0.0000
     - 0.0001
     - 0.0000
     - 0.0000
   * - pin_cap vx, rx against the ring (%)
     - within 2 at typical
     - 0.00, 0.27
     - 0.14, -0.07
     - 1.84, 2.03
     - -1.34, -1.47
   * - quiet supply droop (mV)
     - at most 20
     - 4.28
     - 5.13
     - 3.62
     - 4.33
   * - quiet feedthrough at Ant (dBm)
     - at most -45
     - -69.5
     - -65.7
     - -74.3
     - -63.9
   * - quiet supply power (mW)
     - at most 15 at typical
     - 5.39
     - 7.55
     - 4.93
     - 8.21
   * - sparams_tx Tx to Ant loss (dB)
     - at most 3.5
     - 2.03
     - 1.64
     - 2.06
     - 1.70
   * - sparams_tx isolation (dB)
     - at least 20
     - 29.7
     - 28.5
     - 30.5
     - 27.8
   * - test_mode mode errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - test_mode detector step (mV)
     - at least 10
     - 35.6
     - 100.7
     - 42.2
     - 39.5
   * - test_mode reversal (dB)
     - at least 15
     - 25.5
     - 24.1
     - 26.2
     - 23.5
   * - test_mode screen
     - at most 0.027 (not calibrated)
     - **0.071**
     - **0.055**
     - **0.046**
     - **0.172**

What failed
-----------

- The phase generator's non-overlap does not hold when the passives and the transistors
  are crossed. Its pair gates set the gap with an rppd and rsil delay against the gate
  delay, and the locked corners pair the two so that their trends cancel. With slow
  transistors and bcs resistors the pulses widen to 285 ps and the gap closes to 2.8 ps;
  with fast transistors and wcs resistors they narrow to 240 ps. The isolation still
  comes out at 30.5 and 27.8 dB there, so the circuit works, but the phase rows are
  missed. This is not mended yet and stands in signoff/pending (crossed_phase_timing).
- The screen misses its limit at every crossing, as it does at the locked corners (see
  the README, Test mode and the screen), and reads highest, 0.172, on the fast part with
  wcs passives.

Everything else holds its row at the crossings. The pin capacitance is held to the ring
at typical only; at the crossings it moves by up to 2.03%, which is what the board's fixed
capacitors see over process and temperature. The fast part at 85 C and 1.08 V, where
the off switches at vx conduct, keeps its mode sequence and reads a screen of 0.071
against 0.061 at typical, with the Tx-off offset in place.
