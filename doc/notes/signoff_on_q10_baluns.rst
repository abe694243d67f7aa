First sign-off run on the baluns of Q 10
========================================

The whole ``.ci/run`` on 86e2f91, the commit that first held the baluns to
Q = 10, failed for reasons that were not rows of the design.

Cause
-----

- The ``balun`` bench drove its windings with their centre taps on 0, so its
  deck never used ``{vdd}``, and sign-off refused every row of that bench.
- The ``stage`` bench of ``signoff/pa_output.toml`` ran out of its 20 minutes
  at tt on a machine that was running three other simulations beside CI, one
  point short of its second point past compression.
- The ``model`` bench ran its staircases to a top of 0 dBm at tt, which was
  then only 1.4 dB over the amplifier's compression input, so the cascade
  never compressed by 1 dB and the bench stopped.
- The ``stress`` bench stopped at ss_hot with "timestep too small" during its
  compression search.
- Both planted circuit faults aim at rows that the design then missed
  (``gain``, and ``model_pae_backoff_typical`` through the stopped model
  bench), so sign-off reported that they could catch nothing.

Fix
---

The balun bench ties the primaries' centre taps to the supply, which is where
they sit in the amplifier. The stage bench has 30 minutes. The revised
amplifier compresses at about -4.4 dBm at tt and -2.2 dBm at ss_hot (``sweep``
on the merged circuit), so the model's staircase tops of 0 and 2 dBm are
4 dB over compression again, as their comment asks. The stress search
completed at ss_hot and ff_cold on the merged circuit. With the gain row met
again, both faults have a row to break.
