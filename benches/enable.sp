mahsplitgate power-down and enable step

.include ../circuits/baluns.spice
.include ../circuits/pa_top.spice

* IREF comes from its own supply, so Vsupply carries the IP's current alone
Vsupply VDD 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref_bench ref_supply iref_feed 50u
Riref iref_feed IREF 1k
Ven en_drive 0 pwl(0 0 200n 0 201n {vdd})
Ren en_drive EN 1k
Vmode mode_drive 0 {vdd}
Rmode mode_drive MODE 1k
Rsource RFIN 0 50
Rload RFOUT 0 50
Xdut RFIN RFOUT VDD 0 0 0 0 EN MODE IREF pa_top

.option num_threads=1 method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* EN low for 200 ns, then a 1 ns edge
save i(Vsupply) v(VDD) v(IREF) v(EN) v(xdut.vg_driver) v(xdut.vg_ab) v(xdut.vg_c)
tran 100p 2.2u 0 200p
wrdata enable.txt i(Vsupply) v(VDD) v(IREF) v(EN) v(xdut.vg_driver) v(xdut.vg_ab) v(xdut.vg_c)

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
