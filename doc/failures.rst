Design failures
===============

Failures met while building the circuit and its benches, each with its cause and the fix.

Co-simulated controller lost on reset
-------------------------------------

The first S-parameter bench ran the cosine drive, then ``alterparam`` and ``reset`` for
the sine drive. After the reset the d_cosim instance came back with no ports
("mismatched XSPICE/co-simulator input counts: 3/0"), so the controller stopped driving
the circuit. Icarus cannot be restarted inside one ngspice process. Both drives now run
in one transient: no drive, then a cosine drive, then a sine drive, each read after it
has settled.

XSPICE devices slow the whole circuit
-------------------------------------

Any XSPICE device makes ngspice lower its truncation-error tolerance (trtol) from 7 to 1
for the whole circuit, which gave about 50% more timepoints. Every bench with the
co-simulated controller sets ``xtrtol=7`` before the transient. The controller's state
start times moved by at most 3 ps.

Passive dwell two cycles long
-----------------------------

The dwell counter first ran while the reset synchroniser was still filling, so the
passive state lasted DWELL plus two cycles and the return to passive fell after the end
of the test_mode run. The counter now waits while the synchroniser fills. DWELL must be
larger than 2.

Tight tolerance made the assembly too slow
------------------------------------------

With reltol = 1e-4 the whole circulator ran at about 7.5 CPU-s per simulated ns, so one
S-parameter corner took 17 CPU-min. With the default reltol the port waves at typical
agreed with the tight run to within 0.1% (S21 0.848, S31 0.0187 in both), at about
5 CPU-s per ns. The benches use the default with gear integration.

Dividers started late
---------------------

A latch with both sides equal is a valid operating point, and without a start state the
second divider began dividing about 7 ns late at typical. Every bench now starts the
dividers (and the load replica in phase_gen) from one consistent state with ``.ic``.

Pulse width moved with the stagger code
---------------------------------------

The first select cell was NAND2s into a NAND3, and the stack position of the selected
branch changed the pulse width with the stagger (251 to 261 ps). Three parallel pass gates
with decoded selects replaced it, so every stagger passes through an identical path.

Even and odd phases of unequal width
------------------------------------

Each phase was first one NAND3 with the enable at the bottom of the stack. The enables
switch one or two slots before the pulse, differently for even and odd phases, which
changed the stack charge and the load on i8 against q8. Even and odd widths differed by
4 ps at slow_hot. The phase gates are now pair gates followed by enable gates.

q8 early against i8
-------------------

With no load of its own, q8 switched 4 to 5 ps before i8, which carries the second
divider. A replica of div2 clocked by q8 and q8b now loads q8 equally, and the two agree
within 0.03 ps.

Non-overlap gap from sizing alone
---------------------------------

A weak pair-gate stack gave a 36 ps gap at typical but 84 ps at slow_hot (204 ps
pulses). A 1.3 kOhm rppd resistor in each pair gate now sets most of the gap, because an
RC delay moves less over corners than a weak stack. The gap is 22 to 30 ps at every
corner.

Phase nodes too heavily loaded
------------------------------

The first sizing had a fan-out near 7 at each phase node. At slow_hot the pulses never
reached full swing and no switch closed. The cells were resized to a fan-out of about 3.

Detector bias rang after an RF step
-----------------------------------

One bias reference fed both the detector's core gate and its follower sink. The RF step
on out coupled through the sink's gate-drain capacitance into the core bias, and out
undershot by 8% with a 46 ns ring. The core and the sink now have references of their
own.

Detector gate bias recovered slowly
-----------------------------------

With about 100 kOhm from the bias to the gate (a 10 ns time constant), the gate's DC level
moved by about 1 mV at each RF level change and took tens of ns to return. The resistor
is now 5.6 kOhm, about 2 ns with the coupling capacitor.

RF rectified in the bias diode
------------------------------

RF leaking through the gate resistor into the bias diode lowered the gate bias by up to
3.6 mV and cut the gain. The diode is now an 8:1 replica of the detecting device, which
lowers its impedance.

Detector leakage with en low
----------------------------

An inner node floated at 0.15 V with en low, so the wide output follower leaked 0.4 to
0.5 uA. A pull-down on that node holds it at vss.

rhigh spread
------------

The ±25% corner spread of rhigh slowed the detector's settling at slow_cold and widened
its current spread. Every detector resistor is rppd (±10%).

Mirror headroom
---------------

Raising the gain resistor above 22 kOhm lifted the mirror output to 1.07 V and put its
device into triode, so the gain fell instead of rising. The resistor stays at 22 kOhm.

Slow detector start at slow_cold
--------------------------------

The first mirror (4/0.26 um) took about 5 ns to come up from off, and the first reading
after en was 2.4 mV low. A 2/0.13 to 8/0.13 um mirror brought the error to 0.27 mV, at
the cost of about 20% of the gain. The remaining error was above the 0.1 mV steadiness
target. With the Tx-off readings of the two-pass test mode the first reading after en is
no longer used, and the readings that the screen compares move by at most 0.3 uV between
the passes (detector bench, pass_drift_mv, four corners).

Normal-mode code counted as a test state
----------------------------------------

At slow_hot and slow_cold the clockwise code of normal mode stood for about 1.25 ns after
test rose, until the controller took test at its next clock, and the test_mode post
script counted it as the first state, so every state after it was out of order
(mode_errors = 4). The script now lets the normal-mode code stand for up to one i4 period
after test rises. A code that stands longer is still counted as an error.

Phases overlapped when read at the switch threshold
---------------------------------------------------

The pulse widths and gaps were read at vdd/2. The switch-gate edges take about 45 ps, so
at the switch's threshold less 0.1 V each pulse is 21 to 27 ps wider, and the first phase
generator overlapped at typical (gap -2.4 ps) and nearly at slow_hot (2.9 ps). The
phase_gen bench now finds the threshold from a replica switch at each corner, and the pair
gates were re-centred with a 6 um stack and an rsil resistor in series with the rppd.

Longer rppd alone widened the corner spread
-------------------------------------------

Lengthening only the pair gates' rppd narrowed the pulses at slow_cold 2.8 times faster
than at typical (187 ps against 260 ps), because the weak 3 um stack and the pair
inverter's PMOS trip point slow down most at ss and -40 C. A stronger stack evened out the
process corners, and the rsil in series, whose resistance rises 0.31 %/K, cancels most of
the remaining difference between hot and cold.

Package resonance skewed the first stagger
------------------------------------------

With the package model, the die supply rang at about 220 MHz for some 10 ns after the
clocks started, and the phase_gen bench read a stagger error of -4.6 ps at typical in
its first stagger (against 0.01 ps with an ideal supply). The damped part of the
decoupling was doubled to 508 pF behind its 1.3 ohm, which halves the peak supply
impedance (Q about 2.5), and the first stagger is held 3.2 periods longer before it is
read.

Stagger glitch counted as a state
---------------------------------

Through the package the two stagger buffers switch a few tens of ps apart, so a 01 to 10
change showed 00 briefly and the phase_gen post script found the reciprocal stagger
twice. A code held for less than 100 ps is now taken as a change, not a stagger.

Isolation moved with the time step
----------------------------------

A 25 ps maximum step in sparams_tx took hardly fewer points than 10 ps (15,700 against
17,100) and moved the isolation at typical by 6 dB (55.7 dB at 5 ps, 53.9 dB at 10 ps,
49.9 dB at 25 ps), with the losses within 0.015 dB. The S-parameter benches, quiet and
test_mode use 10 ps, which takes 40% fewer points than 5 ps.

Feedthrough b0 not settled, and the 16th harmonic in the fit
--------------------------------------------------------------

With the b0 reading checked over two windows like the drives, b0 at tx and rx still
moved by 0.9 of the allowance at 28 ns, because the bank's slow mode (about 6.5 ns) was
still decaying from the clock start. rx also carries about 17 mV at 16 x 433.92 MHz, which
the fit of harmonics 1 to 8 did not hold and which leaked into the fundamental through
the trend terms (isolation 51.2 dB against 48.3 dB with 32 harmonics). The drives now
start at 37 ns and the fit holds 32 harmonics.

Screen floor from the N-path sidebands
--------------------------------------

The first two-pass test_mode run at typical (schematic bank, 55 dB of isolation in
sparams_tx) read a screen of 0.032, which implies 21.6 dB. In the clockwise state the Tx
drive leaves 3.7 mV at 7 x 433.92 MHz and 3.2 mV at 9 x 433.92 MHz at rx, the commutation's
sidebands of the Tx current, and the detector squares them. They vanish with the Tx drive
off, so R0 cannot remove them. The detector bench with those two tones added moved its
reading by 0.89 mV, about half of the 1.75 mV that the clockwise reading gained. A 3.3 kOhm
series resistor at the detector's input, meant as a 1 GHz low-pass, halved the gain K
(59 to 30 at typical, 42 to 20 at slow_hot), because the input is resistive at 433.92 MHz
through the 5.6 kOhm bias resistor, so it was taken out again. The floor stays, and the
screen limit stays open.

Single parts could not be degraded to 20 dB
-------------------------------------------

For the screen calibration, one path keeping 1 of its 22 MIM units, one switch of 15 um
and one output-set last stage loaded with 1 to 2.7 pF all left the isolation at 43.7 to
52.7 dB. A dead path pushes the ring towards its passive state (about 29 dB) and not
below it. Degrading every path reached 22.9 to 32.8 dB at best. No 19 dB or 21 dB part
exists yet, so the limit could not be set.

MIM ground plane too wide
-------------------------

A solid Metal5 plane under the array's bottom plates broke the slit rule (Slt.c.M5) where
it ran more than 30 um wide outside the MIM. The dummies are 29 um plates, and Metal5
fills only the gaps between units, leaving on 20 um straps.

Layout rule faults at the switch
--------------------------------

The gate bar started 0.1 um past the generator's gate-contact tabs and left a notch
(M2.b), TopMetal1 enclosed TopVia1 too little in the stacked via bands (TV1.d), and the
switch's vss tab came 0.19 um from the rx stack (M4.b). The bar now starts at the last
tab's edge, every metal grows 0.45 um around its contacts, and the tab moved out 0.5 um.

Drain and source fingers side by side
-------------------------------------

The switch's drain and source Metal3 fingers first ran side by side along the whole strip
and coupled rx to the path by 75 fF a switch. Each finger now covers only its own half of
the strip, which brings it to 45 fF.

Extracted bank lost 20 dB of isolation
--------------------------------------

On the same tree at typical, sparams_tx gave 48.2 dB of isolation with the schematic bank
and 28.5 dB with the extracted one. Runs with one class of Magic's capacitors removed at a
time point at the coupling into vss: without the 2.2 pF from the bottom plates to the
substrate the isolation came back to 34.3 dB, and without the 263 fF from each path to
vss to 33.7 dB. Path-to-path and path-to-pin coupling moved it by under 1 dB. The bottom
plates must not tap the substrate, which would short gnd_bank to vss, so this stayed open in
signoff/pending until the bank was given one die ground: the bottom plates now share vss,
where Magic's substrate capacitance lands (doc/layout.rst, section Bank ground).

Harmonic transfer converged slowly on ideal switches
----------------------------------------------------

The error model first solved the bank as a conversion matrix over harmonics of 433.92 MHz.
With ideal switches (0.5 ohm on, rectangular 12.5% windows) and eight paths, S21 came to 0.43
with 20 harmonics, 0.61 with 40 and 0.82 with 160, against the 0.94 that the finite-N theory
gives, because the rectangular conductance has Fourier terms that fall only as 1/m. The model
now integrates one period in time (second-order Gear, Floquet boundary), which gives 0.940
from 1024 steps on. The harmonic form stays for the noise estimate, where the real gate edges
make it converge (S32 within 0.01 dB between 40 and 60 harmonics).

Noise estimate took the wrong source
------------------------------------

The first noise estimate gave 16 dB from Ant to Rx for a 1.6 dB loss. It identified the Ant
source as any branch from ant to ground, so the ring's capacitor at ant (with its Q of 200
resistor) stood in for the 50 ohm source. The port terminations are now kept by identity, and
the estimate is 1.5 dB.

Controller clock pins on i4
---------------------------

With the gate-level controller's 18 clock pins directly on i4, the div2_margin bench at 1.3
times the clock gave 7.6 degrees of quadrature error in the 433.92 MHz divider at slow_cold,
against 0.45 with one buffer input as the load. The controller now takes its clock through
one sg13g2_buf_2, as the flow's clock tree does. The first version of that buffer had its
pins swapped and drove i4 from an undriven net (5.2 degrees and 94% swing), and the bench
caught it. Connected right, the error is 0.46 to 0.50 degrees.

Phase timing under mismatch
---------------------------

In the six fixed samples the switch-gate pulses spread by up to 29.8 ps against 5 ps, with
9.2 ps of skew. No block dominates the error (doc/phase_mismatch.rst). Five attempts on
copies of the schematics failed: single-finger instances changed nothing, three times the
gate area cut the error only 1.4 times for 4.5 mW, retiming the outputs with the pair
gates narrowed the pulses to 218 ps, and taking the edges from clk and clkb met skew, width
and gap but left 7.6 to 13.7 ps of spread, cut a pulse at the slow corners and drew
17.6 mW at fast_cold. None was adopted, and the four rows stay in signoff/pending.

Feedthrough at Rx not settled at fast_cold
------------------------------------------

When quiet first read the clock feedthrough at Rx as well as at Ant, the clean-clone CI
of commit b0a2866 failed at fast_cold: the first harmonic at rx moved by 14 uV between the
two windows, above its 10 uV floor, which voided the feedthrough and droop rows there. That
harmonic falls by half every two periods after run rises (the bank's slow mode), and the
run ended 37 ns after it. quiet now runs to 59.3 ns, and the same check passed at every
corner.

RF bonds moved the cancellation at rx
-------------------------------------

With one die ground on six down-bonds the isolation was 38.2 dB at typical, and 1 nH bond
wires at vx and rx took it to 34.2 dB and the Tx to Ant loss up by 0.26 dB. More ground
bonds bought nothing (34.2 dB with ten). Taking the bond's inductance out of the end
inductors L1 and L3, the usual way to absorb a series element into a λ/4 section, made it
worse (31.2 dB), because the board capacitor then sits 1 nH away from the die. One transistor
run for each of L1, L3 and the two end capacitors gave the complex change of S31, and the
error model reproduced those changes within a few percent. The model then placed the null
over the corners and the bond tolerance at L1 1 nH longer and the vx board capacitor 0.8 pF
smaller, which gave 41.6 to 54.2 dB over the four corners on transistors, the null at
typical. Predicting each corner from its transistor S31 and the model's sensitivities then
showed that 0.7 pF less on the vx board capacitor balances the corners, and the transistors
gave 44.7 to 48.5 dB there, within 0.1 dB of the prediction.

Deep null exposed the 10 ps step
--------------------------------

With the ring re-centred, S31 fell to about 0.002 to 0.008, and the settling allowance of
S at rx (2% of S plus 2e-4) shrank with it. At 10 ps the run at fast_cold was voided because
the feedthrough b0 at Ant wandered by 1e-5 V between the quiet windows, and quiet at typical
because the second harmonic at Rx did, both without decaying. At 5 ps the same b0 fell
smoothly from 3.7e-6 to 3.4e-7 V over the same windows, so the wander was the step's own
numerical noise. The 10 ps step also read the isolation 1.0 dB low at 54 dB. The S-parameter
benches and quiet run at 5 ps. The drives of sparams_tx are four periods longer each and
those of sparams_ant two, because at slow_hot S at rx still moved by 6.4e-4 against
3.6e-4 at the old length, and S at tx for an Ant drive by 2.6e-3 against 2.4e-3 at
slow_cold.

Pulse widths moved with the one die ground
------------------------------------------

With the bank's bottom plates on vss, the switch-gate pulses in the phase_gen bench came out
1.5 ps wider at typical and 2 ps narrower at the slow corners, so the narrowest read 249.5 ps
at slow_cold against 250 ps, and the widest of the six samples 276.2 ps against 275 ps. The
package's bonds, their coupling and the RF bonds between the bank and its terminations moved
the slow_cold width by under 0.2 ps in copies of the bench, so the change comes with the
bank's ground. The pair gates' gap resistor went from 3.6 to 3.53 um of rppd, which brings
the four corners to 251.9 to 262.8 ps and the gaps to 25.4 ps or more. The widest pulse of
the six samples then reads 277.4 ps. No length meets both rows, because the mismatch spread
(15 to 30 ps, doc/phase_mismatch.rst) is as wide as the window, so the mismatch row joins the
other four in signoff/pending.
