mahsplitgate device voltages at compression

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
let found = 0

* find the first point 1 dB compressed, in coarse steps well below it
while pin <= 10
  alterparam pin_dbm = $&pin
  reset
  save v(RFOUT)
  tran 5p 60n 0 5p
  meas tran vpp pp v(RFOUT) from=56n to=60n
  let gain = 20*log10(vpp/2/sqrt(1e-3*100)) - pin
  if pin = -20
    let gain_ref = gain
  end
  if gain < gain_ref - 1
    let found = 1
    break
  end
  if pin < -12
    let pin = pin + 4
  else
    let pin = pin + 1
  end
end
echo "compression_pin_dbm = $&pin"
if found = 0
  echo "error: no 1 dB compression up to 10 dBm"
  quit 1
end

* that point again, every node over the last four cycles
alterparam pin_dbm = $&pin
reset
save all
tran 5p 60n 58.4n 5p
wrdata stress.txt all

* report the run's CPU time
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
