mahsplitgate model, driver table

* The folder holds the corner's header, the cells, the baluns and the steps
* of the drive envelope, which the model bench writes before each run.
.include header.spice
.include cells.spice
.include baluns.spice
.include steps.spice

* supplies, one for each block so that each block's current is its own
.param mode_level={vdd}
Vdriver vdd_driver 0 {vdd}
Vstage vdd_stage 0 {vdd}
Vbias vdd_bias 0 {vdd}
Iref_bench vdd_bias iref_feed 50u
Riref iref_feed IREF 1k
Ren vdd_bias EN 1k
Vmode mode_drive 0 {mode_level}
Rmode mode_drive MODE 1k

* 2.5 GHz from 50 ohm, its amplitude stepped by the envelope
Bsource source 0 v=v(envelope)*sin(2*pi*2.5e9*time)
Rsource source RFIN 50

* driver between the input balun and the interstage
Xbin RFIN in_p in_n vg_driver 0 balun_input
Xdrv in_p in_n drv_p drv_n vdd_driver 0 bias_return pa_driver
Xbis drv_p drv_n ab_p ab_n c_p c_n vg_ab vg_c vdd_driver 0 balun_interstage

* output stage as the load, at its bias, drains held at the supply
Xout ab_p ab_n c_p c_n vdd_stage vdd_stage s1_p s1_n s2_p s2_n gb1 gb2 ring vdd_stage 0 pa_output
XIso2_p s2_p ring 0 isolbox l=17.68u w=38.8u
XIso2_n s2_n ring 0 isolbox l=17.68u w=38.8u

* bias and power-down
Xbias IREF MODE vg_driver vg_ab vg_c gb1 gb2 ring c_loop c_loop bias_return vdd_bias 0 0 pa_bias
Xpd EN IREF vg_driver vg_ab vg_c bias_return vdd_bias 0 pa_powerdown

* wire loads between the blocks, as in the whole amplifier
Cw_in_p in_p 0 20f
Cw_in_n in_n 0 20f
Cw_drv_p drv_p 0 40f
Cw_drv_n drv_n 0 40f
Cw_ab_p ab_p 0 40f
Cw_ab_n ab_n 0 40f
Cw_c_p c_p 0 40f
Cw_c_n c_n 0 40f

* Trapezoidal integration: gear stops with a time step too small in the
* driver table past 0 dBm at ff_cold, and trap's block gains are within
* 0.06 dB of gear's where both run.
.option num_threads=1 method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* one staircase segmented, then one all class AB
save v(source) v(in_p) v(in_n) v(drv_p) v(drv_n) v(ab_p) v(ab_n) v(c_p) v(c_n) i(Vdriver) i(Vbias)
tran 5p $&tstop 0 5p
wrdata driver_segmented.txt v(source) v(in_p) v(in_n) v(drv_p) v(drv_n) v(ab_p) v(ab_n) v(c_p) v(c_n) i(Vdriver) i(Vbias)
if modes = 2
  alterparam mode_level = 0
  reset
  save v(source) v(in_p) v(in_n) v(drv_p) v(drv_n) v(ab_p) v(ab_n) v(c_p) v(c_n) i(Vdriver) i(Vbias)
  tran 5p $&tstop 0 5p
  wrdata driver_all_ab.txt v(source) v(in_p) v(in_n) v(drv_p) v(drv_n) v(ab_p) v(ab_n) v(c_p) v(c_n) i(Vdriver) i(Vbias)
end
.endc
.end
