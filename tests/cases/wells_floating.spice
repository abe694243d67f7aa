* iso_cell, one isolated nmos whose ring contact misses the NWell
.subckt iso_cell d g s ring VSS
X0 s g d s sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 d g s s sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
Cw0 VSS d 1.9e-16
Cw1 VSS ring 8.3e-17
Cw2 VSS well_n4_15_n3_65_dw 1.33e-17
Cw3 ring well_n4_15_n3_65_dw 8.66e-17
Cw4 s well_n4_15_n3_65_dw
+ 6.37e-17
Rfloat0 well_n4_15_n3_65_dw 0 1e15
.ends iso_cell
