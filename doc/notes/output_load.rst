Load line and swing shares of the output stage
==============================================

On aa2a87a the stage saw 160.8 ohm at 6 degrees at its intrinsic drains at
the compression point at tt, and 153 ohm at -1.3 degrees at ss_hot. At ss_hot
the stage alone (the stage bench) reached only 14.04 dBm at its 1 dB point.
This note records the changes tried on the output side against that figure
and against the drain efficiency at tt and ss_hot, in the order they were
tried.

Where the stage compresses at ss_hot
------------------------------------

Per-point decks cut from the stage bench at ss_hot show the drains swinging
1.71 V at 13 dBm of input, against 3.0 V of supply and about 1.1 V of summed
knees, so the drains still have voltage to spare. At the current peak the CS
drain sits at 0.28 V and CG1 at 0.20 V of Vds, both in triode, while CG2
keeps 0.58 V. The stage therefore runs out of current, not of voltage. The
current is set by how low s1 and s2 fall at the peak, which is CG1's and
CG2's gate level less their Vgs at the peak current. CG2's gate sits at
2.95 V on a 3.0 V supply at ss_hot and cannot rise, but a larger gate
capacitor holds it steadier, which lowers the swing of s2 and the current
lost there.

Load line
---------

The output balun's primary halves were cut from 1.76 nH to 1.48 nH, with
their loss resistors rescaled to 4.02 ohm (bypass 2.96 nH) and the primary
tuning capacitors raised from 18 um to 21 um a side. The secondary and its
tuning were kept. The values come from an AC model of the balun with the
stage's drain admittance fitted to the sweep's 160.8 ohm at tt and 153 ohm
at ss_hot, and aimed at about 137 ohm at 4 degrees at tt and 131 ohm at
-2 degrees at ss_hot. The balun bench gave Q = 9.991 on the primary and
9.996 on the secondary, a coupling of 0.754 and a least loss of 1.149 dB
(1.166 dB before).

Because the stage is current-limited at ss_hot, the lower load took voltage
from the drains at the same current. The stage bench at ss_hot fell from
14.04 to 13.74 dBm, and a per-point deck at 13 dBm of input gave 14.02 dBm
of output against 14.45 dBm on the old balun, with 3 % more DC power. The
change was reverted, so the sweep's loss budget was not run on it.

Swing shares
------------

CG2's gate capacitors were raised from 1.35 pF (30 um) to 2.4 pF (40 um) to
VDD, and the gb1 lift resistor in pa_bias from 3.1 kohm to 4.6 kohm, which
lifts gb1 by 0.15 V (b1e0a0c). In a per-point deck at ss_hot and 13 dBm of
input, CG2's gate moves less with the drain, so s2 swings less (its peak
fell from 2.45 V to 2.38 V) and less of the CS current charges the
capacitance at s2. CG2 gives up 0.09 V of its spare Vds at the current peak,
and the CS and CG1 knees stay where they were. The output rose by 0.35 dB at
the same input with the same DC power, and the stage's small-signal gain by
0.5 dB. In the stress bench at ff_cold and 3.6 V, CG2's largest Vds is
3.02 V and s2 peaks at 3.20 V, under the ring's 3.40 V.

The higher gain of the stage cut the least mu from 0.5 to 6 GHz at tt to
1.047, near 2.95 GHz, under the 1.05 of the plan. With 1.84 pF (35 um) it is
1.063 at tt and 1.078 at ss_hot, and S21 at ss_hot stays at 17.56 dB, so
3b63005 takes 1.84 pF. The gb1 change alone, with CG2 back at 1.35 pF, gave
1.084 and 17.28 dB.

In the sweep's loss budget at ss_hot the terms that moved are
``inner_current_ratio`` with ``c_s2_k_s2_pf`` and the CG2 knee. At tt the
inner ratio stayed within 0.012 of 6055a0b, and PAE rose with the stage
efficiency and with ``driver_share_pct``, which fell from 16.1 to 15.5 %.
The load, the output balun
loss and the bias power stayed where they were.

Bias split
----------

Raising vg_c by giving the C replica two mirror units (16.7 uA) instead of
one, on b1e0a0c, raised the output at ss_hot by 0.06 to 0.17 dB at each
input and left the stage's 1 dB point at 14.48 dBm in a per-point deck, so
the C segment's level is not what limits the stage. The AB segment's current
was left as it is, because the earlier attempts of the slow-corner note
showed a lower AB current trading S21 at ss_hot for a small gain in OP1dB.

Results
-------

.. list-table:: ``signoff sim signoff/mahsplitgate.toml sweep`` at the compression point
   :header-rows: 1

   * - Figure
     - tt, 6055a0b
     - tt, b1e0a0c
     - tt, 3b63005
     - ss_hot, 6055a0b
     - ss_hot, b1e0a0c
     - ss_hot, 3b63005
   * - op1db_dbm
     - 16.09
     - 16.34
     - 16.31
     - 13.08
     - 13.53
     - 13.41
   * - pae_p1db_pct
     - 24.65
     - 25.54
     - 25.2
     - 16.39
     - 17.79
     - 17.25
   * - pae_backoff_pct
     - 11.82
     - 12.5
     - 12.28
     - 7.392
     - 8.103
     - 7.833
   * - stage_efficiency_pct
     - 40.34
     - 41.36
     - 40.86
     - 28.38
     - 30.54
     - 29.64
   * - inner_current_ratio
     - 0.868
     - 0.865
     - 0.856
     - 0.796
     - 0.815
     - 0.801
   * - c_s2_k_s2_pf
     - 0.859
     - 0.853
     - 0.862
     - 1.013
     - 0.972
     - 0.991
   * - load_ohm, load_angle_deg
     - 160.8, 6.03
     - 160.3, 4.40
     - 160.6, 5.08
     - 153.0, -1.32
     - 152.4, -2.69
     - 152.7, -2.13
   * - driver_share_pct
     - 16.1
     - 15.38
     - 15.47
     - 18.74
     - 18.31
     - 18.36
   * - pdc_bias_mw
     - not recorded
     - 4.978
     - 4.981
     - not recorded
     - 3.936
     - 3.935
   * - output_balun_loss_db
     - not recorded
     - 1.177
     - 1.177
     - not recorded
     - 1.198
     - 1.198
   * - knee_cs_v, knee_cg1_v, knee_cg2_v
     - 0.31, 0.19, 0.38
     - 0.37, 0.18, 0.33
     - 0.32, 0.17, 0.35
     - 0.37, 0.19, 0.58
     - 0.39, 0.18, 0.49
     - 0.38, 0.18, 0.53
   * - dissipation_cs_mw, cg1, cg2
     - 12.26, 11.43, 12.45
     - 13.92, 10.56, 11.83
     - 13.85, 10.65, 12.45
     - 10.1, 8.68, 13.25
     - 10.91, 8.26, 12.58
     - 10.88, 8.29, 13.14

.. list-table:: Other benches
   :header-rows: 1

   * - Figure
     - 6055a0b or ca62b63
     - b1e0a0c
     - 3b63005
     - Run
   * - stage op1db_dbm, tt / ss_hot / ff_cold
     - 16.3 / 14.04 / not run
     - 16.59 / 14.47 / 17.97
     - 16.54 / 14.36 / 17.95
     - ``signoff sim signoff/pa_output.toml stage``
   * - sparam s21_db, tt / ss_hot
     - 21.43 / 17.27
     - 21.96 / 17.75
     - 21.78 / 17.56
     - ``signoff sim signoff/mahsplitgate.toml sparam --corner tt,ss_hot``
   * - sparam mu_min, tt / ss_hot
     - 1.028 / 1.022
     - 1.028 / 1.022
     - 1.028 / 1.022
     - same run
   * - sparam mu_min_band, tt / ss_hot
     - 1.083 / 1.093
     - 1.047 / 1.065
     - 1.063 / 1.078
     - same run
   * - stress vmax_signal_v at ff_cold and 3.6 V
     - 3.307 V, on the driver's capacitor xdrv.xcr
     - 3.307 V, on the same capacitor
     - 3.307 V, on the same capacitor; CG2's largest Vds 2.95 V, s2 peak 3.23 V
     - ``signoff sim signoff/mahsplitgate.toml stress --corner ff_cold``
   * - stress vmax_v at ff_cold and 3.6 V
     - 3.6 V, on the bias inverter xbias.xminvert_n (gate to source, static)
     - 3.6 V, on the same device
     - 3.6 V, on the same device
     - same run

Attempts
--------

Rows marked scratch come from decks cut from the stage bench at ss_hot, run
outside the project with the points -20, 9, 11, 12, 13 and 14 dBm. Their 1 dB
points read within 0.03 dB of the stage bench where both were run.

.. list-table::
   :header-rows: 1

   * - Change
     - Outcome
     - Run
   * - Output primary halves 1.48 nH, 4.02 ohm, tuning 21 um, for about 135 ohm
     - stage 16.38 / 13.74 dBm at tt / ss_hot, 0.4 dB less output at ss_hot at the same input, reverted
     - ``stage`` at tt and ss_hot and ``balun`` at tt on 55ec4dc
   * - As above with gb1 raised by 0.15 V
     - 13.88 dBm at ss_hot
     - scratch on 55ec4dc
   * - Balun of aa2a87a, gb1 raised by 0.15 V
     - 14.17 dBm at ss_hot, against 14.07 dBm for aa2a87a in the same deck
     - scratch
   * - As above with CG2's gate capacitors at 2.4 pF
     - 14.48 dBm at ss_hot, taken in b1e0a0c and later cut to 1.84 pF
     - scratch, then the benches on b1e0a0c in the tables above
   * - CG2's gate capacitors at 3.75 pF (50 um)
     - 14.60 dBm at ss_hot, not taken, because 2.4 pF already cut the least mu under 1.05
     - scratch on b1e0a0c
   * - C replica on two mirror units
     - 14.48 dBm at ss_hot, not taken
     - scratch on b1e0a0c
   * - CG2's gate capacitors at 1.84 pF and at 1.35 pF
     - mu_min_band 1.063 and 1.084 at tt, S21 17.56 and 17.28 dB at ss_hot, 1.84 pF taken
     - ``sparam`` at tt and ss_hot on b1e0a0c with the capacitors changed, then 3b63005

Open items
----------

OP1dB of the whole amplifier at ss_hot stays under 14 dBm (13.41 dBm on
3b63005), because the driver and the interstage still compress before the
stage, whose own 1 dB point is 14.36 dBm there. The stage's drain efficiency
at ss_hot (29.6 %) is under the 38 % of the plan. The next levers on the
output side are a CG2 with less Cgs on s2, a CG2 gate capacitor above
1.84 pF once the least mu has margin from elsewhere, and a drain load above
160 ohm at ss_hot, within the device-voltage rows at ff_cold.
