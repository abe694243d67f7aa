All-AB operating point at tt
============================

After the driver, the output stage and the segments' bias were merged, the
``sparam`` bench stopped at tt in its second analysis, the one in all-AB
mode. ngspice reported that dynamic and true gmin stepping and source
stepping had all failed, then "Transient op failed, timestep too small",
with the trouble at the well diode of the driver's cascode
(``xdut.xdrv.xiso_p``). Segmented mode at the same corner, and both modes at
ss_hot, ss_cold and ff_cold, converged.

Cause
-----

The operating point is a numerical failure, not a missing DC path: a scratch
copy of the deck with ``op`` alone found the same levels in segmented mode,
and the transient benches (``tone``, ``sweep``, ``idle``), which start from a
supply ramp or a transient operating point, settle in both modes. The
isolated wells of the driver hang on reverse-biased junctions whose
conductance is near gmin, and the homotopies of ngspice do not find the all-AB
solution from there.

Fix
---

Every node is shunted to ground by 1 Tohm through the ``rshunt`` option in
``signoff/mahsplitgate.toml``. A scratch copy of the failing deck with the
option converged in all-AB mode at tt. At 3.6 V each shunt draws under 4 pA,
which moves no figure the benches print.
