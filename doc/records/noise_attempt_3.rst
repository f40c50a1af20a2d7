Noise, third attempt, and the floor of the topology
===================================================

What was built
--------------

The follower went from 8u/0.25u at 4.6 uA to 10u/1u at 2 uA, the best single shape of the
characterisation's lone-device runs, and its current source was scaled to match, with a gm ratio
of 0.12. The gate elements were widened from 0.15u to 0.3u to hold the drop at ``in`` near 8 mV at
tt_1v20_27 against the larger gate current (3.2 pA against 2.3). The OTA's loads went to l=3u and its
NMOS mirror to l=6u at the same W/L. The OTA was then drawn and every channel bench simulates its
extraction.

Runs and figures
----------------

``signoff sim noise`` at each corner, OTA from its schematic, in uVrms:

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

On the extracted OTA, in the CI run of the commit that added the supply filters, the totals were
33.2, 30.0 and 86.6 uVrms. After the gate elements at ``in`` went back to 0.15u with a lift at wake,
which the drift at the fast process needed, the CI run of commit 1fcbb12 gave 32.4, 25.9 and 94.0
uVrms.

The floor
---------

Two parts set a floor that no sizing within this topology passes, the follower's flicker noise and
the shot noise of its gate current on the gate node.

The follower's flicker noise, referred to its gate over the band, falls with area as K/A. The
characterisation's 10/1 rows at 2 uA give vn = 19.6, 18.4 and 21.1 uVrms at tt_1v20_27, ss_1v08_m20
and ff_1v32_85, so K is about 3800, 3400 and 4500 uV2·um2. The same rows give a gate current of
4.2, 1.6 and 12.9 pA, a density j of 0.42, 0.16 and 1.29 pA/um2, which grows with the area in step.

That gate current flows through the gate element into ``in``, a node of about 5.15 pF (the source
and the follower's gate). The gate current's shot noise and the element that carries it give a
noise current near 4qIg, and on the node's capacitance it is referred to the input as
4qIg / (2 pi f C)^2. Over 20 Hz to 20 kHz that integrates to about 4qIg / (4 pi^2 C^2 · 20 Hz), or
b·A with b = 4qj / (4 pi^2 C^2 · 20 Hz): 12.8, 4.8 and 39 uV2/um2 at the three corners.

The sum K/A + b·A is smallest at A = sqrt(K/b), where it is 2·sqrt(K·b). That gives about 21, 16
and 29 uVrms for the follower and its gate node alone at tt_1v20_27, ss_1v08_m20 and ff_1v32_85, at
an area near 17 um2 (a hand calculation from the characterisation table, ``make characterise``).
The plan's own estimate from its densities is 23, 20 and 29 uVrms. A wider follower at a lower
current does not lower the density, because its gate-channel voltage rises. Both floors are above
15 uVrms at every corner before the OTA, the divider, the stack and the bias add anything, so the
row is out of reach for a single thin-oxide PMOS follower with a pseudo-resistor at its gate. A
thick-oxide follower, or a different input stage, is outside the specification's block list
(all four blocks are sg13_lv).
