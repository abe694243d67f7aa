mahsplitgate model, output stage table

* The folder holds the corner's header, the cells, the baluns and the steps
* of the drive envelope, which the model bench writes before each run.
.include header.spice
.include cells.spice
.include baluns.spice
.include steps.spice

* supplies, one for each block so that each block's current is its own
.param mode_level={vdd}
Vinterstage vdd_interstage 0 {vdd}
Vstage vdd_stage 0 {vdd}
Vbias vdd_bias 0 {vdd}
Iref_bench vdd_bias iref_feed 50u
Riref iref_feed IREF 1k
Ren vdd_bias EN 1k
Vmode mode_drive 0 {mode_level}
Rmode mode_drive MODE 1k

* differential 2.5 GHz from 50 ohm a side into the interstage primary
* Both halves sit on the primary's DC level, so the source draws no DC.
* The small series sources carry the drive of the AC pass that sizes the steps.
Bsource_p emf_p vdd_interstage v=v(envelope)/2*sin(2*pi*2.5e9*time)
Bsource_n emf_n vdd_interstage v=-v(envelope)/2*sin(2*pi*2.5e9*time)
Vsmall_p source_p emf_p dc 0 ac 0.5
Vsmall_n source_n emf_n dc 0 ac 0.5 180
Rsource_p source_p drv_p 50
Rsource_n source_n drv_n 50

* output stage between the interstage and the output balun
Xbis drv_p drv_n ab_p ab_n c_p c_n vg_ab vg_c vdd_interstage 0 balun_interstage
Xout ab_p ab_n c_p c_n out_p out_n s1_p s1_n s2_p s2_n gb1 gb2 ring vdd_stage 0 pa_output
XIso2_p s2_p ring 0 isolbox l=17.68u w=38.8u
XIso2_n s2_n ring 0 isolbox l=17.68u w=38.8u
Xbout out_p out_n RFOUT vdd_stage 0 0 balun_output
Rload RFOUT 0 50

* bias and power-down
Xbias IREF MODE vg_driver vg_ab vg_c gb1 gb2 ring c_loop c_loop bias_return vdd_bias 0 0 pa_bias
Xpd EN IREF vg_driver vg_ab vg_c bias_return vdd_bias 0 pa_powerdown

* wire loads between the blocks, as in the whole amplifier
Cw_drv_p drv_p 0 40f
Cw_drv_n drv_n 0 40f
Cw_ab_p ab_p 0 40f
Cw_ab_n ab_n 0 40f
Cw_c_p c_p 0 40f
Cw_c_n c_n 0 40f
Cw_out_p out_p 0 60f
Cw_out_n out_n 0 60f

* Trapezoidal integration: gear stops with a time step too small in the
* driver table past 0 dBm at ff_cold, and trap's block gains are within
* 0.06 dB of gear's where both run.
.option num_threads=1 method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* small-signal gain to the AB gates, in the pass that sizes the steps
if sizing = 1
  ac lin 1 2.5e9 2.5e9
  let segment = v(ab_p) - v(ab_n)
  wrdata stage_ac.txt segment
  quit
end

* one staircase segmented, then one all class AB
save v(ab_p) v(ab_n) v(c_p) v(c_n) v(out_p) v(out_n) v(RFOUT) i(Vstage) i(Vbias)
tran 5p $&tstop 0 5p
wrdata stage_segmented.txt v(ab_p) v(ab_n) v(c_p) v(c_n) v(out_p) v(out_n) v(RFOUT) i(Vstage) i(Vbias)
if modes = 2
  alterparam mode_level = 0
  reset
  save v(ab_p) v(ab_n) v(c_p) v(c_n) v(out_p) v(out_n) v(RFOUT) i(Vstage) i(Vbias)
  tran 5p $&tstop 0 5p
  wrdata stage_all_ab.txt v(ab_p) v(ab_n) v(c_p) v(c_n) v(out_p) v(out_n) v(RFOUT) i(Vstage) i(Vbias)
end
.endc
.end
