mahsplitgate datasheet
======================

mahsplitgate is a 2.5 GHz differential power-amplifier stage in IHP SG13G2 for
the transmitter of an OFDM transceiver. A single-ended 50 ohm input is split by
the input balun, amplified by a neutralized class-AB cascode driver, and passed
through the interstage balun to the output stage. Each common-source device of
the output stage is split into a 150 um segment biased class AB and a 300 um
segment biased just below threshold (class C), under two stacked common-gate
devices. The lower one sits on the substrate, because its drain stays under
3.6 V, and the upper one in an isolated p-well. The output balun combines both
sides into 50 ohm.

At low drive only the AB segment conducts, so the quiescent current and the
back-off dissipation are set by the small segment. Near the peaks the C segment
turns on, and its rising gain offsets the compression of the AB segment. This
is the segmented bias of Section II.B of "A Watt-Level 4G LTE CMOS
Reconfigurable Power Amplifier with Efficiency Enhancement in Power Back-Off".

Operation
---------

You supply 3.0 to 3.6 V on VDD and sink a 50 uA reference into IREF. EN and
MODE are static pins at 0 V or VDD. Give each of the four ground pins its own
bond wires to the board ground, as the section on mounting the die lists, and
return the RF source and load to the board ground, not to one of the pins.
The output balun's secondary returns the load current through VSS_rf beside
RFOUT, so no other block's ground carries it. A shared ground wire closes a
loop from the output balun's return to the input balun's reference, which
oscillates near 2.4 GHz in all-AB mode (see the note on package oscillation).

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
     - driver, the driver's bias, the cascode references and power-down
   * - VSS_out
     - ground
     - interstage secondaries, output stage, its wells, the bias of the two
       segments, the output balun's centre-tap decoupling and the damped
       supply decoupling
   * - VSS_rf
     - ground
     - output balun's secondary, the return of the load current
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
corner at 3.6 V, and the quiescent current and the segment balance are given
over 20 mismatch samples at tt.

Each row says where its figure comes from. Extracted means a transistor run in
which the output stage is its extracted layout (Magic's netlist with its
parallel fingers merged) and the driver, bias generator and power-down are
their schematics, since only the output stage is drawn. Model means the
behavioural model described below. Schematic means the lumped baluns alone.
The tables are written by ``scripts/results_table.py`` from one sign-off run,
which the caption names, and the README carries the same tables.

.. results table: begin

Written by ``scripts/results_table.py`` from the ``spec/values.csv`` of ``signoff run signoff/mahsplitgate.toml`` and ``signoff run signoff/pa_output.toml`` on commit c1e7ec6, the runs of the README's table. The drawn output stage measures 43040 um2.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - from
   * - gain
     - sparam.s21_db
     - ≥ 16
     - dB
     - 21.8
     - 17.07
     - 24.11
     - 25.18
     - extracted
   * - op1db
     - sweep.op1db_dbm
     - ≥ 14
     - dBm
     - 16.7
     - 14.23
     - 15.86
     - 18.04
     - extracted
   * - pae_p1db
     - sweep.pae_p1db_pct
     - ≥ 18
     - %
     - 24.82
     - 17.31
     - 24.81
     - 29.33
     - extracted
   * - pae_p1db_typical
     - sweep.pae_p1db_pct
     - ≥ 25
     - %
     - 24.82
     -  
     -  
     -  
     - extracted
   * - pae_backoff
     - sweep.pae_backoff_pct
     - ≥ 6
     - %
     - 12.21
     - 8.098
     - 11.87
     - 14.63
     - extracted
   * - pae_backoff_typical
     - sweep.pae_backoff_pct
     - ≥ 9
     - %
     - 12.21
     -  
     -  
     -  
     - extracted
   * - segmentation_benefit
     - modes.pae_backoff_gain_pts
     - ≥ 2
     - points
     - 2.078
     -  
     -  
     -  
     - extracted
   * - device_voltage
     - stress.vmax_v
     - ≤ 3.6
     - V
     - 3.6
     - 3.6
     - 3.6
     - 3.6
     - extracted
   * - stability
     - sparam.mu_min
     - ≥ 1
     -  
     - 1.022
     - 1.018
     - 1.018
     - 1.03
     - extracted
   * - quiescent_current
     - idle.iq_ma
     - ≤ 25
     - mA
     - 13.21 to 13.99 (20 samples)
     -  
     -  
     -  
     - extracted
   * - function_typical
     - tone.gain_db
     - ≥ 16
     - dB
     - 22.91
     -  
     -  
     -  
     - extracted
   * - function
     - tone.gain_db
     - ≥ 16
     - dB
     - 22.91
     - 17.48
     - 24.3
     - 26.76
     - extracted
   * - model_agreement
     - model.p1db_error_db
     - ≤ 0.5
     - dB
     - 0.2053
     -  
     -  
     -  
     - model against extracted
   * - input_match
     - sparam.s11_max_db
     - ≤ -10 (stretch)
     - dB
     - -9.165
     - -7.963
     - -7.438
     - -9.698
     - extracted
   * - aclr
     - model.aclr_dbc
     - ≤ -30 (stretch)
     - dBc
     - -28.77
     - -26.23
     - -27.76
     - -29.74
     - model
   * - drain_level
     - sweep.drain_drop_mv
     - ≤ 50
     - mV
     - 0.2062
     - 0.2072
     - 0.2234
     - -0.09476
     - extracted
   * - idle_no_rf
     - idle.rf_residual_mv
     - ≤ 1
     - mV
     - 1.221e-12
     - 4.441e-13
     - 2.442e-12
     - 8.882e-13
     - extracted
   * - ringing_cm_segmented
     - kick.cm_ring_segmented
     - ≤ 0.1
     -  
     - 0.01077
     - 0.01349
     - 0.01324
     - 0.01015
     - extracted
   * - ringing_cm_all_ab
     - kick.cm_ring_all_ab
     - ≤ 0.1
     -  
     - 0.01124
     - 0.0135
     - 0.01325
     - 0.01096
     - extracted
   * - ringing_dm_segmented
     - kick.dm_ring_segmented
     - ≤ 0.1
     -  
     - 9.29e-05
     - 6.854e-05
     - 9.25e-05
     - 9.453e-05
     - extracted
   * - ringing_dm_all_ab
     - kick.dm_ring_all_ab
     - ≤ 0.1
     -  
     - 9.16e-05
     - 9.226e-05
     - 7.957e-05
     - 7.754e-05
     - extracted
   * - package_ringing_cm_segmented
     - package.cm_ring_segmented
     - ≤ 0.1
     -  
     - 0.004734
     - 0.005695
     - 0.005953
     - 0.004286
     - extracted
   * - package_ringing_cm_all_ab
     - package.cm_ring_all_ab
     - ≤ 0.1
     -  
     - 0.003653
     - 0.005641
     - 0.005842
     - 0.003788
     - extracted
   * - package_ringing_dm_segmented
     - package.dm_ring_segmented
     - ≤ 0.1
     -  
     - 8.709e-05
     - 8.858e-05
     - 9.466e-05
     - 7.607e-05
     - extracted
   * - package_ringing_dm_all_ab
     - package.dm_ring_all_ab
     - ≤ 0.1
     -  
     - 8.404e-05
     - 8.91e-05
     - 7.083e-05
     - 9.656e-05
     - extracted
   * - package_idle_segmented
     - package.rf_residual_segmented_mv
     - ≤ 1
     - mV
     - 0.006651
     - 0.04646
     - 0.1389
     - 0.000514
     - extracted
   * - package_idle_all_ab
     - package.rf_residual_all_ab_mv
     - ≤ 1
     - mV
     - 0.005129
     - 0.01748
     - 0.01363
     - 0.0005251
     - extracted
   * - package_spur_segmented
     - package.spur_segmented_dbc
     - ≤ -40
     - dBc
     - -72.78
     - -80.03
     - -65.08
     - -62.31
     - extracted
   * - package_spur_all_ab
     - package.spur_all_ab_dbc
     - ≤ -40
     - dBc
     - -66.93
     - -74.37
     - -70.38
     - -76.95
     - extracted
   * - off_current
     - enable.off_current_ua
     - ≤ 10
     - uA
     - 0.0002524
     - 0.001239
     - 7.254e-05
     - 0.0006425
     - extracted
   * - gates_off
     - enable.gate_off_mv
     - ≤ 10
     - mV
     - 9.874e-06
     - 2.99e-05
     - 4.973e-09
     - 9.766e-05
     - extracted
   * - iref_pin
     - enable.iref_headroom_v
     - ≥ 0
     - V
     - 3.293
     - 2.99
     - 2.993
     - 3.595
     - extracted
   * - enable_settling
     - enable.settle_ns
     - ≤ 1000
     - ns
     - 472.1
     - 540.7
     - 566.2
     - 405.4
     - extracted
   * - balun_loss
     - balun.output_loss_db
     - ≥ 0.8
     - dB
     - 0.853
     - 0.8841
     - 0.8839
     - 0.833
     - schematic
   * - loop_margin_segmented
     - loop.pm_segmented_deg
     - ≥ 45
     - degrees
     - 66.05
     - 68.75
     - 66.56
     - 63.45
     - extracted
   * - loop_margin_all_ab
     - loop.pm_all_ab_deg
     - ≥ 45
     - degrees
     - 82.19
     - 83.35
     - 82.43
     - 80.77
     - extracted
   * - balance_ab
     - balance.ab_imbalance_pct
     - ≤ 3
     - %
     - 0.1565 to 4.067 (20 samples)
     -  
     -  
     -  
     - extracted
   * - balance_c
     - balance.c_imbalance_pct
     - ≤ 20
     - %
     - 0.2993 to 19.19 (20 samples)
     -  
     -  
     -  
     - extracted
   * - balance_gain
     - balance.gain_db
     - ≥ 20.3
     - dB
     - 22.33 to 23.35 (20 samples)
     -  
     -  
     -  
     - extracted
   * - model_pae_backoff_typical
     - model.pae_backoff_segmented_pct
     - ≥ 9
     - %
     - 12.31
     -  
     -  
     -  
     - model

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - from
   * - stage_op1db
     - stage.op1db_dbm
     - ≥ 14
     - dBm
     - 16.75
     - 14.62
     -  
     - 18.16
     - extracted

The model bench's own figures:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model.op1db_dbm
     - OP1dB, segmented
     - dBm
     - 16.84
     - 14.23
     - 15.99
     - 18.2
   * - model.gain_db
     - gain at -20 dBm, segmented
     - dB
     - 22.75
     - 17.47
     - 24.09
     - 26.57
   * - model.pae_p1db_segmented_pct
     - PAE at OP1dB, segmented
     - %
     - 24.79
     - 17.04
     - 24.74
     - 29.44
   * - model.pae_backoff_segmented_pct
     - PAE 6 dB under OP1dB, segmented
     - %
     - 12.31
     - 7.979
     - 11.86
     - 14.73
   * - model.op1db_all_ab_dbm
     - OP1dB, all AB
     - dBm
     - 13.54
     - 10.17
     - 12.69
     - 15.82
   * - model.pae_p1db_all_ab_pct
     - PAE at OP1dB, all AB
     - %
     - 16.5
     - 9.491
     - 15.74
     - 22.52
   * - model.pae_backoff_all_ab_pct
     - PAE 6 dB under OP1dB, all AB
     - %
     - 5.334
     - 2.864
     - 5.004
     - 7.731
   * - model.benefit_pts
     - segmented over all-AB PAE, 6 dB under the segmented OP1dB
     - points
     - 1.917
     - 1.339
     - 2.023
     - 2.306
   * - model.aclr_dbc
     - ACLR, OFDM-like signal 6 dB under OP1dB
     - dBc
     - -28.77
     - -26.23
     - -27.76
     - -29.74
   * - model.pae_ofdm_pct
     - PAE with that signal
     - %
     - 12.95
     - 8.424
     - 12.5
     - 15.48
   * - model.noise_dbm_hz
     - output noise density, estimate from .noise
     - dBm/Hz
     - -146.9
     - -150.5
     - -145.5
     - -144.5
   * - model.noise_channel_dbm
     - output noise in 10 MHz, estimate from .noise
     - dBm
     - -76.94
     - -80.49
     - -75.54
     - -74.49
   * - model.noise_figure_db
     - noise figure, estimate from .noise
     - dB
     - 4.947
     - 5.314
     - 4.706
     - 4.801
   * - model.poly_share_pct
     - share of the poly resistors in the output noise
     - %
     - 0.171
     - 0.182
     - 0.1107
     - 0.1767
   * - model.amp_op1db_dbm
     - OP1dB of the transistor amplifier, same staircase
     - dBm
     - 16.64
     -  
     -  
     -  
   * - model.p1db_error_db
     - model OP1dB less the transistor amplifier's, magnitude
     - dB
     - 0.2053
     -  
     -  
     -  

.. results table: end

Curves
------

.. figure:: sweep_tt.png

   Output power, gain and PAE against available input power at tt in
   segmented mode, extracted. Written by ``scripts/plot_sweep.py`` from the
   ``sweep`` run folder of the sign-off run of the tables. The dotted line
   marks the input power at OP1dB.

.. figure:: modes_tt.png

   Both modes at tt. Points are the extracted amplifier (``modes`` run
   folder), lines the model (``model`` run folder), both of the sign-off run
   of the tables. Left: output power and gain (squares, dashed) against input
   power. Right: PAE against output power, with each mode's OP1dB dotted.
   Written by ``scripts/plot_model.py``.

Segmented mode gives up about 5 dB of small-signal gain against all-AB mode,
and draws less quiescent current, for its efficiency in back-off. When you
need the gain more than the efficiency, set MODE to 0 V. All-AB mode
compresses at a lower output power, because no rising C-segment gain offsets
the compression of the AB devices.

The largest terminal voltage at 3.6 V belongs to devices tied across the
supply or to a static pin, such as the MODE select switch, whose gate sits at
VDD, and the bench prints 3.6 V for them. The signal path stays below it, as
the ``stress`` logs of the same run show for the worst device of each corner.

Behavioural model
-----------------

The model is a cascade of five tables in ``src/mahsplitgate/model.py``: the
input balun, the driver, the interstage, the output stage and the output
balun. Each table holds, against the peak differential amplitude at its
input, the amplitude and phase at its output and the supply current of its
block. The model bench (``signoff/mahsplitgate.toml``, bench ``model``) makes
every table at the corner it is given, in two ngspice runs:

- the driver between the input balun and the interstage, with the output
  stage as its load at its bias and its drains held at the supply, fed from
  the 50 ohm source;
- the output stage between the interstage and the output balun into 50 ohm,
  fed from a 50 ohm source on each side of the interstage primary.

The output stage is the extracted layout in both runs. Each run steps the
drive up in one transient, 2 dB steps to -14 dBm and 1 dB steps above, and
reads every table row over the last 10 cycles of its step after checking that
the output moved less than 0.05 dB between the step's last two 2 ns windows.
A balun's table is its voltage ratio with the load it has in the amplifier,
so the input balun and the interstage move with drive where their load is a
gate. The bias draws a fixed current, the mean over the stage run.

The cascade refuses an amplitude above the top of any table, and below the
first row each block is linear with the first row's gain. The drive of each
corner ends about 4 dB over that corner's compression point, which covers the
compression point and the peaks of the OFDM-like signal at back-off (the note
on model tables at high drive says why it stops there).

At tt the same bench also sweeps the whole extracted amplifier with the same
steps and prints the magnitude of the difference of the two compression
points, which the specification holds to 0.5 dB (row ``model_agreement``).
The staircase reads the same compression point as the ``sweep`` bench's
separate 60 ns points to within a few hundredths of a dB: a scratch staircase
with gear integration at tt on commit 256ff07 gave 16.57 dBm, and the
``sweep`` bench 16.61 dBm.

.. figure:: blocks_tt.png

   AM-AM (voltage gain) and AM-PM (phase against the first step) of the
   driver (solid) and the output stage (dashed) in both modes at tt, from the
   model run folder of the sign-off run. The segmented stage expands by about
   4 dB as its C segment turns on. Written by ``scripts/plot_model.py``.

The OFDM-like signal carries seeded random 16-QAM on 2400 subcarriers of
3.75 kHz (9 MHz occupied in a 10 MHz channel), sampled at 122.88 MHz in one
periodic record of 32768 samples, and is clipped and filtered until its PAPR
is 8 dB within 0.02 dB. The model sets its mean output 6 dB under its own
OP1dB and takes the adjacent channel power in 9 MHz at 10 MHz offset on both
sides, reporting the worse.

.. figure:: ofdm_tt.png

   Spectrum of the OFDM-like signal at the input and the output of the model
   at tt, 6 dB under the model's OP1dB, smoothed over 64 bins. The dotted
   lines bound the main and adjacent channels. From the model run folder of
   the sign-off run, written by ``scripts/plot_model.py``.

You can use the model on its own. ``Cascade.load(folder, "segmented")`` reads
the tables that a model run leaves in its folder, ``sweep()`` gives the tone
sweep, and ``output()`` and ``supply_current()`` take any complex envelope of
the source EMF. ``make model-corners`` runs the model bench at every corner
outside CI, and ``make model-record`` writes the back-off sweeps and a
32-record OFDM run of those tables into the page on the model at every corner.
That page was last written from the model tables of the sign-off run of the
tables above, whose long OFDM run reads within 0.1 dB of the bench's ACLR at
every corner.

Noise floor
-----------

ngspice has no periodic noise analysis, so the output noise is an estimate
from ``.noise`` at the bias point, with no RF drive: the C segment is off and
the stage's gain is its small-signal gain. The model bench runs it at every
corner on the whole extracted amplifier (without KLU) with a noiseless 50 ohm
load, and the model table lists the density, the power in a 10 MHz channel and
the noise figure that follows from the source resistor's share. The same run
sums the share of the poly resistors (rppd and rhigh), which is printed so
that you can see that they are noisy devices in it. Under drive the noise
folds from harmonics and the C segment adds its own, so the floor at the
compression point will be higher than this estimate.

Mounting the die
----------------

Mount the die with its input pads on one edge and its output pads on the
opposite edge, and bond every pad to the board as in the table. The load's
current leaves on RFOUT and returns on the two VSS_rf wires beside it, so it
reaches no other ground of the die. Shared and mutual inductance between the
load's loop and the input's loop is budgeted at 25 pH, which the opposite
edges meet with room to spare. Place the supply capacitor next to the VDD
wire's landing and return every ground wire to the same ground plane as the
RF source and the load.

.. list-table:: Pads and bond wires, in pad order along each edge
   :header-rows: 1

   * - Edge
     - Pad
     - Wires
     - Inductance of each wire
   * - input
     - EN, MODE, IREF
     - one each
     - 1 nH
   * - input
     - VSS_drv
     - two
     - 1 nH
   * - input
     - VSS_in, then RFIN at the end of the row
     - one each
     - 1 nH
   * - output
     - VDD
     - one
     - 1.5 nH
   * - output
     - VSS_out
     - two
     - 1 nH
   * - output
     - VSS_rf, RFOUT, VSS_rf
     - one each
     - 1 nH

Each wire has 0.2 ohm for each nH, and wires next to each other on one edge
couple by 0.3. The board feeds VDD through 0.5 ohm and decouples it with
100 pF of 0.1 ohm ESR and 0.7 nH ESL. The ``package`` bench simulates exactly
this mounting at every corner: kicks and a supply ramp for ringing, a search
for 1 dB compression in both modes, and a tone at that input for spurs and
the ripple on the VDD pin. Its figures are in the note on compression in the
package.

Area
----

The drawn output stage measures 295.3 by 145.8 um (43040 um2, the
``pa_output.area_um2`` figure of ``signoff run signoff/pa_output.toml`` in the
run of the tables). Its floor plan is described in the layout guide, with
its picture. The other blocks are not drawn.

.. figure:: pa_output_layout.png

   Wells, active, poly, metals and MIM of the drawn output stage, written by
   ``make layout-plot`` from ``build/gds/pa_output.gds``.

What was not run
----------------

PAE at compression misses its rows at ss_hot (18 %) and at typical (25 %),
and the AB segment's current balance misses its 3 % in some mismatch samples.
These rows stay in ``signoff/pending`` with their best figures and the
attempts recorded in the notes on slow-corner compression, typical PAE and
segment balance. The input match and the model's ACLR are stretch rows and
miss their goals, as the tables show.

The noise floor under drive is not simulated. The model is compared with the
transistors at tt only, and has no memory: the bias network's response to the
envelope (the C-segment loop settles in tens of ns) is left out of the OFDM
spectrum. Crossed corners (sf, fs, and ss and ff with the opposite supply and
temperature) are not part of CI. Their last run is recorded in the crossed
corners table.
