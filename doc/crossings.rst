Runs at the crossings of the ranges
===================================

The locked corners are typical, slow and cold at 1.08 V, and fast and hot at 1.32 V. The
specification's ranges also allow corners where the transistors and the supply, or the transistors
and the passives, sit at opposite ends. Each block's shortest bench was run there once, outside CI,
with the OTA extracted:

- slow and cold is the ss_1v08_m20 corner itself, judged in every CI run;
- fast and hot at 1.08 V, where leakage and speed meet the least headroom, is ``make crossings``
  (``signoff sim`` at ff_1v32_85 with ``--at vdd=1.08``);
- passives against transistors runs from ``crossings/passives.toml``, which includes
  ``signoff/piewake.toml`` and adds slow transistors with bcs resistors and capacitors at 1.08 V and
  -20 C (ss_rbcs_1v08_m20), and fast transistors with wcs resistors and capacitors at 1.32 V and 85 C
  (ff_rwcs_1v32_85).

========================= ============ ================= ================= ===============
row (bench)               limit        ss_rbcs_1v08_m20  ff_rwcs_1v32_85   ff_1v32_85 at
                                                                           1.08 V
========================= ============ ================= ================= ===============
quiescent_current (idle)  120 uA       33.3              71.2              70.1
power_down_current (idle) 2 uA         0.0033            0.548             0.485
gain (gain)               19.5 to 20.5 20.17             20.08             20.01
thd (thd)                 1 %          0.309             0.522             0.562
ota_slew (slew)           1.5 V/us     2.16              3.45              2.70
loop_stability (loop)     45 deg       62.3              60.5              61.2
adaptive_gain (adaptive)  0.9          0.799             0.829             0.757
bias_startup (startup)    50 us        0.267             0.161             0.101
wake_drift (drift)        20 mV                                            17.5
wake_settle (wake)        20 mV                                            0.77
wake_tone (wake)          1 %                                              0.023
========================= ============ ================= ================= ===============

Every row held at all three crossings, and every powered-down bench solved its operating point
there (``signoff sim`` of each bench on the sources of this table's commit). The fast and hot
crossing at 1.08 V first gave 1.03 V/us of falling slew on an earlier OTA, which led to shorter
diode loads (see the design notes).
