mahsplitgate segment balance under mismatch

.include ../circuits/baluns.spice
.include ../circuits/pa_top.spice

.include pins.spice
.include drive.spice

.option num_threads=1 method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* read the segment currents at the operating point
* No node of the amplifier is bistable, so an operating point that ngspice
* reaches by its transient fallback is still the right one.
op
let ids_ab_p = @n.xdut.xout.xmab_p.nsg13_hv_nmos[ids]
let ids_ab_n = @n.xdut.xout.xmab_n.nsg13_hv_nmos[ids]
let ids_c_p = @n.xdut.xout.xmc_p.nsg13_hv_nmos[ids]
let ids_c_n = @n.xdut.xout.xmc_n.nsg13_hv_nmos[ids]
let gm_c_p = @n.xdut.xout.xmc_p.nsg13_hv_nmos[gm]
let vth_c_p = @n.xdut.xout.xmc_p.nsg13_hv_nmos[vth]
let gate_c = v(xdut.vg_c)
wrdata balance_op.txt ids_ab_p ids_ab_n ids_c_p ids_c_n gm_c_p vth_c_p gate_c

* run the -20 dBm tone for 100 cycles
save v(RFIN) v(RFOUT) i(Vsupply)
tran 5p 40n 0 5p
wrdata balance.txt v(RFIN) v(RFOUT) i(Vsupply)

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
