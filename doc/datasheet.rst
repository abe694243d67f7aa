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

The conditions are those of the specification: the typical corner is tt at
3.3 V and 27 C, ss_hot is ss at 3.0 V and 85 C, ss_cold is ss at 3.0 V and
-20 C, ff_cold is ff at 3.6 V and -20 C. The device-voltage row runs every
corner at 3.6 V. Every figure below comes from transistors: the output stage
from its extracted layout (Magic's netlist with its parallel fingers merged)
and the driver, bias generator and power-down from their schematics. The
column "from" repeats signoff's word for the run, which is "schematic"
whenever one block of the run is a schematic, and "layout" for the drawn
stage on its own. No figure comes from a model, because the model is not
built yet. The quiescent current is given over 20 mismatch samples.

.. results table: begin
.. results table: end

The largest terminal voltage at 3.6 V belongs to devices tied across the
supply or to a static pin, such as the MODE select switch, whose gate sits at
VDD, and the bench prints 3.6 V for them. The signal path stays below it, as
the ``stress`` logs of the same run show for the worst device of each corner.

.. figure:: sweep_tt.png

   Output power, gain and PAE against available input power at tt in
   segmented mode. Written by ``scripts/plot_sweep.py`` from the ``sweep``
   run folder of the same sign-off run. The dotted line marks the input power
   at OP1dB.

Stability in a package
----------------------

The amplifier is stable with bond wires of 1 nH on VDD and 0.5 nH on each
ground pin, in both modes and at every corner (``package`` rows). The package
and its results are described in the note on package oscillation.

Area
----

The drawn output stage measures 295.3 by 145.8 um (43040 um2, ``signoff run
signoff/pa_output.toml`` on commit ffc0671). Its floor plan is described in
the layout guide. The other blocks are not drawn yet.

Limits of this release
----------------------

PAE at compression misses its rows at ss_hot (18 %) and at typical (25 %),
and the rows stay in ``signoff/pending`` with their best figures and the
attempts recorded in the notes on slow-corner compression and typical PAE.
The behavioural model, its comparison with the transistors and the planted
fault that moves a model figure are not built yet and are listed there as
well. The noise floor has not been estimated. The input match is a stretch
row and reads about -7.5 to -9.7 dB, against a goal of -10 dB.

Crossed corners (sf, fs, and ss and ff with the opposite supply and
temperature) are not part of CI. Their last run is recorded in the crossed
corners table.
