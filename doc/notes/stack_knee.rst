Output stack in triode at the current peak
==========================================

With the CG1 gate at 0.485 VDD and the CG2 gate at 0.76 VDD, the whole
amplifier compressed near 9 dBm of output at tt in a scratch power sweep with
ideal bias sources. A scratch deck of the output stage alone, driven by ideal
1.2 V gate sources, swung its drains by only 1.3 V.

Cause
-----

At the current peak CG1 needs about 1.35 V of Vgs, so the CS drain fell to
about 0.25 V and both segments ran in triode. CG2's gate, on a small
capacitor, swung 1 V and starved CG1 in turn.

Fix
---

The ladder taps were raised to 0.583 VDD (CG1) and 0.833 VDD (CG2), and the
gate capacitors to 2.4 pF and 1.35 pF. In the same scratch deck, with an ideal
gate drive of 1.5 V at 3.6 V, the output stage then gave 17.1 dBm with 36 % of
its supply power reaching the load, and no device pair above 3.33 V. A larger CG2 capacitor gains 2 to 4 points of
efficiency but puts 3.66 V across CG2 at 3.6 V, so it was not taken.
