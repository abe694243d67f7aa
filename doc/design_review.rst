Design review
=============

The plan was broken against concrete cases before the circuits were drawn,
and a second reading of the plan added two more cases. Each line below gives
the failing case, how much it matters, what was changed, and the bench or
test that now shows it. Bench names are those of ``signoff/mahsplitgate.toml``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A 3 mA AB segment of 83 um gives 12 to 14 mS, so the CS gates need
       1.6 to 2.4 V of swing at compression and the C gate sees 3.3 to 3.9 V
       from gate to drain at 3.6 V.
     - high
     - CS of 150 um (AB) and 300 um (C) a side at 25 uA/um in the AB segment.
     - ``tone`` prints ``gm_ab_ms``; ``sweep`` prints the gate amplitudes at
       OP1dB; ``stress`` scans every CS terminal pair at 3.6 V.
   * - The gain budget summed to 16.5 dB, and fixed mirror currents lose
       about 1.3 dB a stage at 85 C.
     - high
     - Typical gain of 21 dB or more so that ss_hot keeps margin.
     - ``sparam`` and ``tone`` at every corner; ``tone`` prints each block's
       voltage gain.
   * - The 1.0 V stack knee was a 27 C figure and grows 1.3 to 1.4 times at
       85 C, which puts OP1dB at 13.9 to 14.8 dBm at ss_hot.
     - high
     - CG1 and CG2 are 600 um each, four times the AB segment, and their gate
       taps were raised so the CS stays out of triode at the current peak.
     - ``sweep`` at ss_hot prints OP1dB and the gate swing.
   * - With rings tied to their own drains, CG2's ring sits up to 6.2 V above
       the substrate, and a scan of MOS, MIM and resistors alone misses it.
     - high
     - Every isolated well has an isolbox in the schematic, all rings sit at
       0.9 VDD on a decoupled ladder tap, and CG2 takes the largest share of
       the swing.
     - ``stress`` scans MOS, MIM, resistors and isolboxes; a pytest shows the
       scan covers every device type.
   * - A C gate fed through a coupling capacitor and a bias resistor settles
       over 27 to 55 cycles, and a two-cycle settling test accepts it.
     - high
     - Segment gates take bias from the interstage centre taps (10 pF each),
       CG gates from ladders of about 1 kohm, and settling compares windows
       45 cycles apart.
     - pytest on a tone drifting 0.4 dB with a 45-cycle time constant; every
       sweep point must pass the same settling check.
   * - A Q = 10 series resistor in the output balun carries the drain current
       and drops the drains 0.1 to 0.23 V.
     - medium
     - The loss resistor of each winding is bypassed at DC by a parallel
       inductor, so the DC drop is zero.
     - ``sweep`` prints ``drain_drop_mv``, a project row of at most 50 mV.
   * - The C segment detunes the interstage in all-AB mode, so comparing each
       mode at its own back-off point swings the result by more than 2
       points.
     - medium
     - The benefit is taken at one output power, the segmented OP1dB less
       6 dB, and the interstage is tuned for segmented mode.
     - pytest with identical PAE curves 1.5 dB apart in OP1dB gives 0 points;
       ``modes`` prints OP1dB in both modes and ``sparam`` prints S21 in
       both.
   * - A series switch that opens IREF in power-down leaves the bench current
       no path and drives the pin above VDD.
     - medium
     - Power-down steers IREF to VSS and clamps the three gate nodes.
     - ``enable`` rows ``off_current``, ``gates_off``, ``iref_pin`` and
       ``enable_settling``.
   * - A model bench compared at all four corners, with fault reruns
       uncounted, overruns the CI time.
     - medium
     - The model compares with the transistors at typical only.
     - ``model`` bench: the whole-amplifier staircase and ``p1db_error_db``
       run at tt only, and the other corners take the block tables alone.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Cross-coupled capacitors add to Cgd in common mode, and a common-mode
       oscillation cancels at RFIN and RFOUT, so neither mu nor the tone
       benches would see it.
     - high
     - No oscillation was found. A kick bench steps the supply, pulses the
       input and steps IREF in both MODE states, and the idle bench reports
       any RF left at the inner nodes after a supply ramp.
     - ``kick`` rows ``ringing_cm_*`` and ``ringing_dm_*``; ``idle`` row
       ``idle_no_rf``.
   * - A shunt resistor that sets Q = 10 leaves the series resistance of the
       windings near zero, so the output balun reads about 0.65 dB of loss
       where real windings give 0.9 dB or more.
     - medium
     - Each whole winding carries the series resistance of Q = 10 at
       2.5 GHz, split over its halves, bypassed at DC by an inductor of twice
       each half's value.
     - ``balun`` rows ``winding_q_*`` hold every winding's Q at 9.5 to 10.5,
       and ``balun_least_loss`` holds the output balun's loss at its maximum
       available gain at 0.87 dB or more.

Changes since the review
------------------------

Two changes reach beyond a single block, and were checked against the same
kind of cases.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The cascode bias ladders of the driver and the output stage drew
       1.2 to 1.8 mA from VDD with EN low.
     - medium
     - pa_driver and pa_output gained a ``bias_return`` port, which
       pa_powerdown connects to VSS only while EN is high. With EN low the
       cascode gates float to VDD while the CS gates are held at VSS, so no
       device conducts.
     - ``enable`` row ``off_current``.
   * - With IREF gone, the bias generator's C loop kept about 600 uA flowing
       into the vg_c clamp, and the power-down operating point at ss_cold did
       not converge.
     - medium
     - pa_bias senses the IREF pin and shuts its mirror and empties the C
       loop when the reference stops.
     - ``enable`` rows ``off_current`` and ``gates_off`` at every corner.

Review of the first circuit
---------------------------

The first whole amplifier was measured again with decks written outside the
project. Each finding below is covered by a bench of the project now.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - OP1dB was 12.41 dBm and its PAE 14.9 % at ss_hot, because the stack
       ran in triode at the current peak with its cascode gates at fixed
       fractions of VDD.
     - high
     - The cascode gates come from replicas that track threshold (gb1 from a
       replica at the peak current density and a PMOS level shift, gb2 from a
       second replica fed from VDD), CG1 and CG2 are 600 um in 10 um fingers,
       and the output load line is 170 ohm. The attempts are recorded in
       :doc:`notes/slow_corner_compression`.
     - ``sweep`` at every corner, which also prints the least Vds of each
       stacked device while it carries more than half its peak current
       (``knee_cs_v``, ``knee_cg1_v``, ``knee_cg2_v``).
   * - The C-segment bias loop had no stability check and rang for two to
       three crossings after an RF burst.
     - medium
     - The follower and its tail run at twice the current and the
       compensation capacitor is 2.1 pF, which raises the phase margin to
       63 degrees or more (:doc:`notes/c_loop_margin`). The ``idle`` bench
       stands for the loop's start-up, because it ramps the supply and the
       reference from zero and requires the supply current to settle.
     - ``loop`` rows ``loop_margin_segmented`` and ``loop_margin_all_ab`` at
       every corner; ``idle`` for start-up.
   * - ``modes`` failed at ss_cold and ff_cold, because the all-AB sweep began
       above its own back-off point and the post stopped before it printed
       the benefit.
     - medium
     - The all-AB sweep starts low enough to reach 10 dB under its own
       OP1dB, and the benefit is printed first.
     - ``modes``, one run at every corner recorded in
       :doc:`notes/segmentation_benefit`.
   * - The datasheet gave the C-segment bias as 0.05 uA/um, where pa_bias
       sets 0.025 uA/um.
     - low
     - The datasheet now gives 0.025 uA/um, as the comment in pa_bias does.
     - Reading of both documents.
   * - With bond-wire inductance on the supply and ground pins, the amplifier
       oscillated near 2.4 GHz in all-AB mode and, under drive, at ff_cold
       in segmented mode.
     - high
     - See :doc:`notes/package_oscillation`.
     - ``package`` rows at every corner in both modes.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A CG2 gate that scales with VDD sits near 2.3 V at ss_hot and puts
       the stack back in triode.
     - high
     - gb2 is the tracking level plus a share of VDD from its feed
       resistor, 2.95 V at ss_hot and 3.16 V at tt.
     - ``sweep`` prints the stack's knees at ss_hot.
   * - At ff_cold and 3.6 V the tracking levels fall and CG2 takes more of
       the drain swing.
     - high
     - The feed from VDD lifts gb2 to 3.35 V at ff_cold, so CG2 keeps its
       share. No pair of the stack reaches 3.6 V at any corner at 3.6 V; the
       AB tuning capacitor, which saw 3.85 V across the pair at ss_hot, now
       returns each side to the centre tap.
     - ``stress`` at every corner on the extracted stage, worst device and
       pair printed.
   * - A tracking gate on the driver's cascode would put 3.6 V from its drain
       to its gate.
     - high
     - The driver's cascode gate stays on its decoupled divider at 0.7 VDD.
     - ``stress`` names the driver's devices and pairs.
   * - A merged extraction that matches nets by name drops the stack's inner
       nodes.
     - medium
     - Magic extracts the whole stage. The only change made to its netlist
       merges parallel fingers with the same four nodes into one device, which
       keeps every net and capacitor but not the fingers' gate resistance,
       which the kit model counts once a device, and signoff checks that the
       result matches the schematic and holds Magic's capacitance. Every inner
       node is labelled, and ``make extract`` fails on a floating well node.
     - ``lvs`` and ``pex`` of ``signoff/pa_output.toml``; ``stage`` and every
       bench of ``signoff/mahsplitgate.toml`` on the extracted stage.
   * - Replicas, gate feeds and the C loop draw more reference current than
       planned.
     - medium
     - The ladders and cascode references draw 0.97 mA at tt (driver ladder
       0.65 mA, gb1 branch 0.1 mA, gb2 branch 0.07 mA, ring divider 0.15
       mA), against 1.45 mA for the first cut's two ladders.
     - ``idle`` prints the quiescent current.

Review of the revision for efficiency
-------------------------------------

The plan was revised once the baluns were held to Q = 10 on every whole
winding, and read again against its own figures and the measurements it
quotes.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The current lost at s2 follows 1 / sqrt(1 + t^2) with
       t = omega C_s2 k_s2 R_side, whatever the drive. At 1.3 pF, k_s2 of
       0.52 and 170 ohm the ratio is 0.74, and the swing shares alone reach
       only 0.79, so the stage stops near 40 % of drain efficiency.
     - high
     - CG1 sits on the substrate with its body at VSS, and CG1 and CG2 are
       400 um, which takes CG1's well and a third of each Cgs off s1 and s2
       (:doc:`notes/stage_efficiency`).
     - ``sweep`` prints ``stage_efficiency_pct``, ``inner_current_ratio`` and
       ``c_s2_k_s2_pf`` at OP1dB at every corner.
   * - The gain targets assume a spread of 3.5 dB from tt to ss_hot, but the
       baluns of Q 10 gave 5.0 dB, 3.9 dB of it from temperature.
     - high
     - Most of the spread sits in the stack, whose CG devices run at the AB
       segment's quiescent current, not in the driver
       (:doc:`notes/gain_spread`). The narrower CG devices take most of it
       back. A bias of constant gm from a kit resistor was not built,
       because the slow corners take the worst-case resistors.
     - ``sparam`` and ``tone`` at every corner; :doc:`notes/gain_spread`
       records the spread of each attempt.
   * - The output balun's secondary returned the load current through a
       ground wire that the output stage shares, which puts j53 ohm in
       series with the load and closes a loop back to the source.
     - high
     - The secondary returns through its own pin, VSS_rf, bonded beside
       RFOUT with two ground wires, and the input pair sits at the other
       edge (:doc:`notes/package_compression`).
     - ``package`` prints ``op1db_segmented_dbm`` and ``op1db_all_ab_dbm``
       in the package at every corner; rows ``package_op1db_segmented`` and
       ``package_op1db_all_ab``.
   * - A driver held to 10 % of the DC power at compression has less than
       its own quiescent current and could not drive the stage's gates.
     - medium
     - The driver is budgeted at 15 % or less of the DC power at
       compression.
     - ``sweep`` prints ``driver_share_pct`` at every corner.

Held-out review on baluns of Q 10
---------------------------------

Decks kept outside the project measured the stage on baluns of Q 10 and
found the cases below. Each was reproduced with the project's own benches
before any change was made against it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Each centre-tapped winding was two halves of Q = 10 coupled by 0.7,
       so the whole winding had Q = 17 and the output balun lost 0.81 dB,
       under the 0.87 dB floor of windings with Q = 10.
     - high
     - Q = 10 on every whole winding, couplings at or under 0.8, each with
       its physical reason (:doc:`notes/balun_q`).
     - ``balun`` rows ``winding_q_*`` (9.5 to 10.5) and
       ``balun_least_loss`` (0.87 dB or more).
   * - The PAE curve saturates near its compression value, so bias alone
       cannot close the PAE rows, and nothing showed where the DC power went.
     - high
     - The sweep prints a loss budget at OP1dB, and every change for
       efficiency names the term it moved.
     - ``sweep`` budget figures; :doc:`notes/balun_q`,
       :doc:`notes/stage_efficiency` and the other efficiency notes.
   * - The package bench's tone case ran 2 to 7 dB under compression from a
       stale table of inputs, and at the true input the package cost 0.8 to
       1.9 dB with the load current returning through VSS_out.
     - high
     - The package bench searches for its own compression point in both
       modes, and the output balun returns through VSS_rf.
     - ``package`` rows ``package_op1db_segmented`` and
       ``package_op1db_all_ab``; :doc:`notes/package_compression`.
   * - Devices whose voltage moves with the signal had little margin at
       3.6 V, and the stress row read 3.6 V at every corner from devices
       across the supply, which hid them.
     - medium
     - The stress bench also prints the largest voltage of a pair that
       moves by more than 100 mV, with its device and pair.
     - ``stress`` row ``device_voltage_signal`` (3.45 V or less).
   * - The least mu sat at 10 GHz, where any network tends to 1, and
       nothing printed mu where the amplifier has gain.
     - medium
     - ``sparam`` also prints the least mu from 0.5 to 6 GHz.
     - ``sparam`` row ``stability_band`` (1.05 or more).
   * - ``make sweep`` and ``make bench`` failed on a fresh clone, because
       only ``make check`` ran the extraction.
     - medium
     - Both targets build the GDS and the extraction first, as a file
       target that reruns only when the layout or its scripts change.
     - ``make sweep`` on a fresh clone.
   * - ``.ci/run`` took 33 minutes, over the 30 that CI aims at.
     - low
     - See the CI time in the README's results section.
     - The CI run that writes the README's results.
   * - The extracted stage has four nets that no device terminal reaches,
       coupled to g1_n, g2_n, gb1 and gb2.
     - low
     - They are not loose metal. Each is the poly body of an rppd gate feed
       resistor, which Magic extracts as a node of its own and couples to
       its neighbours by about 1 fF. They stay, and are named here.
     - The extracted netlist of ``make extract``.

Review of the revision for output at the slow corner
----------------------------------------------------

The plan was revised for output at ss_hot, so that the AB segment's current
could be set for the segmentation benefit, and read again against its own
budgets with the measured figures it quotes.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A higher load (about 185 ohm) for output at ss_hot raises t from
       0.77 to 0.94 with the measured C_s2 k_s2, so the drain current falls
       and the drain power rises only 0.13 dB, while CS and CG1 sink further
       into triode.
     - high
     - The load stays at 150 to 160 ohm. The output came from a wider CS
       row at the same split instead (:doc:`notes/slow_corner_output`).
     - ``sweep`` at ss_hot prints ``load_ohm``, ``inner_current_ratio``,
       ``c_s2_k_s2_pf`` and the knees at OP1dB.
   * - At tt the drains are held at their swing, so a higher load lowers the
       in-phase current and the stage's efficiency, and PAE at compression
       falls under the 25 % row.
     - high
     - No load change was made. PAE at compression at tt is held by its row.
     - ``sweep`` at tt, row ``pae_p1db_typical``.
   * - A later C onset lowers the C gate's trough and raises its
       drain-to-gate voltage, while the 3.45 V row needs the trough higher.
     - high
     - The row is 1.47 times wider (220 um and 430 um a side), and the C
       secondary's halves fell from 2.55 to 1.785 nH, so the C gate swings
       about 1.2 V instead of 1.55 V. The C segment's drain-to-gate peak at
       ss_hot and 3.6 V fell from 3.58 to 3.28 V, and the driver's CG
       is now the worst signal device.
     - ``stress`` at every corner at 3.6 V prints ``vmax_signal_v`` with its
       device and pair, ``s1_peak_v`` and ``c_gate_trough_v``; ``modes``
       prints ``c_share_segmented_pct``.
   * - Cutting the driver from about 8 to 5 mA for the benefit costs about
       2 dB of gain at ss_hot, and 20 mW between the modes gives 2.5
       points, not 3.
     - high
     - The driver's mirror fell by one unit only (10 units), and a larger
       interstage primary was tried and dropped for the driver's device
       voltage (:doc:`notes/driver_power`). The benefit came from the stage:
       the difference between the modes rose from 10 to 19 mW.
     - ``modes`` prints the DC power of the stage, the driver and the bias
       in both modes at the comparison point; ``sparam`` at ss_hot.
   * - The CPU budget of CI assumed 90 % occupancy of 8 cores, and three
       benches ran longer than the 15 minutes a run.
     - medium
     - Not changed in this revision. The bench budget of 150 CPU minutes is
       the subject of the work on CI time.
     - CI's wall time in the README.

Measurements on the revised amplifier at ss_hot
-----------------------------------------------

These cases were measured on the amplifier with Q-10 baluns before the
wider row. Each was reproduced with the project's own benches first (the
sweep at ss_hot gave the same 14.28 dBm, 19.02 % and knees).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - OP1dB, S21 and PAE at compression at ss_hot sat 0.28 dB, 0.81 dB and
       1.0 point over their rows.
     - high
     - The wider row gives more current at the same s1, and the AB
       secondary's halves set the trade between the reference gain and the
       compression point. OP1dB at ss_hot is 14.83 dBm, S21 17.0 dB and PAE
       at compression 18.64 %.
     - ``sweep`` and ``sparam`` at ss_hot; the attempts in
       :doc:`notes/slow_corner_output`.
   * - The stage ran out of current at ss_hot: CS and CG1 at 0.30 and
       0.17 V at the current peak, and only 22.0 of the segments' 27.8 mA
       reached the drains.
     - high
     - The segment current at the ss_hot compression point rose to 32.5 mA
       and the drain current to 23.8 mA. The wider CG devices added
       capacitance at s1 and s2, so the inner ratio fell to 0.732, and CG1
       stays at 0.16 V.
     - ``sweep`` prints the knees and the loss budget at OP1dB.
   * - The segmentation benefit was 1.55 points at tt, 1.05 at ss_hot and
       1.80 at ff_cold, with the C segment conducting 15 dB under
       compression.
     - high
     - The AB segment runs 3.85 mA a side in the wider row and the C gate
       swings less, so the C share at the comparison point fell from 39 to
       29 % and the benefit at tt rose to 2.20 points.
     - ``modes`` at tt, row ``segmentation_benefit``; ``make modes-corners``
       for the other corners (:doc:`notes/segmentation_benefit`).
   * - The C segment's drain-to-gate voltage reached 3.577 V at ss_hot and
       3.6 V, over the 3.45 V row.
     - high
     - Lower C gate amplitude, as in the review line above.
     - ``stress`` row ``device_voltage_signal``.
   * - In the package the amplifier compressed 0.24 to 0.95 dB lower than on
       an ideal supply, against a budget of 0.5 dB.
     - medium
     - The package row at ss_hot is held by the higher ideal-supply
       compression point (14.30 dBm in the package). The cost of the package
       grew to 0.53 to 1.30 dB with the wider row, and its parts are
       measured in :doc:`notes/package_compression`.
     - ``package`` rows ``package_op1db_segmented`` and
       ``package_op1db_all_ab``; :doc:`notes/package_compression`.
   * - balance_ab read 4.87 % at tt, 7 of 20 samples over 3 %.
     - medium
     - The AB segment is 220 um a side, which lowers the threshold mismatch
       by the root of its area: 4.07 %, 4 of 20 samples over 3 %. The row
       stays open.
     - ``balance`` at tt over 20 samples, row ``balance_ab``.

CI time, the model fault and the package on other wires
-------------------------------------------------------

These cases were measured on 1b4f62c, before the wider row. Each was run
again on the circuits that the wider row left.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - ``.ci/run`` took 45 min 25 s on a clean clone, about 240 CPU
       minutes, over the 30 minutes that CI aims at.
     - medium
     - Every bench now prints the CPU time of its run (``cpu_s``). On this
       machine the clean-clone run of a68b1c8 took 14 min 5 s with 74 CPU
       minutes, on the same power points, record lengths and samples, so no
       bench was shortened.
     - The CI section of the README, with the table of ``make cpu-table``
       from the clean-clone run.
   * - Under the planted MODE select fault the model bench's stage staircase
       stopped at 196 ns with a time step too small, so the fault gave no
       value.
     - medium
     - On the wider row the staircase runs through under the fault, and the
       model's back-off PAE falls to 4.88 %, under its 9 % row.
     - ``signoff run signoff/mahsplitgate.toml``, fault
       ``mode_select_swapped`` caught by ``model_pae_backoff_typical``.
   * - The package bench with 1.3 nH wires, 2 nH on VDD, a coupling of 0.4
       and 1 nH of board capacitor ESL stopped at tt during its supply kick.
     - low
     - On the wider row the bench runs through with those values without a
       change to its integration, and no kick was softened. The run is
       recorded in :doc:`notes/package_compression`.
     - A scratch copy of the package deck with those values, outside CI.
