Compression in the package
==========================

The ``package`` bench mounts the amplifier as the datasheet's section on
mounting the die describes, and finds its 1 dB compression point in both
modes. This note compares that point with the ideal-supply ``sweep`` and
records how the pads reached their present form.

Pads and wires
--------------

The output balun's secondary and its tuning capacitor return the load current
through a ground pin of their own, VSS_rf. Its two pads flank RFOUT on the
output edge, so the load's loop closes through the RFOUT wire and the two
VSS_rf wires and through nothing that another block shares. The centre-tap
decoupling of the output balun stays on VSS_out with the output stage. The
input pair (RFIN and VSS_in) sits at the end of the opposite edge. The benches
with ideal supplies tie VSS_rf to 0 like the other ground pins, so their
figures do not move.

.. list-table::
   :header-rows: 1

   * - Edge
     - Pad order
   * - input
     - EN, MODE, IREF, VSS_drv, VSS_drv, VSS_in, RFIN
   * - output
     - VDD, VSS_out, VSS_out, VSS_rf, RFOUT, VSS_rf

Every wire is 1 nH with 0.2 ohm, the VDD wire 1.5 nH with 0.3 ohm, and
neighbouring wires on an edge couple by 0.3. No wire of the load's loop
couples to a wire of the input's loop, which keeps their mutual inductance
well inside the 25 pH budget. The board feeds VDD through 0.5 ohm and
decouples it with 100 pF of 0.1 ohm ESR and 0.7 nH ESL.

Compression search
------------------

The deck no longer reads its drive from a table. In each mode it runs the
reference tone at -20 dBm, then steps up by 4 dB until the gain has fallen
0.3 dB, by 2 dB until it has fallen 0.6 dB, and by 1 dB after that. A step
that lands more than 1 dB under the reference is filled in downwards in 1 dB
steps, so the compression point is always bracketed by points 1 dB apart, as
in ``sweep``. Each point is a 60 ns record with a 5 ps step. The deck steers
by the fundamental at the load over the last 10 cycles, the same window as
the post, and the post computes ``op1db_segmented_dbm`` and
``op1db_all_ab_dbm`` from the records with the sweep's own ``Sweep`` class
and settling check. The spur tone runs at the compression input that the
search found, and the post fails when that tone is more than 0.05 dB away
from the input that ``Sweep`` interpolates.

The C-segment bias in the package
---------------------------------

The second harmonic of the driver's current moves VSS_drv against VSS_out by
several hundred mV near compression, because each ground has its own wires.
Every device of the C-segment bias that sat on VSS_drv while it acted on a
node referenced to VSS_out turned that difference into a DC error, and the C
loop answered by pulling vg_c down until the C segment no longer turned on.
The gain expansion that holds OP1dB was then lost, and the falling bias showed
as a drift of the output over the record. A scratch copy of the package deck
at tt, with the bias nodes saved, showed three such paths.

.. list-table::
   :header-rows: 1

   * - Device in pa_bias
     - Path
   * - C replica, AB replica, cascode, follower, compensation capacitor
     - referenced to VSS_drv, so the bounce sat between the replica's source
       and the segment's source
   * - follower's tail (gate on IREF, source on VSS_drv)
     - its drain capacitance coupled the bounce into c_gate, where the replica
       below threshold rectified it
   * - IREF sense and the two switches that empty the loop
     - the sense node rode up with the bounce and the switch on loop_out drew
       several times the replica's reference current

The first path alone (commit 7dc6aa4) moved the compression point by about
0.3 dB but left the drift. With all three moved, the bias holds its
ideal-supply level and every search record settles. The fix keeps the
driver's replica and the cascode tracking on VSS_drv and moves the rest of
the C loop to VSS_out, through a second ground port of pa_bias. The tail is
now fed from the PMOS mirror (3 units into a diode of 5 fingers, copied 4
times), so its gate no longer hangs on IREF, which is referenced to VSS_drv.
The benches with ideal grounds tie both ports to the same node.

On ideal supplies the change moves only the bias current, by the 25 uA of
the tail's reference. The runs at tt on f39ab25, against 7dc6aa4 or 46bbe03,
are listed below.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Before
     - f39ab25
   * - ``loop``, phase margin segmented / all-AB (degrees)
     - 66.05 / 82.19 (7dc6aa4)
     - 66.15 / 82.18
   * - ``enable``, settling (ns)
     - 472.1 (7dc6aa4)
     - 442.6
   * - ``idle``, quiescent current without mismatch (mA)
     - 13.59 (7dc6aa4)
     - 13.62
   * - ``tone``, gain (dB) / supply current (mA)
     - 19.23 / 16.25 (7dc6aa4)
     - 19.23 / 16.28
   * - ``sweep``, OP1dB (dBm) / PAE at OP1dB / at 6 dB back-off (%)
     - 16.78 / 22.51 / 11.8 (46bbe03)
     - 16.78 / 22.50 / 11.79
   * - ``sweep``, bias DC power (mW)
     - 5.018 (46bbe03)
     - 5.106

Runs
----

The ideal-supply figures come from ``signoff sim signoff/mahsplitgate.toml
sweep`` at the commit named in the row, with every ground pin at 0. The
package figures come from ``signoff sim signoff/mahsplitgate.toml package
--corner tt,ff_cold`` at the commit named in each row. OP1dB in the package is
the deck's compression input plus the reference gain less 1 dB where the post
did not run.

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - OP1dB segmented, tt / ff_cold (dBm)
     - OP1dB all-AB, tt / ff_cold (dBm)
   * - ideal supply and grounds
     - ``sweep``, 1579ddc
     - 16.78 / 18.19
     - not run
   * - ideal supply and grounds, C-segment bias on VSS_out
     - ``sweep``, f39ab25, tt only
     - 16.78 / not run
     - not run
   * - VSS_rf beside RFOUT, one wire on every ground pad
     - ``package``, bd9f359, stopped after the segmented search
     - 11.20 / 9.11
     - not run
   * - two wires each on VSS_drv and VSS_out
     - ``package``, 8c4897a, stopped by the bench's 10 minute limit
     - 15.28 / 16.40
     - not reached
   * - search steps of 2 dB between 0.3 and 0.6 dB of compression, 25 minutes
     - ``package``, e10b938
     - 15.28 / 16.40, post stopped: segmented records not settled
     - 12.17 / 14.06
   * - AB and C replicas, cascode, follower and compensation on VSS_out
     - ``package``, 7dc6aa4, tt only
     - 15.58 / not run, post stopped: records from -4 dBm up not settled
       (0.11 to 0.41 dB over 45 cycles)
     - 12.15 / not run
   * - the follower's tail, the IREF sense and the empty switches on VSS_out
     - ``package``, f39ab25
     - 16.12 / 17.25, every search record settled (at most 0.008 dB and
       0.32 % over 45 cycles)
     - 12.04 / 14.00

With one wire on each ground pad the segmented amplifier compressed 5.6 dB
(tt) and 9.1 dB (ff_cold) early. A second wire on VSS_drv and VSS_out lowered
the bounce, and the ground split of the C-segment bias removed its effect on
the bias.

Figures at the compression point
--------------------------------

The post of the run at f39ab25 printed every row. The all-AB rows are listed
for completeness. All-AB mode misses the 14 dBm row at tt (12.04 dBm), as it
does with an ideal supply, where the model puts it at 13.54 dBm, because its
reference gain is about 6 dB higher than in segmented mode.

.. list-table::
   :header-rows: 1

   * - Figure, ``package`` at f39ab25
     - tt, segmented
     - tt, all-AB
     - ff_cold, segmented
     - ff_cold, all-AB
   * - reference gain at -20 dBm (dB)
     - 19.50
     - 25.74
     - 23.09
     - 28.82
   * - compression input (dBm)
     - -2.38
     - -12.69
     - -4.84
     - -13.83
   * - OP1dB (dBm)
     - 16.12
     - 12.04
     - 17.25
     - 14.00
   * - PAE at OP1dB (%)
     - 21.45
     - 13.11
     - 24.79
     - 17.16
   * - 2.5 GHz on the VDD pin at compression (mV)
     - 35.5
     - 26.7
     - 43.4
     - 33.2
   * - 2.5 GHz on VSS_out / VSS_rf (mV)
     - 32.7 / 115.1
     - 26.0 / 71.7
     - 40.6 / 131.4
     - 32.1 / 90.5
   * - strongest line off the harmonics (dBc)
     - -83.2
     - -71.9
     - -79.3
     - -83.3
   * - common-mode / differential ringing
     - 0.0046 / 2.3e-4
     - 0.0048 / 1.3e-4
     - 0.0045 / 2.0e-4
     - 0.0047 / 1.1e-4
   * - RF left after the supply ramp (mV)
     - 6.7e-5
     - 6.4e-5
     - 5.3e-6
     - 1.1e-12
   * - supply current after the ramp (mA)
     - 13.61
     - 29.78
     - 14.46
     - 31.23

The strongest line off the harmonics fell from about -59 dBc to -79 dBc and
below, because the segmented tone no longer drifts. The bench took 24.6
minutes of CPU time for both corners, about 12 minutes a corner.

Why the package still costs more than 0.5 dB
--------------------------------------------

The segmented amplifier now compresses 0.66 dB (tt) and 0.94 dB (ff_cold)
earlier in the package than with an ideal supply, against a target of
0.5 dB. The reference gain at tt is 0.27 dB higher in the package (19.50
against 19.23 dB in ``sweep`` at f39ab25), which moves the 1 dB point to a
lower output. From -8 dBm up the package then gives 0.3 to 0.4 dB less
output at the same input (13.27 against 13.58 dBm at -8 dBm, 15.57 against
15.96 dBm at -4 dBm, 16.24 against 16.64 dBm at -2 dBm). Both parts come
from the mounting and no longer from the bias, whose C gate now holds its
ideal-supply level.

What would close it, in order of what to try next:

#. A 2.5 GHz board capacitor at the VDD landing (for example 10 pF with
   0.4 nH of ESL) and a second VDD wire, to take the remaining second
   harmonic off VDD, VSS_out and VSS_drv.
#. A third wire on VSS_drv, which would lower the bounce that the driver's
   own bias and the input balun's ground still see.
#. Board matching of the RFIN and RFOUT wires, so that the reference gain and
   the load angle match the ideal-supply benches.

Compression in the package on the revised amplifier
---------------------------------------------------

On the merged amplifier (the output stage of the note on stage efficiency,
the driver of the note on driver compression, the segments' bias on VSS_out)
the package bench ran at every corner with the integration of the note on
the package time step. The ideal-supply figures come from the ``sweep`` bench
of the sign-off run of 7aca420.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB in the package, segmented
     - Ideal supplies
     - Cost of the package
     - OP1dB in the package, all AB
   * - tt
     - 16.10 dBm
     - 16.78 dBm
     - 0.68 dB
     - 14.19 dBm
   * - ss_hot
     - 14.04 dBm
     - 14.28 dBm
     - 0.24 dB
     - 10.66 dBm
   * - ss_cold
     - 15.16 dBm
     - 15.82 dBm
     - 0.66 dB
     - 13.61 dBm
   * - ff_cold
     - 17.19 dBm
     - 18.14 dBm
     - 0.95 dB
     - 16.23 dBm

The segmented row of 14 dBm holds at every corner, by 0.04 dB at ss_hot. The
plan's 0.5 dB is missed at tt, ss_cold and ff_cold. The all-AB row of 14 dBm
is missed at ss_hot and ss_cold and stays in ``signoff/pending``.

Compression in the package with the wider output row
----------------------------------------------------

With the output stage's row at 220 um and 430 um a side (the note on output at
the slow corner) the package costs more than before, 0.67 dB at ss_hot
against 0.24 dB, and on 02784da the segmented amplifier compressed at
13.89 dBm at ss_hot, under the 14 dBm row. The AB secondary's halves at
2.055 nH (602e2c7) raised the ideal-supply point at ss_hot by 0.27 dB and
restored the row. The table gives the figures of ``signoff run
signoff/mahsplitgate.toml`` on 913abc3, whose circuits are those of 602e2c7.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB in the package, segmented
     - Ideal supplies
     - Cost of the package
     - OP1dB in the package, all AB
   * - tt
     - 16.24 dBm
     - 17.35 dBm
     - 1.11 dB
     - 12.84 dBm
   * - ss_hot
     - 14.30 dBm
     - 14.83 dBm
     - 0.53 dB
     - 10.35 dBm
   * - ss_cold
     - 15.25 dBm
     - 16.41 dBm
     - 1.16 dB
     - 12.56 dBm
   * - ff_cold
     - 17.30 dBm
     - 18.60 dBm
     - 1.30 dB
     - 14.86 dBm

To find where the package takes its share, scratch copies of the package
deck on 02784da shortened one group of wires at a time to 0.05 nH and ran
``signoff sim signoff/mahsplitgate.toml package`` at ss_hot (and tt for the
first two). Nothing else changed, and the copies were not kept.

.. list-table:: Segmented OP1dB in the package on 02784da, dBm
   :header-rows: 1

   * - Change in the scratch deck
     - ss_hot
     - tt
   * - none
     - 13.89
     - 15.90
   * - RFOUT and both VSS_rf wires at 0.05 nH
     - 13.94
     - 16.29
   * - VDD and both VSS_out wires at 0.05 nH
     - 13.75
     - 15.78
   * - VSS_drv, VSS_in and RFIN wires at 0.05 nH
     - 14.19
     - not run
   * - board feed of 0.01 ohm instead of 0.5 ohm
     - 14.05
     - not run

No group alone holds the cost. At ss_hot the input edge (the driver's ground
and the input balun's reference) takes about 0.3 dB and the board feed's DC
drop about 0.16 dB, while the output loop's wires matter only at tt. Shortening
the supply wires lowered the compression point by a further 0.1 dB, which
these runs do not explain. The next steps of the list
above still apply, with the input edge first: a third VSS_drv wire.

Longer wires
------------

With longer wires than the bench's own (1.3 nH on every pad, 2 nH on VDD,
neighbours coupled by 0.4, and 1 nH of ESL on the board capacitor), the bench
stopped on 1b4f62c at tt with a time step too small at 5 ns, on the 100 ps
supply step of its kick. On the wider row (the circuits of 602e2c7, on
2d19f2f) a scratch copy of ``benches/package_pins.spice`` with only those
values changed ran through at every corner with ``signoff sim
signoff/mahsplitgate.toml package``, with the kick, the integration and the
search as they are. The bench's own wire values stay as they are.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - OP1dB in the package, segmented (dBm)
     - 16.54
     - 14.50
     - 15.15
     - 17.08
   * - OP1dB in the package, all AB (dBm)
     - 13.18
     - 10.91
     - 12.71
     - 15.07
   * - common-mode ringing, segmented / all AB
     - 0.0205 / 0.0206
     - 0.0186 / 0.0187
     - 0.0179 / 0.0182
     - 0.0210 / 0.0226
   * - differential ringing, segmented / all AB
     - 0.00038 / 0.00024
     - 0.00047 / 0.00031
     - 0.00036 / 0.00023
     - 0.00030 / 0.00019
   * - strongest spur, segmented / all AB (dBc)
     - -69.9 / -86.0
     - -79.0 / -86.9
     - -75.7 / -84.8
     - -74.0 / -81.9

Every ringing ratio stays under 0.03, against the rows' 0.1, and every spur
under -69 dBc, against -40 dBc. With these wires the segmented amplifier
compresses 0.2 to 0.3 dB higher than with the bench's own at tt and ss_hot, and 0.1 to 0.2 dB lower at ss_cold and ff_cold.
