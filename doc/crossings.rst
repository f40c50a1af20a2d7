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
quiescent_current (idle)  120 uA       33.7              71.7              70.6
power_down_current (idle) 2 uA         0.0033            0.549             0.485
gain (gain)               19.5 to 20.5 20.15             20.08             20.02
thd (thd)                 1 %          0.276             0.508             0.540
supply_rejection (psr)    40 dB        52.3              54.6              50.8
ota_slew (slew)           1.5 V/us     2.15              3.40              2.81
loop_stability (loop)     45 deg       61.4              61.3              62.0
adaptive_gain (adaptive)  0.9          0.799             0.829             0.756
bias_startup (startup)    50 us        0.268             0.161             0.101
wake_drift (drift)        20 mV                                            13.2
wake_settle (wake)        20 mV                                            2.63
wake_tone (wake)          1 %                                              0.053
========================= ============ ================= ================= ===============

Every row held at all three crossings, and every powered-down bench solved its operating point
there (``signoff sim`` of each bench on the sources of this table's commit). The fast and hot
crossing at 1.08 V first gave 1.03 V/us of falling slew on an earlier OTA, which led to shorter
diode loads (see the design notes).
