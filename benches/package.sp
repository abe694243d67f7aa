mahsplitgate stability with bond wires on the supply and ground pins

.include ../circuits/baluns.spice
.include ../circuits/pa_top.spice

.include package_pins.spice

.option num_threads=1 method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* pick the compression input of the ideal-supply sweep at this corner
* The deck is not told its corner, so it tells them apart by supply and
* temperature. Update the table whenever the sweep bench moves.
op
let celsius = v(celsius)
let volts = v(supply)
let pin = -9.7
if volts > 3.45
  let pin = -10.0
end
if volts < 3.15
  let pin = -9.8
  if celsius < 50
    let pin = -14.4
  end
end
echo "compression_pin_dbm = $&pin"
alterparam pin_dbm = $&pin

* keep the loop count where every plot sees it
setplot const
let mode = 1

* segmented first, then all class AB
while mode >= 0
  alterparam mode_high = $&mode

  * kick the supply, the input and the reference from the operating point
  alterparam kicks = 1
  alterparam ramp = 0
  alterparam tone = 0
  reset
  save v(VDD) v(VSS_in) v(VSS_drv) v(VSS_out) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) v(xdut.xdrv.sd_p) v(xdut.xdrv.sd_n)
  tran 5p 65n 0 10p
  wrdata package_kick_{$&mode}.txt v(VDD) v(VSS_in) v(VSS_drv) v(VSS_out) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) v(xdut.xdrv.sd_p) v(xdut.xdrv.sd_n)

  * ramp the supply with no input
  alterparam kicks = 0
  alterparam ramp = 1
  reset
  save i(Vsupply) v(VDD) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s2_p) v(xdut.xdrv.sd_p)
  tran 20p 600n 0 20p
  wrdata package_idle_{$&mode}.txt i(Vsupply) v(VDD) v(xdut.in_p) v(xdut.in_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.ab_p) v(xdut.ab_n) v(xdut.c_p) v(xdut.c_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s1_p) v(xdut.s2_p) v(xdut.xdrv.sd_p)

  * drive a tone at the compression input
  alterparam ramp = 0
  alterparam tone = 1
  reset
  save v(source) v(RFIN) v(RFOUT) i(Vsupply) v(VDD) v(VSS_in) v(VSS_drv) v(VSS_out)
  tran 5p 60n 0 10p
  wrdata package_tone_{$&mode}.txt v(source) v(RFIN) v(RFOUT) i(Vsupply) v(VDD) v(VSS_in) v(VSS_drv) v(VSS_out)
  let mode = mode - 1
end
.endc
.end
