* pa_driver neutralized cascode

.subckt pa_driver in_p in_n out_p out_n VDD VSS bias_return

* common-source pair, gate bias from the input balun tap
* 144u/36f at 1.8 mA a side (13 uA/um at tt), its Cgs part of the input
* balun's secondary tuning. Near compression the pair runs class AB and its
* mean current doubles.
XMcs_p sd_p in_p VSS VSS sg13_hv_nmos w=144u l=0.45u ng=36 ad=27.36p as=28.56p pd=157.7u ps=166.3u
XMcs_n sd_n in_n VSS VSS sg13_hv_nmos w=144u l=0.45u ng=36 ad=27.36p as=28.56p pd=157.7u ps=166.3u

* common-gate pair in isolated p-wells tied to source
* Each gate has its own capacitor, so it follows part of its drain swing
* and the device keeps under 3.4 V from drain to source at 3.6 V.
* 200u/50f: at 288u its source node (well, junctions, Cgs) took about a tenth
* of the CS current at ss_hot, and the smaller well takes less
XMcg_p out_p gcg_p sd_p sd_p sg13_hv_nmos w=200u l=0.45u ng=50 ad=38p as=39.2p pd=219u ps=227.6u
XMcg_n out_n gcg_n sd_n sd_n sg13_hv_nmos w=200u l=0.45u ng=50 ad=38p as=39.2p pd=219u ps=227.6u
XIso_p sd_p ring VSS isolbox l=10u w=29u
XIso_n sd_n ring VSS isolbox l=10u w=29u

* cross-coupled neutralization of the CS Cgd
XCn_p in_p sd_n cap_cmim w=4.9u l=4.9u
XCn_n in_n sd_p cap_cmim w=4.9u l=4.9u

* bias ladder, switched off with EN through bias_return
* ring 0.9, cascode gate 0.8 of VDD
* The gate sits at 0.8 rather than 0.7 of VDD, because the CS fell to 0.35 V
* of Vds at the current peak while the CG kept 0.85 V, and the higher gate
* also lowers the CG's peak drain-gate and drain-source voltages.
* 5.1 kohm in all, about 0.8 kohm Thevenin at the gate for 0.65 mA
XRl0 VDD ring VSS rppd w=2u l=3.6u
XRl1 ring gcg VSS rppd w=2u l=4.05u
XRl2 gcg bias_return VSS rppd w=2u l=30.55u
XCg gcg VSS cap_cmim w=30u l=30u
XRf_p gcg gcg_p VSS rppd w=2u l=8u
XRf_n gcg gcg_n VSS rppd w=2u l=8u
* 0.38 pF, against about 0.3 pF of Cgs, so the gate follows about a fifth
* of the drain swing and the CG keeps under 3.5 V from drain to source at
* 3.6 V. With 0.5 pF it reached 3.48 V on a 3.0 nH primary at tt.
XCg_p gcg_p VSS cap_cmim w=16u l=16u
XCg_n gcg_n VSS cap_cmim w=16u l=16u
XCr ring VSS cap_cmim w=20u l=20u

* estimated wire loads
Cw_in_p in_p VSS 10f
Cw_in_n in_n VSS 10f
Cw_sd_p sd_p VSS 10f
Cw_sd_n sd_n VSS 10f
Cw_out_p out_p VSS 20f
Cw_out_n out_n VSS 20f
Cw_gcg gcg VSS 5f
Cw_gcg_p gcg_p VSS 5f
Cw_gcg_n gcg_n VSS 5f
Cw_ring ring VSS 5f

.ends pa_driver
