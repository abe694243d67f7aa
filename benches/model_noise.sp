mahsplitgate model, output noise at the bias point

* The folder holds the corner's header, the cells, the baluns and the top
* level, which the model bench copies there.
.include header.spice
.include cells.spice
.include baluns.spice
.include pa_top.spice

* supply and static pins, as in the other benches
Vsupply VDD 0 {vdd}
Iref_bench VDD iref_feed 50u
Riref iref_feed IREF 1k
Ren VDD EN 1k
Rmode VDD MODE 1k
Xdut RFIN RFOUT VDD 0 0 0 0 EN MODE IREF pa_top

* 50 ohm source, and a load that adds no noise of its own
Vsource source 0 dc 0 ac 1
Rsource source RFIN 50
Rload RFOUT 0 50 noisy=0

* no KLU, which breaks .noise
.option num_threads=1 method=gear reltol=1e-4

.control
noise v(RFOUT) Vsource lin 1 2.5e9 2.5e9 1
setplot noise1
set filetype=ascii
write noise_density.raw all
.endc
.end
