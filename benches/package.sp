mahsplitgate stability and compression with bond wires on every pad

.include ../circuits/baluns.spice
.include ../circuits/pa_top.spice

.include package_pins.spice

* fundamental at the load, for the compression search
Bfund_sin fund_sin 0 v=v(rfout_board)*sin(2*pi*2.5e9*time)
Bfund_cos fund_cos 0 v=v(rfout_board)*cos(2*pi*2.5e9*time)

.option num_threads=1 method=gear reltol=1e-4

.csparam supply_level={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* keep the search state where every plot sees it
setplot const

* pick the integration of the tones by supply
* Gear stopped at ss_hot (3.0 V, 85 C) on the segmented tone at -8 dBm, and
* trap at tt on the tone at -5 dBm, both with a time step too small at the
* driver's well diode. Each method runs every tone at the corners where it is
* used here: trap at a 3.0 V supply, gear above it.
let trap_tones = 0
if supply_level < 3.15
  let trap_tones = 1
end
let mode = 1
let pin = -20
let step = 4
let gain = 0
let gain_ref = 0
let below_pin = -20
let below_gain = 0
let above_pin = 99
let above_gain = 0
let searching = 1
let compression_pin = 0

* segmented first, then all class AB
while mode >= 0
  alterparam mode_high = $&mode

  * kick the supply, the input and the reference from the operating point
  alterparam kicks = 1
  alterparam ramp = 0
  alterparam tone = 0
  reset
  option method=gear
  save v(VDD) v(VSS_in) v(VSS_drv) v(VSS_out) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) v(xdut.xdrv.sd_p) v(xdut.xdrv.sd_n)
  tran 5p 65n 0 10p
  wrdata package_kick_{$&mode}.txt v(VDD) v(VSS_in) v(VSS_drv) v(VSS_out) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) v(xdut.xdrv.sd_p) v(xdut.xdrv.sd_n)

  * ramp the supply with no input
  alterparam kicks = 0
  alterparam ramp = 1
  reset
  option method=gear
  save i(Vsupply) v(VDD) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s2_p) v(xdut.xdrv.sd_p)
  tran 20p 600n 0 20p
  wrdata package_idle_{$&mode}.txt i(Vsupply) v(VDD) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s2_p) v(xdut.xdrv.sd_p)

  * search for 1 dB compression
  * Steps of 4 dB go up from the -20 dBm reference until the gain has
  * fallen 0.3 dB, then 2 dB steps, and 1 dB steps once it has fallen
  * 0.6 dB. A step that lands past compression is filled in downwards in
  * 1 dB steps, so the bracket is always 1 dB.
  alterparam ramp = 0
  alterparam tone = 1
  let pin = -20
  let step = 4
  let below_pin = -20
  let above_pin = 99
  let searching = 1
  while searching > 0
    alterparam pin_dbm = $&pin
    reset
    if trap_tones = 1
      option method=trap
    else
      option method=gear
    end
    save v(source) v(rfout_board) i(Vsupply) v(VDD) v(fund_sin) v(fund_cos)
    tran 5p 60n 0 5p
    wrdata package_search_{$&mode}_{$&pin}.txt v(source) v(rfout_board) i(Vsupply) v(VDD)
    meas tran fund_s integ v(fund_sin) from=56n to=60n
    meas tran fund_c integ v(fund_cos) from=56n to=60n
    let gain = 10*log10(1e3*(sqrt(fund_s^2 + fund_c^2)/2n)^2/100) - pin
    echo "search: pin $&pin dBm, gain $&gain dB"
    if pin = -20
      let gain_ref = gain
    end
    if gain > gain_ref - 1
      let below_pin = pin
      let below_gain = gain
      if gain < gain_ref - 0.3
        let step = 2
      end
      if gain < gain_ref - 0.6
        let step = 1
      end
    else
      let above_pin = pin
      let above_gain = gain
    end
    if above_pin - below_pin < 1.5
      let searching = 0
    else
      if above_pin < 99
        let pin = above_pin - 1
      else
        let pin = pin + step
      end
    end
    if pin > 6
      echo "search: no compression up to 6 dBm"
      let searching = 0
    end
  end

  * drive a tone at the compression input for the spur and the pin ripple
  if above_pin < 99
    let compression_pin = below_pin + (below_gain - gain_ref + 1)/(below_gain - above_gain)*(above_pin - below_pin)
    echo "search: compression input $&compression_pin dBm"
    alterparam pin_dbm = $&compression_pin
    reset
    if trap_tones = 1
      option method=trap
    else
      option method=gear
    end
    save v(source) v(RFIN) v(rfout_board) i(Vsupply) v(VDD) v(VSS_in) v(VSS_drv) v(VSS_out) v(VSS_rf)
    tran 5p 60n 0 10p
    wrdata package_tone_{$&mode}.txt v(source) v(RFIN) v(rfout_board) i(Vsupply) v(VDD) v(VSS_in) v(VSS_drv) v(VSS_out) v(VSS_rf)
  end
  let mode = mode - 1
end

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
