Noise, first attempt
====================

The noise row asks for at most 15 uVrms from 20 Hz to 20 kHz, referred to the microphone's
open-circuit voltage with the 5 pF source, from ``.noise`` of the channel (an estimate, because
ngspice has no periodic noise analysis).

What was built
--------------

The first channel that held its other rows. The buffer's follower was a PMOS of 8u/0.25u (4 um2)
at 4.6 uA, chosen to keep its gate current near 9 pA at ff_1v32_85, and its current source mirrored
the beta multiplier's core. The gate of the follower was held by two lv NMOS elements of 0.15u/100u
on ``rbias``. The OTA's input pair was 300u/1u a side, with its loads and mirrors at l=2u and l=4u.
Every block was simulated from its schematic.

Runs and figures
----------------

``signoff run`` on the channel's configuration, bench ``noise``, all blocks from their schematics:

=========== =========== =========== ===========
            tt_1v20_27  ss_1v08_m20 ff_1v32_85
=========== =========== =========== ===========
total       58.5        52.2        137.4
=========== =========== =========== ===========

Figures are in uVrms.

Why it fell short
-----------------

The characterisation of lone devices (``make characterise``) shows that a PMOS follower of 4 um2 has
about 40 uVrms of flicker noise on its own, so the follower alone was more than twice the row.
Reaching 6 uVrms, the follower's line in the plan's noise budget, takes about 160 um2, and a device
that large leaks 190 to 390 pA of gate current at ff_1v32_85, more than ten times the drift line of
12 pA at ``in``. At ff_1v32_85 the gate element's own noise added about as much again as the
follower. The OTA gave about 8 uVrms at its input.
