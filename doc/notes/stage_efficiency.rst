Drain efficiency of the output stage
====================================

The output stage delivered 37 % of its DC power to the output balun at the
compression point on the Q-10 baluns. Only 0.76 of the fundamental current of
the CS segments reached the stack's drain. The rest charged the capacitance at
s1 and s2, which the sweep bench reads as ``c_s2_k_s2_pf``, the lost current
over omega and the drain amplitude (1.19 pF at tt). This note lists where that
capacitance sits, gives the change made against it and the figures before and
after.

Capacitance at the inner nodes
------------------------------

The table gives the capacitance on each inner node of one side at the tt
operating point, from the extracted stage (Magic's wiring) and from the PSP and
isolbox models at the operating point of the whole amplifier with no input.
The operating-point values come from an ``.op`` of the bench netlist of the
sweep, on 1579ddc for the first column and on 6055a0b for the second. A
capacitance to g1, to VSS or to the ring costs its full value, because these
nodes hold still. A capacitance to g2 costs less, because g2 follows the drain
through Cg2.

.. list-table:: Capacitance on s1 and s2 of one side at tt, pF
   :header-rows: 1

   * - Node
     - Contributor
     - 1579ddc
     - 6055a0b
   * - s1
     - CG1 well junction to the ring (isolbox, 55.4 by 17.68 um outside)
     - 0.584
     - none
   * - s1
     - CG1 Cgs, intrinsic and overlap, to g1
     - 0.722
     - 0.518
   * - s1
     - CG1 source junction to VSS (body on the substrate)
     - none
     - 0.054
   * - s1
     - CS drain junctions to VSS (AB and C)
     - 0.060
     - 0.060
   * - s1
     - CS Cgd overlap and neutralization capacitors, to the gates
     - 0.24
     - 0.24
   * - s1
     - wiring to VSS, to the other side's s1 and to the gates
     - 0.21
     - 0.22
   * - s1
     - wiring to g1
     - 0.057
     - 0.016
   * - s1 and s2
     - CG1 drain junction (to s1 in the well, to VSS on the substrate)
     - 0.090
     - 0.050
   * - s1 and s2
     - wiring between s1 and s2
     - 0.111
     - 0.070
   * - s2
     - CG2 well junction to the ring (isolbox)
     - 0.674
     - 0.461
   * - s2
     - CG2 Cgs, intrinsic and overlap, to g2
     - 0.718
     - 0.498
   * - s2
     - CG1 Cgd overlap, to g1
     - 0.138
     - 0.095
   * - s2
     - wiring to g2
     - 0.058
     - 0.039
   * - s2
     - wiring to out
     - 0.111
     - 0.074

At the compression point s1 swings about 0.4 and s2 about 0.5 of the drain
amplitude, so the two well junctions and the two Cgs carried most of the lost
current. The CS side of s1 (junctions, Cgd and neutralization) is small by
comparison. CG1's well was the cheapest term to remove: its drain stays under
3.6 V, so the device rules let it sit on the substrate with its body at VSS.

Change
------

CG1 sits on the substrate with its body at VSS, and CG1 and CG2 are cut from
600 um to 400 um, 40 fingers of 10 um each. The layout script draws a
common-gate device on the substrate when its schematic body is VSS, and the
isolboxes of CG1 are gone from pa_top and the benches. CG2's isolbox shrinks to
38.8 by 17.68 um outside. CG1's body effect and its higher current density
(110 uA/um at the peak) lower s1, so gb1 is lifted by about 0.3 V through a
3.1 kohm resistor in series with the level-shift PMOS in pa_bias. DRC and LVS of
the drawn stage pass (``signoff run signoff/pa_output.toml --only drc,lvs`` on
the layout of 6055a0b).

The four floating nets of the extraction (net_95_84_22_75 and its mirror
images) are not loose metal. They are the rppd bodies of the gate feed
resistors, which Magic extracts as a node of their own, so the redraw does not
remove them.

Results
-------

The term that moved is ``inner_current_ratio`` with ``c_s2_k_s2_pf``. The
driver share, the bias power and the output balun loss stay where they were.
The load angle moved from 0.5 to 6 degrees at tt, because the drains lost some
capacitance to s2, and is within the 10 degrees of the plan.

.. list-table:: ``signoff sim signoff/mahsplitgate.toml sweep`` at the compression point
   :header-rows: 1

   * - Figure
     - tt, 46bbe03
     - tt, 6055a0b
     - ss_hot, 6055a0b
   * - op1db_dbm
     - 16.78
     - 16.09
     - 13.08
   * - pae_p1db_pct
     - 22.51
     - 24.65
     - 16.39
   * - pae_backoff_pct
     - 11.8
     - 11.82
     - 7.392
   * - stage_efficiency_pct
     - 36.98
     - 40.34
     - 28.38
   * - inner_current_ratio
     - 0.758
     - 0.868
     - 0.796
   * - c_s2_k_s2_pf
     - 1.193
     - 0.859
     - 1.013
   * - load_ohm, load_angle_deg
     - 156.3, 0.45
     - 160.8, 6.03
     - 153.0, -1.32
   * - driver_share_pct
     - 16.51
     - 16.1
     - 18.74
   * - knee_cs_v, knee_cg1_v, knee_cg2_v
     - 0.28, 0.18, 0.28
     - 0.31, 0.19, 0.38
     - 0.37, 0.19, 0.58
   * - dissipation_cs_mw, cg1, cg2
     - 15.88, 16.64, 16.53
     - 12.26, 11.43, 12.45
     - 10.1, 8.68, 13.25

The stage now loses less current at low drive as well, so its small-signal
gain rose and the gain expansion that the lossy inner nodes used to give is
gone. The gate amplitude of the CS segments grows by only 12.9 dB while the
input rises by 16 dB from -20 dBm to -4 dBm at tt, so the driver and the
interstage compress under the stage, and the 1 dB point now comes at a lower
output power. In scratch cut sweeps of the sweep deck, the new stage gave the
same output power as the old one at the same input power, with less DC power. At ss_hot the 1 dB point falls under the
14 dBm row (13.08 dBm), although the gain is higher. Raising it needs a driver
that holds its gate swing to the stage's compression, and is not done here.

The other benches run on 6055a0b give the rows below. The small-signal gain
at ss_hot now meets its row, and the largest moving device voltage at 3.6 V
no longer sits on CG2's well.

.. list-table:: Other benches on 6055a0b
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - sparam s21_db, tt / ss_hot
     - 21.43 / 17.27 dB (18.63 dB at tt on 1579ddc)
     - ``signoff sim signoff/mahsplitgate.toml sparam --corner tt,ss_hot``
   * - sparam mu_min, tt / ss_hot
     - 1.028 / 1.022
     - same run
   * - sparam mu_min_band, tt / ss_hot
     - 1.083 / 1.093
     - same run
   * - stress vmax_signal_v, ff_cold at 3.6 V
     - 3.307 V, on the driver's capacitor xdrv.xcr
     - ``signoff sim signoff/mahsplitgate.toml stress --corner ff_cold``
   * - stress vmax_v, ff_cold at 3.6 V
     - 3.6 V, on the bias inverter xbias.xminvert_n (gate to source, static)
     - same run
   * - loop pm_segmented_deg and pm_all_ab_deg, tt / ss_hot
     - 66.05 and 82.19 / 68.75 and 83.35 degrees
     - ``signoff sim signoff/mahsplitgate.toml loop --corner tt,ss_hot``
   * - idle iq_ma, tt, 20 mismatch samples
     - 13.16 to 13.99 mA
     - ``signoff sim signoff/mahsplitgate.toml idle --corner tt``
   * - stage op1db_dbm, tt / ss_hot (stage alone between its baluns)
     - 16.3 / 14.04 dBm
     - ``signoff sim signoff/pa_output.toml stage --corner tt,ss_hot`` on ca62b63

Operating point of the stage bench
----------------------------------

On 6055a0b the stage bench stopped at tt before its first point, with the
operating point, gmin stepping, source stepping and the transient operating
point all failing on NaN node voltages. It ran at ss_hot. The gb1 lift
resistor then sat between gb1 and the source of the level-shift PMOS, whose
nwell was tied to that inner node. An ``.op`` of the same deck converged with
the resistor shorted, and it converged with the resistor moved to the drain
side of the PMOS, between its gate and drain and the tracking level, which
gives the same gb1 (2.70 V at tt against 2.39 V before the change). Commit
ca62b63 makes that move, with the PMOS source and nwell on the decoupled gb1.
The DC levels are unchanged, so the figures above from 6055a0b stand, and the
stage bench on ca62b63 gives the same 14.04 dBm at ss_hot as on 6055a0b.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Outcome
     - Run
   * - CG1 on the substrate, gb1 raised by 0.22 V, CG widths kept at 600 um
     - better efficiency and inner ratio than 1579ddc at the same input, smaller than with the narrower devices below
     - scratch cut sweep at tt, not a bench run
   * - as above, CG1 cut to 400 um
     - better again at tt, CG1 knee kept
     - scratch cut sweep at tt, not a bench run
   * - as above, CG2 also cut to 400 um with its isolbox at 38.8 um
     - best efficiency and PAE at tt and at ss_hot, 1 dB point lower at ss_hot
     - scratch cut sweeps at tt and ss_hot, not bench runs
   * - as above with gb1 raised by 0.32 V instead of 0.22 V
     - slightly more output power at the same PAE, CS knee unchanged, taken
     - scratch cut sweep at tt, then the sweep bench on 6055a0b (table above)
   * - CG1 only at 400 um, CG2 kept at 600 um, at ss_hot
     - the same output power as with CG2 at 400 um at every input, lower efficiency and PAE, so the CG2 knee does not set the ss_hot compression
     - scratch cut sweep at ss_hot, not a bench run
