* pa_output segmented stacked stage

* The isolboxes of CG2's wells sit one level up, on s2 and ring, because the
* drawn cell is compared and extracted without them.
.subckt pa_output ab_p ab_n c_p c_n out_p out_n s1_p s1_n s2_p s2_n gb1 gb2 ring VDD VSS

* common-source segments, body at VSS
* 150u/30f: one third of 450u, 25 uA/um quiescent from vg_ab
XMab_p s1_p ab_p VSS VSS sg13_hv_nmos w=150u l=0.45u ng=30 ad=28.5p as=30p pd=161.4u ps=172u
XMab_n s1_n ab_n VSS VSS sg13_hv_nmos w=150u l=0.45u ng=30 ad=28.5p as=30p pd=161.4u ps=172u
* 300u/60f: two thirds, below threshold in segmented mode
XMc_p s1_p c_p VSS VSS sg13_hv_nmos w=300u l=0.45u ng=60 ad=57p as=58.5p pd=322.8u ps=333.4u
XMc_n s1_n c_n VSS VSS sg13_hv_nmos w=300u l=0.45u ng=60 ad=57p as=58.5p pd=322.8u ps=333.4u

* first common-gate device, on the substrate with its body at VSS
* Its drain stays under 3.6 V, so it needs no isolated well, and dropping the
* well takes about 0.6 pF of junction off each s1. 400u/40f: narrower than the
* CS pair, because its Cgs on s1 costs more than the knee it saves; 110 uA/um
* at the 45 mA peak
XMg1_p s2_p g1_p s1_p VSS sg13_hv_nmos w=400u l=0.45u ng=40 ad=76p as=81.2p pd=415.2u ps=436.2u
XMg1_n s2_n g1_n s1_n VSS sg13_hv_nmos w=400u l=0.45u ng=40 ad=76p as=81.2p pd=415.2u ps=436.2u

* second common-gate device, isolated p-well tied to its source
* 400u/40f: the well and Cgs on s2 shrink with the width; 10 um fingers
XMg2_p out_p g2_p s2_p s2_p sg13_hv_nmos w=400u l=0.45u ng=40 ad=76p as=81.2p pd=415.2u ps=436.2u
XMg2_n out_n g2_n s2_n s2_n sg13_hv_nmos w=400u l=0.45u ng=40 ad=76p as=81.2p pd=415.2u ps=436.2u

* cross-coupled neutralization of the common-source Cgd
XCnab_p ab_p s1_n cap_cmim w=6u l=6u
XCnab_n ab_n s1_p cap_cmim w=6u l=6u
XCnc_p c_p s1_n cap_cmim w=8u l=8u
XCnc_n c_n s1_p cap_cmim w=8u l=8u

* gate capacitors set the swing share of the stack
* 2.4 pF holds CG1's gate to 0.2 V of swing
XCg1_p g1_p VSS cap_cmim w=40u l=40u
XCg1_n g1_n VSS cap_cmim w=40u l=40u
* 1.84 pF holds CG2's gate steadier than 1.35 pF did, so s2 swings less and
* less of the CS current is lost in its capacitance.
* 2.4 pF gave more output but cut the least mu near 3 GHz under 1.05 at tt.
* It returns to VDD because the gate peaks above 3.6 V at a 3.6 V supply.
XCg2_p g2_p VDD cap_cmim w=35u l=35u
XCg2_n g2_n VDD cap_cmim w=35u l=35u

* gate feeds keep the two sides apart at RF
XRf1_p gb1 g1_p VSS rppd w=2u l=4u
XRf1_n gb1 g1_n VSS rppd w=2u l=4u
* CG2's gate peaks above 3.6 V, so its feed resistors sit in an nwell at VDD
XRf2_p gb2 g2_p VDD rppd w=2u l=4u
XRf2_n gb2 g2_n VDD rppd w=2u l=4u

* local decoupling of the cascode references and the ring
XCdb1 gb1 VSS cap_cmim w=30u l=30u
XCdb2 gb2 VDD cap_cmim w=30u l=30u
XCdr ring VSS cap_cmim w=40u l=40u

.ends pa_output
