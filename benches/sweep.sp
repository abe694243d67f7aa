mahsplitgate power sweep

.include ../circuits/baluns.spice
.include ../circuits/pa_top.spice

.include pins.spice
.include drive.spice

.option num_threads=1 method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let pin = -20
let gain_ref = 0
let past = 0

* one transient a point, 2 dB steps up to -14 dBm, then 1 dB steps until 2 dB past compression
while pin <= 10
  alterparam pin_dbm = $&pin
  reset
  save v(RFOUT) i(Vsupply) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) i(l.xdut.xbout.xw.lpa) i(l.xdut.xbout.xw.lpb) @r.xdut.xbout.xcpri_p.r1[i] @r.xdut.xbout.xcpri_n.r1[i] @n.xdut.xout.xmab_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmab_n.nsg13_hv_nmos[ids] @n.xdut.xout.xmc_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmc_n.nsg13_hv_nmos[ids] @n.xdut.xout.xmg1_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmg1_n.nsg13_hv_nmos[ids] @n.xdut.xout.xmg2_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmg2_n.nsg13_hv_nmos[ids] @n.xdut.xdrv.xmcs_p.nsg13_hv_nmos[ids] @n.xdut.xdrv.xmcs_n.nsg13_hv_nmos[ids]
  tran 5p 60n 0 5p
  wrdata sweep_{$&pin}.txt v(RFOUT) i(Vsupply) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) i(l.xdut.xbout.xw.lpa) i(l.xdut.xbout.xw.lpb) @r.xdut.xbout.xcpri_p.r1[i] @r.xdut.xbout.xcpri_n.r1[i] @n.xdut.xout.xmab_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmab_n.nsg13_hv_nmos[ids] @n.xdut.xout.xmc_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmc_n.nsg13_hv_nmos[ids] @n.xdut.xout.xmg1_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmg1_n.nsg13_hv_nmos[ids] @n.xdut.xout.xmg2_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmg2_n.nsg13_hv_nmos[ids] @n.xdut.xdrv.xmcs_p.nsg13_hv_nmos[ids] @n.xdut.xdrv.xmcs_n.nsg13_hv_nmos[ids]
  meas tran vpp pp v(RFOUT) from=56n to=60n
  let gain = 20*log10(vpp/2/sqrt(1e-3*100)) - pin
  if pin = -20
    let gain_ref = gain
  end
  if gain < gain_ref - 1
    let past = past + 1
  end
  if past >= 2
    break
  end
  if pin < -14
    let pin = pin + 2
  else
    let pin = pin + 1
  end
end

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
