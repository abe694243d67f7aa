Interstage with too little transimpedance
=========================================

The first interstage balun was sized for a match into a few hundred ohms. In
a scratch S-parameter deck at tt, with ideal sources standing in for the bias
block, the whole amplifier showed 10.5 dB of S21 at 2.5 GHz, and the driver's
drain swing was smaller than its gate swing.

Cause
-----

The gates of the output stage are almost purely capacitive. With Q = 10
windings, the real load at the driver drains is set by the winding loss, and
the first values resonated the secondaries near 1.5 GHz, so the driver saw
about 130 ohm differential.

Fix
---

The secondaries were resized to resonate the gate capacitance at 2.5 GHz and
the turns ratio was held near 1:1. A larger step-down raises the gain further,
but it makes the driver drains swing more than its common-gate device can take
at 3.6 V. The same deck then read about 22 dB.
