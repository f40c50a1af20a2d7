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

Each range-dependent bench ran in both gain ranges. The figures below are from the sources of the
commit that put ``pbias`` on 20 pF and the ``ref`` element at 90u, with ``signoff sim`` of each bench
(``--at gain_high=0,1`` where the bench has a range, ``--samples 0``). Where a cell has two figures,
the first is the 20 dB range and the second the 26 dB range.

========================== ============ ================= ================= =============== ===============
row (bench)                limit        ss_rbcs_1v08_m20  ff_rwcs_1v32_85   ff_1v32_85 at   ff_1v32_m20
                                                                            1.08 V
========================== ============ ================= ================= =============== ===============
quiescent_current (idle)   120 uA       33.4              71.7              70.5            47.7
power_down_current (idle)  2 uA         0.0032            0.558             0.493           0.078
gain (gain)                19.5 to 20.5 20.07 / 26.06     19.94 / 25.92     19.88 / 25.81   20.08 / 26.12
thd (thd)                  1 %          0.134 / 0.287     0.387 / 0.444     0.446 / 0.174   0.377 / 0.845
supply_rejection (psr)     40 dB        66.0 / 66.0       50.9 / 50.9       73.3 / 73.3     65.3 / 65.4
supply_rejection_band      40 dB        46.2 / 46.2       45.3 / 45.3       46.5 / 46.5     42.7 / 42.7
ota_slew (slew)            1.5 V/us     2.12              3.39              2.84            4.33
loop_stability (loop)      45 deg       49.9              58.3              57.4            60.7
adaptive_gain (adaptive)   0.9          0.811             0.830             0.758           0.894
bias_startup (startup)     50 us        0.269             0.162             0.101           0.153
wake_drift (drift)         20 mV        5.96 / 8.68       7.38 / 12.4       13.7 / 15.8     5.14 / 6.90
wake_settle (wake)         20 mV        4.58 / 8.94       5.36 / 9.13       5.88 / 9.80     2.00 / 4.10
wake_tone (wake)           1 %          0.140 / 0.322     0.157 / 0.511     0.174 / 0.630   0.070 / 0.203
========================== ============ ================= ================= =============== ===============

Every row held at all four crossings in both ranges, and no operating point needed ngspice's
transient fallback. The range switches were then 0.5u. They are 1u since, which moved the locked
corners' gain, THD, loop, drift and supply rejection by under 0.01 dB, 0.001%, 0.01 degree, 0.05 mV
and 0.01 dB (``signoff sim`` at the three corners with 2u switches, and the CI run of the 1u ones);
the crossings were not run again on the 1u switches. The gain windows of the 26 dB range are 25.5 to 26.5 dB. The loop figure is the
worst of audio and fast settle in both ranges, always the 26 dB range in fast settle. At
ss_rbcs_1v08_m20 and ff_rwcs_1v32_85 it comes from the loop deck that runs the two ranges one after
the other. At the other two it comes from the earlier deck that held all four channels at once,
which gives the same margins where both decks converge, at tt, ss and ff to 0.01 degree. The four-channel
deck found one bias dead at ss_rbcs_1v08_m20, which is why it was replaced. The drift on the ff
process at 1.08 V rose from 11.9 and 12.6 mV to 13.7 and 15.8 mV with the longer ``ref`` element,
because ``ref`` now settles its larger drop after the release. The subtractor gain A at the fast and
cold crossing, 0.894, is still the closest any figure comes to its limit there.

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

With the shorter pair, and before the ``pbias`` and ``ref`` change that followed it, the drift there
and at the locked corners read as follows. Both ranges come from one command. The section below
gives the figures of the final sources.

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
--corner C --at vdd=1.08,1.32 --at temp=-20,27,85 --at gain_high=0,1 --samples 0``, on the same
sources as the crossing table above.

======= ====== ====================== ======================
process supply 20 dB range (mV)       26 dB range (mV)
                -20 C / 27 C / 85 C    -20 C / 27 C / 85 C
======= ====== ====================== ======================
tt      1.08 V 2.9 / 5.4 / 6.4        5.7 / 8.9 / 6.0
tt      1.32 V 3.6 / 8.8 / 3.6        7.3 / 12.6 / 4.5
ss      1.08 V 7.1 / 3.5 / 5.2        7.2 / 6.7 / 6.2
ss      1.32 V 4.1 / 2.8 / 2.9        8.1 / 6.0 / 6.0
ff      1.08 V 9.7 / 13.7 / 5.7       8.7 / 15.8 / 9.4
ff      1.32 V 5.1 / 7.2 / 3.4        6.9 / 11.1 / 6.5
======= ====== ====================== ======================

The worst run of each range is the ff process at 1.08 V and 27 C. There, 11 mismatch samples of
each range (``signoff sim signoff/piewake.toml drift --corner ff_1v32_85 --at vdd=1.08 --at
temp=27 --at gain_high=0,1 --samples 11``, fixed seeds) gave:

=========== ======================================================================= ==============
range       samples 1 to 11 (mV)                                                    without mismatch
=========== ======================================================================= ==============
20 dB       12.9, 12.9, 12.9, 13.9, 12.9, 13.6, 12.1, 12.7, 12.7, 13.3, 13.0          13.7
26 dB       15.1, 15.2, 13.8, 16.1, 14.9, 15.4, 14.1, 14.7, 14.6, 15.7, 15.1          15.8
=========== ======================================================================= ==============

Every sample is within the 20 mV of wake_drift and wake_drift_high. The highest, 16.1 mV, leaves
3.9 mV of margin, against the 20.55 mV that one sample reached before the input pair was shortened.
On the sources before the ``pbias`` and ``ref`` change the same runs gave 11.9 and 12.6 mV without
mismatch and at most 13.0 and 14.2 mV over the samples. The longer ``ref`` element bought 5 to 7 dB
of supply rejection at the passives crossings and on a 1.08 V supply for about 2 to 3 mV of drift
here.
