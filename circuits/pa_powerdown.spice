* PA bias power-down switch
.subckt pa_powerdown EN IREF vg_driver vg_ab vg_c bias_return VDD VSS

* buffer EN
XCen EN VDD cap_cmim w=37u l=37u ; 2 pF to VDD keeps RF off the pin while it sits at VDD
XMinvert_p en_n EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static inverter, drives 32 um of gate
XMinvert_n en_n EN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; holds en_n against the RF that the clamps couple in
XCen_n en_n VSS cap_cmim w=26u l=26u ; 1 pF keeps that RF off the EN pin
XMbuffer_p en_on en_n VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; drives the ladder switch
XMbuffer_n en_on en_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static, small

* return of the cascode bias ladders
* 80u/16f: under 30 ohm, so 1.45 mA of ladder current lifts the taps by less than 15 mV
XMladder bias_return en_on VSS VSS sg13_hv_nmos w=80u l=0.45u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u

* steer IREF to VSS
* IREF keeps a path to VSS in power-down, so the pin never rises above VDD.
XMsteer IREF en_n VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; holds the pin near 10 mV at 50 uA

* clamp the gate nodes
XMclamp_driver vg_driver en_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; about 350 ohm, empties 10 pF in a few ns
XMclamp_ab vg_ab en_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; about 350 ohm, empties 10 pF in a few ns
XMclamp_c vg_c en_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; about 350 ohm, empties 10 pF in a few ns

* estimate wire loads
Cw_EN EN VSS 5f
Cw_IREF IREF VSS 5f
Cw_vg_driver vg_driver VSS 5f
Cw_vg_ab vg_ab VSS 5f
Cw_vg_c vg_c VSS 5f
Cw_VDD VDD VSS 5f
Cw_en_n en_n VSS 5f
Cw_en_on en_on VSS 5f
Cw_bias_return bias_return VSS 10f

.ends pa_powerdown
