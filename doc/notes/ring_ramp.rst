Isolated well forward-biased during the supply ramp
===================================================

The isolated p-wells of CG1 and CG2 sit on their sources (s1, s2) inside one
n-well ring, which pa_bias holds at 0.94 of VDD from a tap of 1.3 kohm over
20.8 kohm. In operation every well junction is reverse-biased. At ff_hot_low,
1 us into the ``idle`` bench, s2 sits 0.67 V under the ring.

At the crossed corner ff_hot_low (ff, 3.0 V, 85 C, worst-case passives) the
``idle`` bench stopped 17.41 ns into its 20 ns supply ramp with "timestep too
small" at CG1's gate (xdut.xout.g1_n). Trapezoidal integration, a 5 ps
maximum step and other ramp times were tried on the bench first. They are
listed in :doc:`../crossed_corners`.

Cause
-----

The ring tap has to charge the ring's decoupling capacitor in pa_output and
the four well junctions, so the ring trails a fast ramp. CG2's gate is
decoupled to VDD and follows the supply at once, and s2 follows a threshold
under it. CG2's p-well therefore comes up forward-biased against the ring in
every corner. When the run stopped, VDD was at 2.612 V, s2 at 2.066 V and
the ring at 1.770 V, 0.84 V under VDD against 0.18 V in operation.

The stop comes from the kit's isolbox model. The charge of its p-well
junction steps by about 1.3 fC where the forward bias crosses the point at
which ngspice changes the sidewall charge from the depletion formula to its
forward extension (fc times php, 0.2956 V at 85 C). Neither integration
method nor step size can cross a step in charge. In every stopped run whose
wells were saved, s2 stood 0.2956 V above the ring. A deck that drives one
isolbox alone from 0 to 0.6 V in 10 ns at 85 C draws a 2 mA spike in the
single 1 ps step at 0.2956 V. The size of the step matches the sidewall
capacitance times the difference between the forward coefficients (F1) of
the bottom and sidewall junctions, whose potentials and gradings differ.

The forward bias is a circuit fault apart from the model. With a 10 ns ramp
it reached 0.62 V at ff_hot_low, where the junction conducts, and the p-well
is then the emitter of the vertical pnp to the substrate, which the isolbox
model leaves out. gb1 lags too (0.28 V at the stop, fed by the 200 kohm hold
resistor until the mirror starts), and s1 floats between two devices that
are off. s1 stays under the ring all the way, so neither takes part.

Fix
---

A 10 pF MIM capacitor from VDD to the ring (``XCring_bypass`` in pa_bias,
82 by 82 um) bypasses the tap, so the ring follows the ramp. It carries no DC
current, so the quiescent current and the ring's level do not move.

The largest forward bias of s2 against the ring during a 20 ns ramp is given
below. The figures come from scratch copies of the ``idle`` run deck at each
corner, saving the wells and the ring over the first 60 ns, on the circuits
of 626a714 and then with the capacitor added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without the bypass
     - With the bypass
   * - tt
     - 0.164 V
     - none
   * - ss_hot
     - 0.199 V
     - none
   * - ss_cold
     - 0.128 V
     - none
   * - ff_cold
     - 0.123 V
     - none
   * - sf
     - 0.137 V
     - none
   * - fs
     - 0.192 V
     - none
   * - ss_cold_high
     - 0.109 V
     - none
   * - ff_hot_low
     - stops at 0.2956 V
     - none

Without the bypass a 10 ns ramp stopped the run at ff_hot_low, ss_hot and tt.
With it, a 10 ns ramp leaves 0.051 V at ff_hot_low and none at tt and ss_hot,
and a 5 ns ramp leaves 0.086 V at ff_hot_low and 0.004 V at tt. If you resize
the ring's decoupling or the well areas, repeat the 10 ns ramp at ff_hot_low
and check that s2 stays under the ring.

The bypass raises the large-signal gain a little. On the circuits of 95dc215,
``signoff sim -j 2 --samples 0 signoff/mahsplitgate.toml tone --corner
tt,ss_hot,ss_cold,ff_cold`` printed 22.91, 17.48, 24.3 and 26.76 dB, against
22.82, 17.45, 24.19 and 26.62 dB in the sign-off runs of 055970b. ``signoff
sim -j 1 --samples 0 signoff/mahsplitgate.toml modes --corner tt`` printed a
segmentation benefit of 2.078 points against 2.013. In the whole sign-off
run on c1e7ec6, which carries the bypass, PAE at compression reads 24.82 % at
tt and 17.31 % at ss_hot, against 24.46 % and 16.96 % on 055970b, and OP1dB
at ss_hot 14.23 dBm against 14.11 dBm.
