mahsplitgate output balun loss

.include ../circuits/baluns.spice

* drains driven by a differential current, with the stack's output capacitance
Vsupply VDD 0 {vdd}
Idrive out_n out_p dc 0 ac 1m
Cstack_p out_p 0 0.33p
Cstack_n out_n 0 0.33p
Rload RFOUT 0 50
Xbalun out_p out_n RFOUT VDD 0 balun_output

.option num_threads=1

.control
ac lin 1 2.5e9 2.5e9
let vin = v(out_p) - v(out_n)
let pin = 0.5*real(vin*conj(1m))
let pout = 0.5*mag(v(RFOUT))^2/50
let loss = 10*log10(pin/pout)
let zin_re = real(vin/1m)
let zin_im = imag(vin/1m)
echo "output_loss_db = $&loss"
echo "drain_load_ohm = $&zin_re"
echo "drain_reactance_ohm = $&zin_im"
.endc
.end
