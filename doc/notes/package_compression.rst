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

Runs
----

The ideal-supply figures come from ``signoff sim signoff/mahsplitgate.toml
sweep --corner tt,ff_cold`` at commit 1579ddc, whose circuit is the same as
the later commits' with every ground pin at 0. The package figures come from
``signoff sim signoff/mahsplitgate.toml package --corner tt,ff_cold`` at the
commit named in each row. OP1dB in the package is the deck's compression
input plus the reference gain less 1 dB where the post did not run.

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

With one wire on each ground pad the segmented amplifier compressed 5.6 dB
(tt) and 9.1 dB (ff_cold) early. A scratch copy of the deck at ff_cold, with
one group of wires at a time, traced it to the ground wires of the driver and
of the output stage. The second harmonic of their currents bounces VSS_drv
and VSS_out apart, and the C segment's replica in pa_bias, which sits on
VSS_drv below threshold, rectifies that difference. Its loop then pulls the
C gates down, so the C segment never turns on and the gain expansion that
holds OP1dB is lost. A second wire on each of those pads lowers the bounce
and brings the C bias back close to its ideal-supply level.

Figures at the compression point
--------------------------------

The post of the run at e10b938 stopped at the settling check of the first
segmented point past compression (-4 dBm at tt, where the output still fell
0.20 dB over 45 cycles, and -4 dBm at ff_cold, 0.13 dB), so it printed only
the segmented ringing and idle figures. The rest of this table is read from
the same run's records with the post's own functions, without the settling
check. Every all-AB record settled, and neither segmented spur tone did.

.. list-table::
   :header-rows: 1

   * - Figure, package at e10b938
     - tt, segmented
     - tt, all-AB
     - ff_cold, segmented
     - ff_cold, all-AB
   * - compression input (dBm)
     - -3.25
     - -12.55
     - -5.70
     - -13.74
   * - ideal-supply compression input (dBm)
     - -1.46
     - not run
     - -4.05
     - not run
   * - OP1dB in the package, against the ideal sweep (dBm)
     - 15.28 / 16.78
     - 12.17
     - 16.40 / 18.19
     - 14.06
   * - 2.5 GHz on the VDD pin at compression (mV)
     - 32
     - 27
     - 40
     - 33
   * - 2.5 GHz on VSS_out / VSS_rf (mV)
     - 30 / 104
     - 27 / 73
     - 39 / 119
     - 32 / 91
   * - strongest line off the harmonics (dBc)
     - -58.3 (2.575 GHz)
     - -78.5
     - -59.8 (2.575 GHz)
     - -73.4
   * - common-mode / differential ringing
     - 0.0047 / 2.1e-4
     - 0.0039 / 1.2e-4
     - 0.0043 / 1.5e-4
     - 0.0045 / 1.2e-4
   * - RF left after the supply ramp (mV)
     - 0.0067
     - 0.0051
     - 0.0005
     - 0.0005
   * - supply current after the ramp (mA)
     - 13.57
     - 29.55
     - 14.42
     - 30.96

The ripple on the VDD pin at compression is now 27 to 40 mV, against the
0.29 to 0.37 V that a shared VSS_out return gave, because the load current no
longer flows in VSS_out. Every ringing, idle and spur figure meets its row.
The all-AB OP1dB misses the 14 dBm row at tt, as it would with an ideal
supply, where the model puts it at 13.54 dBm.

Why the package still costs more than 0.5 dB
--------------------------------------------

The segmented amplifier compresses 1.5 dB (tt) and 1.8 dB (ff_cold) earlier
in the package than with an ideal supply, against a target of 0.5 dB. The
search records at tt show two parts. The reference gain is 0.3 dB higher in
the package (19.53 dB at -20 dBm against 19.23 dB), which moves the 1 dB
point to a lower output. Near compression the package then gives 0.9 to
1.0 dB less gain at the same input (19.10 against 19.96 dB at -4 dBm, 18.34
against 19.33 dB at -3 dBm). At ff_cold the gain falls behind from -16 dBm on
(24.27 against 25.12 dB at -12 dBm), so the C segment's expansion is still
short. The segmented tone at compression has not settled within 60 ns and
carries lines 75 MHz either side of the tone, which points at the C loop
still being pushed by the ground bounce.

What would close it, in order of what to try next:

#. A 2.5 GHz board capacitor at the VDD landing (for example 10 pF with
   0.4 nH of ESL) and a second VDD wire, to take the remaining second
   harmonic off VDD, VSS_out and VSS_drv.
#. Three wires on VSS_drv, or pa_bias's ground on a pad of its own beside
   VSS_out, so that the C replica sees the stage's ground.
#. Longer search records past 0.3 dB of compression (90 ns), so that the
   segmented points pass the settling check and the post prints both rows.
