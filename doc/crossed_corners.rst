Crossed corners
===============

The crossings run outside CI, from ``make crossed``, which calls ``signoff sim``
on ``signoff/crossed/mahsplitgate_crossed.toml`` for each bench at every crossed corner.
The corners are sf and fs at 3.3 V and 27 C, ss at 3.6 V and -20 C with
best-case passives (ss_cold_high), and ff at 3.0 V and 85 C with worst-case
passives (ff_hot_low). The device-voltage row runs at 3.6 V everywhere.
The last column is the line that ``signoff sim`` printed for the row, which
names the worst of the four corners.

This table was written by ``scripts/crossed_table.py`` from the runs on commit 95dc215.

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
     - 22.66 dB
     - 23.09 dB
     - 25.67 dB
     - 17.68 dB
     - met on the schematic: 17.68 dB (at least 16) at ff_hot_low; 4 values from 17.68 to 25.67
   * - tone
     - function_typical
     - 22.66 dB
     - 23.09 dB
     - 25.67 dB
     - 17.68 dB
     - met on the schematic: 17.68 dB (at least 16) at ff_hot_low; 4 values from 17.68 to 25.67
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
     - 7.216e-13 mV
     - 7.772e-13 mV
     - 8.882e-13 mV
     - 9.992e-13 mV
     - met on the schematic: 9.992e-13 mV (at most 1) at ff_hot_low; 4 values from 7.216e-13 to 9.992e-13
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
     - gm_ab_ms=18.32, gain_db=22.66, input_balun_db=17.13, driver_db=12.15, interstage_ab_db=-0.09454, interstage_c_db=-0.6324, output_stage_db=0.7069, output_balun_db=-6.117, idc_ma=18.05
   * - tone
     - fs
     - gm_ab_ms=19.26, gain_db=23.09, input_balun_db=17.17, driver_db=12.23, interstage_ab_db=-0.07088, interstage_c_db=-0.6359, output_stage_db=1.317, output_balun_db=-6.117, idc_ma=18.57
   * - tone
     - ss_cold_high
     - gm_ab_ms=19.974, gain_db=25.67, input_balun_db=16.99, driver_db=12.98, interstage_ab_db=-0.2314, interstage_c_db=-0.5546, output_stage_db=3.401, output_balun_db=-6.364, idc_ma=20.39
   * - tone
     - ff_hot_low
     - gm_ab_ms=17.047, gain_db=17.68, input_balun_db=17.35, driver_db=10.56, interstage_ab_db=0.1085, interstage_c_db=-0.7695, output_stage_db=-2.729, output_balun_db=-5.867, idc_ma=15.79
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
     - iq_ma=13.44, rf_residual_mv=7.216e-13
   * - idle
     - fs
     - iq_ma=13.75, rf_residual_mv=7.772e-13
   * - idle
     - ss_cold_high
     - iq_ma=13.93, rf_residual_mv=8.882e-13
   * - idle
     - ff_hot_low
     - iq_ma=13.29, rf_residual_mv=9.992e-13
   * - stress
     - sf
     - vdd=3.6: vpp=0.93988..5.0292, compression_pin_dbm=-4, vmax_v=3.6
   * - stress
     - fs
     - vdd=3.6: vpp=0.99211..5.2983, compression_pin_dbm=-4, vmax_v=3.6
   * - stress
     - ss_cold_high
     - vdd=3.6: vpp=1.1954..5.3026, compression_pin_dbm=-6, vmax_v=3.6
   * - stress
     - ff_hot_low
     - vdd=3.6: vpp=0.59857..4.722, compression_pin_dbm=-1, vmax_v=3.6

Idle start-up at ff_hot_low
---------------------------

Up to 626a714 the ``idle`` bench stopped at ff_hot_low 17.41 ns into its
20 ns supply ramp, with a time step too small at CG1's gate. CG2's isolated
p-well came up forward-biased against its ring, which trailed the supply,
and reached a step in the kit's junction charge at 0.2956 V
(:doc:`notes/ring_ramp`). Each attempt below ran ``signoff sim -j 2
--samples 0 signoff/crossed/mahsplitgate_crossed.toml idle --corner
ff_hot_low``. Attempts 1 to 3 ran on 626a714 with the change made to
``benches/idle.sp`` and then taken back, and attempt 4 ran on 95dc215 with
the bench unchanged.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - ``method=trap`` in place of gear
     - stopped at 1.74136e-08 s, time step 2.5e-23 s, at xdut.xout.g1_n
   * - 2
     - maximum step of 5 ps (``tran 20p 1u 0 5p``)
     - stopped at 1.7415e-08 s, time step 6.25e-24 s, at xdut.xout.g1_n
   * - 3
     - supply and IREF ramp over 40 ns, then over 10 ns
     - 40 ns: iq_ma=13.29, rf_residual_mv=6.661e-13. 10 ns: stopped at
       2.06424e-08 s at vsupply#branch
   * - 4
     - 10 pF from VDD to the ring in pa_bias (design change)
     - iq_ma=13.29, rf_residual_mv=9.992e-13

A slower ramp passes only because the forward bias stays under the step, and
a faster one still stops, so the bench keeps its 20 ns ramp and the circuit
carries the fix. The tables above come from the four benches of ``make
crossed`` run on 95dc215 one after another, each with ``-j 2``. Against the
runs of 17b6e98, whose circuits simulate the same as 626a714, the s-parameters are unchanged, the tone gain is 0.03 to
0.13 dB higher, the output swing that the stress bench prints (vpp) is 0.5 to
1.4 % higher, and every crossed row keeps its earlier verdict.

The idle figures at the four main corners stay the same with the bypass.
The before column comes from ``signoff sim -j 1 --samples 0
signoff/mahsplitgate.toml idle --corner tt,ss_hot,ss_cold,ff_cold`` on
626a714, and the after column from the same call with ``-j 2`` on the
circuits of 95dc215. The residuals are at the bench's numerical floor, about
twelve orders under the 1 mV limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - iq_ma before
     - iq_ma after
     - rf_residual_mv before
     - rf_residual_mv after
   * - tt
     - 13.59
     - 13.59
     - 1.332e-12
     - 4.441e-13
   * - ss_hot
     - 12.92
     - 12.92
     - 3.109e-12
     - 7.772e-13
   * - ss_cold
     - 13.07
     - 13.07
     - 1.332e-12
     - 1.554e-12
   * - ff_cold
     - 14.45
     - 14.45
     - 1.998e-12
     - 4.441e-13

``scripts/crossed_table.py`` rewrites this whole file, so copy this section
back after you regenerate the tables.
