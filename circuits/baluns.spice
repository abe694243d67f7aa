* mahsplitgate lumped baluns

* Every winding has Q = 10 at 2.5 GHz taken whole, between its two ends with
* its centre tap at AC ground. The two halves of a centre-tapped winding are
* coupled by k_h, so the whole winding is 2L(1 + k_h) and each half carries
* wL(1 + k_h)/10 in series. Each loss resistor is bypassed at DC by an
* inductor of twice its half's value, because a real thick-metal winding drops
* only millivolts of its DC current; the resistors are trimmed for that
* bypass, so the whole winding still reads Q = 10.
*
* Coupling between two whole windings stays at or under 0.8, the most that
* two windings stacked on the two top metals reach. Tuning and decoupling
* capacitors are the kit's MIM and sit in the balun cells, not in the
* windings.

* input balun windings, 50 ohm single-ended to the driver gates
.subckt windings_input rfin in_p in_n tap VSS
* one-turn primary
Lpri rfin pri_r 0.6n
Rpri pri_r VSS 0.950
Lpri_dc pri_r VSS 1.2n
* centre-tapped secondary
Lsa in_p sa_r 6.2n
Rsa sa_r tap 16.8
Lsa_dc sa_r tap 12.4n
Lsb tap sb_r 6.2n
Rsb sb_r in_n 16.8
Lsb_dc sb_r in_n 12.4n

* The primary turn lies over the outer turn of each secondary half, 0.73 a
* half, which is 0.79 between the whole windings. The halves of the
* secondary are interleaved turns of one spiral and share 0.7 of their flux.
Kpa Lpri Lsa 0.73
Kpb Lpri Lsb 0.73
Kss Lsa Lsb 0.7
.ends windings_input

.subckt balun_input rfin in_p in_n tap VSS
Xw rfin in_p in_n tap VSS windings_input

* secondary tuning
XCsec in_p in_n cap_cmim w=6u l=6u

* centre-tap decoupling
XCtap tap VSS cap_cmim w=82u l=82u
.ends balun_input

* interstage balun windings, driver drains to both segment gate pairs
.subckt windings_interstage drv_p drv_n ab_p ab_n c_p c_n tap_ab tap_c VDD
* primary halves of 2.4 nH step the gates down from the drains
* 3.0 nH gave 0.9 dB more gain at ss_hot, but with the wider output row the
* driver's drains then swung far enough to put 3.63 V across its CG at 3.6 V.
Lpa drv_p pa_r 2.4n
Rpa pa_r VDD 6.51
Lpa_dc pa_r VDD 4.8n
Lpb VDD pb_r 2.4n
Rpb pb_r drv_n 6.51
Lpb_dc pb_r drv_n 4.8n

* class-AB secondary, tuned with the gates of the 220u AB row
* 2.055 nH halves trade 0.7 dB of gain at ss_hot for 0.3 dB of OP1dB there,
* because the 1 dB point is taken against the gain at -20 dBm. They hold the
* driver's common-gate device under 3.6 V only with its gate capacitors at
* 0.38 pF (3.61 V with 0.5 pF).
Laa ab_p aa_r 2.055n
Raa aa_r tap_ab 5.58
Laa_dc aa_r tap_ab 4.11n
Lab tap_ab ab_r 2.055n
Rab ab_r ab_n 5.58
Lab_dc ab_r ab_n 4.11n

* class-C secondary, smaller for its lower gate capacitance
* 1.785 nH halves take the C gate to about 1.15 V at compression, which
* turns the 430u row on later and keeps its trough higher than 2.55 nH did
Lca c_p ca_r 1.785n
Rca ca_r tap_c 4.844
Lca_dc ca_r tap_c 3.57n
Lcb tap_c cb_r 1.785n
Rcb cb_r c_n 4.844
Lcb_dc cb_r c_n 3.57n

* Each secondary is stacked on the primary with its halves over the
* primary's halves, 0.7 to the half above and 0.5 to the far one, which is
* 0.71 between the whole windings. The halves of each winding are
* interleaved turns and share 0.7. The two secondaries lie on either side of
* the primary and couple by only 0.3 (0.29 whole), so the C gates'
* capacitance, which grows as that segment turns on, does not detune the AB
* secondary.
Kpp Lpa Lpb 0.7
Kpaa Lpa Laa 0.7
Kpbb Lpb Lab 0.7
Kpab Lpa Lab 0.5
Kpba Lpb Laa 0.5
Kpca Lpa Lca 0.7
Kpcb Lpb Lcb 0.7
Kpcx Lpa Lcb 0.5
Kpcy Lpb Lca 0.5
Kaa Laa Lab 0.7
Kcc Lca Lcb 0.7
Kac1 Laa Lca 0.3
Kac2 Lab Lcb 0.3
Kac3 Laa Lcb 0.2
Kac4 Lab Lca 0.2
.ends windings_interstage

.subckt balun_interstage drv_p drv_n ab_p ab_n c_p c_n tap_ab tap_c VDD VSS
Xw drv_p drv_n ab_p ab_n c_p c_n tap_ab tap_c VDD windings_interstage

* primary and AB tuning; the C secondary is left untuned and comes into
* tune with the on-state load of the C gates. The primary capacitors return
* to VDD and the AB capacitors to their centre tap, twice the size of one
* across the pair, because across the pair they would see twice the swing.
XCpri_p drv_p VDD cap_cmim w=11.3u l=11.3u
XCpri_n drv_n VDD cap_cmim w=11.3u l=11.3u
XCab_p ab_p tap_ab cap_cmim w=7.8u l=7.8u
XCab_n ab_n tap_ab cap_cmim w=7.8u l=7.8u

* centre-tap decoupling
XCtab tap_ab VSS cap_cmim w=82u l=82u
XCtc tap_c VSS cap_cmim w=82u l=82u
XCtv VDD VSS cap_cmim w=82u l=82u
.ends balun_interstage

* output balun windings, about 170 ohm differential at the drains to 50 ohm
.subckt windings_output out_p out_n rfout VDD VSS
Lpa out_p pa_r 1.76n
Rpa pa_r VDD 4.78
Lpa_dc pa_r VDD 3.52n
Lpb VDD pb_r 1.76n
Rpb pb_r out_n 4.78
Lpb_dc pb_r out_n 3.52n
Lsec rfout sec_r 1.8n
Rsec sec_r VSS 2.85
Lsec_dc sec_r VSS 3.6n

* The one-turn secondary lies over both primary halves, 0.7 to each, which
* is 0.76 between the whole windings; the primary halves share 0.7.
Kpp Lpa Lpb 0.7
Ksa Lpa Lsec 0.7
Ksb Lpb Lsec 0.7
.ends windings_output

* The secondary and its tuning return the load current through VSS_rf, the
* ground pads beside RFOUT, while the centre-tap decoupling stays on VSS. A
* ground wire shared with the stage would put the load current's bounce on
* VDD and back into the input.
.subckt balun_output out_p out_n rfout VDD VSS VSS_rf
Xw out_p out_n rfout VDD VSS_rf windings_output

* primary tuning from each drain to VDD, because a capacitor across the
* drains would see twice the drain swing
XCpri_p out_p VDD cap_cmim w=18u l=18u
XCpri_n out_n VDD cap_cmim w=18u l=18u
XCsec rfout VSS_rf cap_cmim w=32u l=32u

* centre-tap decoupling
XCtap VDD VSS cap_cmim w=82u l=82u
XCtap2 VDD VSS cap_cmim w=82u l=82u
.ends balun_output
