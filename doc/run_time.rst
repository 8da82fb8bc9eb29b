Run time of the long benches
============================

sparams_tx, sparams_ant and test_mode take most of the simulation time in CI. Each run is
one single-threaded ngspice process, and its cost is close to proportional to the simulated
time, because the clock edges and not the 10 ps maximum step set most of the time points.
Every run below was made with ``signoff sim signoff/circulator.toml BENCH --corner CORNER
--samples 0`` on the tree of commit ef6c8a7 plus the change named in the row, with the
extracted bank. The CPU figure is the user time of the whole run. Other simulations shared
the machine, so wall times were longer and are not used.

Unchanged benches
-----------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (min)
     - Figures
   * - sparams_tx
     - typical
     - 4.28
     - loss 1.7951 dB, isolation 29.071 dB, image 92.79 dB, circulation 27.276 dB
   * - sparams_tx
     - slow_cold
     - 4.12
     - loss 2.0660 dB, isolation 28.009 dB, image 98.65 dB, circulation 25.943 dB
   * - sparams_ant
     - typical
     - 4.28
     - loss 1.6803 dB, Ant to Tx 16.149 dB
   * - sparams_ant
     - slow_cold
     - 4.09
     - loss 1.4237 dB, Ant to Tx 17.498 dB
   * - test_mode
     - typical
     - 8.18
     - step 64.307 mV, reversal 24.886 dB, screen 0.06093
   * - test_mode
     - slow_cold
     - 7.68
     - step 72.716 mV, reversal 23.040 dB, screen 0.07215

The same runs took 9.1 to 13.4 min (sparams_tx) and 17.1 to 21.9 min (test_mode) of wall
time in the CPU tally of the clean-clone CI of commit 2c4cccb, where eight runs shared the
machine. We did not find out why they took about twice as long there.

What limits the run length
--------------------------

The bank's slow mode sets the length of every part of the S-parameter runs. Fitted to the
waves of the unchanged runs, every ramp leaves a residue at tx and rx that falls by a factor
of 0.69 per period at typical and 0.73 at slow_cold (6.2 and 7.3 ns). At rx it starts about
as large as S31 itself for a Tx drive, and at half of S32 for an Ant drive. A raised-cosine
ramp cannot reduce it, since no monotonic ramp settles a first-order mode faster than a step,
and a step would gain only about 3 ns.

We read the unchanged waves with the windows moved earlier, which is what a shorter run
gives, because the drives are the same up to that point.

- Both read windows 2.3 ns earlier move the isolation by 0.006 dB at typical and 0.022 dB at
  slow_cold. At 4.6 ns earlier the settling check fails at slow_cold in both benches (S' at
  rx for a Tx drive, S at tx for an Ant drive). The drives therefore keep their length.
- The quiet windows 4.6 ns earlier leave b0 moving by 0.37 of its allowance between the two
  windows (0.18 unchanged), and 11.5 ns earlier the b0 check fails at typical.
- In test_mode the detector reading still moves by 0.05 to 0.4 mV per period when it is
  taken, 11 periods into a state, and 0.1 mV moves the screen by about 0.002. The states
  last 36.7 to 36.9 ns with DWELL = 16, so a reading window of 15 periods would not fit a
  dwell of 15. The dwell and the wait stay as they are.

Candidates
----------

.. list-table::
   :header-rows: 1

   * - Candidate
     - Run
     - CPU (min)
     - Figures against the unchanged bench
     - Kept
   * - ``option reltol=2e-3``
     - sparams_tx, typical
     - 4.22
     - isolation +0.098 dB, loss -0.002 dB, image +4.0 dB, circulation +0.10 dB
     - no, 1% saved
   * - ``set xtrtol=12``
     - sparams_tx, typical
     - 4.26
     - isolation +0.085 dB, loss -0.002 dB, image +3.6 dB, circulation +0.09 dB
     - no, 0.4% saved
   * - KLU in place of Sparse
     - sparams_tx, typical, 12 ns only
     - no change
     - not compared
     - no, then yes (below)
   * - test rises at 3.1 ns with ``option reltol=2e-3``
     - test_mode, typical
     - 7.72
     - screen -0.0061, step +0.11 mV, reversal +0.10 dB
     - no, screen moved
   * - drives start 4.6 ns sooner (rf_start 32.4 ns, run 134.4 ns)
     - sparams_tx, typical
     - 3.97
     - loss 0.0000 dB, isolation +0.004 dB, image +0.05 dB, circulation +0.004 dB
     - yes
   * - as above
     - sparams_tx, slow_cold
     - 3.75
     - loss 0.0000 dB, isolation -0.004 dB, image +0.16 dB, circulation -0.005 dB
     - yes
   * - as above
     - sparams_ant, typical
     - 4.04
     - loss +0.0003 dB, Ant to Tx -0.001 dB
     - yes
   * - as above
     - sparams_ant, slow_cold
     - 3.76
     - loss 0.0000 dB, Ant to Tx 0.000 dB
     - yes
   * - test rises at 3.1 ns (6.9 ns sooner, run 261.1 ns)
     - test_mode, typical
     - 7.37
     - step +0.17 mV (0.27%), reversal 0.000 dB, screen -0.00019
     - yes
   * - as above
     - test_mode, slow_cold
     - 6.79
     - step +0.68 mV (0.93%), reversal -0.002 dB, screen -0.00067
     - yes

rx_image_db, the image term at rx for a Tx drive, lay near -84 dB and moved by up to
3.5 dB in the kept sparams_tx runs. It gated nothing and is no longer printed. The drive overdriven above -10 dBm for
a few ns to cancel the slow mode was not tried, because nulling it at both the typical and
the slow_cold time constant took 8 to 20 times the drive amplitude in a model of the mode.

The step at slow_cold moved by 0.93%, close to the 1% that we allow, because the first
reciprocal reading (336.1 against 335.5 mV) still carries the detector's slow start from the
first passive state, whose own reading is 1.7 mV short of settled at slow_cold. The reading
depends on when test rises, in the unchanged bench as well.

KLU came back once the controller ran as gates in quiet and phase_gen, which took about 900
transistors more. Two copies of quiet at typical with the gate-level controller, one with
``.options klu`` and one without, started together on the shared machine, took 4.1 and 14.1 min
of wall time and printed the same figures to every digit (power 6.584 mW, droop 4.12 mV,
feedthrough -67.83 dBm). sparams_tx at typical with KLU took 3.6 min of wall time beside the
candidate runs above and printed the same figures to every digit as the kept candidate
(loss 1.7951 dB, isolation 29.075 dB, image 92.843 dB). The configuration's [spice] options
are now ``method=gear klu`` for every bench.

The kept changes cut the simulated time by 3.3% in the S-parameter runs and 2.6% in
test_mode. The CPU fell by 7 to 10% in the runs above, and part of that difference is the
noise of a shared machine. Scaled from the CI tally, sparams_tx comes to about 95 CPU-min
in its ten runs, sparams_ant to about 43 and test_mode to about 68 to 73, which saves 16 to
19 of the 274 CPU-min. The aim of 200 CPU-min is not reached with these benches as long as
the slow mode sets the drives and the detector sets the dwell.

Step and drive length at the restored isolation
-----------------------------------------------

With one die ground, the RF bonds and the ring re-centred on them, the isolation rose from
29 dB to 42 to 54 dB, and the 10 ps step no longer served. We compared it with 5 ps in
sparams_tx at typical on that circuit (``signoff sim signoff/circulator.toml sparams_tx
--corner typical --samples 0`` on copies of the tree of commit f38d4f6 with the ring's vx
capacitor 0.8 pF under nominal, a tenth of a picofarad from the final value; drives two
periods longer than in the table above).

.. list-table::
   :header-rows: 1

   * - Step
     - Isolation (dB)
     - Tx to Ant loss (dB)
     - Image at Ant (dB)
     - Circulation (dB)
   * - 10 ps
     - 52.95
     - 2.0037
     - 86.5
     - 50.95
   * - 5 ps
     - 53.99
     - 2.0028
     - 107.4
     - 51.98

The 10 ps step reads the isolation 1.03 dB low, outside the 0.5 dB that we allow, so the
S-parameter benches run at 5 ps. The 10 ps runs also carried a numerical noise of their own:
at fast_cold the feedthrough b0 at Ant wandered by 1e-5 V from window to window without
decaying, which voided the run, where at 5 ps the same b0 fell from 3.7e-6 to 3.4e-7 V.
quiet showed the same at Rx near its 10 uV floor and runs at 5 ps too. test_mode stays at
10 ps.

The deeper null also tightened the settling checks, whose allowance is 2% of the term plus a
floor. S at rx for a Tx drive now has about 3e-4, and S at tx for an Ant drive (the reverse
isolation, now about 19 dB) about 2.4e-3. At the old drive length S at rx still moved by
6.4e-4 at slow_hot and S at tx by 2.6e-3 at slow_cold, each drive's share falling by about
0.75 a period. Each drive of sparams_ant is therefore two periods longer (quadrature at
89.01 ns, the run 143.62 ns, 6.9% more simulated time). With the ring balanced over the
corners (isolation 44.7 to 48.5 dB) S at rx at that length still moved by 3.6e-4 against
3.2e-4 at slow_hot and passed by 5% at slow_cold, so each drive of sparams_tx is four
periods longer than before (quadrature at 93.62 ns, the run 152.84 ns, 13.7% more).

The cost, on the machine of the clean-clone CI of commit 049cec9 and with nothing else
running: sparams_tx at typical took 4.14 CPU-min at 10 ps on the circuit of commit c2f796d
(134.4 ns) and 7.07 CPU-min at 5 ps on this circuit (152.84 ns), 71% more, of which 13.7% is
the longer run.
