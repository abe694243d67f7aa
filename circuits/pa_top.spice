* mahsplitgate top level

.subckt pa_top RFIN RFOUT VDD VSS EN MODE IREF
Xbin RFIN in_p in_n vg_driver VSS balun_input
Xdrv in_p in_n drv_p drv_n VDD VSS bias_return pa_driver
Xbis drv_p drv_n ab_p ab_n c_p c_n vg_ab vg_c VDD VSS balun_interstage
Xout ab_p ab_n c_p c_n out_p out_n s1_p s1_n s2_p s2_n gb1 gb2 ring VDD VSS pa_output
Xbias IREF MODE vg_driver vg_ab vg_c gb1 gb2 ring c_loop c_loop bias_return VDD VSS pa_bias
Xbout out_p out_n RFOUT VDD VSS balun_output
Xpd EN IREF vg_driver vg_ab vg_c bias_return VDD VSS pa_powerdown

* wells of the output stack, on the drawn stage's ports, sized as drawn
XIso1_p s1_p ring VSS isolbox l=17.68u w=55.4u
XIso1_n s1_n ring VSS isolbox l=17.68u w=55.4u
XIso2_p s2_p ring VSS isolbox l=17.68u w=55.4u
XIso2_n s2_n ring VSS isolbox l=17.68u w=55.4u

* estimated wire loads between blocks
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
.ends pa_top
