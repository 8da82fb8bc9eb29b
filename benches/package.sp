* package between the board and the die

* Bond wires of about 1 mm, 25 um gold, to the supply pads, and short down-bonds to the exposed
* paddle for the grounds. R is taken at a few GHz (skin effect), about twice the DC value.
.param bond_l=1n bond_r=0.1 downbond_l=0.4n downbond_r=0.05 supply_pad_c=80f

* vdd_board from the board's supply, vdd vss and gnd_bank on the die, the board's ground is 0
.subckt package vdd_board vdd vss gnd_bank

* VDD, TWO BOND WIRES
lvdd1 vdd_board vdd1 {bond_l}
rvdd1 vdd1 vdd {bond_r}
lvdd2 vdd_board vdd2 {bond_l}
rvdd2 vdd2 vdd {bond_r}
cpadvdd vdd vss {2*supply_pad_c}

* VSS, TWO DOWN-BONDS
lvss1 0 vss1 {downbond_l}
rvss1 vss1 vss {downbond_r}
lvss2 0 vss2 {downbond_l}
rvss2 vss2 vss {downbond_r}

* BANK GROUND, FOUR DOWN-BONDS
* The bottom plates return the bank's RF current, so they reach the board beside the ring's end
* capacitors on bonds of their own and share none with vss.
lbank1 0 bank1 {downbond_l}
rbank1 bank1 gnd_bank {downbond_r}
lbank2 0 bank2 {downbond_l}
rbank2 bank2 gnd_bank {downbond_r}
lbank3 0 bank3 {downbond_l}
rbank3 bank3 gnd_bank {downbond_r}
lbank4 0 bank4 {downbond_l}
rbank4 bank4 gnd_bank {downbond_r}
.ends package
