mahsplitgate loop gain of the C-segment bias loop

.include ../circuits/baluns.spice

* feed supply, reference and pins as pins.spice does
.param en_level={vdd} mode_level={vdd}
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Iref_bench VDD iref_feed 50u
Riref iref_feed IREF 1k
Ven en_drive 0 {en_level}
Ren en_drive EN 1k
Vmode mode_drive 0 {mode_level}
Rmode mode_drive MODE 1k
Rsource RFIN 0 50
Rload RFOUT 0 50

* wire the blocks as pa_top does, with the C loop open
Xbin RFIN in_p in_n vg_driver VSS balun_input
Xdrv in_p in_n drv_p drv_n VDD VSS bias_return pa_driver
Xbis drv_p drv_n ab_p ab_n c_p c_n vg_ab vg_c VDD VSS balun_interstage
Xout ab_p ab_n c_p c_n out_p out_n s1_p s1_n s2_p s2_n gb1 gb2 ring VDD VSS pa_output
Xbias IREF MODE vg_driver vg_ab vg_c gb1 gb2 ring loop_out loop_in bias_return VDD VSS VSS pa_bias
Xbout out_p out_n RFOUT VDD VSS VSS balun_output
Xpd EN IREF vg_driver vg_ab vg_c bias_return VDD VSS pa_powerdown

* place the wells of the output stack
XIso2_p s2_p ring VSS isolbox l=17.68u w=38.8u
XIso2_n s2_n ring VSS isolbox l=17.68u w=38.8u

* load the nets between blocks
Cw_in_p in_p VSS 20f
Cw_in_n in_n VSS 20f
Cw_drv_p drv_p VSS 40f
Cw_drv_n drv_n VSS 40f
Cw_ab_p ab_p VSS 40f
Cw_ab_n ab_n VSS 40f
Cw_c_p c_p VSS 40f
Cw_c_n c_n VSS 40f
Cw_out_p out_p VSS 60f
Cw_out_n out_n VSS 60f
Cw_vg_driver vg_driver VSS 30f
Cw_vg_ab vg_ab VSS 30f
Cw_vg_c vg_c VSS 30f
Cw_bias_return bias_return VSS 30f
Cw_gb1 gb1 VSS 30f
Cw_gb2 gb2 VSS 30f
Cw_ring ring VSS 30f

* probe the loop
* The 0 V source joins loop_out to loop_in, so the operating point is that of
* the closed loop. Voltage injection runs with Vprobe at 1 V AC, current
* injection with Iprobe at 1 A AC into loop_out.
Vprobe loop_in loop_out dc 0 ac 0
Iprobe 0 loop_out dc 0 ac 0

.option num_threads=1 method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let state = 1

* run segmented first, then all class AB
while state >= 0
  if state = 0
    alterparam mode_level = 0
    reset
  end

  * record the closed loop's operating point
  op
  wrdata loop_{$&state}_op.txt v(loop_out) v(xbias.c_gate) v(vg_c) v(vg_ab)

  * inject a voltage
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 3g
  wrdata loop_{$&state}_voltage.txt v(loop_out) v(loop_in)

  * inject a current
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 3g
  wrdata loop_{$&state}_current.txt i(vprobe)

  alter @iprobe[acmag] = 0
  let state = state - 1
end

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
