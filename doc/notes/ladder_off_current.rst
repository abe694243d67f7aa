Bias ladders drawing current in power-down
==========================================

The first ``enable`` run read 1.2 to 1.8 mA from VDD with EN low, against the
project's limit of 10 uA.

Cause
-----

The resistor ladders that bias the cascode gates and the isolated-well rings
of the driver and the output stage ran from VDD to VSS whatever EN was.

Fix
---

Both ladders now return through ``bias_return``, which an 80 um NMOS in
pa_powerdown connects to VSS only while EN is high. With EN low the ladders
float up to VDD, so the cascode gates sit at VDD while the common-source
gates are clamped to VSS, and no current flows. The same bench then read
under 1 nA at ff_cold.
