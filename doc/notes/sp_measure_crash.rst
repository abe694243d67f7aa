ngspice crash on measures of an sp analysis
===========================================

A deck that ran ``meas sp ...`` after ``sp`` stopped with a segmentation fault
and wrote nothing.

Fix
---

The S-parameter bench writes the S-parameters with ``wrdata`` and every
figure (S21, S11 and mu) is computed in Python with scikit-rf.
