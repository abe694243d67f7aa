Floating stack in power-down
============================

With EN low at ff_cold, the ``enable`` bench stopped 5 ns after the EN edge
with "timestep too small" (at node rfout, and at ab_p once the edge was made
10 ns long). The power-down operating point had not converged by gmin or
source stepping, and the transient fallback had left the stack's inner
nodes at arbitrary levels, s2 at 3.97 V against a 3.6 V supply.

Cause
-----

In power-down the mirror is off and the cascode references lose their path
to VSS through the ladder switch, so gb1, the tracking node and every node of
the stack hang from gate and junction capacitance alone. The first cut's
ladders had the same hazard, but their taps stayed tied to VDD through the
upper resistors.

Fix
---

A resistor of about 200 kohm (kit rhigh) from VDD to gb1 in pa_bias lifts the
cascode references to VDD in power-down. gb2 and the ring then rise to VDD
through their feed resistors, the common-gate devices hold s1 and s2 a
threshold under their gates, and the operating point converges. In operation
it adds about 5 uA to the 100 uA of the gb1 branch. A PMOS switch driven by
the IREF-loss sense was tried first: it fixed power-down, but the operating
point with EN high then failed in 8 of the 20 mismatch samples of the
``balance`` bench, so the resistor replaced it. At ff_cold the ``enable``
bench now settles in 405 ns (``signoff sim signoff/mahsplitgate.toml enable
--corner ff_cold`` on the circuits that follow b0b8169).
