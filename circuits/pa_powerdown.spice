* PA bias power-down switch
.subckt pa_powerdown EN IREF vg_driver vg_ab vg_c VDD VSS

* buffer EN
XMinvert_p en_n EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static inverter, drives 22 um of gate
XMinvert_n en_n EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static inverter, small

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

.ends pa_powerdown
