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
The remaining shortfall needs either more gate drive from the driver at
ss_hot or wider common-source segments, and stays open in
``signoff/pending``.
