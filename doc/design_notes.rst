Design notes
============

Each design failure met while building the channel is kept here with its cause and its fix, so that
nobody has to find it twice. Figures name the run that showed them.

Bias and buffer
---------------

Start-up device stuck on
   The first weak pull-up of the start-up branch (0.15u/20u) outran the NMOS that releases it, so the
   start-up device stayed on and the bias ran at the wrong current. The pull-up is now 0.15u/100u and
   the release NMOS 4u/1u.

Buffer current low
   Scaling the current source's rppd degeneration by its length missed the mirror ratio (4.2 uA
   against 5 uA). The resistor is now scaled by its width at the same length.

A start-up fault that the bench did not catch
   Tying the start-up device's gate off did not stop the core at tt_1v20_27. The subthreshold leakage
   of the lv NMOS (about 0.4 nA/um at zero Vgs) through the 8:1 core device is amplified by the loop,
   so the zero state is not stable there. The planted fault is a wrong drain connection instead,
   which holds ``nbias`` low. A bias core that starts on leakage alone at typical must not be taken to
   do so at ss_1v08_m20.

Gate element below 3e10 ohm at ff_1v32_85
   An lv NMOS of 0.15u/100u from ``in`` to ``vss`` sinks about 0.2 nA at zero Vgs at ff_1v32_85, and
   ``rbias`` cannot go below ground. Two in series reach 2.6e8 ohm there (scratch operating point of
   bias and buffer), which puts a pole near 120 Hz at ``in`` and costs 0.2 dB of gain at 1 kHz. An
   element whose gate can sit below its source (a lifted reference) is needed to meet the line.

Current source gm above a tenth of the follower's
   The follower's gm/I is 18 to 24, so the rule asks gm/I of at most 2 from the source, which plain
   strong inversion cannot give within 1.08 V. Degeneration by rppd reaches a ratio of about 0.11.

OTA
---

Input gate current 32 pA at ff_1v32_85
   A 100u/2u input pair, with the subtractor conducting at idle, leaked 32 pA into ``sum``. Gate
   current grows with length and hardly with width at this bias, so the pair is now 300u/1u, and the
   subtractor has a dead zone. It leaks 7.6 pA at ff_1v32_85.

Subtractor conducting at idle
   Equal copies and sinks leave the injectors on by mismatch and length modulation (7.5 uA at ff).
   The sinks now take 1.5 times the matching copy. About 3.4 uA of injector leakage is left at ff.

Falling slew limited by the cascode bias
   The NMOS cascodes were first biased through an rppd, whose drop at slewing current pushed the PMOS
   mirror out of saturation. The cascode gate is now set by a small bias branch of its own.

Falling slew 1.0 V/us at ss_1v08_m20
   A step up at ``inn`` put the input device into triode because its drain could not stay above the
   tail. The PMOS loads were widened (W/L from 3 to 5) and the dead zone cut from 2 to 1.5 times.
   This took the fast-settle margin at ff_1v32_85 from 58 to 51 degrees.

A parameter named ``LN``
   ``l={LN}`` clashed with ngspice's ``ln()`` function. Sizes are written as numbers.

Feedback network and channel
----------------------------

Stand-in drain at the supply
   In the first scratch run of the feedback block, the stand-in input device had its drain at
   ``vdd``. Its gate-drain tunnelling pushed current out of the gate and gave a drop of -114 mV
   across the stack at ff_1v32_85. The stand-in's drain now sits 0.45 V below the supply, as in the
   OTA.

Distortion of the pseudo-resistors
   The channel gave 2.95% THD at tt_1v20_27 (bench ``thd``). With the feedback stack replaced by an
   ideal 1e9 ohm resistor in a scratch copy, it fell to 0.77%, of which 0.47% was already at ``in``.
   Both pseudo-resistors hold their gates fixed while their terminals swing, so they conduct as the
   exponential of the swing and rectify. In the stack, the element next to ``out`` sees the whole
   200 mV output swing between its gate and source.

Two sequencers in one ngspice run
   The first ``wake`` bench had one sequencer for each of its two channels. Icarus runs once in a
   process, so the second d_cosim instance reported no ports and the run failed. One sequencer now
   wakes both channels.

Microphone back volume floating in DC
   The back-volume compliance in series with the membrane's left a node with no DC path, and the
   operating point failed. A vent resistance across the back volume, with its corner below 0.1 Hz,
   gives it one.
