mahsplitgate tone at -20 dBm

.include ../circuits/baluns.spice
.include ../circuits/pa_top.spice

.include pins.spice
.include drive.spice

.option num_threads=1 method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* bias point of the AB segment
op
let gm_ab_ms = 1e3*@n.xdut.xout.xmab_p.nsg13_hv_nmos[gm]
echo "gm_ab_ms = $&gm_ab_ms"

* settle the tone, keep the block nodes
save v(RFIN) v(RFOUT) i(Vsupply) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n)
tran 5p 60n 0 5p
wrdata tone.txt v(RFIN) v(RFOUT) i(Vsupply) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n)

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
