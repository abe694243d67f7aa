Model at every corner
=====================

Written by ``scripts/model_corners.py`` on commit c1e7ec6 from the model bench's tables in ``build/signoff/mahsplitgate/spec/model``, which ``make model-corners`` fills with ``signoff sim`` at each corner and ``signoff run`` fills under its own folder. Every figure on this page comes from the model. The back-off PAE is read at the given distance under each mode's own OP1dB.

.. list-table::
   :header-rows: 1

   * - corner
     - mode
     - OP1dB (dBm)
     - PAE 0 dB under (%)
     - PAE 2 dB under (%)
     - PAE 4 dB under (%)
     - PAE 6 dB under (%)
     - PAE 8 dB under (%)
     - PAE 10 dB under (%)
   * - tt
     - segmented
     - 16.84
     - 24.8
     - 21.0
     - 16.4
     - 12.3
     - 9.0
     - 6.4
   * - tt
     - all AB
     - 13.54
     - 16.5
     - 11.8
     - 8.1
     - 5.3
     - 3.5
     - 2.2
   * - ss_hot
     - segmented
     - 14.23
     - 17.0
     - 14.0
     - 10.7
     - 8.0
     - 5.8
     - 4.1
   * - ss_hot
     - all AB
     - 10.17
     - 9.5
     - 6.6
     - 4.4
     - 2.9
     - 1.8
     - 1.2
   * - ss_cold
     - segmented
     - 15.99
     - 24.7
     - 20.4
     - 15.8
     - 11.9
     - 8.7
     - 6.2
   * - ss_cold
     - all AB
     - 12.69
     - 15.7
     - 11.2
     - 7.6
     - 5.0
     - 3.2
     - 2.0
   * - ff_cold
     - segmented
     - 18.20
     - 29.4
     - 25.2
     - 19.7
     - 14.7
     - 10.7
     - 7.7
   * - ff_cold
     - all AB
     - 15.82
     - 22.5
     - 16.6
     - 11.6
     - 7.7
     - 5.0
     - 3.2

The OFDM-like signal here is 32 records of 32768 samples, seeds 1 to 32, against the model bench's one record, at 6 dB under the segmented OP1dB. The benefit is the segmented PAE over the all-AB PAE at that output power.

.. list-table::
   :header-rows: 1

   * - corner
     - benefit (points)
     - mean output (dBm)
     - least PAPR (dB)
     - lower ACLR (dBc)
     - upper ACLR (dBc)
     - PAE (%)
   * - tt
     - 1.92
     - 10.84
     - 7.98
     - -28.70
     - -28.70
     - 12.9
   * - ss_hot
     - 1.34
     - 8.23
     - 7.98
     - -26.23
     - -26.23
     - 8.4
   * - ss_cold
     - 2.02
     - 9.99
     - 7.98
     - -27.73
     - -27.73
     - 12.5
   * - ff_cold
     - 2.31
     - 12.20
     - 7.98
     - -29.66
     - -29.66
     - 15.5
