Segmentation benefit at every corner
====================================

The ``modes`` bench sweeps the amplifier in segmented mode and then in all-AB
mode, and compares the two PAE curves at one output power, the segmented
OP1dB less 6 dB. The locked row holds the benefit at typical only (2 points or
more). The table gives it at every corner, so that you can see how it moves
with process, supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Benefit
     - Segmented OP1dB
     - Segmented back-off PAE
     - All-AB OP1dB
     - All-AB back-off PAE
     - Run
   * - tt
     - 2.01 points
     - 16.61 dBm
     - 12.0 %
     - 13.77 dBm
     - 5.62 %
     - ``signoff run signoff/mahsplitgate.toml`` on 055970b
   * - ss_hot
     - 1.40 points
     - 14.08 dBm
     - 7.87 %
     - 10.33 dBm
     - 2.98 %
     - ``signoff sim ... modes --corner ss_hot,ss_cold,ff_cold`` on e75f483
   * - ss_cold
     - 2.21 points
     - 15.75 dBm
     - 11.61 %
     - 12.96 dBm
     - 5.33 %
     - same run
   * - ff_cold
     - 2.41 points
     - 17.96 dBm
     - 14.33 %
     - 16.06 dBm
     - 8.17 %
     - same run

The benefit meets its row at tt with 0.01 points to spare. It is smallest at
ss_hot, 1.4 points against the plan's 2 points there. At 85 C the class-C segment turns on later and its gain expansion
comes closer to compression, so it lifts the back-off PAE less. The PAE that
each mode reaches at its own back-off point is printed by the bench too, and
all-AB mode always compresses lower, because its gain is 5 to 7 dB higher and
the driver saturates first.

The ss_hot, ss_cold and ff_cold runs were made on e75f483, whose pa_bias held
gb1 in power-down with a PMOS switch instead of the resistor of 055970b. The
two differ only by the 5 uA that the resistor adds to the gb1 branch in
operation.
