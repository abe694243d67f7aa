* schematic of the same cell
.subckt cell d g s VSS
XMmain d g s VSS sg13_hv_nmos w=15u l=0.45u ng=3
.ends cell
