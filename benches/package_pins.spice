* mahsplitgate in its package

* select the run from the deck: supply ramp, kicks, tone, mode
.param ramp=0 kicks=0 tone=0 mode_high=1 pin_dbm=-20

* bond wire model
* Every wire is 1 nH, the one on VDD 1.5 nH, each with 0.2 ohm for each nH,
* the skin-effect resistance of a 25 um gold wire at 2.5 GHz. VSS_drv and
* VSS_out take two wires each, because the second harmonic of the driver's
* and the stage's current bounces a single wire enough to pull the C
* segment's bias down.
* Neighbouring wires on one edge couple by 0.3. The input pads sit on the
* west edge and the output pads on the east edge, so no wire of the load's
* loop couples to a wire of the input's loop.
.param wire=1n wire_vdd=1.5n ohm_per_henry=0.2e9 coupling=0.3

* feed the board supply through 0.5 ohm, decoupled by 100 pF with 0.1 ohm ESR and 0.7 nH ESL
Vsupply supply supply_step pwl(0 {vdd*(1-ramp)} 20n {vdd})
Vsupply_step supply_step 0 pwl(0 0 5n 0 5.1n {0.1*kicks})
Rfeed supply vdd_board 0.5
Cdecouple vdd_board decouple_esl 100p
Ldecouple decouple_esl decouple_esr 0.7n
Rdecouple decouple_esr 0 0.1

* bond the west edge, in pad order: EN, MODE, IREF, VSS_drv twice, VSS_in, RFIN
Lwire_en en_board en_wire {wire}
Rwire_en en_wire EN {wire*ohm_per_henry}
Lwire_mode mode_board mode_wire {wire}
Rwire_mode mode_wire MODE {wire*ohm_per_henry}
Lwire_iref iref_board iref_wire {wire}
Rwire_iref iref_wire IREF {wire*ohm_per_henry}
Lwire_vss_drv_a 0 vss_drv_a_wire {wire}
Rwire_vss_drv_a vss_drv_a_wire VSS_drv {wire*ohm_per_henry}
Lwire_vss_drv_b 0 vss_drv_b_wire {wire}
Rwire_vss_drv_b vss_drv_b_wire VSS_drv {wire*ohm_per_henry}
Lwire_vss_in 0 vss_in_wire {wire}
Rwire_vss_in vss_in_wire VSS_in {wire*ohm_per_henry}
Lwire_rfin rfin_board rfin_wire {wire}
Rwire_rfin rfin_wire RFIN {wire*ohm_per_henry}
Kwest1 Lwire_en Lwire_mode {coupling}
Kwest2 Lwire_mode Lwire_iref {coupling}
Kwest3 Lwire_iref Lwire_vss_drv_a {coupling}
Kwest4 Lwire_vss_drv_a Lwire_vss_drv_b {coupling}
Kwest5 Lwire_vss_drv_b Lwire_vss_in {coupling}
Kwest6 Lwire_vss_in Lwire_rfin {coupling}

* bond the east edge, in pad order: VDD, VSS_out twice, VSS_rf, RFOUT, VSS_rf
Lwire_vdd vdd_board vdd_wire {wire_vdd}
Rwire_vdd vdd_wire VDD {wire_vdd*ohm_per_henry}
Lwire_vss_out_a 0 vss_out_a_wire {wire}
Rwire_vss_out_a vss_out_a_wire VSS_out {wire*ohm_per_henry}
Lwire_vss_out_b 0 vss_out_b_wire {wire}
Rwire_vss_out_b vss_out_b_wire VSS_out {wire*ohm_per_henry}
Lwire_vss_rf_a 0 vss_rf_a_wire {wire}
Rwire_vss_rf_a vss_rf_a_wire VSS_rf {wire*ohm_per_henry}
Lwire_rfout rfout_board rfout_wire {wire}
Rwire_rfout rfout_wire RFOUT {wire*ohm_per_henry}
Lwire_vss_rf_b 0 vss_rf_b_wire {wire}
Rwire_vss_rf_b vss_rf_b_wire VSS_rf {wire*ohm_per_henry}
Keast1 Lwire_vdd Lwire_vss_out_a {coupling}
Keast2 Lwire_vss_out_a Lwire_vss_out_b {coupling}
Keast3 Lwire_vss_out_b Lwire_vss_rf_a {coupling}
Keast4 Lwire_vss_rf_a Lwire_rfout {coupling}
Keast5 Lwire_rfout Lwire_vss_rf_b {coupling}

* take the static pins and the reference from the board
Iref_bench vdd_board iref_feed pwl(0 {50u*(1-ramp)} 20n 50u 45n 50u 45.1n {50u+5u*kicks})
Riref iref_feed iref_board 1k
Ren vdd_board en_board 1k
Emode mode_drive 0 vdd_board 0 {mode_high}
Rmode mode_drive mode_board 1k

* return the 50 ohm source and load to the board ground
Vpulse pulse 0 pwl(0 0 25n 0 25.05n {0.2*kicks} 25.15n {0.2*kicks} 25.2n 0)
Bsource source pulse v={tone*sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}*min(time/2n, 1)*sin(2*pi*2.5e9*time)
Rsource source rfin_board 50
Rload rfout_board 0 50

Xdut RFIN RFOUT VDD VSS_in VSS_drv VSS_out VSS_rf EN MODE IREF pa_top
