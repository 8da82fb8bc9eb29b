# nonreciprocal-ring

nonreciprocal-ring is a magnet-free three-port circulator for the shared antenna of a
433.92 MHz full-duplex ISM transceiver, on IHP SG13G2. An eight-path bank of cap_cmim
capacitors is commutated by an input set of switches at rx and an output set at vx, with
the output set clocked a quarter period (two of eight phases) after the input set. At
433.92 MHz the bank then acts as a gyrator, and it closes a lumped 3λ/4 ring of three
C-L-C sections on the board. Rx sits beside the bank, where a Tx drive cancels, so the
switches see almost no Tx swing. Flipping the stagger reverses circulation, and a test
mode lets a production tester screen the isolation with a DC reading.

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
                 |                                                    16 switches, 8 x 29.8 pF)
                det                                                  vx            rx
                                                                      |             |
 board ring:   vx --L1-- tx --L2-- ant --L3-- rx      (shunt C at every node)
```

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem, the assembly in
SPICE, the controller co-simulated from its RTL), at -10 dBm drive. The bank is not drawn
yet, so no figure comes from an extracted layout. Each was made by
`signoff sim signoff/circulator.toml BENCH --corner CORNER` on the tree of this commit
(typical with `--samples 0`; the mismatch rows by the same command at typical with its six
fixed seeds). The whole `signoff run` of .ci/run on a clean clone of commit f0581b7 gave
the same values for every row (verdict SIGNOFF OPEN, everything that failed on the pending
list).

| Row | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Tx to Ant loss (dB), sparams_tx | at most 3.5 | 1.71 | 2.16 | 2.05 | 1.58 |
| Ant to Rx loss (dB), sparams_ant | at most 4.0 | 2.08 | 1.71 | 1.70 | 2.17 |
| Tx to Rx isolation (dB), sparams_tx | at least 20 | 40.6 | 39.5 | 39.0 | 40.4 |
| Isolation, worst of six mismatch samples (dB) | at least 18 | 39.5 | | | |
| Image at Ant below direct, worst of six samples (dB) | at least 35 | 56.7 | | | |
| Clock feedthrough at Ant, worst harmonic (dBm), quiet | at most -45 | -84.6 | -83.3 | -82.9 | -82.2 |
| Detector step, reciprocal less clockwise (mV), test_mode | at least 10 | 70.4 | 47.5 | 79.3 | 102.9 |
| Supply power, circulating (mW), quiet | at most 15 | 6.79 | 5.20 | 5.24 | 8.67 |
| Isolation, stretch (dB) | at least 30 | 40.6 | | | |
| Circulation, Ant over Rx for a Tx drive (dB), sparams_tx | at least 15 | 38.9 | 37.4 | 37.0 | 38.8 |
| Reversal, Rx counter-clockwise over clockwise (dB), test_mode | at least 15 | 34.6 | 30.8 | 31.0 | 35.5 |
| Screen (own row), test_mode | at most 0.027 | 0.0117 | 0.0100 | **0.0317** | 0.0189 |
| Mode sequence errors (own row), test_mode | 0 | 0 | 0 | 0 | 0 |
| Detector gain K (1/V²) (own row), detector | at least 30 | 59.0 | 41.8 | 68.0 | 85.3 |
| Detector block step, 46 against 3.5 mV peak (mV) (own row) | at least 10 | 61.3 | 43.5 | 70.7 | 88.6 |
| Worst stagger error at the switch gates (ps) (own row), phase_gen | at most 5 typical, 10 | 0.035 | 0.012 | 0.018 | 0.006 |
| Switch-gate pulse width (ps) (own row), phase_gen | 250 to 275 | 266.0 to 266.4 | 257.8 to 258.8 | 257.2 to 258.2 | 260.3 to 260.5 |
| Least gap between phases (ps) (own row), phase_gen | at least 13 | 21.7 | 29.4 | 30.0 | 27.5 |

The supply power leaves test_ctrl out, because the controller is co-simulated; its output
buffers are included. The screen misses its own limit at slow_cold, and the limit itself is
not yet set right (doc/design_review.rst, case 11); both stand in signoff/pending. The
error model, the controller's own bench and flow, and the drawn bank are not built yet, so
their rows stand there too.

![Port voltages](doc/ports.png)

![Switch gates](doc/phases.png)

![Test mode](doc/test_mode.png)

The plots are made by `build/venv/bin/python doc/plots.py` from the typical runs of
phase_gen, sparams_tx and test_mode above.

## Ports

| Port | Direction | Function |
|---|---|---|
| clkp, clkn | in | differential 1735.68 MHz clock, 0 to vdd |
| dir | in | low: clockwise (Tx to Ant to Rx), high: counter-clockwise |
| test | in | high: test mode, stepping passive, reciprocal, clockwise, counter-clockwise |
| vx, rx | RF | the two RF pads, joined by the board ring (rx is the Rx port) |
| det | out | detector voltage, driven only in test mode |
| mode1, mode0 | out | state code: 00 passive, 11 reciprocal, 01 clockwise, 10 counter-clockwise |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |

## Board ring

Each λ/4 section at 433.92 MHz and 50 Ω is L = 18.34 nH (Q 30) with 7.336 pF (Q 200) at
each end, so tx and ant carry 14.67 pF. At vx and rx the board capacitor is the section
end less the chip's capacitance at typical, which the pin_cap bench measures by an AC
analysis at 433.92 MHz with every switch open and the detector off (pad estimate, ESD
diodes, eight switches, detector input, wire estimates).

| Node | Chip (pin_cap, typical) | Board capacitor | Inductor to next node |
|---|---|---|---|
| vx | 1.046 pF | 6.290 pF | L1 18.34 nH to tx |
| tx | | 14.67 pF | L2 18.34 nH to ant |
| ant | | 14.67 pF | L3 18.34 nH to rx |
| rx | 1.088 pF (1.097 pF with the detector on) | 6.248 pF | |

The values are fixed board values at nominal, never trimmed per part. The bench file is
benches/ring.sp.

## CPU time

CPU time (user) of `signoff sim signoff/circulator.toml BENCH --corner typical` for one run
at typical. They were measured while other runs shared the 8-core machine, so they are
upper figures.

| Bench | Simulated time | CPU time |
|---|---|---|
| sparams_tx | 130 ns | 10.1 min |
| sparams_ant | 130 ns | 10.1 min |
| test_mode | 165 ns | 11.9 min |
| quiet | 37 ns | 2.9 min |
| phase_gen | 22 ns | 1.4 min |
| detector | | 12 s |
| pin_cap | AC only | 5 s |

The whole of .ci/run (build, tests and `signoff run`) took 2068 s of wall time on 8 cores
for commit f0581b7. The S-parameter benches cost most, because the bank's slowest mode
settles with a time constant of about 6.5 ns and each of the two drives is read only after
about five of them.

## Building and signing off

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with XSPICE and its Icarus shim (`ivlng`), Icarus Verilog, xschem, GNU make, Python 3.11
with venv, and `signoff`, the sign-off command installed on this machine
(`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed stands in signoff/pending.

Two set-up commands, from the project's root:

- `make signoff` builds everything from source (the Python venv, the xschem netlists
  and the Icarus builds of the controller) and runs `signoff run` on every
  configuration in signoff/. This is the main job.
- `make test` builds the same and runs the measurement code's tests (`pytest`).

`bash .ci/run` does both, after installing the system packages it uses, and prints
signoff/pending. While designing, one bench at one corner runs with
`signoff sim signoff/circulator.toml BENCH --corner typical`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (clock_rx, div2, phase_gen, driver, bank, detector), schematic and symbol each |
| spice/ | the assembly (circulator.sp) and the controller's co-simulation wrappers |
| rtl/ | test_ctrl, the test-mode controller |
| benches/ | ngspice testbenches and the board ring |
| measure/ | measurement code run after the benches, with its tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
