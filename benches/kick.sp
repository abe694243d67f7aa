mahsplitgate ringing after common-mode and differential kicks

.include ../circuits/baluns.spice
.include ../circuits/pa_top.spice

* supply step, input pulse and reference step, 20 ns apart
.param mode_level={vdd}
Vsupply VDD 0 pwl(0 {vdd} 5n {vdd} 5.1n {vdd+0.1})
Vref_supply ref_supply 0 {vdd}
Iref_bench ref_supply iref_feed pwl(0 50u 45n 50u 45.1n 55u)
Riref iref_feed IREF 1k
Ven en_drive 0 {vdd}
Ren en_drive EN 1k
Vmode mode_drive 0 {mode_level}
Rmode mode_drive MODE 1k
Vpulse source 0 pwl(0 0 25n 0 25.05n 0.2 25.15n 0.2 25.2n 0)
Rsource source RFIN 50
Rload RFOUT 0 50
Xdut RFIN RFOUT VDD 0 0 0 0 EN MODE IREF pa_top

.option num_threads=1 method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let mode = 1

* segmented first, then all class AB
while mode >= 0
  if mode = 0
    alterparam mode_level = 0
  end
  reset
  save v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) v(xdut.xdrv.sd_p) v(xdut.xdrv.sd_n)
  tran 5p 65n 0 10p
  wrdata kick_{$&mode}.txt v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) v(xdut.xdrv.sd_p) v(xdut.xdrv.sd_n)
  let mode = mode - 1
end

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
