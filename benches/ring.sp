* off-chip 3-lambda/4 ring, three C-L-C sections of 50 ohm at 433.92 MHz

* lambda/4 section: L = 50/(2 pi f) = 18.34 nH with Q 30, C = 1/(2 pi f 50) = 7.336 pF with Q 200 at each end.
* tx and ant carry two section ends. At vx and rx the board capacitor is the section end less the
* chip's pad, ESD, switch and detector capacitance with the extracted bank at typical, seen through
* the RF bond (pin_cap bench).
.param ring_l=18.34n ring_c=7.336p
.param ring_vx_chip=1.281p ring_rx_chip=1.324p
.param ring_w={6.283185307*433.92meg}

* The RF bonds at vx and rx move the cancellation at rx. L1 carries 1 nH more and the vx board
* capacitor 0.7 pF less, fixed values that balance the isolation over the corners. They were
* found from transistor runs and the error model's sensitivities, and checked on transistors.
.param ring_l1={ring_l+1n} ring_cvx={ring_c-ring_vx_chip-0.7p}

.subckt ring vx tx ant rx
l1 vx l1 {ring_l1}
rl1 l1 tx {ring_w*ring_l1/30}
l2 tx l2 {ring_l}
rl2 l2 ant {ring_w*ring_l/30}
l3 ant l3 {ring_l}
rl3 l3 rx {ring_w*ring_l/30}

cvx vx cvx {ring_cvx}
rcvx cvx 0 {1/(ring_w*ring_cvx*200)}
ctx tx ctx {2*ring_c}
rctx ctx 0 {1/(ring_w*2*ring_c*200)}
cant ant cant {2*ring_c}
rcant cant 0 {1/(ring_w*2*ring_c*200)}
crx rx crx {ring_c-ring_rx_chip}
rcrx crx 0 {1/(ring_w*(ring_c-ring_rx_chip)*200)}
.ends ring
