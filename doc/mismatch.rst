Mismatch spread
===============

``make mc`` runs the two mismatch rows with 300 samples each, against the 30 that CI runs, with the
OTA extracted. The figures below are its record (``signoff sim signoff/piewake.toml offset adaptive
--samples 300`` on the sources of this file's commit).

=============================== =========== ============== ======== ================ =======
row                             corner      range          sigma    judged as        limit
=============================== =========== ============== ======== ================ =======
output_offset (stretch)         tt_1v20_27  20.2 to 28.7   1.39     28.8 mV, 3 sigma within
                                            mV             mV       about the mean   30 mV
adaptive_gain_mismatch          tt_1v20_27  0.819 to 0.875 0.0106   worst sample     0.9
adaptive_gain_mismatch          ss_1v08_m20 0.786 to 0.851 0.0112   worst sample     0.9
adaptive_gain_mismatch          ff_1v32_85  0.794 to 0.832 0.0069   worst sample     0.9
=============================== =========== ============== ======== ================ =======

Every sample of A stays below 0.9. The worst is 0.875 at tt_1v20_27, where the spread's sigma is
0.011. The offset is mostly systematic. Its mean of about 24.6 mV is the drop of the input
pair's gate current across the feedback stack (see the drift notes), and mismatch adds 1.4 mV of
sigma on top.
