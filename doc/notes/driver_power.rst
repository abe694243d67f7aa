Driver power at back-off and compression
========================================

The driver is a neutralized cascode (CS 144u, CG 200u) that drives the
interstage primary as a current source. Its gain is its fundamental current
times the tank's resistance at the drains. With Q = 10 windings that
resistance is set by the primary's own loss resistance, which rises with
omega L, and by the gates' load stepped up through the turns ratio. A larger
primary therefore buys gain per milliamp, and the driver's mirror can be cut
by the same gain. The drains then swing further for the same gate swing,
which the driver's CG has to stand at 3.6 V.

Where the driver's power goes
-----------------------------

The ``modes`` bench compares both modes at the segmented OP1dB less 6 dB
(10.78 dBm at tt). Its per-point files hold only ``v(rfout)`` and
``i(vsupply)``, so the split below comes from a scratch copy of its deck that
reruns the two comparison points saving the driver's CS currents and the
output balun's currents. The stage's DC is the output balun's centre-tap
current, as in the sweep's loss budget, and the rest (bias, IREF and the
pins) is what remains of the supply.

.. list-table:: DC power at the comparison point at tt on 1b4f62c, mW
   :header-rows: 1

   * - Mode
     - Input
     - Total
     - Stage
     - Driver
     - Rest
   * - segmented
     - -12.96 dBm
     - 88.74
     - 68.92
     - 15.05
     - 4.76
   * - all-AB
     - -15.71 dBm
     - 99.22
     - 80.44
     - 14.03
     - 4.75

The driver and the rest draw about 20 mW in either mode. The driver draws
1 mW more in segmented mode, because that mode has 2.7 dB less gain and needs
more input for the same output. At the
comparison point the benefit moves by about 0.03 points per milliwatt taken
from both modes, so the driver's whole 15 mW is worth about 0.6 points.
The C segment's saving in the stage (11.5 mW) is the term that sets the
benefit.

At compression the driver's DC is set by its fundamental current, not by
its quiescent current. The CS pair idles at 2.0 mA a side at tt and 1.85 mA
at ss_hot (``sweep`` at -20 dBm on 1b4f62c). At -2 dBm, next to the ss_hot
compression point, it carries 4.23 mA a side with a fundamental of 6.25 mA, which is close
to class B. Only 5.28 mA of that fundamental reaches the drain, because the
rest charges the CS drain node (the CG's Cgs and its isolated well). The
drains then swing from 1.01 to 4.96 V on 3.0 V, with the CG at 0.48 V and the
CS at 0.53 V from drain to source at the current peak, so the driver is near
its voltage limit at ss_hot.

Attempts
--------

Each row changes 1b4f62c as it says, or the row it names. Rows marked "scratch" ran ``signoff sim
signoff/mahsplitgate.toml BENCH`` in a copy of the worktree with the change,
or a single tone point of a bench's deck with extra nodes saved. Primary
values are for each half, with the loss resistor and DC bypass scaled by the
rule of the balun deck, and "units" counts the driver's mirror fingers. The
stress figure is the driver's worst device at 3.6 V, which is its CG from
drain to source in every run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 24

   * - Change
     - S21 at ss_hot
     - OP1dB and PAE at ss_hot
     - Driver at compression, ss_hot
     - Driver stress, tt
     - Run and result
   * - none (1b4f62c)
     - 16.81 dB
     - 14.28 dBm, 19.02 %
     - 24.98 mW, 18.12 %
     - 3.22 V
     - ``sparam``, ``sweep``, ``stress`` on 1b4f62c; benefit 1.549 points
   * - primary 2.4 to 4.0 nH at 11 units, tuning retrimmed
     - 18.75 dB
     - 
     - 
     - 
     - scratch ``sparam``; the gain grows more slowly than omega L (1.4 dB
       for 3.4 nH, 1.9 dB for 4.0 nH)
   * - primary 3.4 nH, tuning 11.3 to 8.0 um, 9 units
     - 17.01 dB
     - 14.38 dBm, 19.52 %
     - 22.59 mW, 16.42 %
     - 3.46 V
     - scratch; benefit 1.62 points, driver 12.84 and 11.90 mW at the
       comparison point; over 3.4 V, not kept
   * - primary 3.2 nH, tuning 9.0 um, 9 units
     - 16.94 dB
     - 14.39 dBm, 19.42 %
     - 23.63 mW, 17.08 %
     - 3.53 V
     - scratch; the stress bench compressed 1 dB later, at -3 dBm; not kept
   * - primary 3.0 nH, tuning 9.5 um, 10 units
     - 17.25 dB
     - 14.29 dBm, 19.27 %
     - 23.44 mW, 17.16 %
     - 3.33 V
     - scratch; 3.33 V at the bench's -4 dBm, but 3.48 V at -3 dBm in a
       scratch point
   * - CG gate capacitors 0.5 to 0.29 pF, on the 3.4 nH row
     - 
     - 
     - 
     - 3.24 V
     - scratch points; 0.19 dB less output at -4 dBm at tt and 0.28 dB less
       at -2 dBm at ss_hot, because the moving gate costs the cascode current
   * - CG gate capacitors 0.5 to 0.38 pF, on the 3.0 nH row
     - 16.86 dB
     - 14.31 dBm, 19.19 %
     - 24.06 mW, 17.53 %
     - 3.39 V
     - ``sweep`` and ``stress`` on 00d0a8e; kept
   * - CG 200u to 160u, isolbox 29 to 23.2 um, on the kept row
     - 17.25 dB
     - 14.19 dBm, 19.30 %
     - 21.74 mW, 16.30 %
     - 
     - scratch; the driver draws 2.3 mW less at compression, but OP1dB
       falls, and with 9 units S21 falls to 16.71 dB; not kept
   * - neutralization capacitors 4.9 to 5.4 um (36 to 44 fF) and 9 units,
       on the kept row
     - 16.88 dB
     - 14.34 dBm, 19.23 %
     - 24.33 mW, 17.62 %
     - 3.43 V
     - scratch; with 10 units S21 at ss_hot reads 17.49 dB (18.38 dB at
       6.0 um), but at compression the driver draws more than on the kept
       row and the stage's C segment reaches 3.59 V at tt; not kept

A first scratch run of the 3.4 nH row also rescaled the output balun's
primary, because its edit matched both baluns' lines. It read an asymmetric
output and 4.24 V on CG2 at ff_cold, and was discarded.

The stress bench takes the first point 1 dB compressed in 1 dB steps, so a
change of gain moves its point by a whole step and the CG's peak by about
0.15 V. On the kept circuit the bench lands on -3 dBm at tt. A scratch point
at -2 dBm on the same deck puts 3.54 V on the CG, so a later change that
moves the amplifier's compression at 3.6 V one step up needs the CG's gate
share or the primary looked at again.

Result on the 450 um stage
--------------------------

On 00d0a8e the interstage primary halves were 3.0 nH (8.14 ohm, bypass
6.0 nH) with tuning capacitors of 9.5 um, the driver's mirror was 10 units (83 uA, about
1.8 mA a side at tt), and each CG gate capacitor was 16 um (0.38 pF), so the
gate follows about a fifth of the drain swing. The CS and CG sizes stayed.

.. list-table:: Figures on 00d0a8e
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - OP1dB (``sweep``)
     - 16.79 dBm
     - 14.31 dBm
     -
   * - PAE at OP1dB
     - 26.66 %
     - 19.19 %
     -
   * - PAE at 6 dB back-off
     - 13.67 %
     - 9.39 %
     -
   * - ``pdc_driver_mw`` at compression
     - 25.42 mW
     - 24.06 mW
     -
   * - ``driver_share_pct`` at compression
     - 14.29 %
     - 17.53 %
     -
   * - S21 (``sparam``)
     - 21.31 dB
     - 16.86 dB
     - 24.49 dB
   * - ``mu_min_band``
     - 1.082
     - 1.092
     - 1.075
   * - driver CG, drain to source and drain to gate at 3.6 V (``stress``)
     - 3.39 V, 2.77 V
     -
     - 3.06 V, 2.50 V
   * - driver CS, drain to source and drain to gate at 3.6 V
     - 2.68 V, 2.10 V
     -
     - 2.70 V, 2.13 V

``modes`` at tt gives a benefit of 1.59 points (1.549 on 1b4f62c), with the
segmented OP1dB at 16.79 dBm. At the comparison point (10.79 dBm) segmented
mode draws 87.70 mW, of which the driver takes 13.99 mW, and all-AB mode
98.22 mW with 13.04 mW in the driver. ``tone`` at tt reads 22.23 dB, with
the driver's own gain up from 13.57 to 14.44 dB and the AB interstage down
from -1.00 to -1.97 dB. ``balun`` at tt keeps every winding between 9.99 and
10.01 and the output balun's least loss at 1.149 dB. The stress bench's worst
signal device stays the stage's C segment (``xmc_p``, drain to gate), at
3.55 V at tt and 3.444 V at ff_cold (3.557 V and 3.43 V on 1b4f62c).

On 0e89eda, whose circuits are those of 00d0a8e, ``sweep`` reads 15.90 and
18.12 dBm of OP1dB with 26.57 and 31.11 % at OP1dB at ss_cold and ff_cold,
``sparam`` reads 23.28 dB at ss_cold with ``mu_min_band`` at 1.067, and at tt
``idle`` reads 10.56 to 11.19 mA over 20 samples, ``kick`` 0.009 of
common-mode ringing in both modes and ``enable`` 430 ns to settle.

Against 1b4f62c, each change moves these terms:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Change
     - Terms it moves
   * - primary 2.4 to 3.0 nH, tuning 11.3 to 9.5 um
     - The tank resistance rises by 25 %, which adds 0.9 dB of S21 at
       ss_hot. At the ss_hot compression point the drain amplitude rises from
       1.78 to 1.97 V, the CS and CG keep 0.45 and 0.38 V from drain to source
       at the current peak, and the CS pair's mean current falls from 4.23 to
       4.01 mA a side with the fundamental that the same gate swing needs.
   * - mirror 11 to 10 units
     - The CS pair idles at 1.84 mA a side at tt and 1.70 mA at ss_hot, 8 %
       under 1b4f62c. With the primary, this lowers the driver's DC at the
       comparison point by about 1 mW in both modes. It costs 0.5 dB of S21.
   * - CG gate capacitors 0.5 to 0.38 pF
     - The CG's peak from drain to source falls by about 0.1 V. S21 falls by
       0.4 dB, because a gate that moves with the drain lets part of the
       current into the CS drain node.

If the output stage's gate capacitance grows by 1.5 times at the same split,
its secondaries shrink to stay tuned, so the primary steps the gates down
further. A scratch check on a copy with the AB and C rows 1.5 times wider and
the secondaries at 1/1.3 of their inductance read 16.99 dB of S21 at ss_hot
with the 2.4 nH primary and 11 units, and 17.64 dB with the 3.0 nH primary and
10 units (without the CG capacitor change). The larger primary gains a little
more on the wider row (0.65 dB against 0.44 dB on today's row). A lower C-gate
amplitude lowers the drain swing that the CG has to stand, so the CG's gate
capacitors could go back to 0.5 pF and return their 0.4 dB, or the primary
could grow. The mirror's cost in gain (0.5 dB a unit at ss_hot) is the CS
pair's own and does not move with the gate load.

With the wider output stage
---------------------------

The output stage's row grew to 220 um and 430 um a side (see the note on
output at the slow corner), and its larger gates took more drive from the
driver at compression. On the merge of both changes (e44d32e), the stress
bench at ss_hot and 3.6 V compressed at -1 dBm and put 3.63 V from drain to
source on the driver's CG (``xdrv.xmcg_n``), over the 3.6 V row. Two changes
were tried against it, each with ``signoff sim signoff/mahsplitgate.toml
stress --corner ss_hot``, ``sparam --corner ss_hot`` and ``sweep --corner
tt,ss_hot``.

.. list-table::
   :header-rows: 1

   * - Change on e44d32e
     - Driver CG at ss_hot and 3.6 V
     - S21 at ss_hot
     - OP1dB, PAE at ss_hot
     - OP1dB, PAE at tt
   * - none
     - 3.63 V
     - 18.56 dB
     - 14.47 dBm, 18.46 %
     - 16.94 dBm, 25.27 %
   * - CG gate capacitors 0.38 to 0.29 pF (14 um)
     - 3.495 V
     - 18.08 dB
     - 14.42 dBm, 18.26 %
     - 16.96 dBm, 25.21 %
   * - primary back to 2.4 nH with 11.3 um tuning (44186f9)
     - 3.471 V, at 0 dBm of input
     - 17.68 dB
     - 14.56 dBm, 18.34 %
     - 17.06 dBm, 25.15 %

The 2.4 nH primary is kept, with the mirror at 10 units and the CG gate
capacitors at 0.38 pF. The larger primary raised the drain swing that the CG
has to stand, and the wider stage already gives S21 at ss_hot 0.2 dB over its
17.5 dB target without it. At the modes comparison point the driver draws
14.64 mW in segmented mode and 13.04 mW in all-AB mode on 44186f9.

Open items
----------

The driver alone could not close the benefit. All of its DC at the
comparison point is worth about 0.6 points, and only a small part of it can
go without the gain that ss_hot needs, so the rest came from the stage's
saving in segmented mode. On 00d0a8e S21 at ss_hot (16.86 dB) missed its
17.5 dB target, OP1dB at ss_hot (14.31 dBm) missed 14.8 dBm, PAE at OP1dB misses 28 % at tt and 20 % at
ss_hot, and the driver's share at ss_hot (17.53 %) stays over 15 %. At ss_hot
the driver is near its voltage limit at compression, so the tank resistance
can't rise much further on a 3.0 V supply. A smaller share needs less current
lost at the CS drain node or less power taken by the C gates. The neutralization
capacitors are the largest gain lever left in the driver (0.63 dB of S21 at
ss_hot for 5.4 um), but on this stage they raise the stress at tt, so they
wait for the stage's own revision.
