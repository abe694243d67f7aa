Compression and PAE at the slow corners
=======================================

The first whole amplifier gave OP1dB of 12.41 dBm and a PAE of 14.9 % at
ss_hot, against 14 dBm and 18 %. At the compression input the CS segments and
CG1 sat at about 0.3 V of Vds at the current peak, CG2 at 0.58 V, and the AB
segment's current was flat-topped, because the cascode gates were fixed
fractions of a 3.0 V supply.

Attempts
--------

Each attempt below was measured on the whole amplifier at ss_hot. Rows marked
"scratch" come from decks outside the project with the drive stepped every
8 ns in one transient, which read about 0.3 dB lower than ``sweep`` near
compression. The others are ``signoff sim signoff/mahsplitgate.toml sweep``
runs.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Change
     - OP1dB
     - PAE at OP1dB
     - Run
   * - First cut: CG1 gate at 0.67 VDD, CG2 gate and rings at 0.9 VDD
     - 12.41 dBm
     - 14.9 %
     - ``sweep`` on fe036a8, schematic
   * - Tracking reference with gb1 one replica Vgs plus 0.45 V (1.70 V)
     - about 9 dBm
     - 5 %
     - scratch, per-point deck with coarse points, f0beb88; the CS drain
       fell to 0.2 V at the current peak, so gb1 had to rise
   * - Ideal gate sources swept: gb1 2.2 to 2.4 V, gb2 2.87 to 3.0 V,
       CG1 and CG2 600 or 800 um, output load 200 or 170 ohm
     - 13.5 to 14.8 dBm
     - 17.0 to 18.1 %
     - scratch, schematic with the isolboxes estimated at 64 um by 14 um;
       best at gb1 2.4 V, gb2 2.95 V, 800 um and 170 ohm
   * - Tracking reference giving gb1 2.39 V and gb2 2.91 V, CG 800 um in
       5 um fingers, 170 ohm, driver at 1.95 mA a side
     - not reached
     - not reached
     - scratch on cb40387 with the drawn wells: the small-signal gain fell to
       14.6 dB (:doc:`well_capacitance`)
   * - CG 600 um in 10 um fingers, driver at 2.4 mA a side, AB at 4.25 mA
     - 13.44 dBm
     - 15.8 %
     - ``sweep`` on 718b43e, extracted stage
   * - Driver at 1.65 mA and AB at 3.9 mA a side, gb2 fed through 2.5 kohm
       so that it reaches 2.95 V at ss_hot
     - 14.14 dBm
     - 17.0 %
     - ``sweep`` on 718b43e with the mirror and feed changes that b0b8169
       commits, extracted stage
   * - Driver at 1.5 mA and AB at 3.5 mA a side
     - 14.38 dBm
     - 17.3 %
     - ``sweep`` on the same circuits with the two mirror ratios changed;
       S21 fell to 15.9 dB at ss_hot, under the gain row, so it was not taken

Result
------

OP1dB meets its row at ss_hot on the extracted stage. PAE at compression does
not. Across the last three attempts the PAE at ss_hot moved by less than
0.5 points while the currents moved by 20 %, and the PAE curve itself peaks
near 18 % in saturation, so bias alone will not recover it. The stack's drain
current is close to class A at compression (the fundamental is about 1.2
times the DC), because the AB segment conducts for more than half the cycle
and the capacitance of s1 and s2 draws current out of phase with the drain.
A higher drain efficiency needs a change of class or of the stack's node
capacitance, which is left for a later revision. The row stays in
``signoff/pending`` with its best figure.

The ring bypass added later for the supply ramp (:doc:`ring_ramp`) raised
PAE at compression at ss_hot to 17.31 % and OP1dB to 14.23 dBm in the
sign-off run on c1e7ec6. The row is still missed and stays pending with that
figure.
