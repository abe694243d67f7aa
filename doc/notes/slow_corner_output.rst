Output of the stage at the slow corner
======================================

The output stage now has a common-source row of 220 um for the AB segment
(44 fingers) and 430 um for the C segment (86 fingers), against 150 um and
300 um before. CG1 is 500 um and CG2 480 um, each with 10 um fingers. The
interstage secondaries are retuned to the larger gate capacitance of the row,
and the cross-coupled neutralization capacitors grow with the row. The AB
replica in pa_bias is unchanged, so the mirror now sets 3.85 mA a side (22
times the replica's 175 uA, against 2.6 mA before), which is the current
that gives the segmentation benefit. This note gives the reason for each size
and every change tried, with the sweep's loss budget at the ss_hot
compression point. You can repeat each bench figure with the command given
beside it.

Where the stage compressed
--------------------------

On 1b4f62c the stage ran out of current at ss_hot, not of voltage. The drains
swung 1.64 V a side while CS and CG1 sat in triode at the current peak (0.30
and 0.17 V of Vds), and the channel current of CG1 peaked near 46 mA both
there and with the wider row, which had a smaller gate swing. Raising gb1 by 0.13 V moved the output
by 0.02 dB, while a steadier CG2 gate moved it by 0.2 dB, so the stack is held
at the peak by how far s2 falls, and CS and CG1 share what is left under it.

A wider CS row carries the same peak current at a lower gate swing. The row
alone, with the interstage of 1b4f62c, lost output, because its gate
capacitance detuned the AB secondary and the AB gate amplitude at compression
fell from 1.52 to 1.16 V. With the secondaries retuned, the row raised OP1dB
at ss_hot from 14.28 to 14.92 dBm in a scratch deck. A wider CG1 and CG2 each added
0.07 to 0.1 dB at the same input, at the cost of a little more capacitance at
s1 and s2.

Note that the sweep takes its 1 dB point against the gain at -20 dBm. Every
change that raised the small-signal gain without more saturated output moved
OP1dB down by about as much as it raised S21. The AB secondary therefore sets
the trade between S21 and OP1dB at ss_hot. Halves of 2.055 nH (0.75 of the
former 2.74 nH) gave 14.77 dBm and S21 of 17.76 dB at ss_hot, but the
stress bench at 3.6 V then found 3.614 V on the driver's common-gate device,
over the 3.6 V row. The stress bench drives the amplifier at its own 1 dB
point, which the smaller secondary moved from -1 to 0 dBm of input at
ss_hot, and the driver's drains swing further there. Halves of 2.192 nH (0.8
of the former) moved it back to -1 dBm and gave 14.46 dBm and 18.48 dB. With
the driver's cascode gates at 0.38 pF, which hold its CG at 3.49 V, the
halves went back to 2.055 nH (see Package row and the AB secondary). The
neutralization capacitors, scaled with the CS Cgd to 7.3 um and 9.7 um,
return about 1 dB of gain at ss_hot.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - XMab_p, XMab_n
     - 220u, 44 fingers
     - one third of the row, the even count nearest 45 fingers, so the replica's 2 fingers set 3.85 mA
   * - XMc_p, XMc_n
     - 430u, 86 fingers
     - two thirds of the row, two fingers under the exact split (see Operating point of the balance bench)
   * - XMg1_p, XMg1_n
     - 500u, 50 fingers
     - lower drop in triode at the peak
   * - XMg2_p, XMg2_n
     - 480u, 48 fingers, isolbox 17.68 by 45.44 um
     - lower Vgs at the peak keeps s2 higher
   * - XCnab, XCnc
     - 7.3 um and 9.7 um
     - 1.47 times the area, as the CS Cgd
   * - XCg2_p, XCg2_n
     - 35 um, 1.84 pF, unchanged
     - 2.4 pF took all-AB mode's least mu under 1 at ff_cold
   * - Laa, Lab (Raa, Rab, bypass)
     - 2.055 nH (5.58 ohm, 4.11 nH)
     - tuned with the 220u AB gates, 0.75 of 1b4f62c; 0.8 held the driver's CG lower but left the package row under 14 dBm
   * - Lca, Lcb (Rca, Rcb, bypass)
     - 1.785 nH (4.844 ohm, 3.57 nH)
     - C gate at 1.16 V at the ss_hot compression point, 0.7 of 1b4f62c

The loss resistors and bypass inductors follow the rule at the top of the
balun deck. ``signoff sim signoff/mahsplitgate.toml balun --corner tt`` on
cf3b649 gives winding_q_interstage_ab 9.994 and winding_q_interstage_c 10.0.

Results
-------

The figures come from ``signoff sim signoff/mahsplitgate.toml sweep --corner
tt,ss_hot`` on 1b4f62c and on cf3b649, and the loss budget is the one the
sweep prints at its compression point. The tt column of 1b4f62c comes from
the sign-off run of 7aca420, whose circuits are the same.

.. list-table:: Sweep at the compression point
   :header-rows: 1

   * - Figure
     - tt, 1b4f62c
     - tt, cf3b649
     - ss_hot, 1b4f62c
     - ss_hot, cf3b649
   * - op1db_dbm
     - 16.78
     - 16.94
     - 14.28
     - 14.46
   * - pae_p1db_pct
     - 26.42
     - 25.04
     - 19.02
     - 18.29
   * - pae_backoff_pct
     - not recorded
     - 12.93
     - 9.246
     - 8.719
   * - gate_ab_amplitude_v, gate_c_amplitude_v
     - not recorded
     - 1.275, 1.127
     - 1.523, 1.551
     - 1.327, 1.163
   * - knee_cs_v, knee_cg1_v, knee_cg2_v
     - not recorded
     - 0.33, 0.15, 0.29
     - 0.30, 0.17, 0.50
     - 0.34, 0.16, 0.44
   * - load_mw, output_balun_loss_db
     - not recorded
     - 49.44, 1.178
     - 26.83, 1.198
     - 27.92, 1.199
   * - drain_rf_mw
     - not recorded
     - 69.06
     - 36.91
     - 38.94
   * - pdc_stage_mw, pdc_driver_mw, pdc_bias_mw
     - not recorded
     - 166.1, 25.32, 4.787
     - 109.1, 24.98, 3.767
     - 123.1, 23.1, 3.772
   * - stage_efficiency_pct, driver_share_pct
     - not recorded
     - 39.05, 12.91
     - 32.4, 18.12
     - 29.89, 15.4
   * - segment_current_ma, drain_current_ma
     - not recorded
     - 37.87, 29.53
     - 27.82, 22.0
     - 30.97, 22.81
   * - inner_current_ratio, c_s2_k_s2_pf
     - not recorded
     - 0.780, 1.036
     - 0.791, 1.002
     - 0.737, 1.164
   * - load_ohm, load_angle_deg
     - not recorded
     - 158.6, 2.42
     - 152.6, -2.23
     - 150.2, -4.71
   * - dissipation_cs_mw, cg1, cg2
     - not recorded
     - 16.67, 12.94, 16.15
     - 10.54, 9.37, 14.63
     - 13.19, 10.23, 16.78

The terms that moved at ss_hot are the CS segments' current (27.8 to
31.0 mA) and, against it, the inner-node loss. The wider row and CG devices
put more capacitance on s1 and s2, so ``c_s2_k_s2_pf`` rose from 1.00 to
1.16 pF and the inner ratio fell from 0.79 to 0.74. The drain current rose
by 4 %, and the load, the output balun loss and the bias power stayed where
they were. The stage's efficiency fell by 2.5 points, which with the larger
AB current takes PAE at compression down at both corners. The knees of CS and
CG1 did not reach the 0.3 V of the plan together: CS has 0.34 V and CG1
0.16 V.

.. list-table:: Other benches on cf3b649
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - sparam s21_db, tt / ss_hot / ss_cold / ff_cold
     - 22.73 / 18.48 / 24.61 / 25.78 dB
     - ``signoff sim signoff/mahsplitgate.toml sparam --corner tt,ss_hot,ss_cold,ff_cold``
   * - sparam mu_min, same corners
     - 1.028 / 1.022 / 1.022 / 1.037
     - same run
   * - sparam mu_min_band, same corners
     - 1.096 / 1.111 / 1.074 / 1.086
     - same run
   * - sparam mu_min_all_ab, same corners
     - 1.028 / 1.022 / 1.022 / 1.017
     - same run
   * - sweep op1db_dbm and pae_p1db_pct, ss_cold
     - 16.08 dBm, 24.94 %
     - ``signoff sim signoff/mahsplitgate.toml sweep --corner ss_cold``
   * - modes pae_backoff_gain_pts, tt
     - 2.405 points (1.549 on 1b4f62c), segmented 13.01 % against all-AB 5.45 % at their own back-off points
     - ``signoff sim signoff/mahsplitgate.toml modes --corner tt``
   * - stress vmax_signal_v at 3.6 V, tt / ss_hot
     - 3.299 V (xdrv.xcr) / 3.457 V (xdrv.xmcg_n, drain to source), with the output stage at most 3.267 V / 3.232 V on CG1
     - ``signoff sim -j 1 signoff/mahsplitgate.toml stress --corner ss_hot,tt``
   * - stress vmax_v at 3.6 V, tt / ss_hot
     - 3.6 V / 3.6 V, on the bias inverter xbias.xminvert_n (gate to source, static)
     - same run
   * - balance ab_imbalance_pct, tt, 20 samples
     - 4.074 % worst (sample 4), 4 of 20 over 3 % (4.87 %, 7 of 20, on 1b4f62c), with balance_c 15.07 % and balance_gain 22.16 dB worst
     - ``signoff sim -j 1 signoff/mahsplitgate.toml balance --corner tt --samples 20``
   * - stage op1db_dbm, tt / ss_hot / ff_cold
     - 17.0 / 15.0 / 18.25 dBm (16.65 / 14.47 / 18.03 on the circuits of 1b4f62c), peak gain 5.52 / 2.54 / 7.65 dB, SIGNOFF PASS with DRC, LVS, pex and the planted layout fault
     - ``signoff run -j 2 signoff/pa_output.toml``

The C segment's drain-to-gate peak at 3.6 V fell from 3.58 to 3.16 V at
ss_hot (3.04 V at tt), because its gate swings less at compression while vg_c
stayed where it was. The largest signal voltage at ss_hot is now on the
driver's common-gate device (xdrv.xmcg_n, drain to source), 3.457 V, which it
also read on 1b4f62c in a scratch copy of the stress deck. It rises when the
stress bench's own compression point moves to a higher input, as it did with
the 2.055 nH AB secondary (3.614 V).

Operating point of the balance bench
------------------------------------

With the C segment at 440u/88f, the third mismatch sample of the balance
bench at tt stopped before its transient. The operating point, gmin stepping
and source stepping all failed, with ngspice naming the junction diode of the
driver's isolbox (xdrv.xiso_p). The same sample converged on 1b4f62c, with the
AB row alone widened, with the C row alone widened, and with the C row at
430u/86f. It also failed at 46/92, 42/84 and 44/90 fingers, so the failure is
numerical and not tied to one size. 7f46334 takes 86 fingers, and all 20
samples then converge, in scratch copies of the bench's sample decks and in
the bench run above.

Attempts
--------

Rows marked scratch come from decks cut from the sweep bench at ss_hot and
run outside the project, with points from -20 dBm and then 1 dB steps from
-10, -8, -6 or -5 dBm. Where the same circuit ran in the bench (5e2587f) the
scratch deck gave the same 14.84 dBm. The loss budget term named is the one
that moved most. Rows before 5e2587f without their own layout scale the
device lines of the extracted netlist of 1b4f62c.

.. list-table::
   :header-rows: 1

   * - Change
     - Term that moved
     - Outcome at ss_hot
     - Run
   * - CS row 220u and 440u, interstage of 1b4f62c
     - gate amplitudes (AB 1.16 V), segment current 27.2 mA
     - 14.06 dBm, 17.3 %, reverted in favour of the next row
     - scratch on 1b4f62c, row scaled
   * - as above, AB halves 2.055 nH and C halves 1.785 nH
     - segment current 30.4 mA, drain current 23.7 mA, inner ratio 0.778
     - 14.92 dBm, 19.2 %, taken
     - scratch on 1b4f62c, row scaled
   * - as above, CG2's gate capacitors 3.0 pF
     - inner ratio 0.798, knee_cg2 0.44 V
     - 15.10 dBm, 20.1 %, not taken because a 45 um capacitor does not fit beside CG1's in the layout
     - scratch on 1b4f62c, row scaled
   * - as above with 1.84 pF, gb1 raised 0.13 V (XRshift 45 um)
     - none, 0.02 dB at the same input
     - 14.96 dBm, not taken
     - scratch on 1b4f62c, row scaled
   * - redrawn row, AB halves 2.466 nH, C halves 1.785 nH
     - gain at -20 dBm 17.7 dB, C gate 0.97 V
     - 13.88 dBm, the same saturated output as 2.055 nH
     - scratch on the redrawn row
   * - redrawn row, AB halves 2.055 nH, C halves 1.785 nH
     - inner ratio 0.767, c_s2_k_s2 1.11 pF with the row's wiring
     - 14.57 dBm, 18.6 %
     - scratch on the redrawn row
   * - AB halves 2.466 nH, C halves 2.17 nH
     - C gate 1.11 V, gain at -20 dBm down 1.6 dB
     - 14.13 dBm
     - scratch on the redrawn row
   * - AB halves 2.055 nH, C halves 1.53 nH
     - AB gate 1.49 V
     - 14.75 dBm, with 0.4 dB less gain
     - scratch on the redrawn row
   * - AB halves 1.78 nH, C halves 1.785 nH
     - segment current 31.6 mA, C gate 1.48 V
     - 15.06 dBm, gain at -20 dBm 15.5 dB
     - scratch on the redrawn row
   * - CG1 500u
     - knee_cg1 0.16 V, inner ratio 0.738
     - 14.75 dBm, 0.07 to 0.1 dB more at the same input
     - scratch on the redrawn row
   * - CG2 480u, isolbox 45.44 um
     - knee_cg2 0.42 V
     - 14.77 dBm, 0.07 dB more at the same input
     - scratch on the redrawn row
   * - CG1 500u, CG2 480u, CG2's gate at 2.4 pF, AB halves 2.192 nH
     - segment current 31.4 mA, knee_cs 0.33 V
     - 14.80 dBm, 19.0 %, S21 17.38 dB
     - scratch from the extraction of these sizes
   * - as above, neutralization 7.3 um and 9.7 um
     - gain at -20 dBm up 1.15 dB
     - 14.56 dBm, S21 18.62 dB
     - scratch, and ``sparam`` at tt, ss_hot and ff_cold
   * - as above, AB halves 1.918 nH
     - segment current 33.5 mA
     - 15.15 dBm, 19.4 %, S21 17.02 dB, under 17.5 dB
     - scratch, and ``sparam``
   * - as above, AB halves 2.055 nH
     - segment current 32.1 mA
     - 14.84 dBm, 19.1 %, S21 17.99 dB, and 17.2 dBm and 25.45 % at tt
     - ``sweep`` at tt and ss_hot on 5e2587f
   * - as above, gb1 lowered 0.1 V (XRshift 27 um)
     - knee_cs 0.34 V, knee_cg1 0.18 V
     - 14.79 dBm, not taken
     - scratch on 5e2587f
   * - 5e2587f as it is, all-AB mode
     - mu_min_all_ab 0.994 at ff_cold
     - CG2's gate back to 1.84 pF (1.016). Neutralization at 6 and 8 um gave 1.011 with 1.3 dB less S21
     - ``sparam`` at tt, ss_hot and ff_cold with each size
   * - C replica on half a mirror unit and 88 fingers, for vg_c about 36 mV lower
     - C onset later
     - benefit 2.296 against 2.342 points at tt, not taken
     - scratch copy of the modes deck at tt
   * - C row 430u/86f
     - none at ss_hot
     - 14.77 dBm and 18.67 %, 17.24 dBm and 25.32 % at tt, benefit 2.262 points, taken for the balance bench
     - ``sweep`` at tt and ss_hot and ``modes`` at tt on 7f46334
   * - 7f46334 in the stress bench
     - driver's drains at the stress bench's compression point (0 dBm of input)
     - 3.614 V on xdrv.xmcg_n at ss_hot and 3.6 V, over the 3.6 V row
     - ``stress`` at tt and ss_hot on 7f46334
   * - AB halves 2.192 nH and 2.329 nH
     - stress compression point -1 and -2 dBm
     - 3.457 V and 3.307 V at ss_hot and 3.6 V. 2.192 nH is taken in cf3b649, because each step up costs OP1dB at ss_hot (0.31 dB from 2.055 to 2.192 nH)
     - scratch copies of the stress deck at ss_hot on 7f46334

Merged with the driver's changes
--------------------------------

The stage was merged with the driver's lower mirror (10 units) and its
cascode gate capacitors of 0.38 pF. The driver's 3.0 nH interstage primary
went back to 2.4 nH in the merge, because with the wider row it put 3.63 V on
the driver's CG at ss_hot and 3.6 V (see the note on driver power). The
table gives the loss budget at the ss_hot compression point of each attempt
made on the merged circuit, from ``signoff sim signoff/mahsplitgate.toml
sweep --corner tt,ss_hot`` and ``modes --corner tt``.

.. list-table:: Attempts on the merged circuit, loss budget at ss_hot
   :header-rows: 1

   * - Figure
     - 44186f9, taken
     - CG1 and CG2 at 400u
     - AB mirror at 18 units
     - driver's cascode gates at 0.29 pF
   * - op1db_dbm at ss_hot
     - 14.56
     - 14.02
     - 14.78
     - 14.42
   * - pae_p1db_pct at ss_hot
     - 18.34
     - 18.26
     - 18.59
     - 18.26
   * - op1db_dbm, pae_p1db_pct at tt
     - 17.06, 25.15
     - 16.69, 25.83
     - 17.28, 25.38
     - 16.96, 25.21
   * - pae_backoff_gain_pts at tt
     - 2.282
     - not run
     - 1.897
     - not run
   * - load_mw, balun_in_mw, drain_rf_mw
     - 28.58, 37.67, 39.87
     - 25.25, 33.27, 34.72
     - 30.1, 39.67, 42.0
     - 27.68, 36.48, 38.6
   * - pdc_stage_mw, pdc_driver_mw, pdc_bias_mw
     - 124.8, 23.96, 3.749
     - 111.8, 20.53, 3.744
     - 128.7, 25.53, 3.7
     - 122.3, 22.51, 3.749
   * - stage_efficiency_pct, driver_share_pct
     - 30.17, 15.71
     - 29.75, 15.08
     - 30.81, 16.16
     - 29.83, 15.15
   * - segment_current_ma, drain_current_ma
     - 31.4, 23.08
     - 28.07, 21.34
     - 32.4, 23.69
     - 30.83, 22.71
   * - inner_current_ratio, c_s2_k_s2_pf
     - 0.735, 1.166
     - 0.760, 1.09
     - 0.731, 1.17
     - 0.737, 1.165
   * - knee_cs_v, knee_cg1_v, knee_cg2_v
     - 0.33, 0.16, 0.43
     - 0.33, 0.20, 0.52
     - 0.30, 0.16, 0.42
     - 0.36, 0.16, 0.44
   * - load_ohm
     - 150.1
     - 152.7
     - 150.1
     - 150.2

The narrower CG devices moved the inner-node term the right way (ratio 0.735
to 0.760), but took 3.3 mA off the segment current, because CG1 and CG2 then
need more Vgs at the peak and s1 falls. The output at ss_hot fell by 0.5 dB,
so the wider CG devices stay. The AB mirror at 18 units (3.5 mA a side) moved
the reference gain down and the compression point up to 14.78 dBm, but the
benefit fell to 1.9 points, under its row. The AB current is the term that
sets both figures, as before the wider row, and it stays at 20 units. The
cascode gates at 0.29 pF were tried against the driver's device voltage and
cost 0.14 dB at ss_hot.

Package row and the AB secondary
--------------------------------

The sign-off run of 02784da (the merged circuit above) met every locked row,
but the amplifier then compressed at 13.89 dBm in the package at ss_hot,
under the package row's 14 dBm, which 1b4f62c met at 14.04 dBm. The package
costs 0.67 dB at ss_hot on this circuit (see the note on compression in the
package), so the ideal-supply compression point had to rise. Three changes
were tried, each with ``signoff sim signoff/mahsplitgate.toml sweep --corner
ss_hot``, ``package --corner ss_hot``, ``modes --corner tt`` and ``sparam
--corner ss_hot``.

.. list-table:: Loss budget at the ss_hot compression point
   :header-rows: 1

   * - Figure
     - AB mirror at 19 units
     - AB halves 2.055 nH (602e2c7), taken
     - AB halves 2.055 nH, driver mirror at 11 units
   * - op1db_dbm, pae_p1db_pct
     - 14.68, 18.48
     - 14.83, 18.64
     - 14.72, 18.53
   * - package op1db_segmented_dbm
     - 14.10
     - 14.30
     - 14.18
   * - S21 at ss_hot
     - not run
     - 17.00 dB
     - 17.49 dB
   * - pae_backoff_gain_pts at tt
     - 2.083
     - 2.198
     - 2.211
   * - load_mw, balun_in_mw, drain_rf_mw
     - 29.37, 38.71, 40.97
     - 30.44, 40.12, 42.48
     - 29.67, 39.1, 41.39
   * - pdc_stage_mw, pdc_driver_mw, pdc_bias_mw
     - 126.8, 24.74, 3.723
     - 130.6, 25.12, 3.755
     - 128.4, 24.58, 3.778
   * - stage_efficiency_pct, driver_share_pct
     - 30.52, 15.93
     - 30.72, 15.75
     - 30.45, 15.68
   * - segment_current_ma, drain_current_ma
     - 31.92, 23.4
     - 32.54, 23.83
     - 32.05, 23.52
   * - inner_current_ratio, c_s2_k_s2_pf
     - 0.733, 1.168
     - 0.732, 1.166
     - 0.734, 1.165
   * - knee_cs_v, knee_cg1_v, knee_cg2_v
     - 0.33, 0.16, 0.43
     - 0.33, 0.16, 0.43
     - 0.32, 0.16, 0.43

The smaller AB secondary steps the AB gates down from the driver's drains,
which lowers the gain at -20 dBm by 0.7 dB at ss_hot and moves the 1 dB point
to a higher input. At the new compression point the segment current is
1.1 mA higher and the power in the load 0.27 dB higher than on 02784da, while
the inner-node loss and the knees stay where they were. The stress bench then compresses
1 dB higher in input at ss_hot and 3.6 V, and the driver's CG reaches 3.49 V
(3.471 V with 2.192 nH), under the 3.6 V row. The driver's eleventh mirror
unit gave back 0.5 dB of S21 at ss_hot but 0.11 dB of OP1dB there and
0.12 dB in the package, so it stays at 10 units. S21 at ss_hot (17.0 dB) now
sits under the 17.5 dB target and OP1dB at ss_hot meets its 14.8 dBm; with
this secondary the two targets trade against each other.

Open items
----------

On 913abc3 (``signoff run signoff/mahsplitgate.toml``) OP1dB at ss_hot is
14.83 dBm and meets the plan's 14.8 dBm, and 16.41 dBm at ss_cold. S21 at
ss_hot is 17.0 dB, under the 17.5 dB target, because the same AB secondary
sets both. PAE at compression is 18.64 % at ss_hot and 25.37 % at tt, against
20 % and 28 %, and the tt figure sits 0.37 points over its 25 % row. The
inner-node loss moved the wrong way: c_s2_k_s2 is 1.17 pF at ss_hot against
the 0.36 pF budget, and CG1 stays at 0.16 V at the peak, under 0.3 V. The
benefit is 2.20 points at tt against the 3 points aimed at, with 29 % of the
segments' fundamental in the C segment at the comparison point. The largest
signal voltage at 3.6 V is 3.49 V on the driver's CG at ss_hot and 3.475 V on
CG2 at ff_cold, against 3.45 V. The next lever on the stage is the
capacitance at s1 and s2, which the wider CG devices raised: a CG2 with less
Cgs and well on s2 at the same current, and CG2's gate capacitors at 3.0 pF,
which gave 0.18 dB at ss_hot but did not fit beside CG1's in the layout.
