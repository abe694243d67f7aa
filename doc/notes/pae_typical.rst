PAE at compression at the typical corner
========================================

PAE at the compression point reads 23.9 % at tt in ``sweep``, against 25 %.
Three changes were made for it, each measured with the whole amplifier at tt.

.. list-table::
   :header-rows: 1

   * - Change
     - PAE at OP1dB
     - OP1dB
   * - first cut, cascode taps at 0.485 and 0.76 VDD (scratch sweep, ideal bias)
     - 18.6 %
     - 13.5 dBm
   * - interstage secondaries decoupled to 0.3, C secondary untuned (same)
     - 24.9 %
     - 16.8 dBm
   * - driver swing held under its cascode's limit (same)
     - 21.8 %
     - 15.0 dBm
   * - taps at 0.67 and 0.9 VDD, driver at 2.4 mA a side (``sweep``)
     - 23.9 %
     - 16.2 dBm

At compression the output stage draws about 45 mA. Alone in a scratch deck
with ideal gate drive, it delivers about 31 % of its supply power to the load,
or about 38 % at the drains once the 0.9 dB of the output balun is taken out.
In a scratch run of an earlier cut, with 3 mA a side of driver bias, the
driver drew about 9 mA at compression, and the bias generator and the two
ladders draw about 2 mA. The driver's share is the largest that can still be
cut, but each milliamp taken from it costs gain at ss_hot, where OP1dB is
already short. The row stays open in ``signoff/pending``.
