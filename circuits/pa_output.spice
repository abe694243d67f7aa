* pa_output segmented stacked stage

* The isolboxes of CG2's wells sit one level up, on s2 and ring, because the
* drawn cell is compared and extracted without them.
.subckt pa_output ab_p ab_n c_p c_n out_p out_n s1_p s1_n s2_p s2_n gb1 gb2 ring VDD VSS

* common-source segments, body at VSS
* 220u/44f: one third of 660u, 17.5 uA/um quiescent from vg_ab
* The row is 1.47 times the 450u it replaced, because at the ss_hot current
* peak the CS devices sit in triode, and a wider row carries the same current
* at a lower gate swing and a lower s1.
XMab_p s1_p ab_p VSS VSS sg13_hv_nmos w=220u l=0.45u ng=44 ad=41.8p as=43.3p pd=236.72u ps=247.32u
XMab_n s1_n ab_n VSS VSS sg13_hv_nmos w=220u l=0.45u ng=44 ad=41.8p as=43.3p pd=236.72u ps=247.32u
* 440u/88f: two thirds, below threshold in segmented mode
XMc_p s1_p c_p VSS VSS sg13_hv_nmos w=440u l=0.45u ng=88 ad=83.6p as=85.1p pd=473.44u ps=484.04u
XMc_n s1_n c_n VSS VSS sg13_hv_nmos w=440u l=0.45u ng=88 ad=83.6p as=85.1p pd=473.44u ps=484.04u

* first common-gate device, on the substrate with its body at VSS
* Its drain stays under 3.6 V, so it needs no isolated well, and dropping the
* well takes about 0.6 pF of junction off each s1. 500u/50f: CG1 sits in
* triode at the ss_hot current peak, and the wider device carries the peak
* at a smaller drop for 0.13 pF more Cgs on s1
XMg1_p s2_p g1_p s1_p VSS sg13_hv_nmos w=500u l=0.45u ng=50 ad=95p as=100.2p pd=519u ps=540u
XMg1_n s2_n g1_n s1_n VSS sg13_hv_nmos w=500u l=0.45u ng=50 ad=95p as=100.2p pd=519u ps=540u

* second common-gate device, isolated p-well tied to its source
* 480u/48f: a lower Vgs at the peak keeps s2 higher, which CG1 and the CS
* row need more than the well and Cgs that it adds to s2; 10 um fingers
XMg2_p out_p g2_p s2_p s2_p sg13_hv_nmos w=480u l=0.45u ng=48 ad=91.2p as=96.4p pd=498.24u ps=519.24u
XMg2_n out_n g2_n s2_n s2_n sg13_hv_nmos w=480u l=0.45u ng=48 ad=91.2p as=96.4p pd=498.24u ps=519.24u

* cross-coupled neutralization of the common-source Cgd
* scaled with the row's width, 1.47 times the area it had at 450u
XCnab_p ab_p s1_n cap_cmim w=7.3u l=7.3u
XCnab_n ab_n s1_p cap_cmim w=7.3u l=7.3u
XCnc_p c_p s1_n cap_cmim w=9.7u l=9.7u
XCnc_n c_n s1_p cap_cmim w=9.7u l=9.7u

* gate capacitors set the swing share of the stack
* 2.4 pF holds CG1's gate to 0.2 V of swing
XCg1_p g1_p VSS cap_cmim w=40u l=40u
XCg1_n g1_n VSS cap_cmim w=40u l=40u
* 2.4 pF holds CG2's gate steadier, so s2 swings less and less of the CS
* current is lost in its capacitance. With CG2 at 400u, 2.4 pF cut the least
* mu near 3 GHz under 1.05 at tt, but at 480u it stays above 1.05.
* It returns to VDD because the gate peaks above 3.6 V at a 3.6 V supply.
XCg2_p g2_p VDD cap_cmim w=40u l=40u
XCg2_n g2_n VDD cap_cmim w=40u l=40u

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
