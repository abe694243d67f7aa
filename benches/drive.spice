* mahsplitgate bench tone source and load

* 2.5 GHz from 50 ohm, ramped over five cycles
.param pin_dbm=-20
.param amp={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
Bsource source 0 v={amp}*min(time/2n, 1)*sin(2*pi*2.5e9*time)
Rsource source RFIN 50
Rload RFOUT 0 50
