Class-C gate capacitance compresses the driver
==============================================

After the stack was fixed, the amplifier still compressed about 2 dB early.
Between -20 and -12 dBm of input the AB gate amplitude grew 2.3 dB less than
the input, while the output stage stayed linear against its own gate drive.

Cause
-----

The C segment's gate capacitance rises as it turns on. Through a coupling of
0.7 between the two interstage secondaries, that load detuned the AB
secondary and the primary, so the drive fell just as the C segment should
have taken over.

Fix
---

The two secondaries are placed on either side of the primary, with a
coupling of 0.3 between them, and the C secondary carries no tuning
capacitor, so it comes into tune as the C gates turn on. In a scratch sweep
with ideal bias sources, OP1dB moved from 13.5 to 16.8 dBm and PAE at
compression from 18.6 to 24.9 % at tt. The gain now expands by about 1.3 dB
before it compresses, which is the expected signature of the class-C segment.
