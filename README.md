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

RESULTS_TABLE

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

RING_SECTION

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
