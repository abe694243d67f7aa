* three fingers of one device in both orientations, a dummy and a capacitor
.subckt cell d g s VSS
X0 d g s VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X1 s g d VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X2 d g s VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.45u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
Cw0 d VSS 1e-15
.ends cell
