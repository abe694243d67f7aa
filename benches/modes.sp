mahsplitgate segmented against all-AB

.include ../circuits/baluns.spice
.include ../circuits/pa_top.spice

.include pins.spice
.include drive.spice

.option num_threads=1 method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* output, supply and the currents of the loss budget
set kept = ( v(RFOUT) i(Vsupply)
+ @n.xdut.xout.xmab_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmab_n.nsg13_hv_nmos[ids]
+ @n.xdut.xout.xmc_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmc_n.nsg13_hv_nmos[ids]
+ @n.xdut.xout.xmg1_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmg1_n.nsg13_hv_nmos[ids]
+ @n.xdut.xout.xmg2_p.nsg13_hv_nmos[ids] @n.xdut.xout.xmg2_n.nsg13_hv_nmos[ids]
+ @n.xdut.xdrv.xmcs_p.nsg13_hv_nmos[ids] @n.xdut.xdrv.xmcs_n.nsg13_hv_nmos[ids]
+ i(l.xdut.xbout.xw.lpa) i(l.xdut.xbout.xw.lpb)
+ @r.xdut.xbout.xcpri_p.r1[i] @r.xdut.xbout.xcpri_n.r1[i]
+ v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) )

* Every control vector is made here, before the first analysis, because a
* vector made later lives in that analysis's plot and is lost with it.
let state = 1
let pin = 0
let pout = 0
let gain = 0
let gain_last = 0
let gain_ref = 0
let pout_ref = 0
let past = 0
let op1db = 0
let op1db_segmented = 0
let lowest = 0
let fine = 0

* run segmented first, then all class AB
while state >= 0
  if state = 0
    alterparam mode_level = 0
  end

  * step up from the reference until the first point past compression
  * Segmented mode takes 2 dB steps up to -12 dBm, where nothing but the
  * figures at its back-off point is read, and all-AB mode fills in below the
  * reference afterwards.
  let pin = -20
  let gain_ref = 0
  let past = 0
  while pin <= 10
    alterparam pin_dbm = $&pin
    reset
    save $kept
    tran 5p 60n 0 5p
    wrdata modes_{$&state}_{$&pin}.txt $kept
    meas tran vpp pp v(RFOUT) from=56n to=60n
    let pout = 20*log10(vpp/2/sqrt(1e-3*100))
    let gain = pout - pin
    if pin = -20
      let gain_ref = gain
      let pout_ref = pout
    end
    if gain < gain_ref - 1
      if past = 0
        let op1db = pin - 1 + (gain_last - gain_ref + 1)/(gain_last - gain) + gain_ref - 1
      end
      let past = past + 1
    end
    if past >= 1
      break
    end
    let gain_last = gain
    if (state = 1) & (pin < -12)
      let pin = pin + 2
    else
      let pin = pin + 1
    end
  end
  echo "mode $&state: OP1dB near $&op1db dBm from the peak-to-peak output"
  * leave the all-AB floor to its own OP1dB if segmented mode never compressed
  if state = 1
    let op1db_segmented = op1db
    if past = 0
      let op1db_segmented = 1000
    end
  end

  * step all-AB mode down from the reference
  * Steps are 1 dB down to 1 dB under both back-off points, where PAE is
  * interpolated, then 2 dB down to 10.5 dB under its own OP1dB. The 0.5 dB
  * covers the peak-to-peak estimate, which the post replaces by the DFT.
  if (state = 0) & (past > 0)
    let lowest = min(op1db - 10.5, op1db_segmented - 7)
    let fine = min(op1db, op1db_segmented) - 7
    let pin = -20
    let pout = pout_ref
    while (pout > lowest) & (pin > -50)
      if pout > fine
        let pin = pin - 1
      else
        let pin = pin - 2
      end
      alterparam pin_dbm = $&pin
      reset
      save $kept
      tran 5p 60n 0 5p
      wrdata modes_{$&state}_{$&pin}.txt $kept
      meas tran vpp pp v(RFOUT) from=56n to=60n
      let pout = 20*log10(vpp/2/sqrt(1e-3*100))
    end
  end
  let state = state - 1
end

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
