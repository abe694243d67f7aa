* mahsplitgate lumped baluns

* Each winding is an ideal inductor with a series resistor of wL/10 at
* 2.5 GHz, so its Q is 10 where it matters. A parallel inductor of twice the
* winding's value bypasses that resistor at DC, because a real thick-metal
* winding drops only millivolts of its DC current. Tuning and decoupling
* capacitors are the kit's MIM.

* input balun, 50 ohm single-ended to the driver gates
.subckt balun_input rfin in_p in_n tap VSS
Lpri rfin pri_r 0.6n
Rpri pri_r VSS 0.94
Lpri_dc pri_r VSS 1.2n
Lsa in_p sa_r 6.2n
Rsa sa_r tap 9.74
Lsa_dc sa_r tap 12.4n
Lsb tap sb_r 6.2n
Rsb sb_r in_n 9.74
Lsb_dc sb_r in_n 12.4n
Kpa Lpri Lsa 0.75
Kpb Lpri Lsb 0.75
Kss Lsa Lsb 0.7

* secondary tuning
XCsec in_p in_n cap_cmim w=6u l=6u

* centre-tap decoupling
XCtap tap VSS cap_cmim w=82u l=82u
.ends balun_input

* interstage balun, driver drains to both segment gate pairs
.subckt balun_interstage drv_p drv_n ab_p ab_n c_p c_n tap_ab tap_c VDD VSS
Lpa drv_p pa_r 2.0n
Rpa pa_r VDD 3.14
Lpa_dc pa_r VDD 4.0n
Lpb VDD pb_r 2.0n
Rpb pb_r drv_n 3.14
Lpb_dc pb_r drv_n 4.0n

* class-AB secondary
Laa ab_p aa_r 2.74n
Raa aa_r tap_ab 4.30
Laa_dc aa_r tap_ab 5.48n
Lab tap_ab ab_r 2.74n
Rab ab_r ab_n 4.30
Lab_dc ab_r ab_n 5.48n

* class-C secondary, smaller for its lower gate capacitance
Lca c_p ca_r 2.55n
Rca ca_r tap_c 4.01
Lca_dc ca_r tap_c 5.1n
Lcb tap_c cb_r 2.55n
Rcb cb_r c_n 4.01
Lcb_dc cb_r c_n 5.1n

* coupling: halves 0.7, same side 0.7, across 0.5
* The two secondaries lie on either side of the primary and couple by only
* 0.3, so the C gates' capacitance, which grows as that segment turns on,
* does not detune the AB secondary.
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

* primary and AB tuning; the C secondary is left untuned and comes into
* tune with the on-state load of the C gates. The primary capacitors return
* to VDD and the AB capacitors to their centre tap, twice the size of one
* across the pair, because across the pair they would see twice the swing.
XCpri_p drv_p VDD cap_cmim w=12.7u l=12.7u
XCpri_n drv_n VDD cap_cmim w=12.7u l=12.7u
XCab_p ab_p tap_ab cap_cmim w=7.8u l=7.8u
XCab_n ab_n tap_ab cap_cmim w=7.8u l=7.8u

* centre-tap decoupling
XCtab tap_ab VSS cap_cmim w=82u l=82u
XCtc tap_c VSS cap_cmim w=82u l=82u
XCtv VDD VSS cap_cmim w=82u l=82u
.ends balun_interstage

* output balun, about 170 ohm differential at the drains to 50 ohm
.subckt balun_output out_p out_n rfout VDD VSS
Lpa out_p pa_r 1.76n
Rpa pa_r VDD 2.76
Lpa_dc pa_r VDD 3.52n
Lpb VDD pb_r 1.76n
Rpb pb_r out_n 2.76
Lpb_dc pb_r out_n 3.52n
Lsec rfout sec_r 1.8n
Rsec sec_r VSS 2.45
Lsec_dc sec_r VSS 3.6n
Kpp Lpa Lpb 0.7
Ksa Lpa Lsec 0.7
Ksb Lpb Lsec 0.7

* primary tuning from each drain to VDD, because a capacitor across the
* drains would see twice the drain swing
XCpri_p out_p VDD cap_cmim w=18u l=18u
XCpri_n out_n VDD cap_cmim w=18u l=18u
XCsec rfout VSS cap_cmim w=32u l=32u

* centre-tap decoupling
XCtap VDD VSS cap_cmim w=82u l=82u
XCtap2 VDD VSS cap_cmim w=82u l=82u
.ends balun_output
