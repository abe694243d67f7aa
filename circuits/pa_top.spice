* mahsplitgate top level

* Four ground pins, each on its own bond wires, keep the load current away
* from the input. The output balun's secondary returns the load current
* through VSS_rf, whose pads flank RFOUT, so the load loop closes through its
* own wires and nothing else on the die. The output stage, the interstage
* secondaries, the supply decoupling and the replicas that bias the output
* segments return through VSS_out. The driver, the rest of the bias and
* power-down return through VSS_drv. The input balun's primary,
* which turns any voltage between its ground and the board into a
* differential input, has VSS_in to itself at the opposite edge of the die.
.subckt pa_top RFIN RFOUT VDD VSS_in VSS_drv VSS_out VSS_rf EN MODE IREF
Xbin RFIN in_p in_n vg_driver VSS_in balun_input
Xdrv in_p in_n drv_p drv_n VDD VSS_drv bias_return pa_driver
Xbis drv_p drv_n ab_p ab_n c_p c_n vg_ab vg_c VDD VSS_out balun_interstage
Xout ab_p ab_n c_p c_n out_p out_n s1_p s1_n s2_p s2_n gb1 gb2 ring VDD VSS_out pa_output
Xbias IREF MODE vg_driver vg_ab vg_c gb1 gb2 ring c_loop c_loop bias_return VDD VSS_drv VSS_out pa_bias
Xbout out_p out_n RFOUT VDD VSS_out VSS_rf balun_output
Xpd EN IREF vg_driver vg_ab vg_c bias_return VDD VSS_drv pa_powerdown

* CG2 wells of the output stack, on the drawn stage's ports, sized as drawn
XIso2_p s2_p ring VSS_out isolbox l=17.68u w=45.44u
XIso2_n s2_n ring VSS_out isolbox l=17.68u w=45.44u

* damp the supply decoupling
* The baluns hold about 30 pF of bare MIM from VDD to VSS_out, which rings
* with the bond wires near 740 MHz, close to a third of 2.4 GHz. Ten sections
* of 9.6 pF, each behind 42 ohm, add 96 pF behind 4.2 ohm in all and hold the
* impedance between the two pins under 6 ohm in the package, against 76 ohm
* without them. The resistors sit on the VSS_out side, so their wells stay at
* VSS_out.
XRdamp0 damp0 VSS_out VSS_out rppd w=14u l=2u
XCdamp0 VDD damp0 cap_cmim w=80u l=80u
XRdamp1 damp1 VSS_out VSS_out rppd w=14u l=2u
XCdamp1 VDD damp1 cap_cmim w=80u l=80u
XRdamp2 damp2 VSS_out VSS_out rppd w=14u l=2u
XCdamp2 VDD damp2 cap_cmim w=80u l=80u
XRdamp3 damp3 VSS_out VSS_out rppd w=14u l=2u
XCdamp3 VDD damp3 cap_cmim w=80u l=80u
XRdamp4 damp4 VSS_out VSS_out rppd w=14u l=2u
XCdamp4 VDD damp4 cap_cmim w=80u l=80u
XRdamp5 damp5 VSS_out VSS_out rppd w=14u l=2u
XCdamp5 VDD damp5 cap_cmim w=80u l=80u
XRdamp6 damp6 VSS_out VSS_out rppd w=14u l=2u
XCdamp6 VDD damp6 cap_cmim w=80u l=80u
XRdamp7 damp7 VSS_out VSS_out rppd w=14u l=2u
XCdamp7 VDD damp7 cap_cmim w=80u l=80u
XRdamp8 damp8 VSS_out VSS_out rppd w=14u l=2u
XCdamp8 VDD damp8 cap_cmim w=80u l=80u
XRdamp9 damp9 VSS_out VSS_out rppd w=14u l=2u
XCdamp9 VDD damp9 cap_cmim w=80u l=80u

* estimated wire loads between blocks
Cw_in_p in_p VSS_drv 20f
Cw_in_n in_n VSS_drv 20f
Cw_drv_p drv_p VSS_drv 40f
Cw_drv_n drv_n VSS_drv 40f
Cw_ab_p ab_p VSS_out 40f
Cw_ab_n ab_n VSS_out 40f
Cw_c_p c_p VSS_out 40f
Cw_c_n c_n VSS_out 40f
Cw_out_p out_p VSS_out 60f
Cw_out_n out_n VSS_out 60f
Cw_vg_driver vg_driver VSS_in 30f
Cw_vg_ab vg_ab VSS_out 30f
Cw_vg_c vg_c VSS_out 30f
Cw_bias_return bias_return VSS_drv 30f
Cw_gb1 gb1 VSS_out 30f
Cw_gb2 gb2 VSS_out 30f
Cw_ring ring VSS_out 30f
Cw_damp0 damp0 VSS_out 5f
Cw_damp1 damp1 VSS_out 5f
Cw_damp2 damp2 VSS_out 5f
Cw_damp3 damp3 VSS_out 5f
Cw_damp4 damp4 VSS_out 5f
Cw_damp5 damp5 VSS_out 5f
Cw_damp6 damp6 VSS_out 5f
Cw_damp7 damp7 VSS_out 5f
Cw_damp8 damp8 VSS_out 5f
Cw_damp9 damp9 VSS_out 5f
.ends pa_top
