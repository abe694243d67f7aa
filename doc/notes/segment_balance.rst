Balance of the segmented stage under mismatch
=============================================

Each side of the output stage has its own AB and C segment, and each segment
is its own instance, so every device draws its own mismatch. The balance
bench runs the whole amplifier in segmented mode in 20 fixed-seed mismatch
samples at tt. It reads the drain current of the four segments at the
operating point and the gain of a -20 dBm tone over 100 cycles. In scratch
runs at tt without mismatch, that tone settled to 0.012 dB between its check
windows and read the same gain as a 150 cycle tone within 0.001 dB.

Limits
------

The limits follow from what the stage needs, not from the spread of the
samples.

==================  ===========  =====================================================
row                 limit        reason
==================  ===========  =====================================================
balance_ab          3 %          even-order products of the AB segment
balance_c           20 %         class-C turn-on of the two sides
balance_gain        20.3 dB      the function row's 16 dB at ss_hot
==================  ===========  =====================================================

The output balun passes the difference of the two sides' even-order drain
currents, so the residue that reaches the load is the relative difference
of their second-order coefficients. The balance must hold that residue
30 dB (a factor of 32) under one side's even-order current, so the
coefficients may differ by at most 3 %. A difference of gain factor moves
the coefficient one for one with the current, while a difference of
threshold moves it less at the AB segment's 0.43 V of overdrive. The AB
current may therefore differ by at most 3 % of its mean.

In segmented mode the C gate sits 113 mV under the threshold of the C
devices, and their subthreshold current rises by a factor of e every
35.9 mV (operating point of the balance deck at tt without mismatch). The
two sides must turn on within 0.5 dB of drive of each other, half of the
1 dB that defines compression, because the C segment's expansion offsets the
AB segment's compression. 0.5 dB of the 113 mV turn-on amplitude is 6.7 mV
of threshold, which changes the subthreshold current by 20 %.

The tone gain at ss_hot trails tt by 4.3 dB (23.57 against 19.32 dB from
``signoff sim signoff/mahsplitgate.toml tone --corner tt,ss_hot``). A sample
at tt must keep that margin above the function row's 16 dB, so that the
same mismatch at ss_hot still meets it.

Results
-------

``signoff sim -j 2 signoff/mahsplitgate.toml balance --corner tt --samples 20``
gave these figures over its 20 samples.

==================  ====================  =========  =================
figure              least to greatest     sigma      limit
==================  ====================  =========  =================
AB segment, p side  4.128 to 4.554 mA     0.104 mA
AB segment, n side  4.13 to 4.56 mA       0.112 mA
C segment, p side   6.222 to 8.488 uA     0.629 uA
C segment, n side   6.261 to 8.143 uA     0.495 uA
AB imbalance        0.10 to 2.82 %        0.85 %     3 % at most
C imbalance         0.28 to 12.46 %       3.49 %     20 % at most
tone gain           23.24 to 24.01 dB     0.21 dB    20.3 dB at least
==================  ====================  =========  =================

Every sample meets its rows. The AB imbalance is the closest, at 2.82 % in
sample 20.

Running the bench
-----------------

Run the bench in its 20 samples with::

    signoff sim -j 2 signoff/mahsplitgate.toml balance --corner tt --samples 20

Without ``-j``, signoff runs as many samples at once as it finds cores.

Note that the operating point is taken from ``op``. The amplifier has no
bistable node, so the transient fallback that ngspice takes when the
operating point fails reaches the same state.

After the bias changes
----------------------

The figures above were taken before the AB segment was cut from 4.25 mA to
3.9 mA a side and the cascode gates moved to the tracking reference. The
``balance`` bench of ``signoff run signoff/mahsplitgate.toml`` on 055970b
gives:

==================  ====================  ===========
figure              least to greatest     limit
==================  ====================  ===========
AB imbalance        0.16 to 4.07 %        3 % at most
C imbalance         0.30 to 19.19 %       20 % at most
tone gain           22.24 to 23.25 dB      20.3 dB at least
==================  ====================  ===========

Three of the 20 samples now exceed the AB limit, the worst at 4.07 %. The
row is listed in ``signoff/pending`` and the limit stays as derived above.

Changes tried against the AB limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's mismatch library (``sg13g2_moshv_mismatch.lib``) gives every MOS
instance a threshold error that falls with the square root of its area, and
also a length error of 3 nm (one sigma) whatever its size. At 0.45 um the
threshold of the high-voltage NMOS still rolls off with length, so the length
error moves the AB current by a share that more current hardly reduces. A
longer channel reduces it, and it also lowers the gain of the stage.

Each change below was made on 626a714, with ``make gds extract`` rerun
whenever ``circuits/pa_output.spice`` changed. The AB and C segments share
one drawn row, which holds one channel length, so a longer AB channel also
lengthens the C segment, and both replicas in ``circuits/pa_bias.spice`` were
given the same length to keep their mirror ratios. The commands are listed
after the tables.

.. list-table::
   :header-rows: 1

   * - Change
     - AB imbalance, worst (sample)
     - Samples outside 3 %
     - C imbalance, worst
     - Tone gain, least
     - S21 at ss_hot
     - PAE at OP1dB, tt
     - OP1dB, tt
   * - none, the circuit as it stands
     - 4.07 % (12)
     - 3 of 20
     - 19.19 %
     - 22.24 dB
     - 17.07 dB (1)
     - 24.46 % (1)
     - 16.61 dBm (1)
   * - AB segment at 4.25 mA a side (``XMsource_ab`` at 33 units)
     - 3.96 % (12)
     - 3 of 19 (2)
     - 19.19 %
     - 22.72 dB
     - not run
     - not run
     - not run
   * - row and both replicas at L = 0.55 um
     - 2.44 % (8)
     - 0 of 20
     - 5.11 %
     - 17.69 dB, all 20 under 20.3 dB
     - 13.47 dB
     - 22.65 %
     - 16.74 dBm
   * - row and both replicas at L = 0.5 um
     - 3.54 % (9)
     - 1 of 19 (3)
     - 8.84 %
     - 19.91 dB, 7 under 20.3 dB
     - 15.31 dB
     - not run
     - not run
   * - L = 0.5 um and the AB segment at 4.25 mA
     - 3.47 % (9)
     - 1 of 19 (3)
     - 8.84 %
     - 20.46 dB
     - 16.14 dB
     - 23.46 %
     - 16.51 dBm

(1) From ``signoff run signoff/mahsplitgate.toml`` on 055970b, the run of
the table above. (2) Sample 10 stopped in its operating point with a time
step too small, so it has no figures. (3) Sample 17 stopped in the same way.

More current moved the worst sample by 0.1 point, as the length error
predicts, and the 0.5 um rows read within 0.08 point of each other sample by
sample at 3.9 and 4.25 mA. The 0.55 um row is the only change that meets the
limit, but it takes 3.6 dB off S21 at ss_hot, puts every sample under the
balance_gain limit and lowers PAE at compression by 1.8 points. The 0.5 um row
with 4.25 mA keeps S21 at ss_hot above 16 dB, but still leaves sample 9 at
3.47 % and lowers PAE at compression to 23.46 %.

Retuning the AB secondary and a different AB width at the longer channel
were also run through ``sparam`` alone, with the mirror set for 3.9 mA in
each. Neither gives the gain back.

.. list-table::
   :header-rows: 1

   * - Change
     - S21 at tt
     - S21 at ss_hot
   * - L = 0.55 um, as in the table above
     - 18.93 dB
     - 13.47 dB
   * - L = 0.55 um, AB tuning capacitors ``XCab_p`` and ``XCab_n`` at 6.5 um
     - 19.11 dB
     - not run
   * - L = 0.55 um, the same capacitors at 5.5 um
     - 19.09 dB
     - not run
   * - L = 0.55 um, AB segment 120 um in 24 fingers
     - 19.04 dB
     - 14.08 dB
   * - L = 0.5 um, AB segment 180 um in 36 fingers
     - no operating point
     - 14.00 dB

No change meets the AB limit without breaking the gain rows or lowering PAE
at compression, so the circuit stays as it was and ``balance_ab`` stays in
``signoff/pending``.

The runs were made from the worktree with these commands.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
   * - ``signoff sim -j 3 signoff/mahsplitgate.toml balance --corner tt --samples 20``
     - balance of the circuit as it stands, of 4.25 mA and of 0.55 um
   * - ``signoff sim -j 2 signoff/mahsplitgate.toml balance --corner tt --samples 20``
     - balance of both 0.5 um rows
   * - ``signoff sim signoff/mahsplitgate.toml sparam --corner ss_hot --samples 0``
     - S21 at ss_hot of 0.55 um
   * - ``signoff sim signoff/mahsplitgate.toml sparam --corner tt --samples 0``
     - S21 at tt of 0.55 um, also with the tuning capacitors changed
   * - ``signoff sim signoff/mahsplitgate.toml sparam --corner tt,ss_hot --samples 0``
     - S21 of both 0.5 um rows and of the two AB widths
   * - ``signoff sim signoff/mahsplitgate.toml sweep --corner tt --samples 0``
     - PAE and OP1dB of 0.55 um and of 0.5 um at 4.25 mA
