Gain spread over temperature
============================

On the Q-10 baluns the small-signal gain fell from 18.63 dB at tt to
13.65 dB at ss_hot, under the 16 dB row, and the driver drew 16.5 % of the
DC power at compression. This note records what was tried to lift the gain
at ss_hot toward 17.5 dB with the driver's share held at 15 % or less.

Where the gain goes
-------------------

An AC run of the whole amplifier at 2.5 GHz (scratch deck, same circuits and
extracted stage as 1579ddc) splits the loss between ss_cold and ss_hot as
follows.

.. list-table::
   :header-rows: 1

   * - Block
     - ss_cold
     - ss_hot
     - Change
   * - driver, gates to drains
     - 13.32 dB
     - 10.28 dB
     - -3.0 dB
   * - output stage, AB gates to drains
     - -1.07 dB
     - -5.26 dB
     - -4.2 dB
   * - whole amplifier, S21
     - 20.79 dB
     - 13.78 dB
     - -7.0 dB

The AB segment's gm falls by only 1.9 dB over the same span. The rest of the
stage's loss comes from CG1 and CG2, which run near threshold at the AB
current, so their gm falls with it and more of the segment current goes into
the capacitance of s1 and s2. The output stage, not the driver, holds most of
the spread.

A bias whose current rises with temperature was not built. A reference of
the form gm = 1/R needs a kit resistor, and the slow corners take the
worst-case resistors (rppd 10 % and rhigh 25 % above typical), which cancels
the rise at ss_hot. Estimated from the corner sheet resistances and the
replicas' overdrive at each corner, the current at ss_hot over that at tt
comes to between 1.03 and 1.10 for the forms that were considered, against
the 1.33 that the gain needs.

Attempts
--------

Rows marked "scratch" come from AC decks outside the project with the same
circuits. All other figures come from ``signoff sim signoff/mahsplitgate.toml``
on the extracted stage, with the bench and commit named.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Change
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run and result
   * - none (driver 1.65 mA, AB 3.9 mA a side, CG of the driver 288u)
     - 18.63 / 19.23 dB
     - 13.65 / 13.85 dB
     - 20.66 / 20.67 dB
     - 22.28 / 23.24 dB
     - ``sparam`` / ``tone`` on 1579ddc; ``sweep`` tt on 46bbe03: OP1dB
       16.78 dBm, PAE 22.51 % and 11.8 % at back-off, driver share 16.51 %
   * - driver mirror 13 units (1.95 mA), AB mirror 44 units (5.6 mA)
     - 22.36 / 22.26 dB
     - 17.64 / 17.35 dB
     - 24.02 / 23.27 dB
     - 25.77 / 25.85 dB
     - ``sparam`` / ``tone`` on 1579ddc with the mirrors changed; ``loop`` and
       ``enable`` met at all four corners
   * - driver mirror 14 units (2.1 mA), AB mirror 46 units (5.9 mA)
     - 
     - 18.33 / 17.98 dB
     - 
     - 26.37 / 26.38 dB
     - ``sweep`` tt: OP1dB 15.43 dBm, PAE 20.61 %, back-off 9.08 %, driver
       share 14.5 %; ``sweep`` ss_hot: OP1dB 12.57 dBm, PAE 13.52 %,
       back-off 5.6 %. Reverted, see below.
   * - interstage primary halves 2.0 to 2.8 nH, R scaled, tuning 12.7 to 10 um
     - 19.71 dB
     - 
     - 
     - 
     - scratch S21; drain swing 1.38 dB larger for the same gate swing.
       Not taken, because the driver's CG already nears 3.6 V at 3.6 V.
   * - driver CS 144u to 200u, neutralization scaled
     - 16.80 dB
     - 12.04 dB
     - 
     - 
     - scratch S21, S11 -4.4 dB; the input balun's tuning can't absorb the
       extra gate capacitance. Not taken.
   * - driver mirror 1.6 and 2 times, nothing else
     - 20.89, 21.76 dB
     - 16.10, 17.02 dB
     - 
     - 
     - scratch S21; 2.6 to 3.3 mA a side of driver current. Not taken.
   * - driver CG 288u to 200u, isolbox 42 to 29 um wide
     - 19.13 dB
     - 14.65 dB
     - 
     - 
     - scratch S21; 240u and 170u gave less
   * - driver CG 200u and driver mirror 14 units (2.1 mA)
     - 20.09 dB
     - 15.73 dB
     - 22.51 dB
     - 23.35 dB
     - ``sparam`` on 1579ddc with the two changes; mu_min 1.021 and
       mu_min_band 1.118 or more at every corner. ``sweep`` tt: OP1dB
       16.42 dBm, PAE 22.44 %, back-off 11.01 %, driver share 14.88 %;
       ``sweep`` ss_hot: OP1dB 13.61 dBm, PAE 15.27 %, back-off 6.93 %,
       driver share 17.28 %. Reverted, see below.

The AB segment's current buys the most gain, but it costs compression. With
5.9 mA a side the gain at -20 dBm rose by about 3 dB at tt while the power
at compression fell (35.0 against 47.6 mW in the load), so OP1dB fell by
1.35 dB at tt and by 1.5 dB at ss_hot against the held-out review's
14.10 dBm. The likely cause is that the C segment's expansion no longer
offsets a more linear AB segment. The AB mirror therefore stays at 30 units.

The driver's CG at 288u lost about a tenth of the CS current into the
capacitance of its source node (the isolated well, the junctions and its own
Cgs) at ss_hot, where its gm is lowest. At 200u its gm still holds the node,
and the well shrinks with it.

The last attempt met the driver's share at tt (14.88 %) and lifted the gain
by 1.5 dB at tt and 2.1 dB at ss_hot, which is still under the 16 dB row.
It also lowered OP1dB at ss_hot from the 14.10 dBm of the held-out review to
13.61 dBm, under its 14 dBm row, and back-off PAE by 0.8 point at tt. The
compression at ss_hot was not traced to a device in the time available, so
both changes were reverted and the circuit is unchanged.

Result
------

No change reaches 17.5 dB at ss_hot without costing compression. The gain
that is cheap in current (the driver) is small against the stage's spread,
and the gain that is large (the AB segment) moves the compression point.
The next steps are the driver's CG at 200u alone, with a sweep at ss_hot to
see whether it or the driver's current moved OP1dB, and the stage's inner
nodes (CG1 and CG2 near threshold), which hold most of the spread and
belong to the output stage.
