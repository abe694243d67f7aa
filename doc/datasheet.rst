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
their schematics, since only the output stage is drawn. The merge is not exact
for the gate: the kit's hv NMOS model adds its gate offset resistance of 35
ohm once to each device, whatever its number of fingers, so a merged group of
N fingers carries N times the offset that the same fingers carry when
extracted one by one. The gain, the noise and the all-AB figures of the tables
are those of the merged netlist. The fingers as drawn, with far less gate
resistance, give several dB more gain; no bench of the project simulates them
one by one. Model means the behavioural model described below. Schematic means
the lumped baluns alone.
The tables are written by ``scripts/results_table.py`` from one sign-off run,
which the caption names, and the README carries the same tables.

.. results table: begin

Written by ``scripts/results_table.py`` from the ``spec/values.csv`` of ``signoff run signoff/mahsplitgate.toml`` and ``signoff run signoff/pa_output.toml`` on commit a68b1c8, the runs of the README's table. The drawn output stage measures 52718 um2.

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
     - 21.25
     - 17
     - 23.34
     - 24.4
     - extracted
   * - op1db
     - sweep.op1db_dbm
     - ≥ 14
     - dBm
     - 17.35
     - 14.83
     - 16.41
     - 18.6
     - extracted
   * - pae_p1db
     - sweep.pae_p1db_pct
     - ≥ 18
     - %
     - 25.37
     - 18.64
     - 25.42
     - 29.23
     - extracted
   * - pae_p1db_typical
     - sweep.pae_p1db_pct
     - ≥ 25
     - %
     - 25.37
     -  
     -  
     -  
     - extracted
   * - pae_backoff
     - sweep.pae_backoff_pct
     - ≥ 6
     - %
     - 13.71
     - 9.218
     - 12.96
     - 16.09
     - extracted
   * - pae_backoff_typical
     - sweep.pae_backoff_pct
     - ≥ 9
     - %
     - 13.71
     -  
     -  
     -  
     - extracted
   * - segmentation_benefit
     - modes.pae_backoff_gain_pts
     - ≥ 2
     - points
     - 2.198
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
     - 1.037
     - extracted
   * - quiescent_current
     - idle.iq_ma
     - ≤ 25
     - mA
     - 12.95 to 14.02 (20 samples)
     -  
     -  
     -  
     - extracted
   * - function_typical
     - tone.gain_db
     - ≥ 16
     - dB
     - 21.72
     -  
     -  
     -  
     - extracted
   * - function
     - tone.gain_db
     - ≥ 16
     - dB
     - 21.72
     - 17.33
     - 23.41
     - 24.93
     - extracted
   * - model_agreement
     - model.p1db_error_db
     - ≤ 0.5
     - dB
     - 0.0151
     -  
     -  
     -  
     - model against extracted
   * - input_match
     - sparam.s11_max_db
     - ≤ -10 (stretch)
     - dB
     - -8.923
     - -8.486
     - -8.007
     - -8.858
     - extracted
   * - aclr
     - model.aclr_dbc
     - ≤ -30 (stretch)
     - dBc
     - -32.44
     - -29.24
     - -32.01
     - -31.87
     - model
   * - drain_level
     - sweep.drain_drop_mv
     - ≤ 50
     - mV
     - -0.0196
     - 0.172
     - 0.1302
     - -0.3948
     - extracted
   * - idle_no_rf
     - idle.rf_residual_mv
     - ≤ 1
     - mV
     - 4.993e-05
     - 5.551e-13
     - 1.443e-12
     - 8.882e-13
     - extracted
   * - ringing_cm_segmented
     - kick.cm_ring_segmented
     - ≤ 0.1
     -  
     - 0.009174
     - 0.00742
     - 0.008913
     - 0.0106
     - extracted
   * - ringing_cm_all_ab
     - kick.cm_ring_all_ab
     - ≤ 0.1
     -  
     - 0.009401
     - 0.007465
     - 0.0095
     - 0.01113
     - extracted
   * - ringing_dm_segmented
     - kick.dm_ring_segmented
     - ≤ 0.1
     -  
     - 9.641e-05
     - 7.434e-05
     - 9.346e-05
     - 9.312e-05
     - extracted
   * - ringing_dm_all_ab
     - kick.dm_ring_all_ab
     - ≤ 0.1
     -  
     - 7.32e-05
     - 6.684e-05
     - 7.022e-05
     - 9.569e-05
     - extracted
   * - package_ringing_cm_segmented
     - package.cm_ring_segmented
     - ≤ 0.1
     -  
     - 0.004123
     - 0.004955
     - 0.00425
     - 0.005212
     - extracted
   * - package_ringing_cm_all_ab
     - package.cm_ring_all_ab
     - ≤ 0.1
     -  
     - 0.003873
     - 0.003799
     - 0.004002
     - 0.003901
     - extracted
   * - package_ringing_dm_segmented
     - package.dm_ring_segmented
     - ≤ 0.1
     -  
     - 0.0002134
     - 0.0002475
     - 0.0001757
     - 0.0001802
     - extracted
   * - package_ringing_dm_all_ab
     - package.dm_ring_all_ab
     - ≤ 0.1
     -  
     - 0.0001314
     - 0.0001594
     - 0.000145
     - 0.0001064
     - extracted
   * - package_idle_segmented
     - package.rf_residual_segmented_mv
     - ≤ 1
     - mV
     - 0.004947
     - 0.003176
     - 0.005844
     - 0.0009511
     - extracted
   * - package_idle_all_ab
     - package.rf_residual_all_ab_mv
     - ≤ 1
     - mV
     - 0.005412
     - 0.0004749
     - 0.0001708
     - 0.001068
     - extracted
   * - package_op1db_segmented
     - package.op1db_segmented_dbm
     - ≥ 14
     - dBm
     - 16.24
     - 14.3
     - 15.25
     - 17.3
     - extracted
   * - package_op1db_all_ab
     - package.op1db_all_ab_dbm
     - ≥ 14
     - dBm
     - 12.84
     - 10.35
     - 12.56
     - 14.86
     - extracted
   * - package_spur_segmented
     - package.spur_segmented_dbc
     - ≤ -40
     - dBc
     - -82.81
     - -85.22
     - -80.19
     - -80.02
     - extracted
   * - package_spur_all_ab
     - package.spur_all_ab_dbc
     - ≤ -40
     - dBc
     - -75.04
     - -82.3
     - -80.1
     - -84.62
     - extracted
   * - off_current
     - enable.off_current_ua
     - ≤ 10
     - uA
     - 0.0008903
     - 0.00187
     - 0.000644
     - 0.001228
     - extracted
   * - gates_off
     - enable.gate_off_mv
     - ≤ 10
     - mV
     - 6.599e-06
     - 2.306e-05
     - 4.607e-09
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
     - 430
     - 496.6
     - 524.6
     - 365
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
     - 65.89
     - 68.56
     - 66.44
     - 63.29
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
     - 0.02101 to 4.074 (20 samples)
     -  
     -  
     -  
     - extracted
   * - balance_c
     - balance.c_imbalance_pct
     - ≤ 20
     - %
     - 0.2785 to 15.07 (20 samples)
     -  
     -  
     -  
     - extracted
   * - balance_gain
     - balance.gain_db
     - ≥ 20.3
     - dB
     - 20.88 to 22.26 (20 samples)
     -  
     -  
     -  
     - extracted
   * - device_voltage_signal
     - stress.vmax_signal_v
     - ≤ 3.45
     - V
     - 3.37
     - 3.49
     - 3.408
     - 3.475
     - extracted
   * - stability_band
     - sparam.mu_min_band
     - ≥ 1.05
     -  
     - 1.095
     - 1.11
     - 1.074
     - 1.086
     - extracted
   * - model_pae_backoff_typical
     - model.pae_backoff_segmented_pct
     - ≥ 9
     - %
     - 13.71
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
     - 17.05
     - 15.04
     -  
     - 18.3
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
     - 17.31
     - 14.78
     - 16.35
     - 18.57
   * - model.gain_db
     - gain at -20 dBm, segmented
     - dB
     - 21.82
     - 17.52
     - 23.42
     - 24.97
   * - model.pae_p1db_segmented_pct
     - PAE at OP1dB, segmented
     - %
     - 25.83
     - 18.82
     - 25.6
     - 29.85
   * - model.pae_backoff_segmented_pct
     - PAE 6 dB under OP1dB, segmented
     - %
     - 13.71
     - 9.205
     - 12.87
     - 16.01
   * - model.op1db_all_ab_dbm
     - OP1dB, all AB
     - dBm
     - 13.1
     - 10.65
     - 12.68
     - 15.16
   * - model.pae_p1db_all_ab_pct
     - PAE at OP1dB, all AB
     - %
     - 15.64
     - 10.66
     - 15.87
     - 20.55
   * - model.pae_backoff_all_ab_pct
     - PAE 6 dB under OP1dB, all AB
     - %
     - 4.873
     - 3.225
     - 5.014
     - 6.698
   * - model.benefit_pts
     - segmented over all-AB PAE, 6 dB under the segmented OP1dB
     - points
     - 2.229
     - 1.622
     - 2.277
     - 2.676
   * - model.aclr_dbc
     - ACLR, OFDM-like signal 6 dB under OP1dB
     - dBc
     - -32.44
     - -29.24
     - -32.01
     - -31.87
   * - model.pae_ofdm_pct
     - PAE with that signal
     - %
     - 14.28
     - 9.706
     - 13.5
     - 16.62
   * - model.noise_dbm_hz
     - output noise density, estimate from .noise
     - dBm/Hz
     - -146.7
     - -149.8
     - -145.5
     - -144.5
   * - model.noise_channel_dbm
     - output noise in 10 MHz, estimate from .noise
     - dBm
     - -76.69
     - -79.78
     - -75.54
     - -74.46
   * - model.noise_figure_db
     - noise figure, estimate from .noise
     - dB
     - 5.826
     - 6.199
     - 5.602
     - 5.65
   * - model.poly_share_pct
     - share of the poly resistors in the output noise
     - %
     - 0.1893
     - 0.1946
     - 0.1265
     - 0.1962
   * - model.amp_op1db_dbm
     - OP1dB of the transistor amplifier, same staircase
     - dBm
     - 17.33
     -  
     -  
     -  
   * - model.p1db_error_db
     - model OP1dB less the transistor amplifier's, magnitude
     - dB
     - 0.0151
     -  
     -  
     -  

.. results table: end

Loss budget at compression
--------------------------

The ``sweep`` bench prints where the DC power goes at OP1dB, interpolated
between the two points around the compression input (-3.37, -1.50, -6.00 and
-5.33 dBm at tt, ss_hot, ss_cold and ff_cold). The figures below are those of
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
     - 54.3
     - 30.44
     - 43.75
     - 72.46
   * - output balun loss at OP1dB
     - dB
     - 1.179
     - 1.199
     - 1.2
     - 1.172
   * - RF power into the output balun
     - mW
     - 71.23
     - 40.12
     - 57.67
     - 94.92
   * - RF power from CG2's channel
     - mW
     - 75.92
     - 42.48
     - 61.06
     - 101.7
   * - DC power, total
     - mW
     - 212.2
     - 159.4
     - 171.1
     - 246.9
   * - DC power, output stage
     - mW
     - 179.1
     - 130.6
     - 147
     - 211.4
   * - DC power, driver
     - mW
     - 28.32
     - 25.12
     - 20.34
     - 29.47
   * - DC power, bias and references
     - mW
     - 4.76
     - 3.755
     - 3.817
     - 6.013
   * - drain efficiency of the output stage
     - %
     - 39.76
     - 30.72
     - 39.24
     - 44.89
   * - driver's share of the DC power
     - %
     - 13.34
     - 15.75
     - 11.89
     - 11.93
   * - fundamental of the CS segments, a side
     - mA
     - 40.31
     - 32.54
     - 36.87
     - 43.41
   * - fundamental at the stack's drain, a side
     - mA
     - 30.97
     - 23.83
     - 28.58
     - 35.54
   * - inner current ratio
     -  
     - 0.7683
     - 0.7322
     - 0.7754
     - 0.8188
   * - effective C_s2 k_s2
     - pF
     - 1.049
     - 1.166
     - 1.026
     - 0.9866
   * - load at the intrinsic drains, differential
     - ohm
     - 158.4
     - 150.1
     - 150
     - 163.7
   * - angle of that load
     - degrees
     - 2.397
     - -4.732
     - -5.005
     - 10.42
   * - mean dissipation a side, CS segments
     - mW
     - 16.65
     - 13.23
     - 14.57
     - 19.12
   * - mean dissipation a side, CG1
     - mW
     - 14
     - 10.87
     - 9.58
     - 15.77
   * - mean dissipation a side, CG2
     - mW
     - 17.97
     - 17.98
     - 16.41
     - 15.53
   * - least Vds at the current peak, CS
     - V
     - 0.2741
     - 0.3253
     - 0.285
     - 0.2606
   * - least Vds at the current peak, CG1
     - V
     - 0.1516
     - 0.1629
     - 0.1134
     - 0.1449
   * - least Vds at the current peak, CG2
     - V
     - 0.2834
     - 0.4301
     - 0.267
     - 0.2305

At ss_hot the stage runs out of current before it runs out of voltage. The
CS and CG1 sit in triode at the current peak while the drains swing about
1.8 V a side on a 3.0 V supply, and about a quarter of the CS current charges the
stack's inner nodes. The driver's share is highest there, because the real power of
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

On the merged extracted netlist, segmented mode gives up about 6 dB of
small-signal gain against all-AB mode, and draws less quiescent current, for
its efficiency in back-off, and all-AB mode compresses at a lower output
power, because no rising C-segment gain offsets the compression of the AB
devices. With the fingers as drawn, whose gates carry far less resistance,
the two modes' gains lie much closer. When you need the gain more than the
efficiency, set MODE to 0 V.

The largest terminal voltage at 3.6 V belongs to devices tied across the
supply or to a static pin, such as the MODE select switch, whose gate sits at
VDD, and the bench prints 3.6 V for them. The signal path stays below it, as
the ``stress`` logs of the same run show for the worst device of each corner.

S-parameters
------------

You can get the amplifier's small-signal S-parameters as Touchstone files,
0.1 to 10 GHz in 201 points with 50 ohm ports, in both modes at each corner
of the tables::

    make touchstone

The target runs the ``sparam`` bench at tt, ss_hot, ss_cold and ff_cold on
the extracted output stage and writes ``build/touchstone/mahsplitgate_CORNER_MODE.s2p``,
where MODE is ``segmented`` or ``all_ab``. Port 1 is RFIN and port 2 RFOUT.
The files are not kept in the repository, because they follow the circuits.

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

The output stage is the merged extracted netlist of the layout in both runs,
so the model's figures, ACLR among them, are those of the merged netlist. Each
run steps the drive up in one transient, 2 dB steps to -14 dBm and 1 dB steps
above, and reads every table row over the last 10 cycles of its step after
checking that the output moved less than 0.05 dB between the step's last two 2
ns windows. A balun's table is its voltage ratio with the load it has in the
amplifier, so the input balun and the interstage move with drive where their
load is a gate. The bias draws a fixed current, the mean over the stage run.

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
corner on the whole amplifier with the merged extracted netlist of the output
stage (without KLU) and a noiseless 50 ohm load. The model table lists the
density, the power in a 10 MHz channel and the noise figure that follows from
the source resistor's share. The same run sums the share of the poly resistors
(rppd and rhigh), which is printed so that you can see that they are noisy
devices in it. Under drive the noise folds from harmonics and the C segment
adds its own, so the floor at the compression point will be higher than this
estimate.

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

The drawn output stage measures 361.7 by 145.8 um (52718 um2, the
``pa_output.area_um2`` figure of ``signoff run signoff/pa_output.toml`` in the
run of the tables). Its floor plan is described in the layout guide, with
its picture. The other blocks are not drawn.

.. figure:: pa_output_layout.png

   Wells, active, poly, metals and MIM of the drawn output stage, written by
   ``make layout-plot`` from ``build/gds/pa_output.gds``.

What was not run
----------------

Three rows stay open in ``signoff/pending`` with their best figures: the AB
segment's current balance under mismatch (4.07 % against 3 %), the largest
voltage of a moving device pair (3.49 V from drain to source of the driver's
common-gate device at ss_hot with 3.6 V, against the project's 3.45 V), and
the all-AB mode's compression point in the package, which stays under 14 dBm
at tt, ss_hot and ss_cold. The input match and the model's ACLR at ss_hot are
stretch rows and miss their goals, as the tables show.

The noise floor under drive is not simulated. The model is compared with the
transistors at tt only, and has no memory: the bias network's response to the
envelope (the C-segment loop settles in tens of ns) is left out of the OFDM
spectrum. Crossed corners (sf, fs, and ss and ff with the opposite supply and
temperature) are not part of CI. Their last run is recorded in the crossed
corners table.
