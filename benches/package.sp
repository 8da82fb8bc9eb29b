* package between the board and the die

* Bond wires of about 1 mm, 25 um gold, from the leads to the supply and RF pads, and short
* down-bonds to the exposed paddle for the grounds. R is taken at a few GHz (skin effect), about
* twice the DC value. Every inductor is written from the board to the die, so a positive coupling
* means that currents flowing onto the die add their flux.
* bond_scale and bond_coupling scale every bond's inductance and every coupling, for the bond sweep.
.param bond_scale=1 bond_coupling=1
.param bond_l={1n*bond_scale} bond_r=0.1 rf_bond_l={1n*bond_scale} rf_bond_r=0.1
.param downbond_l={0.4n*bond_scale} downbond_r=0.05 supply_pad_c=80f
.param bond_k={0.42*bond_coupling} downbond_k={0.26*bond_coupling} rf_downbond_k={0.17*bond_coupling}

* vdd_board from the board's supply, vx and rx on the board ring, the rest on the die; the board's
* ground is 0
.subckt package vdd_board vdd vss vx vx_pad rx rx_pad gnd_det

* VDD, TWO BOND WIRES SIDE BY SIDE
lvdd1 vdd_board vdd1 {bond_l}
rvdd1 vdd1 vdd {bond_r}
lvdd2 vdd_board vdd2 {bond_l}
rvdd2 vdd2 vdd {bond_r}
kvdd lvdd1 lvdd2 {bond_k}
cpadvdd vdd vss {2*supply_pad_c}

* RF PADS
lvx vx vx1 {rf_bond_l}
rvx vx1 vx_pad {rf_bond_r}
lrx rx rx1 {rf_bond_l}
rrx rx1 rx_pad {rf_bond_r}

* VSS, EIGHT DOWN-BONDS
* The bank's bottom plates share vss. Two down-bonds flank each RF bond (ground, signal, ground),
* so that the bank's return current runs beside the RF bond, and four sit in a row at the drivers.
lvss1 0 vss1 {downbond_l}
rvss1 vss1 vss {downbond_r}
lvss2 0 vss2 {downbond_l}
rvss2 vss2 vss {downbond_r}
lvss3 0 vss3 {downbond_l}
rvss3 vss3 vss {downbond_r}
lvss4 0 vss4 {downbond_l}
rvss4 vss4 vss {downbond_r}
lvss5 0 vss5 {downbond_l}
rvss5 vss5 vss {downbond_r}
lvss6 0 vss6 {downbond_l}
rvss6 vss6 vss {downbond_r}
lvss7 0 vss7 {downbond_l}
rvss7 vss7 vss {downbond_r}
lvss8 0 vss8 {downbond_l}
rvss8 vss8 vss {downbond_r}
kvx1 lvx lvss1 {rf_downbond_k}
kvx2 lvx lvss2 {rf_downbond_k}
krx3 lrx lvss3 {rf_downbond_k}
krx4 lrx lvss4 {rf_downbond_k}
kvss56 lvss5 lvss6 {downbond_k}
kvss67 lvss6 lvss7 {downbond_k}
kvss78 lvss7 lvss8 {downbond_k}

* DETECTOR REFERENCE
* One down-bond of its own, between the det and mode bonds, which carry no RF current, so the
* bank's return current induces nothing on it.
lgnd_det 0 gnd_det1 {downbond_l}
rgnd_det gnd_det1 gnd_det {downbond_r}
.ends package
