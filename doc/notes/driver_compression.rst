Driver compression on the revised output stage
==============================================

On the output stage of 6055a0b (CG1 on the substrate, CG1 and CG2 at
400 um) the whole amplifier compressed at 13.08 dBm at ss_hot, under the
14 dBm row, although the stage itself had gain to spare. This note traces
where the drive is lost and records what was changed in the driver, the
interstage and the bias mirrors to recover it.

Where the drive is lost
-----------------------

A scratch copy of the ``sweep`` deck saved the driver's gates, drains, CS
drains (``sd_p``, ``sd_n``), cascode gates and both device currents, and
took the fundamental of each over the last ten cycles. The table follows
the gain along the chain at ss_hot on 6055a0b, from -20 to -3 dBm of input,
where the whole amplifier is 1 dB compressed.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Part of the chain
     - Change of gain
   * - input balun, source to driver gates
     - -0.24 dB
   * - driver CS, fundamental current over gate voltage
     - -0.48 dB
   * - driver CG, its current over the CS current
     - +0.80 dB
   * - driver load, drain voltage over CG current (428 to 296 ohm a side)
     - -3.20 dB
   * - interstage, AB gates over driver drains
     - -0.44 dB
   * - output stage, load power over AB gate voltage
     - +2.56 dB
   * - whole amplifier
     - -1.02 dB

None of the driver's devices limits its swing. The CS current stays within
0.5 dB of linear, the CG keeps at least 1.0 V from drain to source while it
conducts, and the drains swing from 1.56 to 4.41 V on a 3.0 V supply. The
CS does enter triode at its current peak (0.54 V of Vds with 1.6 V on its
gate), because the cascode gate follows part of the drain swing downward.

The loss is in the driver's load. A second scratch run saved the currents of
the interstage windings and split the real power that enters the primary
(CG at 200u, ss_hot):

.. list-table::
   :header-rows: 1

   * - Input
     - Into the primary
     - AB gates
     - C gates
     - Winding loss
   * - -20 dBm
     - 0.19 mW
     - 0.04 mW
     - 0.06 mW
     - 0.09 mW
   * - -6 dBm
     - 3.56 mW
     - 0.65 mW
     - 1.61 mW
     - 1.30 mW
   * - -2 dBm
     - 6.98 mW
     - 1.28 mW
     - 3.33 mW
     - 2.36 mW

The real power that the C gates take for each square volt of gate swing
doubles (0.87 to 1.76 mW/V2) as that segment turns on, and that of the AB
gates rises by 45 %. The primary's load resistance therefore falls by
about 30 %, and the cascode driver, which is a current source, loses the
same share of its drain swing. The stage's own expansion (+2.6 dB) hides
most of this, so the small-signal gain sets how early the 1 dB point comes.

With the driver replaced by an ideal voltage source on the primary (scratch,
ss_hot), the stage reached 14.76 dBm at 1.77 V on the AB gates, still 1 dB
above its gain at -20 dBm. An OP1dB of 14.8 dBm at ss_hot therefore needs
about 1.8 V on the gates with no more than about 2 dB of compression ahead
of the stage, against 4.3 dB measured at 1.47 V with the cascode at 200u
and its gate at 0.8 VDD.

Attempts
--------

Rows marked "scratch" come from the scratch copy of ``sweep`` at ss_hot,
which uses the same circuits and extracted stage and reproduces the bench
on 6055a0b (13.08 dBm and 16.38 % against 13.08 dBm and 16.39 %). Its
points are coarser, so its OP1dB is interpolated over wider steps. Each
change adds to the row above it unless the row says otherwise. The other
figures come from ``signoff sim signoff/mahsplitgate.toml``, with the bench
named.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Change
     - Gain at -20 dBm
     - Output at -2 dBm
     - OP1dB
     - PAE at OP1dB
     - Run and result
   * - none (6055a0b)
     - 17.12 dB
     - 13.48 dBm
     - 13.08 dBm
     - 16.38 %
     - scratch; ``sweep`` tt: 16.09 dBm, 24.65 %
   * - driver CG 288u to 200u, isolbox 42 to 29 um wide
     - 18.22 dB
     - 13.72 dBm
     - 12.83 dBm
     - 16.29 %
     - scratch; more gain, same output at the top
   * - interstage primary halves 2.0 to 2.4 nH, R 5.43 to 6.51 ohm, tuning
       12.7 to 11.3 um
     - 18.95 dB
     - 13.89 dBm
     - 12.70 dBm
     - 16.26 %
     - scratch; drains swing 10 % more for the same gate swing
   * - driver CG 200u, its gate 0.7 to 0.76 VDD
     - 18.42 dB
     - 13.91 dBm
     - 12.99 dBm
     - 16.55 %
     - scratch; CS Vds at the current peak 0.48 to 0.57 V
   * - driver CG 200u, its gate 0.8 VDD
     - 18.57 dB
     - 14.02 dBm
     - 13.05 dBm
     - 16.64 %
     - scratch; CS Vds at the peak 0.65 V, CG 0.72 V
   * - driver mirror 11 to 8 units (1.2 mA a side)
     - 16.89 dB
     - 13.79 dBm
     - 13.73 dBm
     - 17.66 %
     - scratch; the gain falls more than the top rises
   * - primary 2.4 nH and driver mirror 7 units
     - 16.89 dB
     - 13.86 dBm
     - 13.85 dBm
     - 18.05 %
     - scratch
   * - driver CG 200u at 0.8 VDD, primary 2.4 nH, mirrors as before
     - 19.28 dB
     - 14.17 dBm
     - under 13 dBm
     - 
     - scratch; 1.75 dB compressed at -4 dBm
   * - same, AB mirror 30 to 26 units
     - 18.56 dB
     - 14.12 dBm
     - under 13.5 dBm
     - 
     - scratch; 1.1 dB compressed at -4 dBm
   * - same, AB mirror 22 units
     - 17.70 dB
     - 14.08 dBm
     - 13.81 dBm
     - 17.98 %
     - scratch
   * - same, AB mirror 18 units (2.4 mA a side)
     - 16.65 dB
     - 14.03 dBm
     - 14.16 dBm
     - 18.31 %
     - scratch; ``sweep`` ss_hot on a141be9: 14.16 dBm, 18.31 %, 9.05 % at
       back-off, driver share 19.08 %; ``sweep`` tt: 16.72 dBm, 26.03 %,
       13.37 %, share 16.02 %; ``sparam`` S21 19.82 / 15.65 / 22.16 /
       22.88 dB at tt / ss_hot / ss_cold / ff_cold, under the 16 dB row at
       ss_hot. Not kept.
   * - same, AB mirror 20 units (2.6 mA a side)
     - 
     - 
     - 13.99 dBm
     - 18.17 %
     - ``sweep`` ss_hot on 56be1ef: back-off 8.78 %, driver share 18.57 %,
       stage efficiency 31.2 %; ``sparam`` ss_hot: S21 16.47 dB, mu_min
       1.022, mu_min_band 1.106; ``stress`` ff_cold: vmax_signal_v 3.314 V
       (CG1 drain to body in the stage), the driver's CG at 2.90 V from
       drain to source and 2.34 V from drain to gate. Kept.

The AB segment's current moves the gain at -20 dBm and barely moves the
output at -2 dBm, so every milliamp taken from it at ss_hot moves the 1 dB
point out by nearly the gain it removes. The driver's current does the same
but costs more output at the top. The cascode at 200u, its gate at 0.8 VDD
and the larger primary raise the output at -2 dBm by 0.7 dB together,
which is what allows the lower AB current.

Result
------

The kept circuit is the driver's CG at 200u with its gate at 0.8 VDD, the
interstage primary halves at 2.4 nH and the AB mirror at 20 units. Its
figures, from ``signoff sim`` on 56be1ef with the extracted stage:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - S21 (``sparam``)
     - 20.57 dB
     - 16.47 dB
   * - OP1dB (``sweep``)
     - 16.58 dBm
     - 13.99 dBm
   * - PAE at OP1dB
     - 25.9 %
     - 18.17 %
   * - PAE at 6 dB back-off
     - 13.03 %
     - 8.78 %
   * - driver share at OP1dB
     - 15.61 %
     - 18.57 %
   * - stage drain efficiency at OP1dB
     - 41.9 %
     - 31.2 %

Against the ``sweep`` runs on 6055a0b (tt: 16.09 dBm, 24.65 %, 11.82 %,
share 16.1 %; ss_hot: 13.08 dBm, 16.39 %, 7.39 %, share 18.7 %), OP1dB rose
by 0.5 dB at tt and 0.9 dB at ss_hot, PAE at compression by 1.3 and
1.8 points, and PAE at back-off by 1.2 and 1.4 points. In the loss budget
the driver's share fell at tt (16.1 to 15.61 %) and stage_efficiency_pct
rose from 40.3 to 41.9 %, because the lower AB current cuts the stage's DC
power more than its output. The inner current ratio (0.856 at tt) is the
output stage's own and did not move. PAE at compression at tt now meets its
25 % row.

``balun`` at tt reads Q = 10.00 on the new primary, 9.99 and 10.00 on the
secondaries, and the interstage's least loss stays at 1.237 dB. ``loop``
(66.0 and 82.1 degrees), ``enable`` (460 ns, 0.2 nA off) and ``idle``
(10.73 to 11.44 mA over 20 samples, against 13.21 to 13.99 mA in the sign-off run on c1e7ec6) hold
at tt.
``modes``, ``balance`` and ``kick`` were not run on this circuit, and must
be before it is merged, because the AB mirror also sets the gain over
all-AB mode and the AB segment's match.

OP1dB at ss_hot sits 0.01 dB under its 14 dBm row, S21 at ss_hot is 0.47 dB
over its 16 dB row, and neither reaches its target (14.8 dBm, 17.5 dB).
The AB mirror trades one against the other along a line that misses both
targets, so the bias alone can't reach them. The driver's share stays over
15 % at ss_hot, because the driver's DC current at compression is set by
the power that the C gates take, not by its quiescent current.

Next steps
----------

The C gates' real power is the cause, and it is set in the output stage,
where the cross-coupled capacitors of the C segment could be checked against
its Cgd in triode at the current peak. Within the driver, a primary of
2.8 nH would raise the output at the top by about 0.2 dB more if its CG
keeps under 3.4 V at 3.6 V, which the ``stress`` bench must show at
ss_hot as well as ff_cold.
