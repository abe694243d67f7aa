Model tables stopped at high drive
==================================

The first model bench integrated with gear, as the other benches do. Its
driver table stopped with a time step too small at 0 dBm of input at ff_cold
(``signoff sim`` of the model bench), and at +2 dBm at tt in a scratch run. The
output stage table stopped at 5.3 V of differential source amplitude at tt,
which the driver's range at +1 dBm asked for once the stage's gain droop was
allowed for.

Cause
-----

Both stops come about 6 dB over the amplifier's input compression point of
that corner, with the driver's drains near 6 V and the segment gates swinging
to -2 V. In scratch runs of the stage at tt, raising the transient iteration
limit (``itl4=100``), adding a shunt conductance or doubling the step did not
move the stop. In scratch runs of the driver at ff_cold, loosening ``reltol``
to 1e-3 or taking trapezoidal integration did.

Fix
---

The model decks integrate with trap at the usual ``reltol`` of 1e-4. Trap's
block gains read 0.03 to 0.06 dB above gear's at tt, and its phases up to
1.3 degrees apart, at the levels where both ran. Trap still stops the stage at
about 6 V of source amplitude, so the drive of each corner now ends about
4 dB over that corner's compression point (0 dBm at tt, +2 dBm at ss_hot,
-3 dBm at ss_cold, -2 dBm at ff_cold), and the stage's steps end 5 % over the
largest gate amplitude that the driver delivers. The model refuses any input
beyond its tables.
