* mahsplitgate bench supply and pins

* static pins through 1 kohm, IREF from a 50 uA source on the same supply
.param en_level={vdd} mode_level={vdd}
Vsupply VDD 0 {vdd}
Iref_bench VDD iref_feed 50u
Riref iref_feed IREF 1k
Ven en_drive 0 {en_level}
Ren en_drive EN 1k
Vmode mode_drive 0 {mode_level}
Rmode mode_drive MODE 1k
Xdut RFIN RFOUT VDD 0 0 0 0 EN MODE IREF pa_top
