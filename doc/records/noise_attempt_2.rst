Noise, second attempt
=====================

What was built
--------------

The noise bench was given a breakdown by block (``benches/noise_blocks.py``), which sums
ngspice's per-device spectra referred to the open-circuit voltage at each frequency. On the first
channel it showed that the bias block, not the follower's gate, was the second largest part: the
buffer's current source mirrored the beta multiplier, so the flicker of the core's devices reached
the follower's source as a current, which degeneration does not remove. The buffer's source was
then fed from its own degenerated diode, supplied from ``vdd`` through rppd, so that the core's
flicker no longer reaches the follower. The follower stayed at 8u/0.25u.

Runs and figures
----------------

``signoff sim noise`` at each corner, all blocks from their schematics, in uVrms:

======================== =========== =========== ===========
block                    tt_1v20_27  ss_1v08_m20 ff_1v32_85
======================== =========== =========== ===========
follower, before         43.5        38.8        89.2
bias block, before       29.1        28.6        48.8
gate element, before     20.8        13.4        62.0
OTA loads and mirrors    13.6        14.0        23.1
bias block, after        1.4         1.1         8.1
channel total, after     50.8        43.8        128.6
======================== =========== =========== ===========

Why it fell short
-----------------

Taking the bias block out removed the only contributor that was above its line for a reason of
design alone. What was left is the follower's flicker noise and the gate node, where the gate
element that carries the follower's gate current cannot be brought to 3e10 ohm at ff_1v32_85: an
lv NMOS of 0.15u/100u at zero Vgs already sinks about 0.2 nA there, and its gate bias cannot go below
ground. Two in series reached 2.6e8 ohm, which puts a pole near 120 Hz at ``in`` and multiplies
every contributor below it on referral.
