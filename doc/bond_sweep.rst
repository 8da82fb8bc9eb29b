.. Generated file, written by doc/bond_sweep.py from the logs of make bond-sweep. Edit the generator.

Bond sweep
==========

The Tx-to-Rx isolation is a cancellation at rx, so it depends on where the bank's return current flows and on the RF bonds at vx and rx. We ran sparams_tx at typical and slow_cold for the package cases nominal, every bond's inductance 30% short, every bond's inductance 30% long and mutual coupling off.

Made by ``make bond-sweep`` on commit 0544f00. Every figure comes from a transistor run with the extracted bank, one corner and one case a run, without mismatch.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Isolation (dB)
     - Tx to Ant loss (dB)
     - Circulation (dB)
     - Isolation against 30 dB
   * - nominal
     - typical
     - 48.41
     - 2.01
     - 46.41
     - holds
   * - nominal
     - slow_cold
     - 47.35
     - 2.53
     - 44.81
     - holds
   * - every bond's inductance 30% short
     - typical
     - 39.57
     - 1.75
     - 37.82
     - holds
   * - every bond's inductance 30% short
     - slow_cold
     - 37.72
     - 2.03
     - 35.68
     - holds
   * - every bond's inductance 30% long
     - typical
     - 44.04
     - 2.19
     - 41.85
     - holds
   * - every bond's inductance 30% long
     - slow_cold
     -
     -
     -
     - failed run: the post of bench sparams\_tx exited with 1: error: S at rx moved by 3.77e-04 between the two windows; see build/bond\_sweep/scale/spec/sparams\_tx/slow\_cold\_bond\_scale\_1.3/post.log
   * - mutual coupling off
     - typical
     - 52.67
     - 2.09
     - 50.58
     - holds
   * - mutual coupling off
     - slow_cold
     - 42.32
     - 2.68
     - 39.64
     - holds

The Budgets section of the nonreciprocal-ring architecture asks for 30 dB of isolation with every bond's inductance 30% off either way, and the last column holds every case to it.

1 of 8 runs failed and give no verdict.
