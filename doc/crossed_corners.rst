Crossed corners
===============

The crossings run outside CI, from ``make crossed``, which calls ``signoff sim``
on ``signoff/crossed/mahsplitgate_crossed.toml`` for each bench at every crossed corner.
The corners are sf and fs at 3.3 V and 27 C, ss at 3.6 V and -20 C with
best-case passives (ss_cold_high), and ff at 3.0 V and 85 C with worst-case
passives (ff_hot_low). The device-voltage row runs at 3.6 V everywhere.
The last column is the line that ``signoff sim`` printed for the row, which
names the worst of the four corners.

This table was written by ``scripts/crossed_table.py`` from the runs on commit 17b6e98.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - sf
     - fs
     - ss_cold_high
     - ff_hot_low
     - Line printed by signoff sim
   * - tone
     - function
     - 22.57 dB
     - 23.0 dB
     - 25.54 dB
     - 17.65 dB
     - met on the schematic: 17.65 dB (at least 16) at ff_hot_low; 4 values from 17.65 to 25.54
   * - tone
     - function_typical
     - 22.57 dB
     - 23.0 dB
     - 25.54 dB
     - 17.65 dB
     - met on the schematic: 17.65 dB (at least 16) at ff_hot_low; 4 values from 17.65 to 25.54
   * - sparam
     - gain
     - 21.44 dB
     - 22.1 dB
     - 23.55 dB
     - 17.58 dB
     - met on the schematic: 17.58 dB (at least 16) at ff_hot_low; 4 values from 17.58 to 23.55
   * - sparam
     - input_match
     - -9.643 dB
     - -8.705 dB
     - -10.85 dB
     - -6.707 dB
     - missed on the schematic: -6.707 dB (at most -10) at ff_hot_low; 4 values from -10.85 to -6.707, 3 outside
   * - sparam
     - stability
     - 1.022
     - 1.023
     - 1.03
     - 1.018
     - met on the schematic: 1.018 (at least 1) at ff_hot_low; 4 values from 1.018 to 1.03
   * - idle
     - idle_no_rf
     - no figure
     - no figure
     - no figure
     - no figure
     - not measured: 1 of 4 runs gave no value: at ff_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.74141e-08, timestep = 2.5e-23: trouble with node "xdut.xout.g1_n", tran simulation(s) aborted and 1 more; see build/signoff/mahsplitgate_crossed.sim.idle/spec/idle/ff_hot_low/run.log
   * - stress
     - device_voltage
     - 3.6 V
     - 3.6 V
     - 3.6 V
     - 3.6 V
     - met on the schematic: 3.6 V (at most 3.6) at sf vdd=3.6; 4 values from 3.6 to 3.6

Each run printed these figures, or the reason it printed none.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Printed
   * - tone
     - sf
     - gm_ab_ms=18.32, gain_db=22.57, input_balun_db=17.13, driver_db=12.12, interstage_ab_db=-0.09336, interstage_c_db=-0.6352, output_stage_db=0.6482, output_balun_db=-6.117, idc_ma=18.02
   * - tone
     - fs
     - gm_ab_ms=19.26, gain_db=23, input_balun_db=17.17, driver_db=12.21, interstage_ab_db=-0.06956, interstage_c_db=-0.639, output_stage_db=1.256, output_balun_db=-6.117, idc_ma=18.54
   * - tone
     - ss_cold_high
     - gm_ab_ms=19.974, gain_db=25.54, input_balun_db=16.99, driver_db=12.94, interstage_ab_db=-0.2298, interstage_c_db=-0.5578, output_stage_db=3.31, output_balun_db=-6.364, idc_ma=20.34
   * - tone
     - ff_hot_low
     - gm_ab_ms=17.047, gain_db=17.65, input_balun_db=17.35, driver_db=10.55, interstage_ab_db=0.1092, interstage_c_db=-0.7714, output_stage_db=-2.753, output_balun_db=-5.867, idc_ma=15.79
   * - sparam
     - sf
     - s21_db=21.44, mu_min=1.022, s11_max_db=-9.643, s21_all_ab_db=27.91, mu_min_all_ab=1.014
   * - sparam
     - fs
     - s21_db=22.1, mu_min=1.023, s11_max_db=-8.705, s21_all_ab_db=28.17, mu_min_all_ab=1.012
   * - sparam
     - ss_cold_high
     - s21_db=23.55, mu_min=1.03, s11_max_db=-10.85, s21_all_ab_db=30.95, mu_min_all_ab=1.01
   * - sparam
     - ff_hot_low
     - s21_db=17.58, mu_min=1.018, s11_max_db=-6.707, s21_all_ab_db=23.33, mu_min_all_ab=1.018
   * - idle
     - sf
     - iq_ma=13.44, rf_residual_mv=6.661e-13
   * - idle
     - fs
     - iq_ma=13.75, rf_residual_mv=1.11e-12
   * - idle
     - ss_cold_high
     - iq_ma=13.93, rf_residual_mv=1.776e-12
   * - idle
     - ff_hot_low
     - ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.74141e-08, timestep = 2.5e-23: trouble with node "xdut.xout.g1_n", tran simulation(s) aborted and 1 more; see build/signoff/mahsplitgate_crossed.sim.idle/spec/idle/ff_hot_low/run.log
   * - stress
     - sf
     - vdd=3.6: vpp=0.93084..4.9847, compression_pin_dbm=-4, vmax_v=3.6
   * - stress
     - fs
     - vdd=3.6: vpp=0.98205..5.2596, compression_pin_dbm=-4, vmax_v=3.6
   * - stress
     - ss_cold_high
     - vdd=3.6: vpp=1.1791..5.2392, compression_pin_dbm=-6, vmax_v=3.6
   * - stress
     - ff_hot_low
     - vdd=3.6: vpp=0.59591..4.6911, compression_pin_dbm=-1, vmax_v=3.6
