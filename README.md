# nonreciprocal-ring

nonreciprocal-ring is a magnet-free three-port circulator for the shared antenna of a
433.92 MHz full-duplex ISM transceiver, on IHP SG13G2. An eight-path bank of cap_cmim
capacitors is commutated by an input set of switches at rx and an output set at vx, with
the output set clocked a quarter period (two of eight phases) after the input set. At
433.92 MHz the bank then acts as a gyrator, and it closes a lumped 3λ/4 ring of three
C-L-C sections on the board. Rx sits beside the bank, where a Tx drive cancels, so the
switches see almost no Tx swing. Flipping the stagger reverses circulation, and a test
mode lets a production tester screen the isolation with DC readings. The bank is drawn
(layout/bank.tcl, doc/layout.rst). Its bottom plates share vss, the one die ground, with
the switch bodies, and the detector's reference has a ground pad of its own.

```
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
```

## Results

Every figure below comes from the whole `signoff run` of .ci/run on a clean clone of
commit 049cec9 (verdict SIGNOFF OPEN for the circulator, with everything that failed on the
pending list, and SIGNOFF PASS for the bank). The bank is the extracted layout, with its
fingers merged back to one device each and its bottom plates on vss, the one die ground. The
other cells are schematics, the controller runs as kit standard cells in quiet and phase_gen
and is co-simulated from its RTL elsewhere, the supply and the RF pads come through the
package with its bonds and their mutual coupling, and the drive is -10 dBm. The mismatch rows
take the six fixed samples at typical. The datasheet is doc/datasheet.rst.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Tx to Ant loss (dB), sparams_tx | at most 3.5 | 1.98 | 2.73 | 2.48 | 1.78 |
| Ant to Rx loss (dB), sparams_ant | at most 4.0 | 1.19 | 1.05 | 1.08 | 1.21 |
| Tx to Rx isolation (dB), sparams_tx | at least 20 | 47.3 | 45.9 | 49.2 | 44.1 |
| Isolation, worst of six mismatch samples (dB) | at least 18 | 43.8 | | | |
| Image at Ant below direct, worst of six samples (dB) | at least 35 | 47.9 | | | |
| Clock feedthrough at Ant, worst harmonic (dBm), quiet | at most -45 | -78.2 | -79.3 | -80.2 | -74.9 |
| Detector step, reciprocal less clockwise (mV), test_mode | at least 10 | 64.0 | 32.2 | 56.8 | 94.4 |
| Supply power, circulating, controller as gates (mW), quiet | at most 15 | 6.55 | 5.04 | 5.07 | 8.36 |
| Isolation, stretch (dB) | at least 30 | 47.3 | | | |
| Circulation, Ant over Rx for a Tx drive (dB), sparams_tx | at least 15 | 45.3 | 43.2 | 46.8 | 42.3 |
| Reversal, Rx counter-clockwise over clockwise (dB), test_mode | at least 15 | 35.6 | 33.5 | 36.4 | 37.3 |
| Isolation from the error model at typical (dB), model | at least 20, within 2 of sparams_tx | 46.15 (1.14 under) | | | |
| Self-checking testbench failures, reset test unknown outputs, logic | 0, 0 | 0, 0 | | | |
| Controller slack at the slow and fast Liberty corners, 5% derate (ns), flow | at least 0 | 0.247, 0.075 | | | |
| Controller route violations, flow | 0 | 0 | | | |
| Isolation, the plan's budget (dB) (own row), sparams_tx | at least 35 | 47.3 | 45.9 | 49.2 | 44.1 |
| Isolation, the plan's budget, six samples (dB) (own row) | at least 35 | 43.8 to 52.7 | | | |
| Screen (own row), test_mode | at most 0.027 | **0.121** | **0.267** | **0.245** | **0.101** |
| Mode sequence errors (own row), test_mode | 0 | 0 | 0 | 0 | 0 |
| Supply droop (mV) (own row), quiet | at most 20 | 3.68 | 3.48 | 3.33 | 4.52 |
| Chip capacitance at vx, rx against the ring (%) (own rows), pin_cap | within 2 | 0.004, -0.025 | | | |
| Detector gain K (1/V²) (own row), detector | at least 30 | 59.0 | 41.8 | 68.0 | 85.3 |
| Detector block step, 46 against 3.5 mV peak (mV) (own row) | at least 10 | 61.3 | 43.5 | 70.7 | 88.6 |
| Detector drift between the two passes (mV) (own row) | within 0.1 | 0.0000 | 0.0001 | 0.0003 | 0.0000 |
| Worst stagger error at the switch gates (ps) (own row), phase_gen | at most 5 typical, 10 | 0.82 | 3.81 | 4.20 | 0.38 |
| Switch-gate pulse width (ps) (own row), phase_gen | 250 to 275 | 262.1 to 262.8 | 252.5 to 255.7 | 251.9 to 255.2 | 256.5 to 257.0 |
| Width spread (ps) (own row), phase_gen | at most 5 | 0.69 | 3.16 | 3.31 | 0.47 |
| Least gap between phases (ps) (own row), phase_gen | at least 13 | 25.4 | 33.2 | 33.9 | 31.2 |
| Worst stagger error, six samples (ps) (own row) | at most 5 | **9.22** | | | |
| Pulse width, six samples (ps) (own rows) | 250 to 275 | **244.0** to **277.4** | | | |
| Width spread, six samples (ps) (own row) | at most 5 | **30.2** | | | |
| Least gap, six samples (ps) (own row) | at least 13 | **8.0** | | | |
| Divide errors, swing and quadrature at 1.3 times the clock (own rows), div2_margin | 0, at least 90%, at most 4° | | 0, 99.7%, 0.47° | 0, 99.8%, 0.54° | |
| Path capacitance spread (%) (signoff/bank.toml) | at most 0.5 | 0.142 | 0.093 | 0.112 | 0.176 |

Phase timing is read at each corner's switch threshold less 0.1 V. Figures in bold miss their
limit and stand in signoff/pending with their causes. All four planted faults are caught: the
detector's enable polarity (detector_gain), the output set wired three phases late (the
model's isolation falls to 3.4 dB), the dwell counter compared one count early (logic
failures) and a missing drain via in the bank's layout (LVS).

The first drawing of the bank had its bottom plates on a ground of their own, and Magic put
their capacitance and the paths' on the substrate, which is vss, so the isolation was 29.1 dB
at typical. With one die ground, eight vss down-bonds and the ring re-centred on the RF bonds
it is 44.1 to 49.2 dB over the corners and 43.8 dB or more in the six samples, which meets the
plan's 35 dB budget and the stretch row (doc/layout.rst, section Bank ground). The bond sweep
holds 30 dB at every point that settled (`make bond-sweep`, doc/bond_sweep.rst). The clock
feedthrough at the Rx port, which has no row yet, is -36.0 dBm at typical and -32.7 dBm at
fast_cold, both at 8 × 433.92 MHz. The die's bounce is now 4 to 9% of that amplitude at
every corner, and the rest is the rx switches' direct charge injection (datasheet). The
screen reads 0.10 to 0.27, above its uncalibrated limit, because the detector also squares
the commutation's products of the Tx drive (see Test mode and the screen).

Beyond the locked corners, `make crossed-corners` ran each block's shortest bench once with
supply, temperature and passives crossed against the process on an earlier circuit
(doc/crossed_corners.rst, first drawing of the bank). The phase generator missed its width and
gap rows there (285 ps with a 2.8 ps gap on ss with bcs passives, 240 ps on ff with wcs
passives), which stands in signoff/pending. It has not been rerun on this circuit.

### Merged fingers against the schematic

Magic extracts each of the bank's 30-finger switches as 30 devices. Our netlist
(layout/merge_fingers.py) gives each transistor back as one kit device of ng fingers, as
the schematic has it, and keeps all of Magic's capacitance, so both draw w and l once per
transistor. We accept it on the image term, which the mismatch sets: over the six samples
at typical (`signoff sim signoff/circulator.toml sparams_tx --corner typical`, with and
without `--schematic`, on the tree of commit 9699943) the worst image must agree within
2 dB and its spread within a factor of 1.5.

| Bank | Isolation, nominal (dB) | Isolation, six samples (dB) | Image, six samples (dB) | Image sigma (dB) |
|---|---|---|---|---|
| schematic | 47.5 | 45.2 to 47.7 | 54.3 to 69.2 | 5.0 |
| extracted, merged | 29.1 | 28.8 to 29.5 | 54.9 to 66.9 | 5.6 |

The isolation itself does not agree, because the extracted capacitance sets it, not the
mismatch. Magic's own netlist with one device a finger was tried once at typical and did
not finish within signoff's 30 minutes, so it was not compared.

![Port voltages](doc/ports.png)

![Switch gates](doc/phases.png)

![Test mode](doc/test_mode.png)

The plots are made by `build/venv/bin/python doc/plots.py RUNS` from the typical runs of
phase_gen, sparams_tx and test_mode in the clean-clone CI of commit 049cec9 (extracted
bank). The layout is in doc/layout.rst.

## Ports

| Port | Direction | Function |
|---|---|---|
| clkp, clkn | in | differential 1735.68 MHz clock, 0 to vdd |
| dir | in | low: clockwise (Tx to Ant to Rx), high: counter-clockwise |
| test | in | high: test mode, stepping passive, reciprocal, clockwise, counter-clockwise |
| vx, rx | RF | the two RF pads, joined by the board ring (rx is the Rx port) |
| gnd_det | ground | the detector's reference, on a down-bond of its own, which carries no bank current |
| det | out | detector voltage, driven only in test mode |
| mode1, mode0 | out | state code: 00 passive, 11 reciprocal, 01 clockwise, 10 counter-clockwise |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |

## Test mode and the screen

With test high the controller steps passive, reciprocal, clockwise and counter-clockwise
and reports the state on mode1 and mode0 (DWELL = 16384 cycles of i4, 37.8 µs, in the
product). The tester takes a detector reading R in each clocked state with -10 dBm at Tx
and a reading R0 with the Tx drive off, each in a dwell of its own, and screens with

    screen = (R_clockwise - R0_clockwise) / (R_reciprocal - R0_reciprocal)

which cancels the detector's gain and offset and the switches' own feedthrough. The
test_mode bench builds the controller with DWELL = 16 and runs the sequence twice in one
transient, the first pass with the drive on and the second with it off, each reading
taken 11 periods into its dwell. It also prints screen_isolation_db, the isolation that the
screen implies from the reciprocal state's S31.

The screen is not usable yet. In the clockwise state the Tx drive leaves the
commutation's products at rx, which the square-law detector reads as well, and the Tx-off
reading cannot remove them. At the Rx port they are 9.2 mV at 7 x 433.92 MHz and 2.6 mV at
9 x at typical, and 8.9 to 12.6 mV and 2.3 to 4.6 mV over the corners, against a leak of
about 0.4 mV at 433.92 MHz (sparams_tx runs of the clean-clone CI of commit 049cec9, second
drive, less the no-drive reading). So a healthy part of 44 to 49 dB reads 0.10 to 0.27. No
part degraded on the chip has been taken to 19 or 21 dB on this circuit
(doc/screen_calibration.rst holds the first drawing's attempt), so the limit is not
calibrated. Both stand in signoff/pending, with the detector's low-pass that must come first.

## Error model

model/ solves the whole circulator at one corner as a periodically time-varying network:
the board ring, the package, the pads, the bank's extracted capacitance and its sixteen
switches, each the kit transistor's conductance and capacitance at the gate voltage that
the phase generator and drivers give it over one period (doc/model.rst). The command bench
`model` simulates those blocks at the corner through signoff, so no figure is typed in, and
CI runs it at typical.

| Corner | Isolation, model (dB) | Isolation, transistors (dB) |
|---|---|---|
| typical | 46.15 | 47.30 |
| slow_hot | 49.09 | 45.90 |
| slow_cold | 55.47 | 49.24 |
| fast_cold | 43.51 | 44.09 |

The typical row is the clean-clone CI of commit 049cec9, 1.14 dB apart, inside the
specification's 2 dB. The other model figures are from `make model-corners` on the same tree
and their transistor figures from the same CI (all with the extracted bank). The isolation is
now a deep cancellation, so small absolute errors of S31 show as several dB: at the slow
corners the model is 3 to 6 dB optimistic, though its |S31| lies within 0.002 of the transistors' in magnitude.
The model reproduced the transistors' change of S31 with each ring part within a few percent,
which is how the ring was re-centred on the RF bonds (doc/model.rst). An ideal gyrator in the
same ring gives 35.0 dB at typical and the bank without its extracted wiring capacitance
39.7 dB. Any one ring part off by 2% leaves 34.5 dB or more at typical and 33.9 dB or more at
every corner, and the ISM band edges 40.5 dB or more. With the Ant load at a VSWR of 1.5 the
isolation falls to 16.8 dB at the worst phase at typical, and to 12.4 dB at a VSWR of 2,
because the reflection returns to Rx. The Ant-to-Rx noise figure is 1.1 dB at typical, an
estimate from the model's harmonic transfer of the switch and ring resistance, because
ngspice has no periodic noise analysis.

## Controller

test_ctrl has a self-checking testbench with a reference model and a reset test in Icarus
(verif/), and one script takes it through the kit's stock OpenROAD flow at 433.92 MHz with
a 5% derate (flow/). `make gates` maps it to the kit's standard cells, and quiet and the
phase_gen bench simulate that netlist at transistor level, clocked by i4 through one clock
buffer (doc/controller.rst).

## Board ring

Each λ/4 section at 433.92 MHz and 50 Ω is L = 18.34 nH (Q 30) with 7.336 pF (Q 200) at
each end, so tx and ant carry 14.67 pF. At vx and rx the board capacitor is the section
end less the chip's capacitance at typical, which the pin_cap bench measures by an AC
analysis at 433.92 MHz at the board's vx and rx nodes, through the RF bonds, with every
switch open and the detector off (pad estimate, ESD diodes, the extracted bank, detector
input).

The RF bonds move the cancellation at rx: with them in place and the ring at its nominal
values the isolation fell from 38.2 to 34.2 dB at typical. L1 therefore carries 1 nH more
and the vx board capacitor 0.7 pF less. These are fixed board values, found from the
complex change of S31 in one transistor run for each ring part and the error model's
sensitivities at each corner, to balance the isolation over the four corners rather than to
null it at typical (doc/failures.rst, "RF bonds moved the cancellation at rx").

| Node | Chip (pin_cap, typical, through the RF bond) | Board capacitor | Inductor to next node |
|---|---|---|---|
| vx | 1.281 pF | 5.355 pF | L1 19.34 nH to tx |
| tx | | 14.67 pF | L2 18.34 nH to ant |
| ant | | 14.67 pF | L3 18.34 nH to rx |
| rx | 1.324 pF (1.333 pF with the detector on) | 6.012 pF | |

The values are fixed board values, never trimmed per part. The bench file is
benches/ring.sp. The rows vx_pin_capacitance and rx_pin_capacitance hold the chip's
capacitance at typical within 2% of what the ring assumes, so the ring cannot go stale
when the chip changes.

## Package

Every bench of the assembly, and the phase_gen bench, feeds the die through
benches/package.sp. The ring, the ports and every source stay on the board's ground.

| Connection | Bonds | Each bond |
|---|---|---|
| vdd | two bond wires side by side, about 1 mm of 25 µm gold | 1 nH, 0.1 Ω |
| vx, rx | one bond wire each, between two vss down-bonds | 1 nH, 0.1 Ω |
| vss, with the bank's bottom plates | eight down-bonds to the exposed paddle, two beside each RF bond and four in a row at the drivers | 0.4 nH, 0.05 Ω |
| gnd_det | one down-bond, between the det and mode bonds | 0.4 nH, 0.05 Ω |
| supply pads | 160 fF from vdd to vss | |

Neighbouring bonds couple through their mutual inductance. We take it from the partial
inductance of two parallel round wires, M = 0.2 l [ln(l/d + sqrt(1 + l²/d²)) − sqrt(1 + d²/l²)
+ d/l] nH with l and d in mm, at a pad pitch d of 0.1 mm. Two 1 mm bond wires give
M = 0.42 nH against about 1 nH each (coupling factor 0.42). Two down-bonds share about 0.4 mm
(M = 0.105 nH against 0.4 nH, factor 0.26). An RF bond and the down-bond beside it run
together only over the down-bond's 0.4 mm, so M = 0.105 nH against the geometric mean of
1 nH and 0.4 nH (factor 0.17). Bonds that are not neighbours are taken as uncoupled. Every
inductor is written from the board to the die, so the RF bond's coupling to the down-bonds
that carry its return current lowers the loop inductance.

The bond resistances are taken at a few GHz, about twice their DC values. On the die the
decap cell holds 254 pF of MOS capacitance directly and 508 pF behind 1.3 Ω of rsil, which
damps the resonance of the package against the chip near 200 MHz. The droop row
(supply_droop in quiet) holds the die's supply within 20 mV of the board's from the first
rise of test, through a passive dwell (run low) and the rise of run into the clockwise
state. `make bond-sweep` runs sparams_tx at typical and slow_cold with every bond 30% short
and 30% long and with the coupling off (doc/bond_sweep.rst).

## CPU time

.ci/run times each `signoff run` with `/usr/bin/time` and prints `doc/run_times.py` after it.
In the clean-clone CI of commit e979b07 (the same circuit and figures as commit 049cec9) on
this 8-core machine, `signoff run signoff/circulator.toml` took 210.9 CPU-min (user and
system time of every process) in 32.4 min of wall time, and signoff/bank.toml 0.7 CPU-min,
211.6 CPU-min in all. The whole of .ci/run took 2041 s. The CI of commit 049cec9 took 223.0
CPU-min in 2119 s on the same machine.

The aim is 200 CPU-min on the slowest machine of this kind that we have seen, where
sparams_tx at typical alone on an idle machine took 9.2 min. The yardstick on this machine,
the same bench (10 ps step, the circuit of commit c2f796d) alone on the idle machine, took
4.14 CPU-min (245.7 s user, 2.5 s system), so this machine is 2.22 times faster and the aim
here is 90 CPU-min. This CI's 211.6 CPU-min would be about 470 CPU-min on the slow machine,
about 235 minutes on two cores, far past CI's 120. The present sparams_tx (5 ps step, drives
four periods longer) alone on the idle machine took 7.07 CPU-min (420.7 s user, 3.4 s
system), 71% more than the yardstick, because the restored isolation needs the finer step
and longer settling (doc/run_time.rst). The overrun and its cause stand in signoff/pending
(cpu_time).

Each run's time below is its wall time in the CI of commit e979b07, from the deck (or
command) being written to its last file. Eight runs shared the machine, so these are longer
than the CPU time of a run alone and add to 211.0 min.

| Bench | Runs (min) | Sum (min) |
|---|---|---|
| sparams_tx | typical 7.2, slow_hot 6.7, slow_cold 6.9, fast_cold 7.9, samples 1 to 6: 7.0, 7.4, 7.0, 7.2, 7.0, 6.8 | 71.1 |
| phase_gen, controller as gates | typical 3.6, slow_hot 3.5, slow_cold 3.5, fast_cold 3.8, samples 1 to 6: 3.6, 3.8, 3.6, 3.7, 3.8, 3.4 | 36.3 |
| quiet, controller as gates | typical 8.2, slow_hot 7.6, slow_cold 7.0, fast_cold 7.8 | 30.6 |
| test_mode | typical 7.2, slow_hot 6.1, slow_cold 6.7, fast_cold 7.7 | 27.7 |
| sparams_ant | typical 6.5, slow_hot 6.3, slow_cold 6.4, fast_cold 7.3 | 26.5 |
| model (three decks and the solution) | typical 4.3, under its planted fault 5.1 | 9.4 |
| div2_margin | slow_hot 2.9, slow_cold 2.8 | 5.7 |
| flow (OpenROAD, one thread) | 1.3 | 1.3 |
| detector | four corners 0.2 to 0.3, under its planted fault 0.3 each | 2.2 |
| logic | 0.1, under its planted fault 0.1 | 0.2 |
| pin_cap | typical 0.0 | 0.0 |
| bank_paths (signoff/bank.toml) | four corners 0.0 each | 0.1 |
| all | 48 runs of the circulator and 4 of the bank | 211.1 |

Every run uses the KLU solver (`method=gear klu`). With the controller as about 900 more
transistors, quiet took 14.1 min with Sparse and 4.1 min with KLU, with the same figures to
every digit (doc/run_time.rst). The bank's slow mode (6.2 ns at typical) sets the length of
both S-parameter drives, and the detector's settling sets the dwell of test_mode. The same
benches on the first drawing took 144.4 to 197.0 CPU-min in three clean-clone CIs of commits
221d963, 3a34957 and 9fa96f9.

## Building and signing off

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with XSPICE and its Icarus shim (`ivlng`), Icarus Verilog, xschem, Magic, netgen, KLayout,
Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), GNU make, Python 3.11 with venv, and `signoff`, the sign-off command
installed on this machine (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

Two set-up commands, from the project's root:

- `make signoff` builds everything from source (the Python venv, the xschem netlists,
  the Icarus builds of the controller, its gate-level netlist and the drawn and extracted
  bank) and runs `signoff run` on every configuration in signoff/. This is the main job.
- `make test` builds the same and runs the tests of the measurement code and the model
  (`pytest`).

`make all` draws the bank with Magic (`make layout`), builds its merged extracted netlist
(`make extracted`) and synthesises test_ctrl to standard cells (`make gates`). Longer runs
are make targets outside CI, whose results are recorded in doc/:

- `make model-corners` runs the model bench at the four corners, `make touchstone` writes
  build/touchstone/circulator_CORNER.s3p across the ISM band from it, and
  `make model-calibration` gives the screen against isolation (doc/model.rst).
- `make detector-transfer` sweeps the detector bench's input for the datasheet's transfer plot.
- `make crossed-corners` runs each block's shortest bench at the crossed corners of
  corners/crossed.toml (doc/crossed_corners.rst).
- `make screen-calibration` runs sparams_tx and test_mode on the degraded parts in
  tests/calibration and writes doc/screen_calibration.rst.
- `make bond-sweep` runs sparams_tx at typical and slow_cold with every bond's inductance
  30% short and 30% long and with the bonds' mutual coupling off, and writes
  doc/bond_sweep.rst.

`bash .ci/run` does both, after installing the system packages it uses, and prints
signoff/pending. While designing, one bench at one corner runs with
`signoff sim signoff/circulator.toml BENCH --corner typical`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (clock_rx, div2, phase_gen, driver, bank, detector, decap), schematic and symbol each |
| layout/ | the bank's Magic script and the merging of its extracted fingers |
| spice/ | the assembly (circulator.sp), the controller's co-simulation wrappers and its gate-level wrapper |
| rtl/ | test_ctrl, the test-mode controller |
| verif/ | test_ctrl's self-checking testbench and reset test, run by the logic bench |
| flow/ | test_ctrl's OpenROAD flow settings, constraints and sign-off timing, and its gate-level SPICE writer |
| benches/ | ngspice testbenches, the board ring and the package |
| measure/ | measurement code run after the benches, with its tests in tests/ |
| model/ | the error model: block simulations, the periodic solution of the circulator, Touchstone and screen calibration |
| signoff/ | the sign-off configurations (circulator, bank), the locked limits and the pending list |
| corners/ | the crossed corners, run outside CI |
| mk/ | make rules for the co-simulation, the gate-level controller, the layout, the model at every corner, the crossed corners, the screen calibration and the bond sweep |
| tests/ | tests of measure/ and model/, their cases, the planted faults and the screen's calibration parts |
| doc/ | the datasheet, design review, design failures, the model, layout and controller notes, run times, the screen calibration and the plots |
