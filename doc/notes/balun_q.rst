Baluns of Q 10 taken whole
==========================

Each centre-tapped winding of the first baluns was drawn as two halves of
Q = 10 coupled by 0.7. Taken whole between its ends, such a winding is
2L(1 + 0.7), so its Q was 17, and the output secondary had Q = 11.5. The
output balun then lost 0.81 dB at its maximum available gain, which no
transformer with windings of Q = 10 can reach (0.87 dB at a coupling of 1).
The 0.8 dB row on the output balun passed it.

Cause
-----

The loss resistors were sized for Q = 10 on each half, not on the whole
winding, and the row held the balun at a loss that real windings give,
not at the floor that Q-10 windings set.

Fix
---

Each half now carries wL(1 + k_h)/10, trimmed by about 1.6 % for its DC
bypass inductor, so every whole winding reads Q = 10. The input primary's
coupling to each secondary half fell from 0.75 to 0.73, because 0.75 put the
whole windings at 0.81, over the 0.8 that two stacked top-metal windings
reach. The windings sit in their own subcircuits, so the ``balun`` bench
measures them without their tuning capacitors. Its rows hold every winding's
Q at 9.5 to 10.5 and the output balun's least loss at 0.87 dB or more.

``signoff sim signoff/mahsplitgate.toml balun --corner tt`` on 46bbe03:

.. list-table::
   :header-rows: 1

   * - Balun
     - Winding Q
     - Coupling, whole windings
     - Least loss
   * - input
     - 10.00 primary, 10.01 secondary
     - 0.786
     - 1.10 dB
   * - interstage, to the AB secondary
     - 9.99 primary, 9.99 AB, 10.00 C
     - 0.700
     - 1.24 dB
   * - interstage, to the C secondary
     - (as above)
     - 0.700
     - 1.24 dB
   * - output
     - 9.99 primary, 10.00 secondary
     - 0.754
     - 1.15 dB

Figures on the corrected baluns
-------------------------------

Before any redesign, the same circuits on the same extracted stage gave the
figures below. They come from ``tone``, ``sparam`` and ``sweep`` through
``signoff sim`` on 46bbe03 (the sweep at tt was run alone, the other three
corners in one call). They agree with a held-out measurement of the same
change within 0.2 dB and 0.2 points.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21
     - Tone gain
     - OP1dB
     - PAE at OP1dB
     - PAE 6 dB under
     - least mu, 0.5 to 6 GHz
   * - tt
     - 18.63 dB
     - 19.23 dB
     - 16.78 dBm
     - 22.51 %
     - 11.80 %
     - 1.119
   * - ss_hot
     - 13.65 dB
     - 13.85 dB
     - 14.09 dBm
     - 15.26 %
     - 7.49 %
     - 1.119
   * - ss_cold
     - 20.66 dB
     - 20.67 dB
     - 15.96 dBm
     - 22.82 %
     - 11.45 %
     - 1.119
   * - ff_cold
     - 22.28 dB
     - 23.24 dB
     - 18.19 dBm
     - 26.86 %
     - 14.34 %
     - 1.118

The gain row (16 dB) and the function row fail at ss_hot, and PAE at
compression fails at ss_hot (18 %) and at tt (25 %). The tone bench puts
most of the loss at ss_hot in the output stage: from ss_cold to ss_hot, at
the same process, supply and capacitors, the driver loses 2.1 dB and the
output stage 5.1 dB, while the AB segment's gm falls by only 1.9 dB. A
scratch AC run of the tone deck at both corners shows why. At -20 dBm the
CG devices carry only the AB segment's quiescent current, so their 1/gm is
comparable with the capacitance at s1 and s2. The swing at s1 is 0.6 of the
AB gate swing, and much of the CS current charges the inner nodes instead of
reaching the drains, more so at 85 C, where the CG devices' gm is lower.

Loss budget at the compression point
------------------------------------

The sweep now prints where the DC power goes at OP1dB, interpolated between
the two points around the compression input. RF power into the output balun
comes from the drain voltages and the currents of its winding and tuning
capacitors, the stack's fundamentals from the channel currents of the CS
segments and of CG2, and the driver's DC power from its CS pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - load, mW
     - 47.6
     - 25.6
     - 39.4
     - 66.0
   * - output balun loss at OP1dB, dB
     - 1.18
     - 1.20
     - 1.20
     - 1.17
   * - RF power into the output balun, mW
     - 62.5
     - 33.8
     - 52.0
     - 86.4
   * - RF power from CG2's channel, mW
     - 67.5
     - 36.4
     - 56.0
     - 93.7
   * - DC power, total / stage / driver / bias, mW
     - 208 / 169 / 34.4 / 5.0
     - 159 / 124 / 31.0 / 4.0
     - 171 / 141 / 25.5 / 4.0
     - 244 / 204 / 33.8 / 6.3
   * - stage drain efficiency
     - 37.0 %
     - 27.2 %
     - 36.8 %
     - 42.3 %
   * - driver share of DC power
     - 16.5 %
     - 19.5 %
     - 14.9 %
     - 13.8 %
   * - fundamental, CS segments / stack drain, mA a side
     - 38.8 / 29.4
     - 31.6 / 22.3
     - 36.2 / 27.7
     - 42.9 / 34.1
   * - inner current ratio
     - 0.758
     - 0.707
     - 0.765
     - 0.796
   * - effective C_s2 k_s2
     - 1.19 pF
     - 1.37 pF
     - 1.18 pF
     - 1.11 pF
   * - load at the intrinsic drains, differential
     - 156 ohm, 0.4 deg
     - 147 ohm, -6.7 deg
     - 147 ohm, -7.0 deg
     - 163 ohm, 8.6 deg
   * - mean dissipation a side, CS / CG1 / CG2, mW
     - 15.9 / 16.6 / 16.5
     - 13.3 / 12.6 / 16.9
     - 14.2 / 11.4 / 15.5
     - 18.7 / 18.8 / 15.0
   * - least Vds at the current peak, CS / CG1 / CG2
     - 0.28 / 0.18 / 0.28 V
     - 0.32 / 0.21 / 0.44 V
     - 0.30 / 0.14 / 0.27 V
     - 0.28 / 0.16 / 0.22 V

A quarter of the CS segments' fundamental never reaches the drains, and CG1
dissipates as much as the CS pair. At ss_hot the inner loss is worst, the
drains deliver a third less power, and the driver takes a fifth of the DC
power. The RF power from CG2's channel exceeds what enters the balun by 5 to
7 mW, which is lost in the stage's drain network (CG2's gate feed and the
extracted wiring) between the channel and the balun.
