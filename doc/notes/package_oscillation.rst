Oscillation with bond wires on the supply and ground pins
=========================================================

With ideal supplies the amplifier is stable, but with bond wires on VDD and
VSS it oscillated near 2.4 GHz. The amplifier now has three ground pins and
damped supply decoupling, and the ``package`` bench checks it in a package at
every corner.

The package
-----------

The ``package`` bench (``benches/package.sp`` with ``benches/package_pins.spice``)
puts the whole amplifier behind this package and board. The RF source, the
load and IREF return to the board ground, and every supply and ground pin of
pa_top has its own wire. The signal and static pins (RFIN, RFOUT, EN, MODE,
IREF) have no wire model, and the wires have no mutual inductance, because the
three ground pins are meant to sit on different edges of the die.

.. list-table::
   :header-rows: 1

   * - Element
     - Model
   * - VDD bond wire
     - 1 nH with 0.1 ohm
   * - VSS_in, VSS_drv, VSS_out bond wires
     - 0.5 nH with 0.05 ohm each
   * - board decoupling
     - 100 pF with 0.1 ohm ESR and 0.4 nH ESL
   * - board supply feed
     - ideal source behind 0.5 ohm

In each MODE state the bench runs three transients: the kicks of ``kick``
(a 0.1 V supply step, a 0.2 V input pulse and a 5 uA IREF step) from the
operating point, a supply ramp with no input for 600 ns as in ``idle``, and a
60 ns tone at the compression input of the ideal-supply ``sweep`` at that
corner. The deck is not told its corner, so it picks the input from a table
by supply and temperature, and you must update that table when the sweep
moves. The strongest line off the tone's harmonics is read from the last 100
cycles of RFOUT with a Hann window, up to 10 GHz. Two bins (50 MHz) either side
of each harmonic are left out, because the bias is still settling at the end
of the record and puts a skirt about 46 dB down two bins from the tone.

Run it at one corner with::

   signoff sim signoff/mahsplitgate.toml package --corner tt

It takes 3.6 to 4.2 minutes of CPU at one corner on the shared machine.

What oscillated
---------------

The first runs used pa_top with one VSS pin, in scratch copies of the bench
with one 0.5 nH wire on that pin (a 500 ns idle record, otherwise as above).

.. list-table::
   :header-rows: 1

   * - Figure, one VSS pin
     - tt, segmented
     - tt, all-AB
     - ff_cold, segmented
     - ff_cold, all-AB
   * - common-mode ringing ratio
     - 0.060
     - 14.6
     - 0.33
     - 15.2
   * - differential ringing ratio
     - 0.026
     - 24.2
     - 0.35
     - 19.4
   * - RF left after the supply ramp
     - 0.0013 mV
     - 1905 mV
     - 0.0002 mV
     - 2814 mV
   * - supply current after the ramp
     - 15.3 mA
     - 40.6 mA
     - 16.3 mA
     - 54.8 mA
   * - strongest line at compression
     - -75.6 dBc
     - -64.4 dBc (2.33 GHz)
     - -70.1 dBc
     - -44.4 dBc (2.39 GHz)
   * - 2.5 GHz ripple on the VDD pin at compression
     - 184 mV
     - 173 mV
     - 277 mV
     - 244 mV

In all-AB mode the amplifier oscillated at tt and ff_cold. The oscillation
is differential, with 3.7 V across the drains against 0.17 V of common mode
at 2.33 GHz at tt, and 5.5 V at 2.37 GHz at ff_cold. The supply current was
40.6 mA at tt and 54.8 mA at ff_cold, against 31.5 and 33.1 mA once the
amplifier is stable. In segmented mode it rang for a long time at ff_cold,
close to the same oscillation. A tone at compression quenches it in part.

Cause
-----

The output balun's secondary returns the load current to VSS, and the load
returns to the board ground, so the load current flows through the VSS wire.
The input balun's primary is referred to the same VSS while the source
returns to the board, so the voltage across that wire (7.4 ohm at 2.35 GHz)
is in series with the input. The input balun turns it into a differential
drive, which closes a loop around the whole amplifier. All-AB mode has about
8 dB more gain (S21 of 30.3 dB against 22.5 dB at tt in ``sparam``), which
is why it oscillated first.

A scratch deck at tt in all-AB mode (a 5 nH board feed, kicked by a supply
step) showed the loop. With the one VSS wire the drains reached 3.7 V peak to
peak within 30 ns. With either balun's ground port moved to the board ground,
or with no wire on VSS, the same kick died away.

A second problem lies in the supply. The baluns hold about 30 pF of bare MIM
from VDD to VSS, which resonates with the 1.5 nH of the VDD and VSS wires
near 740 MHz, close to a third of 2.4 GHz. In a scratch AC run the impedance between
VDD and VSS_out on chip peaks at 76 ohm there, with a Q near 10. With the
grounds split but no damping, ``package`` kicks at tt read 0.106 (segmented)
and 0.098 (all-AB) of common-mode ringing, against 0.1.

Fix
---

pa_top has three ground pins, each on its own bond wire:

.. list-table::
   :header-rows: 1

   * - Pin
     - Returns
   * - VSS_in
     - input balun (primary and centre-tap decoupling)
   * - VSS_drv
     - pa_driver, pa_bias, pa_powerdown
   * - VSS_out
     - interstage secondaries and their taps, pa_output, the stack's isolboxes, output balun, supply decoupling

The load current now bounces only VSS_out, and the input balun has a ground
that no other stage's current reaches. Ten sections of kit MIM (80 by 80 um,
9.6 pF) from VDD to VSS_out, each in series with a kit rppd of 42 ohm, add
96 pF behind 4.2 ohm. The peak impedance between VDD and VSS_out falls from
76 ohm at 741 MHz to 5.6 ohm at 450 MHz, and it is 1.9 ohm at 2.4 GHz. The
benches with ideal supplies tie all three pins to 0. pa_driver, pa_output and
pa_bias are unchanged. A damped capacitor from VDD to VSS_drv was tried in an
AC run with two ground pins. It raised the impedance between those pins near
2.45 GHz, because it couples VSS_drv to VSS_out, so none was added.

Two ground pins are not enough. In scratch runs at ff_cold with the wires
doubled (2 nH on VDD, 1 nH on each ground), all-AB mode oscillated again at
2.63 GHz with the input balun on VSS_drv (ringing ratios of 1.5 and 2.6), and
with the driver and the output stage sharing one ground (9.3 and 12.1). The
bounce of VSS_out moved VDD and, through the driver's common-mode current,
VSS_drv, which the input balun turned into a differential input.

Results
-------

``signoff sim signoff/mahsplitgate.toml package`` at each corner, with the
compression inputs of scratch runs of ``sweep`` on the same circuits
(-9.7 dBm at tt, -10.0 dBm at ff_cold, -9.8 dBm at ss_hot, -14.4 dBm at
ss_cold). Every row is met.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ff_cold
     - ss_hot
     - ss_cold
   * - common-mode ringing, segmented / all-AB
     - 0.1
     - 0.0052 / 0.0040
     - 0.0044 / 0.0044
     - 0.0055 / 0.0046
     - 0.0051 / 0.0047
   * - differential ringing, segmented / all-AB
     - 0.1
     - 8.1e-5 / 7.8e-5
     - 7.6e-5 / 5.1e-5
     - 8.3e-5 / 8.2e-5
     - 7.9e-5 / 7.9e-5
   * - RF left after the ramp, segmented / all-AB (mV)
     - 1
     - 7.5e-5 / 7.3e-5
     - 5.0e-5 / 6.0e-6
     - 5.5e-4 / 3.2e-4
     - 2.1e-4 / 1.9e-4
   * - strongest line, segmented / all-AB (dBc)
     - -40
     - -70.7 / -76.2
     - -63.1 / -78.8
     - -81.2 / -76.9
     - -75.5 / -76.4
   * - supply current after the ramp, segmented / all-AB (mA)
     -
     - 15.3 / 31.5
     - 16.3 / 33.1
     - 14.6 / 30.1
     - 14.6 / 30.1
   * - gain at the compression input, segmented / all-AB (dB)
     -
     - 21.9 / 23.9
     - 24.5 / 26.6
     - 18.1 / 20.2
     - 24.0 / 26.2
   * - 2.5 GHz ripple on the VDD pin, segmented / all-AB (mV)
     -
     - 148 / 186
     - 195 / 247
     - 93 / 121
     - 110 / 142

Scratch runs at ff_cold give the margin, with kicks and a tone at -10 dBm:

.. list-table::
   :header-rows: 1

   * - Package
     - Ringing, worst
     - Strongest line, segmented / all-AB
   * - wires doubled (2 nH, 1 nH)
     - 0.0044
     - -60.7 / -47.4 dBc
   * - mutual coupling of 0.3 between the VSS_in and VSS_drv wires
     - 0.0044
     - -62.9 / -77.2 dBc

With their ideal supplies, ``kick``, ``tone`` and ``sparam`` at tt read the
same after the change as scratch runs of the earlier top level (ringing 0.016
and 0.017, gain 23.57 dB, S21 22.5 dB, least mu 1.028 in both modes).

Open points
-----------

The 2.5 GHz ripple on the VDD pin at compression is still 93 to 247 mV. The
load current returns through the VSS_out wire, and VDD follows VSS_out through
the decoupling. It no longer reaches the input, but it is on the supply of
the board. A ground pin for the output balun's secondary alone, next to RFOUT,
would take it off VSS_out. That needs a port of its own on balun_output for
the secondary's return, apart from its centre-tap decoupling.

The compression input in this circuit is 10 to 14 dB below 0 dBm. At 0 dBm
the ideal-supply tone at ff_cold stops with "timestep too small" at the
driver's isolbox (xdut.xdrv.xiso_p) within 4 ns, so the bench cannot drive
that hard.

The three grounds share the substrate, which the schematic does not model.
The layout should tie each ground to its own substrate contacts and keep the
three pins on their own edges of the die.
