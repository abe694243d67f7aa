Output tuning capacitor across the drains
=========================================

The output balun was first tuned by one MIM capacitor across ``out_p`` and
``out_n``. At 3.6 V and compression that capacitor sees twice the drain
swing, about 5.2 V, although every transistor stays below 3.6 V.

Fix
---

The capacitor is split into two of twice the value, each from a drain to
VDD, which is AC ground at the centre tap. Each then sees one drain swing.
