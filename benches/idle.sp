mahsplitgate quiescent current from a supply ramp

.include ../circuits/baluns.spice
.include ../circuits/pa_top.spice

* supply, reference and pins ramp up together, no RF input
Vsupply VDD 0 pwl(0 0 20n {vdd})
Iref_bench VDD iref_feed pwl(0 0 20n 50u)
Riref iref_feed IREF 1k
Ren VDD EN 1k
Rmode VDD MODE 1k
Rsource RFIN 0 50
Rload RFOUT 0 50
Xdut RFIN RFOUT VDD 0 0 0 0 EN MODE IREF pa_top

.option num_threads=1 method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 20 ps steps resolve anything up to 10 GHz, and the bias settles within 1 us
save i(Vsupply) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s2_p) v(xdut.xdrv.sd_p)
tran 20p 1u 0 20p
wrdata idle.txt i(Vsupply) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s2_p) v(xdut.xdrv.sd_p)

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
