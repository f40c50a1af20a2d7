Mismatch spread
===============

``make mc`` runs the two mismatch rows with 300 samples each, against the 30 that CI runs, with the
OTA extracted. The figures below are its record: the rows of A from ``signoff sim
signoff/piewake.toml offset adaptive --samples 300`` on the sources of commit bb77c80, and the
offset row from ``signoff sim signoff/piewake.toml offset --samples 300`` on the sources of commit
1fcbb12, after the stack's bias changed. The OTA and its bias did not change between the two.

=============================== =========== ============== ======== ================ =======
row                             corner      range          sigma    judged as        limit
=============================== =========== ============== ======== ================ =======
output_offset (stretch)         tt_1v20_27  5.3 to 9.5     0.75     4.7 to 9.2 mV,   within
                                            mV             mV       3 sigma about    30 mV
                                                                    the mean
adaptive_gain_mismatch          tt_1v20_27  0.820 to 0.878 0.0100   worst sample     0.9
adaptive_gain_mismatch          ss_1v08_m20 0.788 to 0.853 0.0115   worst sample     0.9
adaptive_gain_mismatch          ff_1v32_85  0.796 to 0.830 0.0064   worst sample     0.9
=============================== =========== ============== ======== ================ =======

Every sample of A stays below 0.9. The worst is 0.878 at tt_1v20_27, where the spread's sigma is
0.010. The offset is measured from the divider's tap ``divref``, because ``ref`` now sits a few mV
below it on its filter. It is mostly systematic. Its mean of about 7.0 mV is the drop of the input
pair's gate current across the feedback stack less the drop of ``ref`` on its filter, and mismatch
adds 0.75 mV of sigma on top. Before the stack's bias changed, the stack dropped 28 mV at tt_1v20_27
and the mean was 21.6 mV with 1.39 mV of sigma.

``offset`` with 30 samples at ss_1v08_m20 (``signoff sim``, outside ``make mc``, on the sources of
bb77c80) gave a 3-sigma band of 8.4 to 16.0 mV. Before the options raised ngspice's iteration limit, 7 of those samples found no
operating point (Design notes, Supply rejection).
