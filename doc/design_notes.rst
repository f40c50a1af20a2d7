Design notes
============

Each design failure met while building the channel is kept here with its cause and its fix, so that
nobody has to find it twice. Figures name the run that showed them.

Noise, first attempt
--------------------

The channel gives 58.5 uVrms at tt_1v20_27, 52.2 at ss_1v08_m20 and 137.4 at ff_1v32_85 from 20 Hz to
20 kHz (bench ``noise``, ``signoff run``), against 15 uVrms. The lone-device table of the
characterisation shows why. A PMOS follower of 4 um2 (8u/0.25u), which keeps its gate current at
9 pA at ff_1v32_85, has about 40 uVrms of flicker noise on its own. Reaching 6 uVrms takes about
160 um2, which leaks 190 to 390 pA at ff_1v32_85 and breaks the drift line at ``in`` by more than ten
times. At ff_1v32_85 the gate element's own noise adds as much again. The OTA gives about 8 uVrms at
its input with the pair at 300u/1u. This is the first recorded attempt. The row stays open, and two
more attempts with their analysis are due before it can be shown out of reach.

Noise, second attempt
---------------------

The noise bench now prints the input-referred total of each block, from ngspice's per-device
spectra referred to the open-circuit voltage at each frequency (``benches/noise_blocks.py``). On
the first channel it gave, in uVrms at tt_1v20_27, ss_1v08_m20 and ff_1v32_85, 43.5, 38.8 and 89.2
for the follower, 29.1, 28.6 and 48.8 for the bias block, 20.8, 13.4 and 62.0 for the gate element
and 13.6, 14.0 and 23.1 for the OTA's loads and mirrors (``signoff sim noise`` at each corner). The
bias block is not the follower's gate but its current: ``pbias`` mirrored the beta multiplier, so
the flicker of XM3, XM4 and XM1 reached the follower's source as a current, which degeneration does
not remove. The buffer's source is now set by its own degenerated diode fed from the supply through
rppd, and the bias share fell to 1.4, 1.1 and 8.1 uVrms. The channel gave 50.8, 43.8 and 128.6
uVrms. The gate element was not brought to 3e10 ohm at ff_1v32_85 (see the gate element note under
Bias and buffer).

Noise, third attempt
--------------------

The follower went from 8u/0.25u at 4.6 uA to 10u/1u at 2 uA, the best single shape of the
lone-device runs, and its current source was scaled to match with a gm ratio of 0.12. The gate
elements were widened from 0.15u to 0.3u to hold the drop at ``in`` near 8 mV at tt_1v20_27 against
the larger gate current (3.2 pA against 2.3). The OTA's loads went to l=3u and its NMOS mirror to
l=6u at the same W/L. With these changes the bench gave, in uVrms (``signoff sim noise`` at each
corner, schematic OTA):

===================== =========== =========== ===========
block                 tt_1v20_27  ss_1v08_m20 ff_1v32_85
===================== =========== =========== ===========
follower              22.1        19.6        37.9
gate element          21.3        19.6        55.1
buffer source         1.5         1.4         2.2
bias                  1.8         1.3         7.4
OTA input pair        4.8         4.0         25.5
OTA loads and mirrors 8.6         9.0         12.0
feedback stack        5.1         2.9         44.3
divider and holds     3.9         3.6         10.4
total                 32.9        29.8        86.0
===================== =========== =========== ===========

On the extracted OTA, with the power-down holds in place, the totals are 32.9, 29.9 and 85.7
uVrms. The follower now sits at the kit's floor of the lone device. The gate element is the other half
of that floor, and at ff_1v32_85 its 2.6e8 ohm puts a pole near 120 Hz at ``in``, which multiplies
every contributor below it on referral. A higher element resistance at ff_1v32_85 is the lever left
there, and the analysis under the gate element note shows why it conflicts with the drift at
``in``. The row stays unmet after three attempts.

Bias and buffer
---------------

Bias flicker through the pbias mirror
   The buffer's current source copied the beta multiplier's current, so the core's flicker noise
   reached the follower as a current (29 uVrms at the input at tt_1v20_27). Degeneration of the
   source does not remove noise that arrives as a mirrored current. ``pbias`` now comes from a
   degenerated diode fed from the supply through its own rppd.

Gate element resistance against the drift at ``in``
   A 0.15u/100u lv NMOS at zero Vgs conducts about 63 pA at 10 mV at ff_1v32_85 (scratch dc of the
   lone element), and ``rbias`` cannot go below ground. Any element that carries the follower's
   gate current (12 pA at ff_1v32_85) has a limited small-signal resistance: an exponential
   element gives about nUt/Ig, near 4e9 ohm, and a linear one at 3e10 ohm drops 0.3 V. A PMOS
   diode element carries 1 pA at 50 mV at ff_1v32_85 but needs about 0.3 V at ss_1v08_m20, past the
   0.1 V line. The element's noise current is about 2qIg(1 + 2Ut/Vdrop), so reaching the 4qIg
   floor needs a drop of about 3Ut, which moves ``out`` after wake by far more than the drift row
   allows. The drop was kept small instead (8, 2.5 and 5 mV at the three corners) and the element
   doubled in width. A replica of the follower feeding its own gate current into a diode that
   biases the elements would set the drop near Ut ln 3 at every corner, but it still needs the
   element's source raised about 0.1 V above ground to beat the lv NMOS leakage at 85 C. That is a
   change of architecture and was not built.

Follower 10/1 raising the drift from ``in``
   The larger follower raised the gate current at tt_1v20_27 from 2.3 to 3.2 pA, and the fall of
   ``out`` after wake grew from 8 to 20 mV (``drift`` at tt_1v20_27). The wider gate element brought
   it back to 15.5 mV.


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

Bootstrapped gate element stepping at wake
   A version of the gate element shared one gate (``rgate``) among four NMOS 0.15u/100u, coupled
   from the buffer's output by cap_cmim and held at ``rbias`` by a weak PMOS. At enable the output
   steps from about 0.1 V to 0.49 V and coupled 0.3 V onto ``rgate``, which then relaxed over tens
   of ms while the element pulled ``in`` around. Wake at tt_1v20_27 missed the tone row (1.04%) and
   wake at ss_1v08_m20 was void (``signoff run``). A switch that preset ``in`` during fast settle
   leaked about 1 pA even at 0.15u/10u, and at ff_1v32_85 it put a pole near 3 kHz at ``in`` (gain
   8 dB). The buffer went back to the fixed-gate element, which gave the same channel THD at tt and
   ss (0.39%, ``signoff sim`` thd in a copy of the project), so the bootstrap bought nothing once the
   feedback stack was linear. No switch may touch ``in``.

Current source gm above a tenth of the follower's
   The follower's gm/I is 18 to 24, so the rule asks gm/I of at most 2 from the source, which plain
   strong inversion cannot give within 1.08 V. Degeneration by rppd reaches a ratio of about 0.11.

OTA
---

Input gate current 32 pA at ff_1v32_85
   A 100u/2u input pair, with the subtractor conducting at idle, leaked 32 pA into ``sum``. Gate
   current grows with length and hardly with width at this bias, so the pair went to 300u/1u, and
   the subtractor has a dead zone. It leaked 7.6 pA at ff_1v32_85. The pair is 300u/0.5u since the
   second gain range (see Drift on a 1.08 V supply, under Second gain range).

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

Power-down current 6.9 uA at ff_1v32_85
   With the bias off, the wide lv NMOS of the OTA (tail 50u, injectors 56u each) leaked about
   1.6 uA at 85 C through the input pair, and the diode loads, output mirrors, subtractor copies and
   cascode bias copied it again (``signoff run``, bench ``idle``). In the bias block, the core and
   pbias sinks leaked 0.46 uA each from nodes clamped at ``vdd``. Longer channels do not help,
   because leakage and on-current scale together. The OTA's sinks now share a switched foot (40u/0.13u
   to ``vss``), driven from a detector on ``nbias`` that compares against the leakage of an identical
   device held off, because ``nbias`` is only 91 mV at ff_1v32_85. Short switches under the two bias
   sinks do the same there. The channel draws 0.23 uA powered down at ff_1v32_85.

Sneak path around the foot switch
   The first switched foot left 0.58 uA, because the subtractor diodes ran backwards into ``x1`` and
   ``x2`` and on through the subtractor sinks to ``vss``. Every sink of the subtractor now sits on the
   foot.

Leakage detector stuck at ss_1v08_m20
   A fixed pull-up against a 2u detector left the inverter's input at 0.47 V at ss_1v08_m20, where a
   narrow lv NMOS carries far less per um than a wide one, and the inverter drew 0.17 uA. The
   detector is compared with an off device of its own size instead.

Falling slew 1.03 V/us at fast and hot with a 1.08 V supply
   At this crossing (``make crossings``) the kick at ``inn`` lifted the tail to 0.56 V, and the
   l=4u diode load needed 0.51 V of source-gate drop at 11 uA, so ``d2`` sat only 14 mV above the
   tail. The input device stayed in triode and the pair never switched. More adaptive boost made it
   worse, because the extra tail current pulled ``d2`` lower. The diode loads, output mirrors and
   subtractor copies went from l=4u to l=2u at the same widths, which lowers the drop without adding
   capacitance at the diode nodes. The slew there is 2.17 V/us, and the fast-settle margin at
   ss_1v08_m20 rose from 50 to 55 degrees. Shortening the loads alone first left the l=4u subtractor
   copies copying a sixteenth instead of a quarter, and the rising slew fell to 1.04 V/us at
   ss_1v08_m20.

A parameter named ``LN``
   ``l={LN}`` clashed with ngspice's ``ln()`` function. Sizes are written as numbers.

Rising slew 1.39 V/us at ss_1v08_m20 with the real bias
   The old slew bench biased the OTA from an rppd of its own, 5.1 uA of tail at ss_1v08_m20 where
   ``piewake_bias`` gives 3.0 uA. Fed from the real bias, the rising edge slewed at 1.39 V/us, and
   the tail current also takes about 0.2 us to build up through the subtractor. The tail went from
   five to seven nbias units and both injectors to 60u (ratio 3 on a quarter copy), which gives
   1.77 V/us there (1.70 on the extraction, ``signoff sim slew``).

Highest A moving between polarities
   The injector's drain follows the tail, so its current rises with the tail voltage, and the two
   polarities read A of 0.77 to 0.85 and 0.67 to 0.82 over the corners, each side the worst
   somewhere. The injectors are now equal. The worst of 30 mismatch samples is 0.875 at tt_1v20_27.

Input gate current growing with the tail
   A larger tail lowers the diode nodes, which leaves less gate-drain tunnelling to cancel the
   gate-source part, and the pair's net gate current rose from 1.0 to 1.46 pA at tt_1v20_27. Across
   the feedback stack that lifts ``out`` by about 27 mV, which is what wake_drift misses by at
   tt_1v20_27, and the output offset's 3 sigma rose from 25 to 32 mV. Wider loads (45u/3u) cut it
   to 1.28 pA but pushed A to 0.856 and the fast-settle margin at ff_1v32_85 to 50 degrees.

Adaptive bench on the extraction
   The extracted OTA renumbers its devices and draws some units with drain and source swapped, so
   the probes of XM5, XN1I and XN2I found nothing. The bench is now a command that finds the
   devices between ``tail`` and ``foot`` in the run's netlist and probes each one. PSP gives ids in
   its own channel direction, so the first sum that negated the swapped units read A of 0.73 where
   the schematic gave 0.85. The currents are summed as given, and the deck voids the run if
   ``tail`` ever falls below ``foot``.

Supply rejection
----------------

The first channel passed 6.3 V/V of analog supply ripple to ``out`` at 1 kHz, about 4 dB of
rejection referred to the open-circuit voltage (``signoff sim psr`` at tt_1v20_27). Two paths made it.
``ref`` followed 0.6 of the supply and the amplifier gave it its noise gain of 11.5, and the
follower's current followed the supply through its rppd-fed diode, which put 0.065 V/V on
``bufout`` for Cin/Cf to multiply. The project's row asks for 40 dB at every corner. The steps
below are in dB at tt_1v20_27, ss_1v08_m20 and ff_1v32_85 (the first two from scratch decks built
from the ``psr`` bench's run folder, the last two from ``signoff sim psr`` at each corner).

==================================================================== ===== ===== ===== =====================================
step                                                                 tt    ss    ff    outcome
==================================================================== ===== ===== ===== =====================================
``ref`` behind two 0.15u/45u elements gated from ``pgate``, 10 pF    24.3   --    24.2 op at ss fell to ``ref`` near vss
and the follower's diode fed by a degenerated NMOS gated by ``ref``  37.0  38.1  34.7  sink at the edge of saturation
``ref`` 0.15u/60u into 30 pF, ``pbias`` filtered to vdd, small XMcs  40.6  41.5  39.2  missed at ff
and 0.25 pF from vdd to ``ref``                                      56.2  54.9  52.6  committed
==================================================================== ===== ===== ===== =====================================

After the two filters the miss at ff_1v32_85 first looked like the OTA's own rejection, because
an ideal quiet OTA input made it worse (35.4 dB). It is the input pair's gate-drain overlap instead.
Each input device has 0.145 pF to its diode node, which follows the supply at 0.98 V/V. The charge
reaches ``out`` through Cf from ``sum`` (-0.18 V/V) and through the noise gain from ``ref``, where
30 pF leaves 6.3 mV/V (+0.07 V/V), so the two halves do not cancel. The OTA's differential input
adds +0.014 and the buffer -0.016. A 0.25 pF cap_cmim from vdd to ``ref`` adds the missing charge at
``ref``. It moves noise and drift by less than 0.1%. 11.5u and 15u plates gave 48.3 and 50.9 dB at
ff_1v32_85, and ff at 1.08 V gives 50.8 dB. The MIM capacitors fall to 0.9 of nominal in the fast
cap corner while the overlap does not, so ff is the corner with the least margin.

The next limit is the buffer's source (``bufout`` at 4e-3 V/V at ff_1v32_85), because the ``pbias``
filter's corner lies at 26 to 57 Hz over the corners.

The filters cost noise and area. Input-referred, the ``ref`` element gives 4.0, 2.3 and 20.7 uVrms at
tt, ss and ff, the ``pbias`` element 2.0, 1.7 and 5.0, and the smaller source 3.7, 3.5 and 6.4
against 1.5, 1.4 and 2.2 before (per-device ``.noise``). The ``ref`` element exceeds its 4 uVrms
share at ff_1v32_85 because the signal gain has fallen to 0.55 at 20 Hz there. The channel totals are
33.2, 30.0 and 86.6 uVrms against 32.9, 29.9 and 85.7. The 40 pF of new cap_cmim take 26,900 um2,
which doubles the channel's MIM area. It can be placed over the devices.

Gate current of the follower's source through the filter
   The old source (10.8u/4u, bulk at vdd) drew 47 pA of gate current at tt_1v20_27, mostly to its
   bulk with 0.9 V across the oxide. Through a filter of 1e9 ohm that is a drop of 47 mV, and the
   degenerated source moves about 3% of its current for every mV. The source is now 4u/1u in its
   own well on its source, and the filter's drop is 2.3 mV at tt_1v20_27 and 5.2 mV at ff_1v32_85.

Degenerated sink under ``pbias`` at 1.08 V
   Feeding the follower's diode from a sink gated by the filtered ``ref`` gives a quiet current,
   but the sink's source sits at ``ref`` minus its Vgs (0.25 to 0.45 V) and its drain at ``pbias``
   (0.42 to 0.62 V once the degeneration was halved). The sink ran at the edge of saturation, its
   current moved 10 to 20% per volt of supply, and its gate leaked 2 to 10 pA into ``ref``. Longer
   sinks fell into triode. A cascode has no room at ss_1v08_m20.

Operating points with a filtered ``ref``
   ``ref`` now rests on its filter, which carries pA. With abstol at 1e-12 A, one scratch circuit
   at ss_1v08_m20 converged with ``ref`` at 5 mV, where nothing drains it. abstol at 1e-15 A fixed
   that case but made plain Newton fail on the loop bench at tt_1v20_27, which then started from a
   transient fallback with ``ref`` at 53 mV. With the committed sizes every bench solves its
   operating point at the default abstol, at every corner.

A fully switched pair draining ``ref``
   The adaptive bench holds ``sum`` away from ``ref`` with the OTA open. The pair then draws nA of
   gate current, and ``ref`` on its filter fell 0.15 V within 5 us at ss_1v08_m20, so A read 0.904.
   In the channel the pair switches fully only in fast settle, where the bypass holds ``ref`` on the
   divider. The bench now feeds ``inp`` from the divider's level through 29 kohm, and A reads 0.852,
   0.820 and 0.813 as before. In audio the loop keeps the pair near balance even when ``out`` rails.
   A 1 kHz tone of 100 mV peak, five times the loudest input, for 5 ms moved ``ref`` by at most
   0.79, 0.55 and 0.78 mV at tt, ss and ff (``make overload``, a listed case). ``out`` was still 44
   and 81 mV from its rest 35 ms after the tone at tt and ss, while the stack recovers, and back at
   ff.

Operating points with mismatch at ss_1v08_m20
   ``offset`` with its 30 mismatch samples at ss_1v08_m20 (outside CI, which runs it at
   tt_1v20_27) lost 7 samples: plain Newton and every stepping failed, and the transient fallback
   left ``ref`` near 14 mV and ``pbias`` at the supply, because in a transient both filters hold
   what the supply ramp left on them. The bench now voids such a run. ngspice's plain Newton needed
   more than its default 100 iterations to bring the pA nodes in. With itl1 at 500 in the options
   every one of the 30 samples solves directly, and the 3-sigma band of the offset there is 8.4 to
   16.0 mV.
   Neither nodesets closer to the rest levels, nor dropping them, nor a first op in fast settle
   helped. A PMOS diode from ``divref`` to ``ref`` as a clamp made the op fail even without
   mismatch, and was removed.

Feedback network and channel
----------------------------

Default gmin on pA nodes
   ngspice adds 1e-12 S across device junctions by default. In the wake transient at
   ss_1v08_m20 the input device drew 1.70 pA where the same device alone, replaying the same
   terminal voltages, drew 0.41 pA, and 0.41 pA again with gmin at 1e-16 S. The stack's gate nodes
   saw the same false currents, which dragged ``gatea`` and ``gateb`` 36 mV low and gave 77 mV of
   drift there. The options set gmin to 1e-15 S, and the drift at ss_1v08_m20 is 15 mV. No other
   row moved.

Drift at tt_1v20_27, three attempts
   The output's rise after wake at tt_1v20_27 is the DC drop of the input gate current across the
   stack, not a time constant. Meeting 20 mV needs the stack near 1e10 ohm at tt_1v20_27 while it
   keeps about 2.2e9 ohm at ff_1v32_85 for THD. Scratch runs of 0.2 s (``drift`` shortened) gave:

   ============================================= ===== ===== ===== ===========================
   attempt                                       tt    ss    ff    outcome
   ============================================= ===== ===== ===== ===========================
   baseline                                      30.7  77.3  14.8  default gmin
   stack's inner nodes equalised in fast settle  33.4  77.1        no effect
   gates tied to pgate without bootstrap         26.2  54.7  19.3  THD op latches, rejected
   holds four times stronger                     26.3  57.8  14.5  THD 1.69% at ff, rejected
   ============================================= ===== ===== ===== ===========================

   A stronger replica sink gave 23.3 mV at tt_1v20_27 but 1.05% THD at ff_1v32_85, and a stack of
   six elements 25.5 mV. ``rbias`` collapses to 5 mV at ff_1v32_85, so every sink gated from it
   moves about six times between tt and ff, where a tail unit moves 1.7 times. A stack bias mixed
   from a tail unit would change the architecture and is left open. With gmin at 1e-15 S and the
   power-down holds the row reads 29.1, 14.6 and 16.2 mV (``signoff sim drift`` at each corner).
   A sink on the core's ``nbias`` line later met the row at every corner (see Pseudo-resistors
   over the corners).

Powered-down start solved only by the transient fallback
   At ss_1v08_m20 plain Newton, both gmin steppings and source stepping failed for every bench
   that starts powered down, and ngspice fell back to a transient operating point. The OTA alone
   in power-down failed the same way, and solved with its foot tied to ``vss``. Behind the open
   foot switch the foot, tail and subtractor nodes carry fA there, and the stack's gates sit at
   zero bias with ``ref`` at ``vss``. Diagnostic shunts showed the foot needs about 1e-8 S. A pull of
   two 0.15u/25u NMOS in series with their gates at ``vdd`` now holds the foot (it rises to 0.15 V at
   ff_1v32_85, where leakage matches it, and the power-down current there is 0.55 uA against 0.23),
   and short switches hold the gates and ``pgate`` at ``vss`` in power-down. Pulls of l=5u, 20u and
   100u gave 1.97, 0.90 and 0.42 uA at ff_1v32_85. Every powered-down bench now solves its
   operating point at every corner.

Pull on the foot gated from ``runb``
   The first pull took its gate from the detector's ``runb``. At ss_1v08_m20 the detector's pull-up
   carries only pA, so the pull's gate leakage dragged ``runb`` to 0.42 to 0.73 V, the inverter drew
   124 nA and one solution had ``run`` high in power-down. Nothing may load ``runb``.

A powered-down level at ``in`` that decays after wake
   Once the powered-down state was solved, ``bufout`` rested at 72 mV through leakage at
   ss_1v08_m20 and coupled ``in`` to 9.3 mV, and that level took tens of ms to decay after wake
   (65 mV of drift). The transient fallback had left ``in`` near 0.15 mV and hidden it. ``bufout`` is
   now held at ``vss`` in power-down.

Hold on ``out`` breaking the loop bench
   An NMOS from ``out`` to ``vss`` in power-down pushed the audio operating point of ``loop`` at
   ss_1v08_m20 into a latched solution with ``out`` at ``vdd``. It was removed, and ``out`` and ``sum``
   rest at 18 to 26 mV in power-down through the power-down short.

Ground-referred ``ref`` in power-down lifted ``sum``
   With the divider's switch at the top, ``ref`` falls to ``vss`` in power-down, but gate-drain
   tunnelling of the wide input device then lifted ``sum`` to 0.21 V until the pair conducted through
   the leaking tail (17 uA at ff_1v32_85, scratch operating point). A minimum NMOS driven by the
   inverted ``en`` holds ``sum`` at ``out`` in power-down.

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

Function figure inside the wake transients
   The ``function`` bench took the 1 kHz component of two cycles from 0.4 ms, inside the decay of
   the level stored on Cin at hand-over (about 2.2 ms at ff_1v32_85) and the drift after wake, and
   read 20.43 dB at ff_1v32_85 where the ac gain is 19.88 dB. The tone and its harmonics are now
   fitted together with a cubic baseline over two cycles from 0.3 ms. Function and gain then agree
   within 0.04 dB at every corner (``signoff sim function`` and ``gain`` at each corner). One-cycle
   windows scattered by 0.03 dB, so two cycles are kept.

Long wake transients
   The 1 MHz clock set the time step over the whole of ``function`` (17 minutes in CI) and ``wake``
   (13 minutes). The hub clock now stops after 250 cycles, after ``ready`` even at the longest
   settle count, because the sequencer holds audio without a clock. ``function`` takes about 70 s
   and ``wake`` about 2 minutes (``signoff sim`` on 8 cores), and the function figure at ff_1v32_85
   on the old window was unchanged at 20.43 dB.

Static deflection of the microphone model
   A tone that does not start from zero is taken by the operating point as a static pressure, and
   the membrane deflects (3.9 mV at ``voc`` at ff_1v32_85 in the first hand-over deck), because the
   vent sits across the back volume only. Benches that must place a tone's phase start it from zero
   and delay ``enable`` instead.

Idle and drift passing a dead channel
   With the start-up fault planted, ``idle`` at tt_1v20_27 read 10.2 uA enabled and 0.005 uA powered
   down, both inside their rows, with ``out`` at 0.21 V against ``ref`` at 0.72 V. ``idle`` now voids
   its run when the bias core's diode carries under 0.2 uA (it carries 0.70, 0.50 and 1.00 uA at the
   three corners) or ``out`` rests more than 0.1 V from ``ref``, and ``drift`` when ``out`` is more
   than 0.1 V from ``ref`` at 1 ms or at the end. Under the fault both are voided.

Two sequencers in one ngspice run
   The first ``wake`` bench had one sequencer for each of its two channels. Icarus runs once in a
   process, so the second d_cosim instance reported no ports and the run failed. One sequencer now
   wakes both channels.

Microphone back volume floating in DC
   The back-volume compliance in series with the membrane's left a node with no DC path, and the
   operating point failed. A vent resistance across the back volume, with its corner below 0.1 Hz,
   gives it one.

Stack gates losing the bootstrap at ff_1v32_85
   The stack's gate levels were first held by weak replicas whose sinks were gated from ``rbias``.
   At ff_1v32_85 ``rbias`` sits near 5 mV, below four thermal voltages, so every sink at full drain
   voltage carried many times the replica's current, the gate path fell to about 1e7 ohm, and the
   gates stopped following ``out``. The channel gave 3.5% THD there. Each gate is now held by a
   symmetric pair of long PMOS (0.15u/200u), a diode from ``ref`` against an equal device gated one
   drop lower, whose current is an odd function of the gate's swing. A hold gated from a lower
   replica in one direction only pumped ``gateb`` 40 mV low and raised THD at tt_1v20_27 to 1.6%
   (scratch runs).

Operating point of a very weak hold
   An anti-series hold with its wells on the middle node reached 1e14 ohm at ss_1v08_m20, and the
   operating point failed there and fell back to a railed transient solution. The op converged up
   to about 1e12 ohm. The hold is now biased from its own replica.

pgate too slow at ss_1v08_m20
   The refresh level ``pgate`` was still 0.58 V at the end of fast settle at ss_1v08_m20, against
   0.41 V final, so the stack started weak and ``out`` crept. Its sink is now four 4u/10u devices,
   and the gate caps' bottom plates sit on ``vss`` so the gates start low and are pulled up. pgate
   is within 1 mV 40 us after enable at every corner (scratch probes of the ``drift`` deck).

THD window inside the high-pass start-up
   The ``thd`` bench first measured over 1 to 3 ms. The tone starts at 0, and the high-pass of the
   stack and Cf leaves a decaying offset whose time constant is near 2 ms at ff_1v32_85, so an 8 mV
   ramp in the window already read as about 1% THD. The bench now runs 10 ms and measures the last
   two cycles.

Pseudo-resistors over the corners
---------------------------------

Both pseudo-resistors carry a gate current, the follower's at ``in`` and the input pair's at
``sum``, and for a node of capacitance C that carries Ig through its element the high-pass corner
times the DC drop is about Ig / (2 pi C). The drop turns into output drift after each wake, so a
node is at its best when its drop sits on the drift budget at every corner. The gate current grows
about 3.5 times from tt_1v20_27 to ff_1v32_85, so the element's conductance should grow about as
fast.

Stack bias from the core line
   The stack's gates used to be set by sinks gated from ``rbias``. ``rbias`` collapses to about 5 mV
   at ff_1v32_85, so those sinks carried 7.2, 8.2 and 48 nA at ss, tt and ff, and the stack dropped
   17.4, 28.1 and 12.4 mV. Lone sinks on ``nbias`` in a scratch op showed that the length of the
   sink sets how it tracks: at a drain of 0.5 V a 0.5u/2u device gave 0.44, 1 and 2.1 times its tt
   current at ss, tt and ff, a 0.5u/4u device 0.57, 1 and 1.8, a 1u/10u device 0.95, 1 and 1.24, and
   a 4u/10u device on ``rbias`` 0.97, 1 and 5.5. A first version with one 0.75u/4u sink on ``nbias``
   gave drops of 12.9, 13.7 and 14.7 mV, a drift of 15.4, 4.8 and 14.6 mV and THD of 0.040, 0.24
   and 0.59% at the three corners (``signoff sim drift`` and ``thd``).

Stack conductance against the replica's current
   The first sizing scaled the sink as if the stack's conductance followed the replica's current
   one for one, and left 17.8 mV at tt_1v20_27 where 13.6 was expected. The 0.15u elements have a
   subthreshold slope factor near 1.74 against about 1.4 for a wide replica (a 21 mV step of the
   gates gave 1.59 times the conductance at tt), so the stack's conductance moves about as the 0.8th
   power of the replica's current. The sink was sized again from scratch operating points.

Hold sink out of saturation at ss_1v08_m20
   With a separate sink for the hold bias, ``holdbias`` sat 60 mV above ``vss`` at ss_1v08_m20. That
   sink carried 27% less than the replica's, the hold diode's drop was smaller, and the holds kept
   the gates 3 mV above ``pgate`` (scratch op at ss_1v08_m20). The gates start at ``pgate`` after
   fast settle and then move to the hold level with the holds' time constant, which is the mechanism
   of the old drift at ss_1v08_m20. The replica and the hold diode are now equal and in series on
   one sink, and the gates sit within 1 mV of ``pgate`` at every corner.

THD at fast and cold
   The review of the first version ran ``thd`` at the ff process with 1.32 V and -20 C and found
   2.17% against 1% (0.40% before the change). There the stack fell to 2.0e9 ohm with 4.3 mV of drop.
   Two things caused it. The core copy does not follow the temperature of the gate current, which
   is 2.1 pA at -20 C and 4.7 pA at 85 C on the ff process. And the wide replica (7.25u/1u) did not
   track the 0.15u elements: the stack's resistance times the 0.8th power of the sink current went
   from 2.1e10 at ff and -20 C to 9.8e10 at tt_1v20_27, 4.6 times apart, and 13 times over nine
   corners of process, supply and temperature. The replica and the hold diode are now drawn in 0.15u
   fingers, which brought that spread to 2.3 times over the same nine corners, and the sink mixes a
   1.2u/4u core copy with a 7u/1u device on ``rbias``, whose current follows the hot corners'
   leakage. The replica and the sink are twice the size of the first scratch version of this bias,
   so that ``pgate`` comes within 1 mV of its level 63 us after enable at ss_1v08_m20, where the
   smaller one took more than 95 us (scratch ``drift`` probes). At the end of the shortest count
   it is 0.6 mV high. The channel then gave (scratch operating points, ``thd`` and ``drift`` by
   ``signoff sim``):

   =============== ======= ========= ======== ======= =========
   corner          Ig, pA  R, ohm    drop, mV THD, %  drift, mV
   =============== ======= ========= ======== ======= =========
   tt_1v20_27      1.36    9.9e9     13.4     0.033   15.0
   ss_1v08_m20     0.38    2.4e10    9.0      0.17    3.1
   ff_1v32_85      4.47    3.2e9     14.4     0.57    14.8
   ff, 1.32 V, -20 2.05    6.2e9     12.7     0.44
   ff, 1.32 V, 27  2.32    5.9e9     13.7
   ff, 1.08 V, 85  6.45    3.6e9     22.9
   tt, 1.2 V, -20  1.07    9.9e9     10.5
   tt, 1.2 V, 85   1.51    7.4e9     11.1
   ss, 1.08 V, 85  0.22    1.4e10    3.1
   =============== ======= ========= ======== ======= =========

   The drift column is with the 0.3u gate elements at ``in``, before the lift below. The fast corner
   at 1.08 V keeps the largest drop, 22.9 mV at 85 C and 24 mV at 27 C, because its gate current is
   1.4 times that at 1.32 V. At 27 C that drop is the thinnest margin found inside the ranges (19.4 mV
   of drift, Runs at the crossings). At ss_1v08_m20 the two diode drops leave the sinks about 20 mV
   of drain voltage, below saturation, and the drop there was taken with them so.

Larger Cf with Cin
   Cf and both Cin plates 1.4 times larger in area, on the first version of the new bias, lowered
   the stack's corner to 11.6 Hz at tt_1v20_27 and 42.6 Hz at ff_1v32_85, and the channel's high-pass
   to 19.2 and 100 Hz. The stack's time constant grew with Cf, though, so it bled off less of the
   rise at ``in``, and the dip at tt_1v20_27 reached 20.5 mV against the 20 mV row (scratch copies
   of ``drift`` at the three corners; 5.6 and 14.9 mV at ss and ff). Meeting the row again would take
   the stack's drop back down, which gives the corner back, so Cf and Cin were left as they are.

Re-wake after a short and a long power-down
   ``pgate``, ``ref``, ``bufout`` and ``pbias`` reach their power-down levels within 50 us, so a
   re-wake starts the bias from the cold-start state. The channel keeps charge through 500 us of
   power-down on the stack's inner nodes and on ``out`` at ss_1v08_m20 (0.35 V), and ``in`` is
   pushed 0.5 to 0.6 mV below ``vss`` at ss and ff when ``bufout`` falls through the lift. After
   500 us off, the settle figure was 0.85, 0.43 and 4.03 mV and the drift 5.9, 5.6 and 5.1 mV at
   tt, ss and ff, against 0.83, 3.59 and 5.56 mV and 7.2, 3.7 and 5.6 mV after 200 ms off (``make
   rewake`` at each corner). After 200 ms the figures at tt and ff matched the cold start's
   within 0.03 mV. At ss the inner nodes still sat near 0.1 V, since they take about 1 s, and a
   cold start there gives a drift of 5.5 mV (``drift``). Before the lift at ``in`` the short
   power-down gave 6.2, 4.9 and 7.1 mV against 15.0, 3.1 and 14.8 from a cold start, so ``in``
   keeping its level through a short power-down was then the larger effect.

Drift at the fast process below 85 C
   The fast and cold crossing (ff process, 1.32 V, -20 C) gave 32.4 mV of drift, and the same
   process gave 35.8 mV at 0 C and 27.3 mV at 27 C, with the 0.3u gate elements at ``in``
   (``signoff sim drift`` with ``crossings/fast_cold.toml`` and ``--at temp``; the landed channel
   gave 33.7 and 38.0 mV at -20 and 0 C). The follower's gate current is 10.7 and 13.6 pA there, against 4.75 pA at
   tt_1v20_27, but ``rbias`` holds the 0.3u elements near 1.2e9 to 1.9e9 ohm on every process below
   85 C, so ``in`` rests at 19 and 16 mV. It starts from about 2.6 mV after wake and climbs the rest
   through the gate current alone, 2 to 3 mV per ms, and the output dips by ten times that climb.
   Lone elements on ``rbias`` in a scratch op showed that a 0.15u element conducts 2.7 to 3.2 times
   more on the ff process than on tt below 85 C, where a 0.3u element conducts 1.3 to 1.8 times
   more, close to the follower's 2.3 to 2.9. The elements are now 0.15u/110u, and ``in`` rests at
   4 to 11 mV over nine corners of process, supply and temperature. A 6u square cap_cmim from
   ``bufout`` to ``in`` then lifts ``in`` by 6 to 8 mV at wake, when ``bufout`` steps up by 0.34 to
   0.46 V, so most of the drop is in place before the row's window opens.

   ============= ============================ ============================
   corner        drift, 0.3u elements (mV)    drift, 0.15u with lift (mV)
   ============= ============================ ============================
   tt_1v20_27    15.0                         7.3
   ss_1v08_m20   3.1                          5.5
   ff_1v32_85    14.8                         5.6
   ff, 1.32, 27  27.3                         14.3
   ff, 1.32, 0   35.8                         14.2
   ff, 1.32, -20 32.4                         11.3
   ff, 1.08, -20 27.0                         15.4
   ff, 1.08, 85                               7.6
   tt, 1.2, -20                               3.6
   tt, 1.2, 85                                6.5
   ss, 1.08, 85                               5.7
   ============= ============================ ============================

   The cost is at ff_1v32_85, where the narrow elements leak more. ``in`` drops 5.1 mV there
   instead of 5.7, its corner rises from 88 to 104 Hz, the channel's high-pass from 109 to 123 Hz,
   and the noise from 84.8 to 94.0 uVrms. At tt_1v20_27 and ss_1v08_m20 the elements are higher in
   resistance, so the noise fell from 33.6 to 32.4 and from 30.1 to 25.9 uVrms and the high-pass from
   23.0 to 21.1 and from 17.7 to 9.3 Hz (``signoff sim`` of ``noise`` and ``band`` on a copy of the
   tree). A lift of 9u square raised ``in`` 15 mV at ss_1v08_m20, twice its drop, and gave 28 mV of
   drift there, so its size is set by the corner with the smallest drop.

The gate element at ``in``
   At ff_1v32_85 ``in`` carries 16.8 pA on about 5.2 pF, which bounds its corner times its drop at
   about 0.5 V.Hz. Its corner is 104 Hz at 5.1 mV of drop. A 45 Hz corner would need about 11 mV of
   drop and a gate below ``vss``, and ``in`` rests at ``vss`` in power-down, so after each wake it
   would climb further through the element than the follower's step and the lift cover at that
   corner, and the wake rows would break. The corner at ff_1v32_85 is stated with that bound in the
   datasheet.

The trade at each node, from scratch operating points and ac runs of the channel with the extracted
OTA, before the work on the pseudo-resistors (old) and as built. The corner is the node's own -3 dB
point, from v(in)/v(voc) for ``in`` and v(out)/v(bufout) for the stack. The drift is the ``drift``
bench's figure for the whole channel (``signoff sim drift`` at each corner), and the rise is how far
``in`` climbs from 1 ms after enable to its rest.

========== =========== ====== ========= ======== ========== ================== ==========
node       corner      Ig, pA R, ohm    drop, mV corner, Hz rise of ``in``, mV drift, mV
========== =========== ====== ========= ======== ========== ================== ==========
``in``,    tt_1v20_27  4.75   1.9e9     9.1      14.3       5.9                23.6
old        ss_1v08_m20 1.49   1.9e9     2.8      16.2       0.1                9.7
           ff_1v32_85  16.8   3.4e8     5.7      88.1       1.8                12.9
``in``     tt_1v20_27  4.79   2.4e9     11.3     11.5       4.0                7.3
           ss_1v08_m20 1.51   4.6e9     7.0      6.1        -1.1               5.5
           ff_1v32_85  16.9   3.0e8     5.0      104        -0.4               5.6
stack, old tt_1v20_27  1.34   2.1e10    28.1     7.6
           ss_1v08_m20 0.38   4.6e10    17.4     3.1
           ff_1v32_85  4.70   2.6e9     12.4     68.4
stack      tt_1v20_27  1.36   9.9e9     13.4     16.3
           ss_1v08_m20 0.38   2.4e10    9.0      6.1
           ff_1v32_85  4.47   3.2e9     14.4     55.7
========== =========== ====== ========= ======== ========== ================== ==========

In the landed channel, ``in`` at tt_1v20_27 climbed from 3.2 mV at 1 ms to its rest at 9.1 mV with
about 10 ms, and the output dipped by the buffer's gain times Cin/Cf times that climb, less what the
stack bled off in the meantime. The stack's drop then rose on top, 28 mV at tt_1v20_27. Now the lift
puts ``in`` near its rest at wake, so the larger parts left are the stack's rise and, at ff_1v32_85,
``in`` settling down by a few mV. The channel's high-pass corner went from 16.4 to 21.0 Hz at
tt_1v20_27, from 16.4 to 9.2 Hz at ss_1v08_m20 and from 118 to 122 Hz at ff_1v32_85.

Model deck's operating point at ss_1v08_m20
   With the new stack bias the model's OTA block deck at ss_1v08_m20 found no operating point by
   Newton or by stepping, and the transient fallback left ``ref`` at 14 mV, which the model rejects.
   The deck had no hint on ``ref``, because an earlier hint 5 mV off its rest had sent the same op to
   a false state. With ``ref`` hinted at 0.6 of the supply, as the channel's benches do, the op
   solves by gmin stepping at the three corners, and the model's gain at ss_1v08_m20 is within
   0.013 dB of the transistors'.

Model
-----

The model (``model/piewake_model.py``) takes its parameters from block decks that its bench runs at
the same corner: the channel without its OTA, the channel without its buffer, the feedback stack
driven at the output swing, the buffer's gate node driven through the 5 pF source, a wake and, in
``make model``, mismatch samples of the OTA block. Its
gain agrees with the transistors within 0.013 dB at every corner, and its supply rejection within
0.1 dB (56.1, 54.9 and 52.6 dB against the ``psr`` bench's 56.2, 54.9 and 52.6). Its THD at 20 mV
reads 0.162, 0.273 and 0.713 %, against 0.174, 0.291 and 0.697 % from the channel's own transient
after 60 ms (scratch runs of the ``thd`` deck, which now measures from 58 to 60 ms).

Summing node from one run
   Taken from the signal run alone, the parasitic at ``sum`` came out at -0.57 pF at tt_1v20_27,
   because that run cannot tell a node capacitance from a coupling to a node that follows ``out``
   (the stack's gates), and the OTA's gain of about 500 multiplies the error. It made the noise gain
   5% wrong, which is several dB at the level of cancellation in the supply rejection. Unit currents
   into ``sum`` and ``ref`` in two more ac runs fix the node's three admittances.

Supply injection at ``sum`` hidden
   The first model rebuilt ``out`` as ``ref`` times the noise gain plus the OTA's own term, which
   drops the charge injected at ``sum``. It read 37 dB at every corner. The injection now comes
   from the charge balance at ``sum`` in the supply run (0.166 pF equivalent at ff_1v32_85).

False root in the distortion
   The charge balance searched ±50 mV of differential input, far outside the OTA curve's fitted
   range, and found a second root (0.013% at ff_1v32_85). The search stays inside the fitted range.

Stack distortion is a charge
   The stack's gates follow ``out`` through their bootstrap capacitors only in the audio band, so a
   DC sweep of the stack holds them fixed and misses its distortion. At 1 kHz the distortion is
   mostly a nonlinear charge, 90 degrees from what a resistive curve gives. The stack is driven
   at 1 kHz at the model's own output swing and fitted as a charge curve plus a current curve. The
   curves hold only at their drive's amplitude, so the records reuse the 20 mV curves at every
   level and say so. With the gate node below, the model reads 7, 6 and 2% off the settled
   channel. The rest is in the OTA and stack part: under the real ``out`` waveform, which settles
   2.1 mV above rest, the stack's H2 and H3 are 4 and 7% above the curves fitted at rest.

Gate-node distortion
   The follower's DC sweep drives ``in`` from a source. At 1 kHz the 5 pF source carries the gate
   element's nonlinear current, so ``in`` itself distorts: HD2 is 0.12% at tt_1v20_27 against
   0.006% from the follower's curve. It sits about 80 degrees from a memoryless term, so it turns
   the channel's HD2 more than it adds to it (THD up 13% at ss and 19% at ff). A 1 kHz drive of the
   buffer block's ``in`` gives charge and current curves, and the model solves the node against the
   source. The model's HD2 at ``in`` matches the channel's within 0.3% at every corner.

DC shift at ``in``
   The gate element rectifies, and ``in`` settles 3.5 mV above rest at tt_1v20_27. Passed through
   to ``out`` it moved the operating point 36 mV along the OTA's curve. Cin passes no DC, so the
   model removes ``bufout``'s mean.

THD window inside the rectified shift
   The ``thd`` deck measured from 8 to 10 ms. From the operating point, ``in`` climbs by about 3 mV
   (time constant 11 ms at tt_1v20_27) and the stack's high-pass brings ``out`` back with 14 ms, so
   at 10 ms ``out`` sat 8.6 mV below rest and the THD read 0.202% against 0.174% settled. The deck
   now runs 60 ms and measures the last two cycles.

Wake time counted before release
   The first wake figure counted the level held in fast settle as settled, and gave 11.7 us at
   tt_1v20_27, before ``settle`` falls at 103 us. The gain is the audio gain only once ``settle``
   falls, so the wake time now starts no earlier than the release.

Second gain range
-----------------

The 26 dB range uses one of two Cf units, and the idle unit's bottom plate goes to vss, so ``sum``
keeps its capacitance and no switch touches ``sum`` or ``in``. The sequencer takes ``gain_high`` at
the wake edge and drives ``range`` and ``range_n``, so the range moves only at a wake, inside fast
settle, or at power-down, where it returns to 20 dB. Before the range was built, three weak spots of
the 20 dB channel were closed, because the 26 dB range doubles what ``in`` adds to the drift and
halves the capacitance that the stack works against.

Split Cf in the 26 dB range
   Two 18.24u units, the idle one on vss, gave THD of 0.744% at ff_1v32_85 and 0.854% at the ff
   process with 1.32 V and -20 C for a 10 mV peak input (``signoff sim thd --at gain_high=1`` at
   ff_1v32_85, and with ``crossings/fast_cold.toml`` at ff_1v32_m20), against 1%. The split was kept
   and the fallback of a second Cin switched at ``bufout`` was not built, because it would raise
   the 20 dB range's noise gain from about 13.5 to 24. The 26 dB range also read 26.01, 25.99 and
   25.82 dB at tt, ss and ff against 20.17, 20.17 and 20.02 dB, because the OTA's finite gain costs
   the higher noise gain more. The units are now 18.15u and 18.53u, which puts both ranges' spread
   about the middle of their windows.

Drift on a 1.08 V supply
   At the ff process, 1.08 V and 27 C the 20 dB drift was 19.6 mV and the 26 dB drift 20.3 mV,
   because the stack dropped 25.4 mV there. The pair's net gate current is the gate-channel part,
   which grows with W times L, less the gate-drain overlap part, which grows with W alone and
   shrinks on a low supply. A narrower pair (150u/1u) raised the gate current from 3.4 to 6.5 pA at
   ff_1v32_85 and from 4.2 to 4.4 pA at the crossing, because it needs more gate-source voltage per
   area, and a wider one (450u/1u) helped hot and cold but not at the crossing (3.9 pA). A shorter
   pair carries less: l=0.7u gave 16.2 and 17.5 mV of drift in the two ranges, and l=0.5u 14.1 and
   15.6 mV (scratch copies, schematic OTA). At 300u/0.5u the pair carries 2.3 pA at the crossing
   and the stack drops 15.6 mV. A supply-following share in the stack's sink was not tried,
   because it would grow on the fast process in the cold, where the stack's resistance holds the
   26 dB THD.

Supply rejection below 1 kHz
   From 100 Hz to 20 kHz the rejection fell to 36.5, 37.2 and 29.3 dB at tt, ss and ff at 100 Hz.
   Split by block supply pin at 100 Hz, the bias and buffer pins put 0.23 V/V on ``out`` at
   tt_1v20_27, the feedback network's 0.13 and the OTA's 0.07, and 0.30, 0.26 and 0.11 at
   ff_1v32_85. The largest path was the follower's current, which reached ``bufout`` through the
   26 to 57 Hz ``pbias`` filter, and ``ref``'s single pole partly cancelled it. A second pole on
   ``ref`` (a second 60u element, 10 pF on a middle node and 20 pF on ``ref``) lost that
   cancellation and doubled the ripple at ``out`` at ff (0.16 to 0.32 V/V), and ngspice then found
   the operating point only with ``ref`` near vss at tt and ss. A longer single element did the
   same at ss. The ``pbias`` element three times longer alone gave 53.9, 44.3 and 37.0 dB, and with
   30 pF on ``ref`` ff stayed near 37.8 dB whatever the balance plate. With 45 pF on ``ref`` and an
   18.5u balance plate the lowest rejection is 48.3, 43.0 and 45.4 dB at tt, ss and ff in both
   ranges (``signoff sim psr`` at each corner). It costs about 10,100 um2 of MIM, and the divider and
   holds' noise at ff_1v32_85 rose to 18.6 uVrms while the channel's total fell from 94.0 to 90.6.
   That balance was set on the locked corners alone. With slow transistors and bcs passives the
   lowest rejection was 39.1 dB, and on ff at 1.08 V 40.8 dB, because bcs passives let more supply
   through the ``pbias`` filter and the two paths cancel only in part. ``pbias`` now sits on 20 pF
   and the ``ref`` element is 90u, and over the locked corners, the passives crossings and ff at
   1.08 V the lowest rejection is 45.3 dB. With 20 pF alone ff at 1.08 V stayed at 40.7 dB, and a
   balance plate of 17u or 20u traded one corner against another (scratch copies of the psr bench
   at six corners). The longer element costs 2 to 3 mV of drift on ff at 1.08 V, where ``ref``
   settles its larger drop after the release.

Filter bypass and the shortest settle count
   With 45 pF on ``ref`` the 0.2u bypass leaves ``ref`` 7.6 mV short of ``divref`` at release with
   64 settle cycles at ss_1v08_m20. A 0.3u bypass brought that to 0.3 mV, but together with the 600u
   ``pbias`` element the loop bench's operating point at ss_1v08_m20 then fell to ``ref`` near vss,
   though each change alone converged. The bypass stays at 0.2u.

Fast-settle margin in the 26 dB range
   The fast-settle phase margin falls by 5 to 12 degrees in the 26 dB range (52.1 at ff_1v32_85 and
   52.7 at ss_1v08_m20 against 57.2 and 64.3), because the idle unit on vss no longer bridges the
   settle switch. The range switches' size does not move it (2u against 0.5u, under 0.1 degree).

A range synchroniser racing the wake
   The sequencer's first version passed ``gain_high`` through two flip-flops of its own. That
   synchroniser raced the one on ``enable``: with ``enable`` rising 1 ns before a clock edge and
   ``gain_high`` changing 1 ns after it, the enable flip-flops caught the request one edge earlier
   and the wake took the previous range (bench cases ``range_up_across_edge`` and
   ``range_down_across_edge``, 158 mismatches). On silicon two first-stage flip-flops can resolve
   differently even for simultaneous edges. ``gain_high`` is static while enabled, so it is now
   taken on the wake edge under the synchronised ``enable``, as ``settle_count`` is.

Sequencer outputs before the first clock edge
   ngspice's Icarus interface passes only changes, so the sequencer's reset, held low from t=0,
   acts at the first clock edge, and every output reads 0 until then. ``settle_n`` and ``range_n``
   sat low with ``settle`` and ``range`` at the operating point of the wake and function decks, and
   with the shorter input pair ngspice found that point at ss_1v08_m20 only by its transient
   fallback. A hold of ``cfplate`` to vss in power-down did not help. The wrapper now holds both
   active-low lines high until the first edge with a flip-flop that starts at 1, which is the level
   the RTL's reset gives, and the operating point converges by gmin stepping at every corner.

Four channels in one operating point
   The loop deck first held four channels, audio and fast settle in each range. At ss_1v08_m20,
   and with slow transistors and bcs passives, ngspice left one of them with its bias or its
   ``pbias`` dead, and hints on ``nbias``, ``bufout`` and ``pbias`` fixed one corner and broke
   another. The deck now holds two channels and runs the ranges one after the other with
   ``alterparam`` and ``reset``, and its operating point converges at every corner and crossing with
   the same margins.

Range switches bending the unit's current
   With the transmission gate between ``out`` and the range unit at 0.5u, the model's bench stopped
   at ss_1v08_m20 in the 20 dB range, in the CI run before this change: its stack curves left 0.41 pA
   of the 3.45 pA of distortion current at ``sum`` unexplained. The rest sat in the 8th to 11th
   harmonics and did not move with a tighter reltol or a smaller time step, so it was not numerical.
   Where ``out`` passes from the gate's NMOS to its PMOS, the gate's resistance in series with the
   unit bends the unit's current, and at ss_1v08_m20 the stack itself is linear enough for that to
   show. At 2u the model fits at every corner in both ranges. The gain and the supply rejection
   move by under 0.01 dB, THD by under 0.001%, the loop by under 0.01 degree and the drift by under
   0.05 mV (``signoff sim`` at the three corners), and the switches' leakage on ``out`` is the OTA's
   to carry. In the CI run of the 2u switches, though, the wake deck's power-down operating point
   at ss_1v08_m20 was found only by ngspice's transient fallback, in both ranges, and an op-only copy
   of the deck showed that the NMOS's width decides it (2u falls back, 1u and 0.5u converge). The
   switches are 1u, where the model's stack curves fit at ss_1v08_m20 in both ranges (scratch copies
   of the model bench) and the op-only deck converges at the three corners.

Hand-over of a tone
-------------------

When the switch across Cf opens, Cin keeps what its plate carries, and a level of Cin/Cf times that
value drains from ``out`` through the stack over milliseconds, so each cycle's peak-to-peak after
200 us carries its slope. For the last part of fast settle Cin's plate reaches ``bufout`` through an
8 Mohm rhigh alone, from 16 cycles into the phase until one cycle after ``settle`` falls, on the
sequencer's ``average``. Cin then stores the buffer's level averaged with a time constant of about
85 us rather than its value at the hand-over, and ``sum`` stays at ``ref`` throughout. The
datasheet's Wake section gives the tone's figure at each settle count.

Length of the average
   The average lasts from the 16th cycle to one cycle after the hand-over, 49 us at the shortest
   count, 64. A longer element averages a 10 kHz tone better at the longer counts, and a shorter one
   starts from less of the plate's level at count 64, where the average is shorter than its time
   constant. 8 Mohm (about 85 us) is the balance: with 5 Mohm (about 53 us) the 26 dB range read
   1.10% at count 100 against 0.62%, and 0.79% at count 64 against 0.86% (``signoff sim wake`` of
   scratch copies at ff_1v32_85).

Follower loop with the plate averaging
   With the plate behind the rhigh, ``sum`` no longer loads the OTA in fast settle, and the follower
   loop kept only 27 degrees of margin at ff_1v32_85 in the 26 dB range (loop bench of a scratch
   copy). 10 pF switched onto ``out``
   for the whole fast-settle phase restores it to 56.2 degrees at ff_1v32_85 and 55.5 at
   ss_1v08_m20 (``signoff sim loop``), and the loop bench judges the averaging case in both ranges.

Slow nodes while the plate averages
   Cin stores the lag of anything that still moves on ``sum`` or ``bufout`` during the average. At
   ss_1v08_m20 ``ref`` still rose through its 0.2u bypass, and the follower's current through the
   0.15u ``pbias`` bypass, and the stored lag put ``out`` against the rail, then 32.5 and 59.5 mV of
   drift to 0.5 s in the two ranges. Both bypasses are now 2u, and the drift there reads 9.1 and
   10.4 mV (``signoff sim drift`` at ss_1v08_m20, before and after the change).

Steady channel at the audio operating point
   The wake deck's steady channel first started from its audio operating point, beside three
   powered-down channels, and at ss_1v08_m20 ngspice found that point with its bias dead in some
   runs. The steady channel now wakes silent by control edges at the start of the run, and its tone
   starts from zero 20 us after its own fast settle ends.

Floating qgate in power-down
   In power-down the ``pbias`` filter's replica and its feed are both off, and ``qgate`` floated.
   With three or more channels in one deck ngspice then found the operating point at ss_1v08_m20 only
   by its transient fallback. ``qgate`` is now held to ``praw`` in power-down by a 0.15u PMOS, and an
   op-only copy of the wake deck converges by gmin stepping at the three corners.
