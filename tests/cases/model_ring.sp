* board ring of three C-L-C sections whose end inductors absorb the RF bonds, for the model's tests

* rf_bond_l comes from the package, which is read first.
.param ring_l=18.34n ring_c=7.336p
.param ring_vx_chip=1.270p ring_rx_chip=1.312p
.param ring_w={6.283185307*433.92meg}

.subckt ring vx tx ant rx
l1 vx l1 {ring_l-rf_bond_l}
rl1 l1 tx {ring_w*ring_l/30}
l2 tx l2 {ring_l}
rl2 l2 ant {ring_w*ring_l/30}
l3 ant l3 {ring_l-rf_bond_l}
rl3 l3 rx {ring_w*ring_l/30}

cvx vx cvx {ring_c-ring_vx_chip}
rcvx cvx 0 {1/(ring_w*(ring_c-ring_vx_chip)*200)}
ctx tx ctx {2*ring_c}
rctx ctx 0 {1/(ring_w*2*ring_c*200)}
cant ant cant {2*ring_c}
rcant cant 0 {1/(ring_w*2*ring_c*200)}
crx rx crx {ring_c-ring_rx_chip}
rcrx crx 0 {1/(ring_w*(ring_c-ring_rx_chip)*200)}
.ends ring
