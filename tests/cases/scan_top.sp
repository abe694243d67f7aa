Device voltage scan case
* Top deck for the device voltage scan tests. The kit library is not loaded.
.include "scan_cells.inc"
.global vdd_g
.param wp=5u

vdd vdd_g 0 1.5
vin rfin 0 sin(0 0.1 2.5g)
bsense sense 0 v=v(rfout)*2
XDUT rfin RFOUT gnd scan_stage
rload rfout 0 50 $ load
.end
