Time step of the package tones
==============================

In the sign-off run of 7aca420 the package bench stopped at ss_hot. Its
segmented search point at -8 dBm ended at 25 ns with "timestep too small",
with the trouble at the well diode of the driver's cascode
(``xdut.xdrv.xiso_p``). That run gave no package figure at any corner.

Cause
-----

A scratch copy of the deck ran the same point with each integration method.
Gear stopped at 25 ns, also with a larger gmin, and trap ran it through. The
next sign-off run of the bench, with trap for every tone, stopped at tt
instead, on the segmented point at -5 dBm at the end of its 60 ns record. Gear
had run tt, ss_cold and ff_cold through in the first run, and trap ran
ss_hot, ss_cold and ff_cold in the second. Both failures come from the
simulator's step control at that diode, not from the circuit's response, and
the kick and ramp cases, which run with gear, never stopped.

Fix
---

The deck reads its supply through ``.csparam`` and integrates the tones with
trap at a 3.0 V supply and with gear above it, the method that ran each of
those corners through. The kick and ramp cases keep gear. The method of each
run is in its log.
