Capacitance of the drawn isolated wells
=======================================

The first drawing of the output stage put CG1 and CG2 in 160 fingers of 5 um,
one row in each isolated well. Each well then measured 138.4 um by 12.7 um
outside, against the 64 um by 14 um that the schematic's isolboxes had
assumed.

Cause
-----

The isolbox model puts the junction between the isolated p-well and its
nBuLay and ring (about 0.97 fF/um2 at zero bias, about 0.7 fF/um2 at the
working bias) between s1 or s2 and the decoupled ring. With the drawn size,
each of s1_p, s1_n, s2_p and s2_n carried about 1 pF more than the schematic
had allowed for. At -20 dBm the CS current that reaches CG1 is small, so its
1/gm is comparable with that capacitance, and the small-signal gain of the
whole amplifier at ss_hot fell from 17.3 dB to 14.6 dB. The stack recovered
at large signal, so the gain expanded by 3 dB towards compression. The
figures come from a scratch deck with the drive stepped every 8 ns in one
transient, on the circuits of commit cb40387 with the isolboxes set to each
size in turn.

Fix
---

CG1 and CG2 were cut to 600 um and drawn as 60 fingers of 10 um, which
shortens each well to 55.4 um by 17.7 um outside, and the isolboxes of pa_top
and of the benches were set to the drawn size. The inner area of each well
fell from 1442 um2 to 831 um2. The isolbox lines must follow the layout
whenever the common-gate devices are resized, because LVS does not compare
them (the well junctions are simulated from the level above).
