* mahsplitgate in its package

* select the run from the deck: supply ramp, kicks, tone, mode
.param ramp=0 kicks=0 tone=0 mode_high=1 pin_dbm=-20

* feed the board supply through 0.5 ohm, decoupled by 100 pF with its ESR and ESL
Vsupply supply supply_step pwl(0 {vdd*(1-ramp)} 20n {vdd})
Vsupply_step supply_step 0 pwl(0 0 5n 0 5.1n {0.1*kicks})
Rfeed supply vdd_board 0.5
Cdecouple vdd_board decouple_esl 100p
Ldecouple decouple_esl decouple_esr 0.4n
Rdecouple decouple_esr 0 0.1

* bond the supply pin with 1 nH and each ground pin with 0.5 nH
Lwire_vdd vdd_board vdd_wire 1n
Rwire_vdd vdd_wire VDD 0.1
Lwire_vss_in VSS_in vss_in_wire 0.5n
Rwire_vss_in vss_in_wire 0 0.05
Lwire_vss_drv VSS_drv vss_drv_wire 0.5n
Rwire_vss_drv vss_drv_wire 0 0.05
Lwire_vss_out VSS_out vss_out_wire 0.5n
Rwire_vss_out vss_out_wire 0 0.05

* take the static pins and the reference from the board
Iref_bench vdd_board iref_feed pwl(0 {50u*(1-ramp)} 20n 50u 45n 50u 45.1n {50u+5u*kicks})
Riref iref_feed IREF 1k
Ren vdd_board EN 1k
Emode mode_drive 0 vdd_board 0 {mode_high}
Rmode mode_drive MODE 1k

* return the 50 ohm source and load to the board ground
Vpulse pulse 0 pwl(0 0 25n 0 25.05n {0.2*kicks} 25.15n {0.2*kicks} 25.2n 0)
Bsource source pulse v={tone*sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}*min(time/2n, 1)*sin(2*pi*2.5e9*time)
Rsource source RFIN 50
Rload RFOUT 0 50

Xdut RFIN RFOUT VDD VSS_in VSS_drv VSS_out EN MODE IREF pa_top

* read the temperature, because the deck is not told its corner
Bcelsius celsius 0 v=temper
Rcelsius celsius 0 1k
