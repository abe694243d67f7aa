mahsplitgate datasheet
======================

mahsplitgate is a 2.5 GHz differential power-amplifier stage in IHP SG13G2 for
the transmitter of an OFDM transceiver. A single-ended 50 ohm input is split by
the input balun, amplified by a neutralized class-AB cascode driver, and passed
through the interstage balun to the output stage. Each common-source device of
the output stage is split into a 220 um segment biased class AB and a 430 um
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

Written by ``scripts/results_table.py`` from the ``spec/values.csv`` of ``signoff run signoff/mahsplitgate.toml`` and ``signoff run signoff/pa_output.toml`` on commit 7aca420, the runs of the README's table. The drawn output stage measures 43040 um2.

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
     - 21.01
     - 16.81
     - 23.14
     - 24.02
     - extracted
   * - op1db
     - sweep.op1db_dbm
     - ≥ 14
     - dBm
     - 16.78
     - 14.28
     - 15.82
     - 18.14
     - extracted
   * - pae_p1db
     - sweep.pae_p1db_pct
     - ≥ 18
     - %
     - 26.42
     - 19.02
     - 26.23
     - 30.82
     - extracted
   * - pae_p1db_typical
     - sweep.pae_p1db_pct
     - ≥ 25
     - %
     - 26.42
     -  
     -  
     -  
     - extracted
   * - pae_backoff
     - sweep.pae_backoff_pct
     - ≥ 6
     - %
     - 13.48
     - 9.246
     - 12.88
     - 15.88
     - extracted
   * - pae_backoff_typical
     - sweep.pae_backoff_pct
     - ≥ 9
     - %
     - 13.48
     -  
     -  
     -  
     - extracted
   * - segmentation_benefit
     - modes.pae_backoff_gain_pts
     - ≥ 2
     - points
     - 1.549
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
     - 1.028
     - 1.022
     - 1.022
     - 1.038
     - extracted
   * - quiescent_current
     - idle.iq_ma
     - ≤ 25
     - mA
     - 10.87 to 11.52 (20 samples)
     -  
     -  
     -  
     - extracted
   * - function_typical
     - tone.gain_db
     - ≥ 16
     - dB
     - 22.2
     -  
     -  
     -  
     - extracted
   * - function
     - tone.gain_db
     - ≥ 16
     - dB
     - 22.2
     - 17.49
     - 23.69
     - 25.6
     - extracted
   * - model_agreement
     - model.p1db_error_db
     - ≤ 0.5
     - dB
     - 0.1948
     -  
     -  
     -  
     - model against extracted
   * - input_match
     - sparam.s11_max_db
     - ≤ -10 (stretch)
     - dB
     - -8.744
     - -8.265
     - -7.785
     - -8.713
     - extracted
   * - aclr
     - model.aclr_dbc
     - ≤ -30 (stretch)
     - dBc
     - -30.77
     - -29.46
     - -30.91
     - -28.69
     - model
   * - drain_level
     - sweep.drain_drop_mv
     - ≤ 50
     - mV
     - -0.06543
     - 0.08432
     - 0.1586
     - -0.277
     - extracted
   * - idle_no_rf
     - idle.rf_residual_mv
     - ≤ 1
     - mV
     - 4.993e-05
     - 1.887e-12
     - 1.776e-12
     - 4.441e-13
     - extracted
   * - ringing_cm_segmented
     - kick.cm_ring_segmented
     - ≤ 0.1
     -  
     - 0.009284
     - 0.007398
     - 0.008888
     - 0.01074
     - extracted
   * - ringing_cm_all_ab
     - kick.cm_ring_all_ab
     - ≤ 0.1
     -  
     - 0.009459
     - 0.007477
     - 0.009499
     - 0.01114
     - extracted
   * - ringing_dm_segmented
     - kick.dm_ring_segmented
     - ≤ 0.1
     -  
     - 9.062e-05
     - 7.557e-05
     - 9.77e-05
     - 9.521e-05
     - extracted
   * - ringing_dm_all_ab
     - kick.dm_ring_all_ab
     - ≤ 0.1
     -  
     - 6.606e-05
     - 7.227e-05
     - 7.271e-05
     - 9.675e-05
     - extracted
   * - package_ringing_cm_segmented
     - package.cm_ring_segmented
     - ≤ 0.1
     -  
     -  
     -  
     -  
     -  
     - not run
   * - package_ringing_cm_all_ab
     - package.cm_ring_all_ab
     - ≤ 0.1
     -  
     -  
     -  
     -  
     -  
     - not run
   * - package_ringing_dm_segmented
     - package.dm_ring_segmented
     - ≤ 0.1
     -  
     -  
     -  
     -  
     -  
     - not run
   * - package_ringing_dm_all_ab
     - package.dm_ring_all_ab
     - ≤ 0.1
     -  
     -  
     -  
     -  
     -  
     - not run
   * - package_idle_segmented
     - package.rf_residual_segmented_mv
     - ≤ 1
     - mV
     -  
     -  
     -  
     -  
     - not run
   * - package_idle_all_ab
     - package.rf_residual_all_ab_mv
     - ≤ 1
     - mV
     -  
     -  
     -  
     -  
     - not run
   * - package_op1db_segmented
     - package.op1db_segmented_dbm
     - ≥ 14
     - dBm
     -  
     -  
     -  
     -  
     - not run
   * - package_op1db_all_ab
     - package.op1db_all_ab_dbm
     - ≥ 14
     - dBm
     -  
     -  
     -  
     -  
     - not run
   * - package_spur_segmented
     - package.spur_segmented_dbc
     - ≤ -40
     - dBc
     -  
     -  
     -  
     -  
     - not run
   * - package_spur_all_ab
     - package.spur_all_ab_dbc
     - ≤ -40
     - dBc
     -  
     -  
     -  
     -  
     - not run
   * - off_current
     - enable.off_current_ua
     - ≤ 10
     - uA
     - 0.0008626
     - 0.001643
     - 0.0006439
     - 0.001234
     - extracted
   * - gates_off
     - enable.gate_off_mv
     - ≤ 10
     - mV
     - 6.599e-06
     - 2.306e-05
     - 4.602e-09
     - 6.567e-05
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
     - 430.8
     - 497.4
     - 525.2
     - 365.7
     - extracted
   * - winding_q_input_primary
     - balun.winding_q_input_primary
     - ≥ 9.5 and ≤ 10.5
     -  
     - 9.996
     - 9.996
     - 9.996
     - 9.996
     - schematic
   * - winding_q_input_secondary
     - balun.winding_q_input_secondary
     - ≥ 9.5 and ≤ 10.5
     -  
     - 10.01
     - 10.01
     - 10.01
     - 10.01
     - schematic
   * - winding_q_interstage_primary
     - balun.winding_q_interstage_primary
     - ≥ 9.5 and ≤ 10.5
     -  
     - 10
     - 10
     - 10
     - 10
     - schematic
   * - winding_q_interstage_ab
     - balun.winding_q_interstage_ab
     - ≥ 9.5 and ≤ 10.5
     -  
     - 9.994
     - 9.994
     - 9.994
     - 9.994
     - schematic
   * - winding_q_interstage_c
     - balun.winding_q_interstage_c
     - ≥ 9.5 and ≤ 10.5
     -  
     - 10
     - 10
     - 10
     - 10
     - schematic
   * - winding_q_output_primary
     - balun.winding_q_output_primary
     - ≥ 9.5 and ≤ 10.5
     -  
     - 9.992
     - 9.992
     - 9.992
     - 9.992
     - schematic
   * - winding_q_output_secondary
     - balun.winding_q_output_secondary
     - ≥ 9.5 and ≤ 10.5
     -  
     - 9.996
     - 9.996
     - 9.996
     - 9.996
     - schematic
   * - balun_least_loss
     - balun.output_least_loss_db
     - ≥ 0.87
     - dB
     - 1.149
     - 1.149
     - 1.149
     - 1.149
     - schematic
   * - loop_margin_segmented
     - loop.pm_segmented_deg
     - ≥ 45
     - degrees
     - 66.1
     - 68.71
     - 66.6
     - 63.55
     - extracted
   * - loop_margin_all_ab
     - loop.pm_all_ab_deg
     - ≥ 45
     - degrees
     - 82.13
     - 83.24
     - 82.39
     - 80.73
     - extracted
   * - balance_ab
     - balance.ab_imbalance_pct
     - ≤ 3
     - %
     - 0.3012 to 4.874 (20 samples)
     -  
     -  
     -  
     - extracted
   * - balance_c
     - balance.c_imbalance_pct
     - ≤ 20
     - %
     - 0.0468 to 11.33 (20 samples)
     -  
     -  
     -  
     - extracted
   * - balance_gain
     - balance.gain_db
     - ≥ 20.3
     - dB
     - 21.68 to 22.72 (20 samples)
     -  
     -  
     -  
     - extracted
   * - device_voltage_signal
     - stress.vmax_signal_v
     - ≤ 3.45
     - V
     - 3.557
     - 3.577
     - 3.258
     - 3.43
     - extracted
   * - stability_band
     - sparam.mu_min_band
     - ≥ 1.05
     -  
     - 1.082
     - 1.092
     - 1.067
     - 1.075
     - extracted
   * - model_pae_backoff_typical
     - model.pae_backoff_segmented_pct
     - ≥ 9
     - %
     - 13.67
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
     - 16.65
     - 14.47
     -  
     - 18.03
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
     - 16.96
     - 14.34
     - 15.98
     - 18.34
   * - model.gain_db
     - gain at -20 dBm, segmented
     - dB
     - 22.06
     - 17.43
     - 23.51
     - 25.44
   * - model.pae_p1db_segmented_pct
     - PAE at OP1dB, segmented
     - %
     - 26.55
     - 18.88
     - 26.28
     - 31.05
   * - model.pae_backoff_segmented_pct
     - PAE 6 dB under OP1dB, segmented
     - %
     - 13.67
     - 9.21
     - 12.89
     - 15.97
   * - model.op1db_all_ab_dbm
     - OP1dB, all AB
     - dBm
     - 14.45
     - 10.73
     - 13.86
     - 16.7
   * - model.pae_p1db_all_ab_pct
     - PAE at OP1dB, all AB
     - %
     - 20.6
     - 12.13
     - 20.5
     - 26.68
   * - model.pae_backoff_all_ab_pct
     - PAE 6 dB under OP1dB, all AB
     - %
     - 7.881
     - 4.135
     - 7.876
     - 10.84
   * - model.benefit_pts
     - segmented over all-AB PAE, 6 dB under the segmented OP1dB
     - points
     - 1.329
     - 0.9654
     - 1.368
     - 1.535
   * - model.aclr_dbc
     - ACLR, OFDM-like signal 6 dB under OP1dB
     - dBc
     - -30.77
     - -29.46
     - -30.91
     - -28.69
   * - model.pae_ofdm_pct
     - PAE with that signal
     - %
     - 14.45
     - 9.771
     - 13.7
     - 16.93
   * - model.noise_dbm_hz
     - output noise density, estimate from .noise
     - dBm/Hz
     - -147
     - -150.1
     - -145.8
     - -144.9
   * - model.noise_channel_dbm
     - output noise in 10 MHz, estimate from .noise
     - dBm
     - -77.05
     - -80.13
     - -75.79
     - -74.94
   * - model.noise_figure_db
     - noise figure, estimate from .noise
     - dB
     - 5.686
     - 5.998
     - 5.495
     - 5.547
   * - model.poly_share_pct
     - share of the poly resistors in the output noise
     - %
     - 0.1217
     - 0.1251
     - 0.08006
     - 0.1274
   * - model.amp_op1db_dbm
     - OP1dB of the transistor amplifier, same staircase
     - dBm
     - 16.76
     -  
     -  
     -  
   * - model.p1db_error_db
     - model OP1dB less the transistor amplifier's, magnitude
     - dB
     - 0.1948
     -  
     -  
     -  

.. results table: end

Loss budget at compression
--------------------------

The ``sweep`` bench prints where the DC power goes at OP1dB, interpolated
between the two points around the compression input (-4.42, -2.21, -6.87 and
-6.46 dBm at tt, ss_hot, ss_cold and ff_cold). The figures below are those of
the sign-off run of the tables. RF power into the output balun comes from the
drain voltages and the currents of its winding and tuning capacitors, the
stack's fundamentals from the channel currents of the CS segments and of CG2,
and the driver's DC power from its CS pair. The bias row holds everything
else that the supply delivers, IREF included.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - power in the load
     - mW
     - 47.7
     - 26.83
     - 38.19
     - 65.2
   * - output balun loss at OP1dB
     - dB
     - 1.177
     - 1.198
     - 1.199
     - 1.169
   * - RF power into the output balun
     - mW
     - 62.55
     - 35.36
     - 50.33
     - 85.33
   * - RF power from CG2's channel
     - mW
     - 65.62
     - 36.91
     - 52.53
     - 89.97
   * - DC power, total
     - mW
     - 179.2
     - 137.8
     - 144.8
     - 210.8
   * - DC power, output stage
     - mW
     - 147.6
     - 109.1
     - 121.3
     - 177
   * - DC power, driver
     - mW
     - 26.8
     - 24.98
     - 19.74
     - 27.74
   * - DC power, bias and references
     - mW
     - 4.785
     - 3.767
     - 3.832
     - 6.042
   * - drain efficiency of the output stage
     - %
     - 42.38
     - 32.4
     - 41.5
     - 48.21
   * - driver's share of the DC power
     - %
     - 14.95
     - 18.12
     - 13.63
     - 13.16
   * - fundamental of the CS segments, a side
     - mA
     - 33.99
     - 27.82
     - 31.16
     - 37.12
   * - fundamental at the stack's drain, a side
     - mA
     - 28.65
     - 22
     - 26.24
     - 33.47
   * - inner current ratio
     -  
     - 0.843
     - 0.7908
     - 0.842
     - 0.9017
   * - effective C_s2 k_s2
     - pF
     - 0.8813
     - 1.002
     - 0.8624
     - 0.8157
   * - load at the intrinsic drains, differential
     - ohm
     - 160.5
     - 152.6
     - 152.7
     - 164.8
   * - angle of that load
     - degrees
     - 5.054
     - -2.226
     - -2.47
     - 13.07
   * - mean dissipation a side, CS segments
     - mW
     - 13.38
     - 10.54
     - 11.68
     - 15.39
   * - mean dissipation a side, CG1
     - mW
     - 11.52
     - 9.37
     - 8.076
     - 12.71
   * - mean dissipation a side, CG2
     - mW
     - 13.6
     - 14.63
     - 12.61
     - 11.44
   * - least Vds at the current peak, CS
     - V
     - 0.2759
     - 0.3013
     - 0.2919
     - 0.258
   * - least Vds at the current peak, CG1
     - V
     - 0.169
     - 0.1705
     - 0.1258
     - 0.1674
   * - least Vds at the current peak, CG2
     - V
     - 0.3376
     - 0.4955
     - 0.3235
     - 0.2214

At ss_hot the stage runs out of current before it runs out of voltage: the
CS and CG1 sit in triode at the current peak while the drains swing about
1.7 V on a 3.0 V supply, and a fifth of the CS current charges the stack's
inner nodes. The driver's share is highest there, because the real power of
the C gates, which the driver must supply, doubles as that segment turns on.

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

Four rows stay open in ``signoff/pending`` with their best figures: the
segmentation benefit (1.55 points at tt against 2), the AB segment's current
balance under mismatch (4.87 % against 3 %), the largest voltage of a moving
device pair (3.58 V from drain to gate of the C segment at ss_hot with 3.6 V,
against the project's 3.45 V), and the planted MODE select fault, under which
the model bench stops instead of failing its row. The compression point in
the package is given in the note on package compression, together with the
all-AB mode's, which stays under 14 dBm at some corners. The input match is a
stretch row and misses its goal, as the tables show.

The noise floor under drive is not simulated. The model is compared with the
transistors at tt only, and has no memory: the bias network's response to the
envelope (the C-segment loop settles in tens of ns) is left out of the OFDM
spectrum. Crossed corners (sf, fs, and ss and ff with the opposite supply and
temperature) are not part of CI. Their last run is recorded in the crossed
corners table.
