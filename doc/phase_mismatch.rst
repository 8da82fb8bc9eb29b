Phase timing under mismatch
===========================

Each switch-gate pulse is made in phase_gen and carried to its switch by a chain of gates
that belongs to that pulse alone, or to a few pulses. The leading edge of a pulse starts at
an edge of i8, q8 or their complements, and the trailing edge at the next one. Both
edges then pass the pair gate, the phase gate, the stagger mux with its output inverter,
the driver and the bank's last stage. At typical the chain is about 430 ps long for the
leading edge and 400 ps for the trailing edge.

.. list-table:: Nominal edge delays at typical, from the edge at the stage input to the edge at its output
   :header-rows: 1

   * - Stage
     - Cells
     - Leading edge (ps)
     - Trailing edge (ps)
     - Shared by
   * - Divider
     - clock_rx and the 867.84 MHz div2 (i8, q8, i8b, q8b)
     -
     -
     - all sixteen pulses
   * - Pair gate
     - phase_gen, R C pull-down and inverter
     - 142
     - 93
     - four pulses in each stagger
   * - Phase gate
     - phase_gen, NAND with the i4 family enable
     - 58
     - 57
     - two pulses
   * - Mux
     - phase_gen, pass gates and output inverter
     - 85
     - 82
     - one pulse
   * - Driver
     - driver, three tapered inverters
     - 126
     - 125
     - one pulse
   * - Last stage
     - bank, read at the switch threshold less 0.1 V
     - 26
     - 50
     - one pulse

The kit gives every MOS instance its own threshold draw (3.9 mV µm for the nmos and
2.2 mV µm for the pmos over the square root of the gate area), its own mobility factor,
and its own draws of w and l (4 nm and 2 nm). A device of 1.35 µm by 0.13 µm, such as
the nmos of the driver's first stage, then carries about 9 mV of threshold and 1.2% of
mobility, which moves the delay of its stage by 1.5 to 2%. Copies made with m share one
draw, and so do the fingers of one device.

Attribution
-----------

We ran the phase_gen testbench in the six fixed samples at typical with a copy of the
testbench that also writes the divider outputs, the pair and phase nodes, the phase_gen
outputs and the driver outputs (build/helper_phase/base, ``signoff sim`` with
``--samples 6``). Every cell is its schematic except the bank, which is the extracted
netlist with merged fingers. The extra output is written after the transient, and the
six samples give the pending rows' figures within 0.3 ps (worst skew 9.21 ps, narrowest
pulse 241.5 ps, spread 29.8 ps, least gap 10.7 ps).

For each of the sixteen pulses of the clockwise stagger we took the width at every node
of its chain (at 0.6 V, and at the switch gate at the reading level of the row) and
charged the change of width from one node to the next to the stage between them. The
divider's share is the interval between the two divider edges that start and end the
pulse, less one slot (288.1 ps). The table gives the standard deviation of each stage's
share over the sixteen pulses.

.. list-table:: Pulse width error by stage, standard deviation over sixteen pulses (ps), run build/helper_phase/base
   :header-rows: 1

   * - Sample
     - Divider
     - Pair gate
     - Phase gate
     - Mux
     - Driver
     - Last stage
     - Total
     - Spread
   * - 1
     - 0.9
     - 2.6
     - 1.5
     - 1.9
     - 1.6
     - 0.9
     - 4.8
     - 15.9
   * - 2
     - 2.9
     - 3.4
     - 1.5
     - 1.6
     - 2.9
     - 0.8
     - 7.2
     - 29.7
   * - 3
     - 2.1
     - 1.3
     - 1.0
     - 1.7
     - 2.3
     - 0.6
     - 4.3
     - 15.4
   * - 4
     - 1.4
     - 0.6
     - 1.1
     - 1.3
     - 1.5
     - 0.5
     - 4.0
     - 15.8
   * - 5
     - 3.6
     - 2.8
     - 1.4
     - 1.1
     - 2.3
     - 0.7
     - 5.8
     - 19.5
   * - 6
     - 3.1
     - 1.7
     - 0.7
     - 1.5
     - 2.2
     - 0.6
     - 5.0
     - 16.5
   * - rms
     - 2.5
     - 2.3
     - 1.2
     - 1.5
     - 2.2
     - 0.7
     -
     -

The spread in the last column is that of the clockwise window alone. The row's figure
takes all three staggers and is up to 2.3 ps larger.

No single block dominates. The divider's quadrature and duty errors, the pair gates, and
the drivers each give 2 to 2.5 ps, the phase gates and the mux 1.2 to 1.5 ps, and the
bank's last stage 0.7 ps. The per-stage shares add to a standard deviation of 4 to 7 ps,
and the widest less the narrowest of sixteen pulses is 3.3 to 4.2 times that. The skew
follows the centres of the same pulses. Its standard deviation by stage is 1.5 ps in the
driver, 1.1 ps in the mux, 1.0 ps in the pair gate, 0.6 ps in the phase gate and 0.5 ps
in the last stage, and the worst of 48 input and output pairs lands at 5 to 9 ps.

A spread of 5 ps over sixteen pulses needs a standard deviation of about 1.3 ps. The
bank's last stages stay as drawn and give 0.7 ps alone, which leaves about 1.1 ps for
everything before them, four to six times less than now.

The kit's draws set which lever helps. A 2 nm length error is 1.5% of 0.13 µm in every
instance whatever its width, while the threshold and mobility draws fall with the square
root of the gate area. Splitting a device into single-finger instances averages the
first and leaves the second, and more gate area helps both.

Attempts
--------

Every attempt edits copies of the schematics under build/helper_phase, netlists them
with the kit's xschemrc as the Makefile does, and points a copy of the signoff
configuration at them while the other cells stay as built. Each ran the phase_gen
testbench (with the extra node output above) at typical in the six fixed samples and
once without mismatch, with ``signoff sim CONFIG phase_gen --corner typical --samples 6``.
The bank is the extracted netlist with merged fingers in every run, and the other cells
are schematics. The draws follow the device order of the netlist, so a netlist with
more or other devices sees other draws in the same numbered sample. The samples of two
attempts are therefore different parts, and only the ranges over six samples compare.

A1, single-finger instances
    Every MOS device of phase_gen, div2 and the driver was split into instances of about
    1 µm, one finger each, with the total width kept. The kit gives single-finger
    devices larger drain and source areas than the folded originals, and the nominal
    width moved to 243 ps at typical. The per-stage shares barely moved (divider 2.3 ps, pair
    gate 1.4 ps, phase gate 1.1 ps, mux 1.4 ps, driver 1.9 ps, last stage 0.7 ps), so
    the length draw is not what limits the chain. The threshold and mobility draws of the
    narrow devices are. Run build/helper_phase/a1/run.

A2, three times the gate area
    The widths of both div2 stages, the clock receiver's output stage, the pulse path of
    phase_gen (pair, phase and mux gates, output inverters and the divider load replica)
    and the drivers were tripled with the finger width kept, and the pair-gate resistors
    were made three times wider so that the R C and the gap stay. The first stage of the
    clock receiver was doubled. The nominal rows still hold at typical (the other corners
    were not run). The shares fell
    to 1.9, 1.7, 0.8, 0.9, 1.5 and 0.5 ps, about 1.4 times less for three times the
    area, and the supply power rose from 6.7 to 11.2 mW. Run build/helper_phase/a2/run.

A3, A2 with the outputs retimed by the pair gates
    The phase gates make two-slot windows from i8, q8, i8b and q8b with their enables,
    the mux passes the windows, and each phase_gen output inverter becomes a NOR of its
    window and a shared parity pulse (pair0 or pair2 for even slots, pair1 or pair3 for
    odd ones, through a split-stack NOR). The pulse edges then skip the phase gate and the
    mux. The two NOR stages rise slowly through their series pmos, the gap grew to 69 ps
    and the width fell to 218 ps, and we did not recentre them. The NORs give 1.0 ps
    where the phase gate and mux gave 1.2 ps in A2, while the divider (2.0 ps) and the
    pair gates (1.5 ps) still set the edges. Run build/helper_phase/a3/run.

A4, A2 drivers with the outputs retimed by clk and clkb
    phase_gen gets clk and clkb as inputs. Pair gate 0 takes clkb on both inputs and
    pair gate 1 takes clk, so each makes one pulse per slot of its parity with the same
    R C gap as before. Pair gates 2 and 3 are removed. Three inverters drive each parity
    pulse to its eight output NORs. The windows span slots k-1 and k (from q8b, i8, q8 and
    i8b with the existing enables), so the divider no longer times any edge. The drivers
    and the clock receiver are those of A2, and div2 is as built. The testbench copy
    connects clk and clkb to phase_gen. Three nominal trials at typical set the details.
    With one inverter on each parity line (a4) the odd pulses came out 6 ps narrower than
    the even ones, buffering the windows with two inverters (a4b) made that 20 ps, and a
    third of the pair-gate resistance (a4d) gave 277 to 289 ps with no gap. In a4c the resistors
    are those of A2, and in a4e they are 2.1 µm wide, the mux pass gates are three times
    and the phase gates twice the original width. Runs build/helper_phase/a4c/run and
    build/helper_phase/a4e/run.

Results
-------

The six-sample columns give the range over the six samples, and the nominal column the
run without mismatch at typical. Power is the phase_gen testbench's supply power at
typical without mismatch. Figures in bold miss their row.

.. list-table:: Phase rows in the six samples at typical, schematic cells with the extracted bank
   :header-rows: 1

   * - Attempt
     - Worst skew (ps)
     - Narrowest pulse (ps)
     - Width spread (ps)
     - Least gap (ps)
     - Nominal at typical
     - Power (mW)
     - Verdict
   * - As built
     - **5.2 to 9.2**
     - **241.5** to 253.6
     - **15.5 to 29.8**
     - **10.7** to 22.0
     - 259.1 to 260.2 ps, spread 1.1 ps
     - 6.66
     - misses four rows
   * - A1
     - **4.5 to 10.5**
     - **232.7 to 237.9**
     - **9.6 to 21.0**
     - 30.4 to 39.3
     - **243.0** to 243.9 ps
     - 6.97
     - fails, and breaks the nominal width
   * - A2
     - **4.7 to 8.1**
     - **248.2** to 255.0
     - **9.5 to 18.3**
     - 18.6 to 24.1
     - 257.4 to 259.7 ps, spread 2.3 ps
     - 11.20
     - fails three rows
   * - A3
     - **2.7 to 7.8**
     - **209.8 to 215.2**
     - **8.1 to 14.3**
     - 60.1 to 65.7
     - **218.4** to 219.3 ps
     - 12.87
     - fails three rows and the nominal width
   * - A4 (a4c)
     - 2.8 to 4.3
     - **236.6 to 240.5**
     - **7.0 to 12.5**
     - 35.9 to 41.3
     - **240.7** to 246.8 ps, spread **6.1** ps
     - 13.08
     - fails two rows and the nominal width
   * - A4 (a4e)
     - 3.1 to 4.2
     - 255.4 to 259.6
     - **7.6 to 13.7**
     - 16.7 to 21.8
     - 259.7 to 266.2 ps, spread **6.5** ps
     - 13.95
     - fails the spread, and the slow corners

Only a4e went on to the other corners (``--corner slow_cold,slow_hot,fast_cold --samples
0``, run build/helper_phase/a4e/corners). At slow_cold and slow_hot the measurement stops
because swin1 has no whole pulse. The odd windows open through their i4-family enable
only half a slot before the slot, and at ss the second divider and the phase gate slow
down more than the clock path, so the window opens after the pulse has started and cuts
it. The same late window makes every odd pulse 4.5 ps narrower than the even ones at
typical without mismatch (3.5 ps in the NOR and 1 ps in the driver), which is the
nominal spread of 6.5 ps. At fast_cold the rows hold (272.2 to 272.9 ps, gap 15.4 ps,
skew 0.6 ps), but the testbench draws 17.6 mW.

Why the spread is not met
-------------------------

With the edges taken from clk and clkb (a4e), skew, narrowest pulse and gap meet their
rows in all six samples at typical, because the divider and the phase and mux gates no
longer time any edge. The spread stays at 7.6 to 13.7 ps. Its shares in a4e are:

- clk high against clkb high, from the two halves of the clock receiver: 1.9 ps. The two
  parities need two timing references, so this error is common to all even against all
  odd pulses.
- output NOR: 1.8 ps, of which 1.65 ps is the nominal odd-window offset above.
- driver: 1.4 ps (0.6 ps nominal).
- pair gates and pulse inverters: 0.6 and 0.9 ps, common to one parity.
- the bank's last stage: 0.5 ps.

Device area alone does not close the row. Three times the gate area ahead of the bank
(A2) lowered the combined share of those stages from 4.5 to 3.2 ps, 1.4 times rather
than the 1.7 times of the square-root law, in part because the wire loads and the bank's
input did not grow with it. Reaching 1.1 ps would take 16 times the
area by the square-root law and about 80 times at the slope that A2 showed. A2 paid
4.5 mW for two more multiples of area, about 2.3 mW for each, so 16 times the area would
put the supply near 40 mW against the 15 mW row.

The retimed outputs of A4 are the cheaper route, but a4e already draws 14.0 mW at
typical and 17.6 mW at fast_cold, against 11.2 mW for A2 with the same drivers. Each of
its two parity lines switches at 1735.68 MHz into eight NORs. Closing the spread from
there needs three changes, none of which we have tried:

- Windows that open a full slot ahead for the odd phases as well (a second enable set
  from div4, or three-slot windows). This removes the nominal offset and the
  slow-corner failure.
- One clock receiver whose clk and clkb high times agree within about 0.5 ps in every
  sample, for example clkb made from clk by one large inverter. The skew between the
  parities must then be matched instead.
- Driver mismatch halved, which at the present taper means four times the driver's
  area again, with its power.

The supply row allows 15 mW (read in the quiet testbench), and the phase_gen testbench
already draws 17.6 mW with a4e at fast_cold, so the last two items need power recovered
elsewhere, for example in the parity lines' fan-out.
