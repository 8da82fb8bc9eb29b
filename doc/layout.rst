Bank layout
===========

The bank is drawn by layout/bank.tcl, a Magic script that places the kit's own
device generators (sg13g2::cap_cmim_draw, sg13g2::sg13_lv_nmos_draw and
sg13g2::sg13_lv_pmos_draw, the MOS with conn_gates 1 and guard 1) and draws the
routing as plain rectangles and via bands. ``make layout`` writes
build/layout/bank.gds. signoff/bank.toml checks it with the kit's KLayout deck
and netgen and holds the path spread row.

.. image:: bank_layout.png

Floorplan
---------

The capacitor array sits in the middle. The input set is a row of eight slots
under the left half of the array, on the rx bus, and the output set is the same
row turned by 180 degrees above the right half, on the vx bus. The layout is
point-symmetric about the array's centre, so every path sees the same geometry
from rx and from vx.

Each slot holds, from the array outward:

- the switch (30 fingers of 5 µm), its path side on Metal3 fingers to the north
  and its rx side on Metal3 fingers to the south, each stacked up to TopMetal2;
  each Metal3 finger covers only the half of its strip that faces its own
  collector, so the two sides never run side by side on Metal3;
- the rx bus on TopMetal2, 20 µm wide;
- the last stage (nmos of 4 fingers, pmos of 8 fingers), whose output reaches
  the switch gate on a Metal2 route of the same shape in every slot;
- the vss rail on Metal5 and the vdd rail on Metal4, full width, joined to the
  other side's rails around the array;
- the gin or gout pin on Metal2.

Gate routes are copies of one route, so they are equal in length for every
path. The switch and the nmos guard rings tie to vss and the pmos ring to vdd.
The bottom plates are on vss as well (section Bank ground).

Centroid arrangement
--------------------

The array has 16 columns and 11 rows of 30 x 30 µm units at a 34 µm pitch.
Path k owns columns k and 15 - k, so its 22 units are mirrored about the
array's centre and every path has the same centroid. The kit has no gradient
model, so the path spread row cannot see the benefit of the centroid, only the
symmetry of the routes.

Every column carries a TopMetal2 strap, 20 µm wide, with TopVia2 down to each
unit's top plate. The straps run past the array on both sides as drops of the
same length, whether or not a switch hangs on them. Below and above the array a
channel holds eight TopMetal1 join tracks, 30 µm wide and each spanning the
whole array, and track k joins the two columns of path k. The top-plate route
of every path is therefore two straps, two full-width tracks and two drops,
equal in length for every path.

The bottom plates are joined on Metal5 in the gaps between units and leave on
20 µm straps to a Metal5 bus on each side of the array. Both buses run on to
the vss rails of the two sides. The gaps keep Metal5 outside the MIM under 30 µm wide, so no slits
are needed.

Dummies
-------

A ring of 58 dummy positions surrounds the array, so every active unit has a
plate on each of its four sides at the same pitch. The dummies are Metal5 and
TopMetal1 plates of 29 x 29 µm, joined by TopVia1 and tied to the bottom plates, with no
MIM. The bank's own units already take 158,400 µm² of the 174,800 µm² that the
kit's MIM.gR rule allows on the chip. Full MIM dummies would add 52,200 µm² and
break that rule, and small MIM dummies would not give the edge units the same
neighbour as the inner ones. The plates are kept under 30 µm so that neither
metal needs slits.

Bank ground
-----------

The isolation is a cancellation at rx, so it depends on where the bank's
parasitic currents return. Magic ties the substrate to vss. In the first drawing
the bottom plates were a net of their own (gnd_bank, on four down-bonds), and
the capacitance of the Metal5 plates and of each path's join tracks went to the
substrate, on another ground 280 µm away at the switch guard rings. We tried
two ways of giving the bank one RF ground, on copies of the benches and of the
extracted netlist, with sparams_tx at typical (extracted bank, 10 ps step, the
ring's board values of the first drawing). The package had 1 nH bonds at vx and
rx with mutual coupling in every case but the first two.

.. list-table::
   :header-rows: 1

   * - Case
     - Isolation (dB)
   * - first drawing, gnd_bank on four down-bonds, vss on two, no RF bonds
     - 29.07
   * - one die ground, bottom plates on vss, six down-bonds, no RF bonds
     - 38.19
   * - one die ground, six down-bonds
     - 34.24
   * - one die ground, ten down-bonds
     - 34.17
   * - one die ground, six down-bonds, every bond 30% short, 30% long
     - 35.10, 33.18
   * - gnd_bank with a Metal5 shield under the channels (paths' capacitance on
       gnd_bank, 4.2 pF from gnd_bank to vss, the plates' 2.2 pF and an estimated
       2.0 pF for the shield at 7.1 aF/µm²), gnd_bank on four down-bonds,
       vss on six
     - 32.94
   * - as above, every bond 30% short, 30% long
     - 34.08, 34.10
   * - as above, vss on two down-bonds
     - no figure, the feedthrough b0 at tx did not settle (3.3e-5 V between
       the quiet windows)
   * - first drawing with RF bonds
     - no figure, b0 at tx did not settle (7.2e-5 V)

The clock feedthrough at the board's Rx port (quiet, typical, worst at
8 x 433.92 MHz) read -36.0 dBm with one die ground on six down-bonds and
-39.4 dBm with the shielded gnd_bank on four and vss on six, both with the end
inductors of the ring shortened by the bond, a variant that was not kept. The
figures of the 30% cases of the one-ground rows were read from the run's
waveforms with the measurement code that judges settling on the printed terms
alone, because the code of that day also judged the image term at rx, which
moved by 2.2e-4 against 2.0e-4.

We chose one die ground. It gives the best isolation, and the extraction needs no
shield capacitance that the layout would have to be trusted for, since every
capacitance that Magic puts on the substrate now lands on the plates' own net.
More down-bonds than six bought nothing once the RF bonds were in, because the
remaining error is the ring's, not the ground's. The split ground keeps 3.5 dB
less clock at Rx, which the dummy-switch cancellation planned for the rx
switches must make up in any case. The detector's reference moves to a ground
pad and down-bond of its own (gnd_det), because the bank's return current now
flows in vss.

In the drawing, the two Metal5 return buses beside the array run on to the vss
rails at both ends, and the gnd_bank pin is gone. The extracted netlist shows
where the array's and the channels' capacitance lands.

.. list-table::
   :header-rows: 1

   * - Capacitance (extracted, merged)
     - First drawing
     - One die ground
   * - bottom plates to substrate (vss)
     - 2227 fF
     - none, one net
   * - path 0 to vss / to the bottom plates
     - 286.1 / 234.4 fF
     - 520.5 fF, all on the plates' net
   * - paths 1 to 6 to vss / to the bottom plates
     - 263.5 / 186.0 fF
     - 449.5 fF, all on the plates' net
   * - path 7 to vss / to the bottom plates
     - 289.6 / 186.0 fF
     - 475.6 fF, all on the plates' net
   * - every capacitor of the netlist
     - 11.18 pF
     - 8.95 pF

Route resistance
----------------

Extraction is capacitance only, so the resistance of the routes is computed by
hand from the drawn widths. The sheet resistances are the typical values of the
kit's Magic extraction rules (ihp-sg13g2 extract style): 18 mΩ/sq for TopMetal1
and 11 mΩ/sq for TopMetal2.

The path is fed from its switch through the near column's drop (309 µm to the
first unit) and reaches the far column through the join tracks of both
channels in parallel. The bus segment runs from the rx pin at the west end of
the bus to the slot, and the vx side is the same by symmetry. We take the
resistance of a path as the bus segment plus the series resistance that the
two half-banks present together, (R_near + R_far) / 4 for two equal halves at
low ωRC, where each half includes a third of its column strap for the
distributed load.

.. list-table::
   :header-rows: 1

   * - Path
     - Bus (Ω)
     - Near half (Ω)
     - Join track (Ω)
     - Far half (Ω)
     - Path (Ω)
     - Far half through the near channel alone (Ω)
   * - 0
     - 0.004
     - 0.232
     - 0.306
     - 0.318
     - 0.141
     - 0.538
   * - 1
     - 0.023
     - 0.232
     - 0.265
     - 0.304
     - 0.157
     - 0.497
   * - 2
     - 0.041
     - 0.232
     - 0.224
     - 0.290
     - 0.172
     - 0.457
   * - 3
     - 0.060
     - 0.232
     - 0.184
     - 0.275
     - 0.187
     - 0.416
   * - 4
     - 0.079
     - 0.232
     - 0.143
     - 0.259
     - 0.201
     - 0.375
   * - 5
     - 0.097
     - 0.232
     - 0.102
     - 0.241
     - 0.216
     - 0.334
   * - 6
     - 0.116
     - 0.232
     - 0.061
     - 0.222
     - 0.230
     - 0.293
   * - 7
     - 0.135
     - 0.232
     - 0.020
     - 0.201
     - 0.243
     - 0.253

Every path stays under 0.5 Ω, against a switch Ron of about 4 Ω. The last
column shows the far half of paths 0 and 1 above 0.5 Ω if only the near
channel's track fed it, which is why both channels carry a join track.

The via stacks are not in the table. Each switch side passes 165 Via3, 165
Via4, 57 TopVia1 and 24 TopVia2 cuts, about 0.20 Ω at the extraction rules'
9 Ω, 9 Ω, 2.2 Ω and 1.1 Ω a cut.

Path spread
-----------

benches/bank_paths.sp drives rx (then vx) with an AC source at 433.92 MHz and
closes one switch at a time. The path's capacitance is the imaginary part of
the admittance over ω, less the reading with every switch open, so it includes
the switch Ron in series. The row is the largest less the smallest of the
eight, over their mean. Its limit is the specification's own budget for the
bank: 0.5% of path capacitance is our estimate for an image term from
capacitance alone near 45 dB below the direct term, well inside the 35 dB
limit, and for a change of isolation well under 1 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean path (pF)
     - Spread (%)
   * - typical
     - 27.77
     - 0.142
   * - slow_hot
     - 26.63
     - 0.093
   * - slow_cold
     - 28.55
     - 0.112
   * - fast_cold
     - 26.50
     - 0.176

The figures are from the merged extracted netlist (the per-finger netlist of an
earlier cut gave the same spread within 0.001 percentage points). The rx and vx readings agree to the printed
digits, as the point symmetry predicts.

Extracted netlist
-----------------

Magic extracts every finger as a device of its own (672 fingers for the 48
transistors). layout/merge_fingers.py gives each transistor back as one kit
device with its total width and ng, sums the junction areas and perimeters per
net, and keeps every capacitor that Magic wrote. ``make extracted`` runs
``signoff extract`` and the merge, and signoff/bank.toml names the result as
the bank's extracted netlist. Note that merged fingers take one w and l draw
per transistor in a mismatch run, where the per-finger netlist takes one per
finger.

Back in the ring
----------------

With the first drawing the chip capacitance at the pins (pin_cap, typical) was
1.270 pF at vx and 1.312 pF at rx, against 0.897 pF and 0.938 pF for the
schematic without its wire estimates, and the ring's board capacitors were
re-centred on it. With one die ground and the RF bonds in place, pin_cap reads
1.281 pF at vx and 1.324 pF at rx from the board through the bond (clean-clone
CI of commit 049cec9), and the ring absorbs those figures.

The per-finger netlist roughly triples the CPU time of an S-parameter run,
while the merged one costs about the same as the schematic:

.. list-table::
   :header-rows: 1

   * - sparams_tx at typical, no mismatch
     - CPU time (user)
   * - schematic bank
     - 658 s
   * - extracted bank, merged fingers
     - 559 to 745 s
   * - extracted bank, one device a finger
     - not finished when signoff stopped it at 30 minutes (1651 s)

The machine was shared with other runs, so these are upper figures.
