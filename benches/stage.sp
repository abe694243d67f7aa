mahsplitgate output stage between its baluns

* The stage's gain expands by several dB as the C segment turns on, so its
* compression is taken from the peak gain, not from the gain at -20 dBm.

.include ../circuits/baluns.spice
.include ../circuits/pa_bias.spice
.include ../circuits/pa_powerdown.spice

* supply and static pins
Vsupply VDD 0 {vdd}
Iref_bench VDD iref_feed 50u
Riref iref_feed IREF 1k
Ren VDD EN 1k
Rmode VDD MODE 1k

* differential 2.5 GHz source, 50 ohm a side, ramped over five cycles
* Both halves sit on VDD, the primary's DC level, so the source draws no DC.
.param pin_dbm=-20
.param amp={sqrt(8*100*1e-3*pwr(10, pin_dbm/10))}
Bsource_p source_p VDD v={amp/2}*min(time/2n, 1)*sin(2*pi*2.5e9*time)
Bsource_n source_n VDD v={-amp/2}*min(time/2n, 1)*sin(2*pi*2.5e9*time)
Rsource_p source_p drv_p 50
Rsource_n source_n drv_n 50
Rload RFOUT 0 50

* the stage, its bias and its isolated wells
Xbis drv_p drv_n ab_p ab_n c_p c_n vg_ab vg_c VDD 0 balun_interstage
Xout ab_p ab_n c_p c_n out_p out_n s1_p s1_n s2_p s2_n gb1 gb2 ring VDD 0 pa_output
Xbout out_p out_n RFOUT VDD 0 0 balun_output
Xbias IREF MODE vg_driver vg_ab vg_c gb1 gb2 ring c_loop c_loop bias_return VDD 0 0 pa_bias
Xpd EN IREF vg_driver vg_ab vg_c bias_return VDD 0 pa_powerdown
XIso2_p s2_p ring 0 isolbox l=17.68u w=45.44u
XIso2_n s2_n ring 0 isolbox l=17.68u w=45.44u

.option num_threads=1 method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let pin = -20
let gain_peak = -100
let past = 0

* coarse steps to 8 dBm, then 1 dB steps until 1 dB under the peak gain
while pin <= 18
  alterparam pin_dbm = $&pin
  reset
  save v(RFOUT) i(Vsupply) v(s1_p) v(s2_p) v(out_p) v(ab_p)
  tran 5p 60n 0 5p
  wrdata stage_{$&pin}.txt v(RFOUT) i(Vsupply) v(s1_p) v(s2_p) v(out_p) v(ab_p)
  meas tran vpp pp v(RFOUT) from=56n to=60n
  let gain = 20*log10(vpp/2/sqrt(1e-3*100)) - pin
  if gain > gain_peak
    let gain_peak = gain
  end
  if gain < gain_peak - 1
    break
  end
  if pin < 0
    let pin = pin + 10
  else
    if pin < 8
      let pin = pin + 2
    else
      let pin = pin + 1
    end
  end
end

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
