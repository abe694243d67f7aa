mahsplitgate balun windings and least losses

.include ../circuits/baluns.spice

* Each set of windings appears once for each of its ports, driven there by
* 1 A of AC with every other port open, so one AC point gives the whole Z
* matrix. Centre taps sit at AC ground, the primaries' taps on the supply.
Vsupply VDD 0 {vdd}

* input windings
Iin1 0 rfin_1 dc 0 ac 1
Xin1 rfin_1 inp_1 inn_1 0 0 windings_input
Iin2 inn_2 inp_2 dc 0 ac 1
Xin2 rfin_2 inp_2 inn_2 0 0 windings_input

* interstage windings
Iis1 drn_1 drp_1 dc 0 ac 1
Xis1 drp_1 drn_1 abp_1 abn_1 cp_1 cn_1 0 0 VDD windings_interstage
Iis2 abn_2 abp_2 dc 0 ac 1
Xis2 drp_2 drn_2 abp_2 abn_2 cp_2 cn_2 0 0 VDD windings_interstage
Iis3 cn_3 cp_3 dc 0 ac 1
Xis3 drp_3 drn_3 abp_3 abn_3 cp_3 cn_3 0 0 VDD windings_interstage

* output windings
Iout1 outn_1 outp_1 dc 0 ac 1
Xout1 outp_1 outn_1 rfout_1 VDD 0 windings_output
Iout2 0 rfout_2 dc 0 ac 1
Xout2 outp_2 outn_2 rfout_2 VDD 0 windings_output

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac lin 1 2.5e9 2.5e9

* Z matrices, column by column
let in_z11 = v(rfin_1)
let in_z21 = v(inp_1) - v(inn_1)
let in_z12 = v(rfin_2)
let in_z22 = v(inp_2) - v(inn_2)
let is_z11 = v(drp_1) - v(drn_1)
let is_z21 = v(abp_1) - v(abn_1)
let is_z31 = v(cp_1) - v(cn_1)
let is_z12 = v(drp_2) - v(drn_2)
let is_z22 = v(abp_2) - v(abn_2)
let is_z32 = v(cp_2) - v(cn_2)
let is_z13 = v(drp_3) - v(drn_3)
let is_z23 = v(abp_3) - v(abn_3)
let is_z33 = v(cp_3) - v(cn_3)
let out_z11 = v(outp_1) - v(outn_1)
let out_z21 = v(rfout_1)
let out_z12 = v(outp_2) - v(outn_2)
let out_z22 = v(rfout_2)
wrdata balun.txt in_z11 in_z21 in_z12 in_z22 is_z11 is_z21 is_z31 is_z12 is_z22 is_z32 is_z13 is_z23 is_z33 out_z11 out_z21 out_z12 out_z22

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
