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

Three of the 20 samples now exceed the AB limit, the worst at 4.07 %. With
less overdrive the AB current moves more for the same threshold mismatch, so
the row is listed in ``signoff/pending`` and the limit stays as derived
above.
