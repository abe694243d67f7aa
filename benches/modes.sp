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
let mode = 1

* segmented first, then all class AB
while mode >= 0
  if mode = 0
    alterparam mode_level = 0
  end

  * power sweep, 1 dB steps from 4 dB under the reference until 2 dB past compression
  let pin = -24
  let gain_ref = 0
  let past = 0
  while pin <= 10
    alterparam pin_dbm = $&pin
    reset
    save v(RFOUT) i(Vsupply)
    tran 5p 60n 0 5p
    wrdata modes_{$&mode}_{$&pin}.txt v(RFOUT) i(Vsupply)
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
    let pin = pin + 1
  end
  let mode = mode - 1
end
.endc
.end
