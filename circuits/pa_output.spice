* pa_output segmented stacked stage

* The isolboxes of CG2's wells sit one level up, on s2 and ring, because the
* drawn cell is compared and extracted without them.
.subckt pa_output ab_p ab_n c_p c_n out_p out_n s1_p s1_n s2_p s2_n gb1 gb2 ring VDD VSS

* common-source segments, body at VSS
* 220u/44f: one third of 650u, 17.5 uA/um quiescent from vg_ab
* The row is 1.45 times the 450u it replaced, because at the ss_hot current
* peak the CS devices sit in triode, and a wider row carries the same current
* at a lower gate swing and a lower s1.
XMab_p s1_p ab_p VSS VSS sg13_hv_nmos w=220u l=0.45u ng=44 ad=41.8p as=43.3p pd=236.72u ps=247.32u
XMab_n s1_n ab_n VSS VSS sg13_hv_nmos w=220u l=0.45u ng=44 ad=41.8p as=43.3p pd=236.72u ps=247.32u
* 430u/86f: two thirds, below threshold in segmented mode
* At 440u/88f the operating point of the balance bench's third mismatch
* sample did not converge (gmin and source stepping both failed at the
* driver's isolbox), so the row is two fingers short of the exact split.
XMc_p s1_p c_p VSS VSS sg13_hv_nmos w=430u l=0.45u ng=86 ad=81.7p as=83.2p pd=462.68u ps=473.28u
XMc_n s1_n c_n VSS VSS sg13_hv_nmos w=430u l=0.45u ng=86 ad=81.7p as=83.2p pd=462.68u ps=473.28u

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
* scaled with the row's width, 1.47 times the area it had at 450u, which
* gives about 1 dB of gain at ss_hot back to the retuned interstage
XCnab_p ab_p s1_n cap_cmim w=7.3u l=7.3u
XCnab_n ab_n s1_p cap_cmim w=7.3u l=7.3u
XCnc_p c_p s1_n cap_cmim w=9.7u l=9.7u
XCnc_n c_n s1_p cap_cmim w=9.7u l=9.7u

* gate capacitors set the swing share of the stack
* 2.4 pF holds CG1's gate to 0.2 V of swing
XCg1_p g1_p VSS cap_cmim w=40u l=40u
XCg1_n g1_n VSS cap_cmim w=40u l=40u
* 1.84 pF holds CG2's gate steadier than 1.35 pF did, so s2 swings less and
* less of the CS current is lost in its capacitance. 2.4 pF gave a little
* more output but, with the neutralization above, took all-AB mode's least
* mu under 1 at ff_cold.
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
