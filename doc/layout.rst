OTA layout
==========

.. image:: piewake_ota_layout.png

The OTA with its subtractor is drawn by ``layout/piewake_ota.py`` from the kit's PCells (SG13_dev
``nmos``, ``pmos``, ``ptap1`` and ``ntap1``). The script reads every device's size and nets from
``spice/piewake_ota.spice``, so the drawing follows the schematic, and places the devices by hand in
four rows. ``make layout`` draws it, measures two of the kit's rules on it and runs the OTA's own
sign-off configuration (``signoff/piewake_ota.toml``: DRC, LVS, extraction and the slew row on the
extracted netlist).

Floorplan
---------

==== =============================================================== ==========================
row  devices                                                         reaches its bus on
==== =============================================================== ==========================
n0   input pair (lower half of the quad), tail, injectors, foot       Metal2, up to bus a
     switch, cascode bias, nbias detector
n1   input pair (upper half of the quad), cascodes, NMOS mirror,      Metal4, down to bus a
     subtractor sinks and diodes
p1   diode load XM3 with output mirror XM6, subtractor copies of d1,  Metal2, down to bus b
     cascode bias loads
p2   diode load XM4 with mirror XM7, copy of d2, detector loads       Metal4, down to bus b
==== =============================================================== ==========================

Each row's devices have their gate strap on the side away from their bus and one via stack on
every source and drain strip. Every net has one Metal3 track in a bus, and the nets that both buses
need are joined by Metal4 links at the left end. Because the verticals of the two rows of a bus sit
on different metals, they never meet, so no track order is special. Each track stops at its net's
last pin to keep the coupling between tracks short.

Matching
--------

The input pair is a common-centroid quad: XM1 and XM2 are each split into two halves of 15 fingers,
placed as XM1, XM2 in row n0 and XM2, XM1 directly above in row n1, with a one-finger dummy at each
end of both rows. The diode loads and their mirrors are interdigitated in units of equal finger
width (XM6, XM3, XM6, XM6, XM3, XM6 and the same for XM4 and XM7), and the NMOS mirror alternates
XM8 and XM9 finger by finger.

Ties and rules
--------------

A substrate tie runs under row n0 and over row n1, and a well tie over row p2, the full length of
their rows. ``layout/rules.py`` measures LU.b (every part of N+ active outside the n-well within
20 um of a substrate tie, on a true circle) and the space beside wide metal on Metal1 to Metal5 and
TopMetal2. It runs in ``make layout`` and in ``make test``. The planted layout fault
(``tests/faults/layout_missing_tie.patch``) leaves out the tie under row n0, which the kit's DRC
deck as signoff runs it does not report, and the rule measurement fails on it.
