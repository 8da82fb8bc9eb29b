.. Generated file, written by doc/characteristics.py from a signoff run. Edit the generator.

From ``signoff run signoff/circulator.toml`` in the clean-clone CI of commit 049cec9. Corners
are the locked four; the mismatch column is the six fixed samples at typical.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Unit
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - Six samples
     - Source
   * - Tx to Ant insertion loss
     - dB
     - 1.984
     - 2.728
     - 2.481
     - 1.781
     - 1.921 to 2.022
     - transistors, extracted bank (sparams_tx)
   * - Ant to Rx insertion loss
     - dB
     - 1.188
     - 1.046
     - 1.083
     - 1.21
     - 
     - transistors, extracted bank (sparams_ant)
   * - Tx to Rx isolation
     - dB
     - 47.3
     - 45.9
     - 49.24
     - 44.09
     - 43.77 to 52.72
     - transistors, extracted bank (sparams_tx)
   * - Ant to Tx isolation
     - dB
     - 19.49
     - 19.75
     - 19.52
     - 19.47
     - 
     - transistors, extracted bank (sparams_ant)
   * - Image at Ant below direct, Tx drive
     - dB
     - 108
     - 106.7
     - 104.3
     - 107.3
     - 47.93 to 66.52
     - transistors, extracted bank (sparams_tx)
   * - Return loss at Tx
     - dB
     - 16.22
     - 13.31
     - 14.18
     - 17.23
     - 16.05 to 16.56
     - transistors, extracted bank (sparams_tx)
   * - Return loss at Ant
     - dB
     - 26.42
     - 26.3
     - 26.42
     - 26.49
     - 
     - transistors, extracted bank (sparams_ant)
   * - Circulation, Ant over Rx for a Tx drive
     - dB
     - 45.31
     - 43.18
     - 46.76
     - 42.31
     - 41.85 to 50.74
     - transistors, extracted bank (sparams_tx)
   * - Reversal, Rx counter-clockwise over clockwise
     - dB
     - 35.55
     - 33.54
     - 36.39
     - 37.25
     - 
     - transistors, extracted bank (test_mode)
   * - Clock feedthrough at Ant, worst harmonic
     - dBm
     - -78.23
     - -79.33
     - -80.2
     - -74.89
     - 
     - transistors, extracted bank (quiet)
   * - Clock feedthrough at the Rx port, worst of 1 to 16 x 433.92 MHz
     - dBm
     - -36.04
     - -37.13
     - -38.01
     - -32.7
     - 
     - transistors, extracted bank (quiet)
   * - Clock feedthrough at the Rx port, 8 x 433.92 MHz
     - dBm
     - -36.04
     - -37.13
     - -38.01
     - -32.7
     - 
     - transistors, extracted bank (quiet)
   * - Die supply bounce at 8 x 433.92 MHz, peak
     - mV
     - 0.72
     - 0.37
     - 0.4
     - 0.85
     - 
     - transistors, extracted bank (quiet)
   * - Die ground bounce at 8 x 433.92 MHz, peak
     - mV
     - 0.73
     - 0.64
     - 0.57
     - 1.1
     - 
     - transistors, extracted bank (quiet)
   * - Supply power, circulating, controller as gates
     - mW
     - 6.551
     - 5.038
     - 5.071
     - 8.355
     - 
     - transistors, extracted bank (quiet)
   * - On-chip supply droop
     - mV
     - 3.68
     - 3.48
     - 3.33
     - 4.52
     - 
     - transistors, extracted bank (quiet)
   * - Detector step, reciprocal less clockwise
     - mV
     - 63.96
     - 32.21
     - 56.78
     - 94.44
     - 
     - transistors, extracted bank (test_mode)
   * - Detector gain K
     - 1/V²
     - 58.97
     - 41.82
     - 67.98
     - 85.28
     - 
     - transistors, detector block (detector)
   * - Screen
     - 
     - 0.1206
     - 0.2672
     - 0.2446
     - 0.1008
     - 
     - transistors, extracted bank (test_mode)
   * - Switch-gate pulse width, narrowest
     - ps
     - 262.1
     - 252.5
     - 251.9
     - 256.5
     - 244 to 256
     - transistors, extracted bank (phase_gen)
   * - Switch-gate pulse width, widest
     - ps
     - 262.8
     - 255.7
     - 255.2
     - 257
     - 269.8 to 277.4
     - transistors, extracted bank (phase_gen)
   * - Least gap between phases
     - ps
     - 25.4
     - 33.2
     - 33.88
     - 31.21
     - 8.011 to 19.14
     - transistors, extracted bank (phase_gen)
   * - Worst stagger error
     - ps
     - 0.816
     - 3.812
     - 4.199
     - 0.377
     - 5.359 to 9.224
     - transistors, extracted bank (phase_gen)
   * - Divider quadrature error at 1.3 times the clock
     - deg
     - 
     - 0.471
     - 0.541
     - 
     - 
     - transistors, schematic (div2_margin)
   * - Tx to Rx isolation, error model
     - dB
     - 46.15
     - 
     - 
     - 
     - 
     - model (model)
   * - Ant to Rx noise figure, estimate
     - dB
     - 1.102
     - 
     - 
     - 
     - 
     - model (model)
   * - Tx to Rx isolation, Ant at VSWR 1.5, worst phase
     - dB
     - 16.76
     - 
     - 
     - 
     - 
     - model (model)
   * - Tx to Rx isolation, Ant at VSWR 1.5, median phase
     - dB
     - 17.1
     - 
     - 
     - 
     - 
     - model (model)
   * - Tx to Rx isolation, Ant at VSWR 2, worst phase
     - dB
     - 12.39
     - 
     - 
     - 
     - 
     - model (model)
   * - Tx to Rx isolation, Ant at VSWR 2, median phase
     - dB
     - 12.67
     - 
     - 
     - 
     - 
     - model (model)
