mahsplitgate model, whole amplifier staircase

* The folder holds the corner's header, the cells, the baluns, the top level
* and the steps of the drive envelope, which the model bench writes.
.include header.spice
.include cells.spice
.include baluns.spice
.include pa_top.spice
.include steps.spice

* supply and static pins, as in the other benches
Vsupply VDD 0 {vdd}
Iref_bench VDD iref_feed 50u
Riref iref_feed IREF 1k
Ren VDD EN 1k
Rmode VDD MODE 1k
Xdut RFIN RFOUT VDD 0 0 0 0 EN MODE IREF pa_top

* 2.5 GHz from 50 ohm, its amplitude stepped by the envelope
Bsource source 0 v=v(envelope)*sin(2*pi*2.5e9*time)
Rsource source RFIN 50
Rload RFOUT 0 50

* Trapezoidal integration: gear stops with a time step too small in the
* driver table past 0 dBm at ff_cold, and trap's block gains are within
* 0.06 dB of gear's where both run.
.option num_threads=1 method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(source) v(RFOUT) i(Vsupply)
tran 5p $&tstop 0 5p
wrdata amp_segmented.txt v(source) v(RFOUT) i(Vsupply)
.endc
.end
