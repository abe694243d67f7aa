* PA bias generator
.subckt pa_bias IREF MODE vg_driver vg_ab vg_c gb1 gb2 ring loop_out loop_in bias_return VDD VSS VSS_out

* mirror IREF onto the PMOS rail
XMreference IREF IREF VSS VSS sg13_hv_nmos w=50u l=8u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u ; 5 uA a finger, L = 8 um holds the copies within 1 % over Vds
XMsink mirror IREF VSS VSS sg13_hv_nmos w=25u l=8u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u ; half the reference, 25 uA into the PMOS diode
XMsource_ref mirror mirror VDD VDD sg13_hv_pmos w=15u l=2u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u ; unit of 8.33 uA a finger, L = 2 um for low output conductance
XMsource_driver vg_driver mirror VDD VDD sg13_hv_pmos w=50u l=2u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u ; 10 units, 83 uA; each unit is worth about 0.5 dB of S21 at ss_hot
XMsource_ab vg_ab mirror VDD VDD sg13_hv_pmos w=100u l=2u ng=20 ad=19.5p as=19.5p pd=110.8u ps=110.8u ; 20 units, the 21st reaches vg_ab through the cascode reference; 18 raised OP1dB at ss_hot by 0.22 dB but cut the benefit over all-AB mode to 1.9 points at tt
XMsource_c loop_out mirror VDD VDD sg13_hv_pmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 1 unit for the C replica
XMsource_cascode c_cascode mirror VDD VDD sg13_hv_pmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 1 unit, same current as the cascode
XMsource_gb1 gb1 mirror VDD VDD sg13_hv_pmos w=60u l=2u ng=12 ad=11.4p as=12.5p pd=64.6u ps=75.2u ; 12 units, 100 uA through the level shift into the tracking replica
XMsource_tail tail_ref mirror VDD VDD sg13_hv_pmos w=15u l=2u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u ; 3 units, 25 uA into the follower's tail reference

* set the driver and AB gates
* The AB and C replicas, the whole C loop and the switches that empty it return through VSS_out, the
* output stage's own ground. In the package the second harmonic moves VSS_drv against VSS_out by
* several hundred mV near compression. A C-loop device on VSS_drv turned that into a DC error
* (the follower's tail through its drain capacitance, the empty switches through the sense node),
* and the loop pulled vg_c down.
XMreplica_driver vg_driver vg_driver VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; 2 of 36 driver fingers, 83 uA for 1.5 mA
XMreplica_ab vg_ab vg_ab VSS_out VSS_out sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; 2 of 44 AB fingers, 175 uA for 3.85 mA, which sets the gain over all-AB mode

* hold the C replica drain at the vg_ab level
* Below threshold the replica current moves about 6 % per 100 mV of drain voltage, so its drain is cascoded
* to vg_ab (about 1.0 V, the level of the CS drains) instead of sitting at its own gate voltage.
XMcascode_ref c_cascode c_cascode vg_ab VSS_out sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; twin of the cascode at equal current
XMcascode loop_out c_cascode c_replica VSS_out sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; twin of its reference, so its source copies vg_ab
XMreplica_c c_replica c_gate VSS_out VSS_out sg13_hv_nmos w=330u l=0.45u ng=66 ad=62.7p as=64.2p pd=355.1u ps=365.7u ; 66 C fingers at 8.33 uA, 0.025 uA/um

* close the C loop through a follower
* The loop leaves the block at loop_out and comes back at loop_in, which the
* level above joins, so a testbench can open it without moving its DC.
* loop_out carries the dominant pole. The second pole is the follower's 1/gm with the select switch
* against the 10 pF of the centre tap, so the follower runs at 100 uA and the dominant pole is
* set low enough for a phase margin above 60 degrees at every corner in segmented mode.
XMtail_ref tail_ref tail_ref VSS_out VSS_out sg13_hv_nmos w=25u l=8u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u ; 5 fingers at 5 uA, a quarter of the tail
XMtail c_gate tail_ref VSS_out VSS_out sg13_hv_nmos w=100u l=8u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u ; 100 uA for the follower, whose gm sets the C loop's second pole
XMfollower VDD loop_in c_gate VSS_out sg13_hv_nmos w=100u l=0.45u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u ; 1 uA/um, near threshold for gm at low Vgs
XCcompensation loop_out VSS_out cap_cmim w=37u l=37u ; 2.1 pF, unity gain near 12 MHz at typical

* track the stack's threshold for the cascode gates
* The replicas run near the stack's peak current density (75 uA/um), so the
* levels follow threshold and mobility over process and temperature.
XMreplica_track track track track_foot VSS sg13_hv_nmos w=2.7u l=0.45u ng=1 ad=0.92p as=0.92p pd=6.08u ps=6.08u ; 100 uA plus the gb2 branch, 75 uA/um
XRtrack_foot track_foot bias_return VSS rppd w=2u l=18u ; 2.3 kohm
* gb1 sits a PMOS threshold and a resistor drop above the tracking level, which
* leaves the CS drain about 0.4 V at the current peak
* The resistor sits on the drain side, so the PMOS keeps its source and nwell on
* the decoupled gb1. With the nwell on a node between the two, the operating
* point of the stage bench did not converge at tt.
XMshift shift_drain shift_drain gb1 gb1 sg13_hv_pmos w=160u l=0.45u ng=16 ad=27.2p as=32.6p pd=174.8u ps=208.2u ; 100 uA from the mirror at 0.6 uA/um, in its own nwell
XRshift shift_drain track VSS rppd w=2u l=35u ; 4.6 kohm, 0.47 V for the body effect of CG1 on the substrate and its 110 uA/um peak, and a higher CS drain at the ss_hot peak
* gb2: the tracking level, a second replica and a share of VDD from the feed
XRg2_feed VDD gb2 VDD rppd w=2u l=19u ; 2.5 kohm
XMreplica_g2 gb2 gb2 g2_foot VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; about 90 uA/um at typical, so gb2 nears VDD at 3.0 V
XRg2_foot g2_foot track VSS rppd w=2u l=3.5u ; 0.45 kohm

* ring at 0.94 of VDD, switched off with EN
XRring_top VDD ring VDD rppd w=2u l=10u ; 1.3 kohm
XRring_bottom ring bias_return VSS rppd w=1u l=80u ; 20.8 kohm, 150 uA at 3.3 V
* Through the tap alone the ring trailed a 20 ns supply ramp by over 0.8 V, while s2 follows the
* supply a threshold under gb2, so CG2's isolated p-well came up forward-biased against its ring.
* The bypass keeps the ring above s2 during the ramp and has no effect at DC.
XCring_bypass VDD ring cap_cmim w=82u l=82u ; 10 pF

* select vg_c by MODE
* MODE is decoupled to VDD, the level it sits at in segmented mode, because the
* select switch couples RF from the centre tap into it.
XCmode MODE VDD cap_cmim w=37u l=37u ; 2 pF against the 10 fF of the switch gate
XMinvert_p mode_n MODE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; static inverter, small
XMinvert_n mode_n MODE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; holds mode_n against the RF that the select switch couples in
XCmode_n mode_n VSS cap_cmim w=26u l=26u ; 1 pF keeps that RF off the MODE pin
XMselect_c vg_c MODE c_gate VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; about 400 ohm, which also isolates the load from the loop
XMselect_ab vg_c mode_n vg_ab VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; no DC current, so vg_c equals vg_ab

* shut the mirror when IREF stops
* Without IREF the PMOS diode turns itself off only slowly and loop_out keeps its charge, which holds
* the follower on into the vg_c clamp. A sense on the IREF pin pulls the mirror gate to VDD and
* empties the C loop instead, which also gives the power-down state a defined operating point.
XMsense ref_lost IREF VSS_out VSS_out sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; several times the pull-up at the lowest IREF pin voltage
XMpull_up ref_lost VSS_out VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long and narrow, about 1 uA
XMsense_invert_p ref_held ref_lost VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static inverter, small
XMsense_invert_n ref_held ref_lost VSS_out VSS_out sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static inverter, small
XMshut mirror ref_held VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; lifts the mirror gate within tens of ns
XMempty_drain loop_out ref_lost VSS_out VSS_out sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; empties 2.1 pF within tens of ns
XMempty_gate c_gate ref_lost VSS_out VSS_out sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds c_gate at VSS_out in all-AB power-down
XRhold_gb1 VDD gb1 VSS rhigh w=0.5u l=77u ; about 200 kohm, lifts the cascode references to VDD in power-down so the stack's inner nodes have a level, and adds 5 uA to gb1 otherwise

* estimate wire loads
Cw_IREF IREF VSS 5f
Cw_MODE MODE VSS 5f
Cw_vg_driver vg_driver VSS 5f
Cw_vg_ab vg_ab VSS 5f
Cw_vg_c vg_c VSS 5f
Cw_VDD VDD VSS 10f
Cw_mirror mirror VSS 5f
Cw_c_drain loop_out VSS 3f
Cw_loop_in loop_in VSS 3f
Cw_gb1 gb1 VSS 3f
Cw_shift_drain shift_drain VSS 2f
Cw_gb2 gb2 VSS 3f
Cw_ring ring VSS 3f
Cw_track track VSS 2f
Cw_track_foot track_foot VSS 2f
Cw_g2_foot g2_foot VSS 2f
Cw_c_cascode c_cascode VSS 3f
Cw_c_replica c_replica VSS 3f
Cw_c_gate c_gate VSS_out 3f
Cw_tail_ref tail_ref VSS_out 2f
Cw_mode_n mode_n VSS 2f
Cw_ref_lost ref_lost VSS_out 3f
Cw_ref_held ref_held VSS 3f

.ends pa_bias
