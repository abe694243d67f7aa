Unilateral two-port for the sp wrdata format
.option num_threads=1
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
rin p1 0 100
cin p1 0 1p
g1 p2 0 p1 0 0.04
rout p2 0 200
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
sp lin 3 1e9 3e9
wrdata sp_unilateral.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
