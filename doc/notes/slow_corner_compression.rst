Early compression at the slow corners
=====================================

The first run over every corner put OP1dB at 9.5 dBm at ss_hot, against
14 dBm, while the typical corner reached about 16 dBm.

Cause
-----

At ss and 85 C the cascode devices need about 1.5 V of Vgs at the current
peak, and their gate taps were fixed fractions of a 3.0 V supply. The common
source devices went into triode, and the stack's knee rose to 1.3 V. Driven
alone with ideal gate sources of 1.5 V, the output stage gave only 11.8 dBm
there.

Fix, in part
------------

The taps were raised to 0.67 VDD (CG1) and 0.9 VDD (CG2 and the rings), which
raised the output stage alone to 13.6 dBm at ss_hot, while CG2 keeps 3.33 V
from drain to source at ff_cold and 3.6 V. A lower load line gives less at
ss_hot, because the stage is then short of current rather than of swing.
The whole amplifier then reached 12.4 dBm at ss_hot in ``sweep``.

Two further steps were tried on the output stage alone, with ideal gate
drive of 1.5 V. Segments of 200 and 400 um gave 14.4 dBm at ss_hot, 0.9 dB
more. Raising the CG1 tap to 0.75 VDD as well gave 14.9 dBm there, but at
ff_cold and 3.6 V it put 3.83 V across CG2 and 3.64 V from drain to gate of
the C segment. Neither was taken. Both corners pull the taps in opposite
directions, so the next step is a cascode bias that tracks threshold rather
than a fraction of VDD. The row stays open in ``signoff/pending``.
