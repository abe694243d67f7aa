Power points too short to settle
================================

In a scratch sweep at tt with ideal bias sources and 40 ns (100 cycle) power
points, every point above -14 dBm of input failed the settling check, with 0.05 to 0.12 dB between windows 45 cycles apart.

Cause
-----

The CG gate ladder of the output stage moves about 11 mV with drive and
settles with a time constant of 10 to 15 ns through its decoupling and the
gate capacitors.

Fix
---

Each point now runs 60 ns (150 cycles) with a 5 ps step, which settled every
point of the typical sweep to 0.01 dB. The 4 ps step read 0.02 dB higher,
inside the settling tolerance.
