Phase margin of the C-segment bias loop
=======================================

The C-segment gate is set by a loop in pa_bias. The C replica compares its
current with one unit of the PMOS mirror at ``loop_out``, which carries the
compensation capacitor and the dominant pole. The follower copies
``loop_out`` onto ``c_gate``, which feeds the replica gate and, through the
select switch in segmented mode, the centre tap of the interstage balun's C
secondary with its 10 pF of decoupling. The loop bench opens the loop between
``loop_out`` and ``loop_in`` with a 0 V source and a current source, runs
both injections in each mode and combines them by Middlebrook's double
injection, so the break keeps the closed loop's operating point.

Cause
-----

After an RF burst, ``vg_c`` crossed its final value two to three times over
70 to 90 ns. The loop bench on the first version gave these figures
(``signoff sim signoff/mahsplitgate.toml loop``, one run at each corner):

========  =========================  ========================
corner    segmented: margin, unity   all AB: margin, unity
========  =========================  ========================
tt        50.1 degrees, 15.1 MHz     74.8 degrees, 24.2 MHz
ss_hot    54.6 degrees, 11.4 MHz     77.2 degrees, 18.0 MHz
ss_cold   51.9 degrees, 15.9 MHz     75.3 degrees, 26.2 MHz
ff_cold   46.2 degrees, 19.7 MHz     72.1 degrees, 31.9 MHz
========  =========================  ========================

Every corner meets 45 degrees, but segmented mode stays well below the
60 degree target. The second pole is the follower's output resistance in
series with the select switch, against the 10 pF of the centre tap. At tt
the follower's gm is 0.91 mS and the switch is 410 ohm (operating point of
the loop deck), which puts that pole near 11 MHz, inside the unity-gain
frequency. In all-AB
mode the select switch is open and ``c_gate`` carries only the replica gate,
so that mode has the higher margin. The margin is least at ff_cold, where the
replica's subthreshold gm is highest.

Fix
---

The follower and its tail run at 100 uA instead of 50 uA (both doubled in
width, so the follower keeps its current density and ``loop_out`` its level),
which raises the follower's gm to 1.82 mS at tt and the second pole to about
17 MHz. The compensation capacitor grows from 1.2 to
2.1 pF (37 by 37 um), which brings the unity-gain frequency down by about a
third. The extra 50 uA is drawn from VDD in every mode.

========  =========================  ========================
corner    segmented: margin, unity   all AB: margin, unity
========  =========================  ========================
tt        66.1 degrees, 11.9 MHz     82.2 degrees, 14.0 MHz
ss_hot    68.9 degrees, 8.9 MHz      83.4 degrees, 10.5 MHz
ss_cold   66.6 degrees, 12.7 MHz     82.4 degrees, 15.2 MHz
ff_cold   63.5 degrees, 15.7 MHz     80.8 degrees, 18.6 MHz
========  =========================  ========================

These come from ``signoff sim signoff/mahsplitgate.toml loop`` at each corner
on the changed pa_bias.

The response to a burst was checked in a scratch deck outside the
repository: the whole amplifier in segmented mode, a -4 dBm tone from 5 to
45 ns, and ``vg_c`` averaged over each RF cycle. The table gives the
successive peaks of its deviation from the final value after the burst.

========  =================================  ==============================
corner    first version                      changed loop
========  =================================  ==============================
tt        +31.7, -11.0, +1.7, -0.3 mV        +29.5, -5.1, +0.2 mV
ff_cold   +33.8, -18.1, +3.1, -0.7, +0.1 mV  +32.9, -9.3, +0.5 mV
========  =================================  ==============================

The first positive peak is the charge of the C gates released as the drive
stops, and the negative one is the loop letting go of the correction it
built up during the burst. After that the changed loop settles within 0.5 mV
without a further swing of note.

The larger capacitor takes longer to charge through its one mirror unit at
start-up. ``signoff sim signoff/mahsplitgate.toml enable --corner ss_hot``
now gives 550 ns of enable settling, against 392 ns before and a limit of
1000 ns.
