.. Generated file, written by doc/characteristics.py from a signoff run. Edit the generator.

From ``signoff run signoff/circulator.toml`` in the clean-clone CI of commit 221d963. Corners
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
     - 1.795
     - 2.315
     - 2.066
     - 1.638
     - 1.77 to 1.813
     - transistors, extracted bank (sparams_tx)
   * - Ant to Rx insertion loss
     - dB
     - 1.681
     - 1.329
     - 1.424
     - 1.807
     - 
     - transistors, extracted bank (sparams_ant)
   * - Tx to Rx isolation
     - dB
     - 29.07
     - 28.33
     - 28
     - 29.42
     - 28.77 to 29.45
     - transistors, extracted bank (sparams_tx)
   * - Ant to Tx isolation
     - dB
     - 16.15
     - 18.28
     - 17.5
     - 15.46
     - 
     - transistors, extracted bank (sparams_ant)
   * - Image at Ant below direct, Tx drive
     - dB
     - 92.84
     - 93.5
     - 98.8
     - 99.35
     - 54.86 to 66.9
     - transistors, extracted bank (sparams_tx)
   * - Return loss at Tx
     - dB
     - 16.39
     - 13.93
     - 14.88
     - 17.31
     - 16.28 to 16.6
     - transistors, extracted bank (sparams_tx)
   * - Return loss at Ant
     - dB
     - 25.92
     - 25.86
     - 25.61
     - 25.91
     - 
     - transistors, extracted bank (sparams_ant)
   * - Circulation, Ant over Rx for a Tx drive
     - dB
     - 27.28
     - 26.02
     - 25.94
     - 27.78
     - 26.97 to 27.68
     - transistors, extracted bank (sparams_tx)
   * - Reversal, Rx counter-clockwise over clockwise
     - dB
     - 24.89
     - 22.96
     - 23.04
     - 25.64
     - 
     - transistors, extracted bank (test_mode)
   * - Clock feedthrough at Ant, worst harmonic
     - dBm
     - -67.84
     - -71.78
     - -71.34
     - -64.62
     - 
     - transistors, extracted bank (quiet)
   * - Clock feedthrough at Rx, worst harmonic
     - dBm
     - -25.49
     - -29.45
     - -29.01
     - -22.32
     - 
     - transistors, extracted bank (quiet)
   * - Supply power, circulating, controller as gates
     - mW
     - 6.595
     - 5.058
     - 5.085
     - 8.444
     - 
     - transistors, extracted bank (quiet)
   * - On-chip supply droop
     - mV
     - 4.28
     - 3.74
     - 3.59
     - 5.15
     - 
     - transistors, extracted bank (quiet)
   * - Detector step, reciprocal less clockwise
     - mV
     - 64.48
     - 45.14
     - 73.39
     - 52.66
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
     - 0.06075
     - 0.07839
     - 0.07148
     - 0.1008
     - 
     - transistors, extracted bank (test_mode)
   * - Switch-gate pulse width, narrowest
     - ps
     - 259.1
     - 252
     - 251.1
     - 255.3
     - 241.5 to 253.6
     - transistors, extracted bank (phase_gen)
   * - Switch-gate pulse width, widest
     - ps
     - 260.2
     - 254.7
     - 255.3
     - 255.7
     - 267.1 to 274.6
     - transistors, extracted bank (phase_gen)
   * - Least gap between phases
     - ps
     - 28.05
     - 33.04
     - 32.16
     - 32.41
     - 10.69 to 22
     - transistors, extracted bank (phase_gen)
   * - Worst stagger error
     - ps
     - 0.764
     - 3.906
     - 4.526
     - 0.249
     - 5.171 to 9.214
     - transistors, extracted bank (phase_gen)
   * - Divider quadrature error at 1.3 times the clock
     - deg
     - 
     - 0.464
     - 0.499
     - 
     - 
     - transistors, schematic (div2_margin)
   * - Tx to Rx isolation, error model
     - dB
     - 28.38
     - 
     - 
     - 
     - 
     - model (model)
   * - Ant to Rx noise figure, estimate
     - dB
     - 1.481
     - 
     - 
     - 
     - 
     - model (model)
