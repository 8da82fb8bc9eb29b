* package of the benches' form with RF bonds and coupled neighbours, for the model's tests

.param bond_l=1n bond_r=0.1 rf_bond_l=1n rf_bond_r=0.1 downbond_l=0.4n downbond_r=0.05 supply_pad_c=80f
.param neighbour_k=0.1

.subckt package vdd_board vdd vss vx vx_pad rx rx_pad gnd_det

* VDD
lvdd1 vdd_board vdd1 {bond_l}
rvdd1 vdd1 vdd {bond_r}
lvdd2 vdd_board vdd2 {bond_l}
rvdd2 vdd2 vdd {bond_r}
cpadvdd vdd vss {2*supply_pad_c}

* RF PADS
lvx vx vx1 {rf_bond_l}
rvx vx1 vx_pad {rf_bond_r}
lrx rx rx1 {rf_bond_l}
rrx rx1 rx_pad {rf_bond_r}

* VSS
lvss1 0 vss1 {downbond_l}
rvss1 vss1 vss {downbond_r}
lvss2 0 vss2 {downbond_l}
rvss2 vss2 vss {downbond_r}
lvss3 0 vss3 {downbond_l}
rvss3 vss3 vss {downbond_r}
lvss4 0 vss4 {downbond_l}
rvss4 vss4 vss {downbond_r}

* DETECTOR GROUND
ldet 0 det1 {downbond_l}
rdet det1 gnd_det {downbond_r}

* NEIGHBOURS
kvdd lvdd1 lvdd2 {neighbour_k}
kvx lvx lvss1 {neighbour_k}
kvss lvss1 lvss2 {neighbour_k}
krx lrx lvss4 {neighbour_k}
kdet ldet lvss3 {neighbour_k}
.ends package
