mahsplitgate datasheet
======================

mahsplitgate is a 2.5 GHz differential power-amplifier stage in IHP SG13G2 for
the transmitter of an OFDM transceiver. A single-ended 50 ohm input is split by
the input balun, amplified by a neutralized class-AB cascode driver, and passed
through the interstage balun to the output stage. Each common-source device of
the output stage is split into a 150 um segment biased class AB and a 300 um
segment biased just below threshold (class C), under two stacked common-gate
devices in isolated p-wells. The output balun combines both sides into 50 ohm.

At low drive only the AB segment conducts, so the quiescent current and the
back-off dissipation are set by the small segment. Near the peaks the C segment
turns on, and its rising gain offsets the compression of the AB segment. This
is the segmented bias of Section II.B of "A Watt-Level 4G LTE CMOS
Reconfigurable Power Amplifier with Efficiency Enhancement in Power Back-Off".

Operation
---------

You supply 3.0 to 3.6 V on VDD and sink a 50 uA reference into IREF. EN and
MODE are static pins at 0 V or VDD. The three ground pins must each have
their own bond wire to the board ground, and the RF source and load must
return to the board ground, not to one of the pins. A shared ground wire
closes a loop from the output balun's return to the input balun's reference,
which oscillates near 2.4 GHz in all-AB mode (see the note on package
oscillation).

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - analog input
     - single-ended, 50 ohm
   * - RFOUT
     - analog output
     - single-ended, into 50 ohm
   * - VDD
     - supply
     - 3.0 to 3.6 V, one supply for every block
   * - VSS_in
     - ground
     - input balun's primary
   * - VSS_drv
     - ground
     - driver, bias generator and power-down
   * - VSS_out
     - ground
     - interstage secondaries, output stage, its wells, output balun and the
       damped supply decoupling
   * - EN
     - static input
     - VDD: amplifier on; 0 V: off, IREF steered to VSS, gate bias at VSS
   * - MODE
     - static input
     - VDD: segmented bias; 0 V: both segments class AB
   * - IREF
     - current input
     - 50 uA sunk by the IP

.. list-table:: Modes
   :header-rows: 1

   * - EN
     - MODE
     - AB segment gate
     - C segment gate
     - Driver gate
   * - VDD
     - VDD
     - vg_ab
     - vg_c, below threshold
     - vg_driver
   * - VDD
     - 0 V
     - vg_ab
     - vg_ab
     - vg_driver
   * - 0 V
     - either
     - VSS
     - VSS
     - VSS

The gate bias reaches the segments through the centre taps of the interstage
balun, one secondary for each segment, so no resistor sits in the RF path of a
gate. The bias generator mirrors IREF into replicas of the driver and AB
devices, and sets the C segment at 0.025 uA/um (8.33 uA in a 330 um replica)
through a replica held at the drain level of the output devices. The gates of
the two common-gate devices come from replicas that run at the stack's peak
current density, so their levels follow threshold and temperature.

Performance
-----------

The figures are those of the README's results table, which a committed script
writes from the last ``signoff run signoff/mahsplitgate.toml``. Every figure
there comes from the schematic netlists with estimated wire loads, and the
column "from" says so. No figure comes from the model or from an extracted
layout yet.

The conditions are those of the specification: the typical corner is tt at
3.3 V and 27 C, ss_hot is ss at 3.0 V and 85 C, ss_cold is ss at 3.0 V and
-20 C, ff_cold is ff at 3.6 V and -20 C. The device-voltage row runs every
corner at 3.6 V.

.. list-table:: Main figures, ``signoff run signoff/mahsplitgate.toml`` on commit 81f6cdb, schematic
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner
     - Limit
   * - Small-signal gain S21
     - 22.8 dB
     - 19.0 dB (ss_hot)
     - 16 dB or more
   * - OP1dB
     - 16.2 dBm
     - 12.4 dBm (ss_hot), open
     - 14 dBm or more
   * - PAE at OP1dB
     - 23.9 %, open
     - 14.9 % (ss_hot), open
     - 18 %, and 25 % at tt
   * - PAE at 6 dB back-off
     - 11.0 %
     - 6.1 % (ss_hot)
     - 6 %, and 9 % at tt
   * - Back-off PAE over all-AB mode
     - 2.4 points
     -
     - 2 points at tt
   * - Largest terminal voltage at 3.6 V
     - 3.6 V
     - 3.6 V
     - 3.6 V or less
   * - Least mu, 0.1 to 10 GHz
     - 1.028
     - 1.022 (ss_hot)
     - above 1
   * - Quiescent current, 20 mismatch samples
     - 15.6 to 16.5 mA
     -
     - 25 mA or less

The largest terminal voltage belongs to devices tied across the supply or to
a static pin, such as the MODE select switch, whose gate sits at VDD. The
static pins carry under 0.2 mV of RF, which the bench's four significant
digits print as 3.6 V. In the signal path the largest is 3.49 V, across the
AB tuning capacitor of the interstage at ss_hot. Both figures come from
scanning the ``stress`` run folders of the same run with
``mahsplitgate.stress``.

.. figure:: sweep_tt.png

   Output power, gain and PAE against available input power at tt in
   segmented mode. Written by ``scripts/plot_sweep.py`` from the ``sweep``
   run folder of the same sign-off run. The dotted line marks the input power
   at OP1dB.

Area
----

The drawn output stage measures 295.3 by 145.8 um (43040 um2, ``signoff run
signoff/pa_output.toml`` on commit ffc0671). Its floor plan is described in
the layout guide. The other blocks are not drawn yet.

Limits of this release
----------------------

The rows that the design misses, with their best figures, are listed in
``signoff/pending``. The model and the planted circuit faults are not built
yet and are listed there as well, as is the stage row of the output stage,
whose bench is not merged yet.
