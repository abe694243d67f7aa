* Cells for the device voltage scan case

.subckt scan_cell in out bias vss
XM1 out in mid vss sg13_hv_nmos w=10u l=0.45u ng=4 m=1 $ switch device
xm2 mid bias
+ vdd_g vdd_g sg13_hv_pmos w={ wp * 2 } l = 0.45u
* output capacitor
xc1 out vss cap_cmim w=10u l=10u
r1 in bias 1k ; bias feed
.ends scan_cell

.subckt scan_stage inp outp vss
xcell inp n_mid bias vss scan_cell
xr1 n_mid outp vss rppd w=0.5u l=2u m=1
xiso vss vdd_g vss isolbox
c1 outp 0 100f
.ends scan_stage
