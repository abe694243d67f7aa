Driver overdriven past its cascode
==================================

After the interstage secondaries were decoupled, the power sweep stopped at
-6 dBm of input with "timestep too small" at the driver drain.

Cause
-----

The interstage primary had become a high impedance, so the driver drains
swung from 0.57 to 6.13 V. The driver's common-gate device was driven far
outside its range, and the simulator could not follow it.

Fix
---

The primary halves went from 3.33 to 2.0 nH with a 0.12 pF tuning capacitor across them, so
the driver swing roughly equals the gate swing it delivers, and each
common-gate gate of the driver got its own 0.5 pF capacitor and feed
resistor, so it follows a third of its drain swing. In a scratch run at
tt, 3.6 V and -6 dBm, with ideal bias sources, the driver's common-gate device
then peaked at 3.06 V from drain to source.
