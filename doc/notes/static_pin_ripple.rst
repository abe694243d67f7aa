RF ripple on the static pins
============================

The first ``stress`` runs read 3.605 to 3.607 V at 3.6 V, against a limit of
3.6 V. The worst device was the NMOS of the MODE inverter in pa_bias, from
gate to source.

Cause
-----

The MODE and EN pins sit at VDD through the bench's 1 kohm. RF from the
centre taps reaches the inverter outputs through the gates of the select and
clamp switches, and the inverters' Miller capacitance carries it back to the
pins, a few millivolts above VDD.

Fix
---

The inverter NMOS devices driving ``mode_n`` and ``en_n`` are four times
wider and each of those nodes has 0.22 pF to VSS, so the RF no longer reaches
the pins.
