* iso_cell, ring tied through its ntap, with a feed resistor whose body floats
.subckt iso_cell d g s ring gb VSS
X0 s g d s sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 d g s s sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X2 g gb VSS rppd l=4u w=2u b=0
Cw0 VSS d 1.9e-16
Cw1 VSS ring 1.06e-15
Cw2 g net_12_5_21_75 1.6e-16
Cw3 VSS net_12_5_21_75 1.05e-15
Rfloat0 net_12_5_21_75 0 1e15
.ends iso_cell
