PAE at compression at the typical corner
========================================

PAE at the compression point read 23.9 % at tt in ``sweep`` on the first
cut, against 25 %. The changes below were each measured with the whole
amplifier at tt.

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

After the slow-corner work (:doc:`slow_corner_compression`) the stage is
drawn and every figure below comes from ``signoff sim
signoff/mahsplitgate.toml sweep --corner tt`` on the extracted stage, on
718b43e with the mirror ratios changed as listed.

.. list-table::
   :header-rows: 1

   * - Driver and AB segment, a side
     - PAE at OP1dB
     - OP1dB
   * - 2.4 mA and 4.25 mA
     - 23.3 %
     - 16.07 dBm
   * - 1.95 mA and 4.25 mA
     - 23.9 %
     - 16.30 dBm
   * - 1.95 mA and 3.9 mA
     - 24.2 %
     - 16.47 dBm
   * - 1.65 mA and 3.9 mA
     - 24.6 %
     - 16.70 dBm
   * - 1.65 mA and 3.9 mA, gb2 fed through 2.5 kohm (the circuit of b0b8169)
     - 24.5 %
     - 16.62 dBm
   * - 1.5 mA and 3.6 mA, gb2 as above
     - 24.9 %
     - 16.89 dBm

The last step fails the gain row at ss_hot (S21 of 15.9 dB), so the circuit
keeps 1.65 mA and 3.9 mA. Each step of bias current buys less than half a
point, and the stack's drain current is close to class A at compression, as
the slow-corner note explains. The row stays open in ``signoff/pending`` with
its best figure.

The ring bypass added later for the supply ramp (:doc:`ring_ramp`) raised
PAE at compression at tt to 24.82 % in the sign-off run on c1e7ec6, still
under 25 %.
