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
  (ff_rwcs_1v32_85);
- fast and cold runs from ``crossings/fast_cold.toml``, which adds the ff process at 1.32 V and -20 C
  (ff_1v32_m20). It is not one of the three crossings that the specification names, and was added
  when the fast process below 85 C showed a THD and a drift problem (design notes, Pseudo-resistors
  over the corners).

========================= ============ ================= ================= =============== ============
row (bench)               limit        ss_rbcs_1v08_m20  ff_rwcs_1v32_85   ff_1v32_85 at   ff_1v32_m20
                                                                           1.08 V
========================= ============ ================= ================= =============== ============
quiescent_current (idle)  120 uA       33.7              71.7              70.6            47.8
power_down_current (idle) 2 uA         0.0033            0.548             0.485           0.078
gain (gain)               19.5 to 20.5 20.17             20.05             19.99           20.19
thd (thd)                 1 %          0.140             0.442             0.520           0.429
supply_rejection (psr)    40 dB        52.1              54.5              50.7            48.5
ota_slew (slew)           1.5 V/us     2.17              3.40              2.83            4.33
loop_stability (loop)     45 deg       61.7              61.0              61.8            62.6
adaptive_gain (adaptive)  0.9          0.799             0.829             0.756           0.892
bias_startup (startup)    50 us        0.268             0.161             0.101           0.153
wake_drift (drift)        20 mV        4.72              7.13              7.58            11.3
wake_settle (wake)        20 mV                                            7.64            2.07
wake_tone (wake)          1 %                                              0.204           0.085
========================= ============ ================= ================= =============== ============

Every row held at all four crossings, and every powered-down bench solved its operating point
there (``signoff sim`` of each bench, outside CI, on the sources of this table's commit with the
OTA extracted). The subtractor gain A at the fast and cold crossing, 0.892, is the closest any
figure comes to its limit there. The fast and hot crossing at 1.08 V first gave 1.03 V/us of
falling slew on an earlier OTA, which led to shorter diode loads (see the design notes). Before the
gate elements at ``in`` were narrowed and lifted at wake, the drift at ff_1v32_m20 was 32.4 mV, and
the first version of the new stack bias gave 2.17% THD there.

The table above predates the second gain range and the shorter input pair.

Drift on the fast process with a 1.08 V supply
----------------------------------------------

The thinnest margin found inside the ranges was the drift on the ff process at 1.08 V and 27 C,
19.6 mV in the 20 dB range and 20.3 mV in the 26 dB range against 20. There the stack dropped
24 mV, because the input pair carried 4.0 pA of gate current against 2.4 pA at 1.32 V. Shorter
gate elements at ``in`` had taken it to 18.3 mV in a scratch sweep and cost margin at ss_1v08_m20
and ff_1v32_85, so they were not kept.

The pair's net gate current is its gate-channel tunnelling, which grows with its area, less the
tunnelling from its drain overlap, which grows with its width alone and falls as the supply falls,
because the diode node then sits closer to the gate. A shorter pair therefore carries less net
current at the same width. With the pair at 300u/0.5u instead of 300u/1u the stack drops 15.6 mV
at this crossing instead of 25.4 mV (operating points with the schematic OTA). Half the width at
l=1u went the other way, 6.5 pA instead of 3.4 pA at ff_1v32_85, because the narrower pair needs
more gate-source voltage.

The drift there, and at the locked corners, now reads as follows. Each figure is the worst of the
two ranges' runs of one command, and both ranges are given.

=========================== =================== =================== ===============================================================================
crossing                    20 dB range (mV)    26 dB range (mV)    command
=========================== =================== =================== ===============================================================================
ff, 1.08 V, 27 C            11.9                12.6                ``signoff sim signoff/piewake.toml drift --corner ff_1v32_85 --at vdd=1.08 --at temp=27 --at gain_high=0,1``
tt_1v20_27                  6.0                 9.5                 ``signoff sim signoff/piewake.toml drift --corner tt_1v20_27 --at gain_high=0,1``
ss_1v08_m20                 7.3                 7.8                 ``signoff sim signoff/piewake.toml drift --corner ss_1v08_m20 --at gain_high=0,1``
ff_1v32_85                  4.6                 8.6                 ``signoff sim signoff/piewake.toml drift --corner ff_1v32_85 --at gain_high=0,1``
=========================== =================== =================== ===============================================================================

The 26 dB range doubles the part of the drift that comes from ``in``, which is why it reads higher
at tt_1v20_27 and ff_1v32_85, where ``in`` still moves after the window opens.

THD in the 26 dB range, with a 10 mV peak input, is closest to its limit on the fast process in
the cold. It reads 0.85% at ff_1v32_m20 and 0.79% at ff_1v32_85, against 0.38% and 0.50% in the
20 dB range with 20 mV (``signoff sim crossings/fast_cold.toml thd --corner ff_1v32_m20 --at
gain_high=0,1`` and ``signoff sim signoff/piewake.toml thd --corner ff_1v32_85 --at
gain_high=0,1``). The stack sees the same output swing against half the capacitance there, so
its resistance on the fast process in the cold is what holds THD, and it was left as it was.

Drift over process, supply and temperature
------------------------------------------

``drift`` was run at each process corner with the supply at both ends of its range and at -20, 27
and 85 C, in both ranges, 36 runs in all. The process corner brings its own passives (typical, wcs
for ss and bcs for ff). The command for each process was ``signoff sim signoff/piewake.toml drift
--corner C --at vdd=1.08,1.32 --at temp=-20,27,85 --at gain_high=0,1 --samples 0``, on the sources
of the commit that added this section, with the OTA extracted.

======= ====== ====================== ======================
process supply 20 dB range (mV)       26 dB range (mV)
                -20 C / 27 C / 85 C    -20 C / 27 C / 85 C
======= ====== ====================== ======================
tt      1.08 V 3.2 / 4.7 / 7.5        6.2 / 7.5 / 7.1
tt      1.32 V 3.6 / 8.0 / 4.5        7.7 / 11.6 / 5.4
ss      1.08 V 7.3 / 3.6 / 6.0        7.8 / 6.9 / 6.7
ss      1.32 V 4.3 / 2.9 / 3.6        8.4 / 6.0 / 6.5
ff      1.08 V 8.9 / 11.9 / 6.6       6.5 / 12.6 / 11.0
ff      1.32 V 4.5 / 5.9 / 4.6        7.0 / 7.7 / 8.6
======= ====== ====================== ======================

The worst run of each range is the ff process at 1.08 V and 27 C. There, 11 mismatch samples of
each range (``signoff sim signoff/piewake.toml drift --corner ff_1v32_85 --at vdd=1.08 --at
temp=27 --at gain_high=0,1 --samples 11``, fixed seeds) gave:

=========== ======================================================================= ==============
range       samples 1 to 11 (mV)                                                    without mismatch
=========== ======================================================================= ==============
20 dB       11.2, 10.9, 11.4, 13.0, 12.3, 10.7, 11.6, 11.0, 11.8, 12.5, 11.6          11.9
26 dB       11.7, 11.5, 11.8, 14.2, 12.9, 11.3, 12.3, 11.7, 12.3, 13.6, 12.9          12.6
=========== ======================================================================= ==============

Every sample is within the 20 mV of wake_drift and wake_drift_high. The highest, 14.2 mV, leaves
5.8 mV of margin, against the 20.55 mV that one sample reached before the input pair was shortened.
