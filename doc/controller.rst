Test-mode controller
====================

test_ctrl (rtl/test_ctrl.sv) is clocked by i4 at 433.92 MHz. With test low it passes the
direction through to phase_gen, and with test high it steps the circulator through four
states so that a tester can read the detector in each. The state code is the mode code,
so mode needs no decoding.

Normal operation
----------------

With test low every output is selected from the test pin itself, not from a flop, so the
outputs are defined even before the flops are. run is high, stagger and mode are 01 with
dir low (clockwise) and 10 with dir high (counter-clockwise), and det_en is low.

Test mode
---------

test is an asynchronous reset, and its rise is taken through a two-stage synchroniser.
The dwell counter waits while the synchroniser fills, so the first passive dwell is also
DWELL edges of clk long, counted from the rise of test. Every later state lasts DWELL
edges from the edge that entered it, and after counter-clockwise the sequence starts
again at passive. dir is ignored in test mode. DWELL is 16384 in the product (37.8 µs),
and it must be larger than 2.

.. list-table::
   :header-rows: 1

   * - State
     - mode
     - run
     - stagger
     - det_en
   * - passive
     - 00
     - 0
     - 00
     - 1
   * - reciprocal
     - 11
     - 1
     - 00
     - 1
   * - clockwise
     - 01
     - 1
     - 01
     - 1
   * - counter-clockwise
     - 10
     - 1
     - 10
     - 1

Every flop also takes its reset value on a clk edge while test is low. The ngspice
co-simulation shim sets test at time zero without an edge, so these clock edges are what
define the flops there. A part whose test pin is high from power-up is not reset until
test first falls.

Verification
------------

The logic bench (verif/run_logic.sh) compiles the RTL with Icarus (``iverilog -g2012``)
into the run folder and runs two testbenches. It exits non-zero when either fails to
compile or to finish.

The testbench (verif/test_ctrl_tb.sv) holds a reference model of the sequence, written
from the table above rather than from the RTL. The model takes the state from the number
of clk edges since test rose, as entry (edges / DWELL) mod 4 of the sequence. Every
output is compared with the model in the middle of each cycle and 0.1 ns after each
change of test or dir. Each change of mode while test stays high must also go to the next
state and come exactly DWELL edges after the previous one. test and dir change at random
points between clock edges, from ``$urandom`` with seed 1. test is held high for 0 to 3
cycles, up to one dwell, up to four dwells or up to nine dwells, and low for 0 to 4
cycles. Every run first holds test high for 4.5 dwells, so that a whole sequence and the
return to passive are always covered. A run fails if it sees fewer than four dwell
changes or no return to passive.

.. list-table::
   :header-rows: 1

   * - DWELL
     - Episodes
     - Samples
     - Dwell changes
     - Returns to passive
     - failures
   * - 16
     - 40
     - 2671
     - 57
     - 6
     - 0
   * - 5
     - 40
     - 1091
     - 64
     - 8
     - 0
   * - 16384
     - 6
     - 564414
     - 14
     - 2
     - 0

The reset test (verif/test_ctrl_reset_tb.sv) uses declaration values for test, so that
neither of its two controllers sees an edge at time zero, as under the shim. One
controller has test low from time zero and is checked from then on, first with no clock
and then with the clock running. The other has test high from time zero and is checked
from the moment test falls. Both then see a first rise, five dwells, a fall and a second
rise. Every output bit is checked for x or z each quarter period and after each input
change. It gave ``unknown_outputs = 0`` over 1005 samples with DWELL = 16.

The planted fault tests/faults/dwell_early.patch ends the count at DWELL - 2. On a copy of
the tree it gave 386, 435 and 80 failures at DWELL = 16, 5 and 16384, and 0 unknown
outputs.

OpenROAD flow
-------------

flow/run_flow.sh takes test_ctrl at DWELL = 16384 through the stock
OpenROAD-flow-scripts flow of the ihp-sg13g2 platform ($FLOW_HOME), with every output
under $SIGNOFF_DIR. It then times the routed netlist and its OpenRCX SPEF with OpenSTA,
one Liberty corner at a time, with ``set_timing_derate -early 0.95 -late 1.05``. The
slack of a corner is the worse of its setup and hold slack. The route violations are the
last count of the detailed router.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock period
     - 2.305 ns, 50 ps uncertainty
   * - Corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C), repaired together
   * - Hold margin
     - 50 ps
   * - Clock tree
     - clusters of at most 8 sinks, 100 µm between buffers, repair after the tree in POST_CTS_TCL
   * - Tracks
     - 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, layer adjustment 0.3
   * - Floorplan
     - 100 x 100 µm die, 60 x 60 µm core, placement density 0.55
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells
   * - Synthesis
     - Yosys with read_slang

test and dir come from pads and have no timing relation to clk. The SDC gives them 20% of
the period as input delay, so that their paths are sized like any other. The recovery and
removal checks of test at the flops are false paths, because the release is taken through
the synchroniser and the counter and state flops hold their reset values until it fills.
The outputs get 20% of the period as output delay and 5 fF of load, about one kit buffer's
input and its wire.

The run below is ``signoff sim signoff/circulator.toml flow`` on this tree, while other
simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Result
     - slow
     - fast
   * - Setup slack (ns)
     - 0.378
     - 0.926
   * - Hold slack (ns)
     - 0.247
     - 0.075
   * - Row figure, slack_slow_ns and slack_fast_ns (ns)
     - 0.247
     - 0.075

Detailed routing ended with 0 violations. Synthesis gave 93 cells (18 flops), and the
routed netlist holds 110 cells with the clock tree and the repair buffers, 1745 µm² in a
3375 µm² core. The flow took 67 s of wall time and 64 s of CPU time on one thread. The
5% derate took 51 ps off the setup slack at slow.

Gate-level controller
---------------------

``make gates`` (mk/logic.mk) synthesises test_ctrl at DWELL = 16384 with Yosys to the
Liberty of the flow's typical corner and writes it as kit standard-cell instances to
build/logic/test_ctrl_gates.spice. flow/gates_spice.py takes each cell's port order from
the kit's standard-cell SPICE. The netlist has 83 cells, 18 of them sg13g2_dfrbpq_1. It
has no clock tree, so i4 drives the 18 clock pins directly. Yosys's Verilog of the same
netlist passed the DWELL = 16384 testbench and the reset test with the kit's Verilog
models in a single run outside the logic bench.

spice/test_ctrl_gates.sp wraps the netlist as test_ctrl_io with the same output buffers
as the co-simulated build. The quiet bench uses it, so its supply power now includes the
controller. The phase_gen bench hangs it on i4 with test and dir tied low, so that i4
carries its real load, while run and stagger still come from the bench's own sources.

We ran quiet and phase_gen at typical with ``signoff sim`` on this tree, which simulates
the schematics of the other cells with the extracted bank, as signoff does. The runs
without the gates used copies of the two decks under build/, with the co-simulated
controller in quiet and no controller in phase_gen. Other simulations shared the machine
at the time, so the CPU times are a guide only.

.. list-table::
   :header-rows: 1

   * - Figure at typical
     - Without the gates
     - With the gates
   * - quiet.power_mw (mW)
     - 6.392
     - 6.584
   * - quiet.droop_mv (mV)
     - 3.99
     - 4.12
   * - quiet.feedthrough_dbm (dBm)
     - -67.82
     - -67.83
   * - quiet run, CPU time (min)
     - 1.6
     - 14.5
   * - phase_gen width (ps)
     - 259.06 to 260.03
     - 258.91 to 260.18
   * - phase_gen width spread (ps)
     - 0.97
     - 1.26
   * - phase_gen least gap (ps)
     - 28.06
     - 27.99
   * - phase_gen worst stagger error (ps)
     - 0.74
     - 0.58
   * - phase_gen power (mW)
     - 6.46
     - 6.65
   * - phase_gen run, CPU time (min)
     - 1.5
     - 4.7

The controller adds 0.19 mW at typical. In the window that quiet reads, test is low and
the flops are held in reset, so this is the clocking of the flops and the leakage. Its load
on i4 moves the phase timing by under 0.3 ps. The gates add about 900 transistors to about
500 in either bench, and the runs took three (phase_gen) and nine (quiet) times as much CPU
time with about the same number of accepted time points.
