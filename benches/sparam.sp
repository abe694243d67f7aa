mahsplitgate small-signal S-parameters

.include ../circuits/baluns.spice
.include ../circuits/pa_top.spice

.include pins.spice

* ports
Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.option num_threads=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 201 points, 0.1 to 10 GHz
sp dec 100 0.1e9 10e9
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2

* all-AB mode, for the gain of both modes
alterparam mode_level = 0
reset
sp dec 100 0.1e9 10e9
wrdata sparam_all_ab.txt S_1_1 S_2_1 S_1_2 S_2_2

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
