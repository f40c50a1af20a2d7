Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked cases by hand from the kit's model cards and ran no simulation. Every finding below was
fixed in the plan, or is kept open with its reason. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Gate tunnelling at the two high-impedance nodes. A follower sized for flicker alone (about
       170 um²) leaks about 14 pA at typical and 50 to 70 pA at ff_1v32_85 into ``in``. Its shot noise
       breaks the 15 uVrms row, and its drift breaks wake_settle above about 12 pA. The input pair does
       the same at ``sum`` through Cf.
     - high
     - Gate current is a budget line for each node and corner. The follower and the input pair are
       sized from a one-transistor characterisation at the three corners, for flicker and gate current
       together. The noise row is the row at risk.
     - ``make characterise`` (table in the characterisation document); benches ``noise`` (row noise)
       and ``wake`` (row wake_settle) at every corner.
   * - R2
     - Plain pseudo-resistors conduct about 1,000 times less at ss_1v08_m20 than at 85 C. The gate
       current then lifts ``out`` near 1.23 V at 1.08 V, and ``in`` by 0.26 V.
     - high
     - Both pseudo-resistors are gate-biased from a replica fed by the bias block (``rbias``), so
       their conductance moves by a few times across corners. At most 0.1 V of drop at the gate and
       50 mV at the summing node, and at least 3e10 ohm at ff_1v32_85.
     - ``gain``, ``thd``, ``noise``, ``loop`` and ``offset`` print the rest levels of ``in``,
       ``bufout``, ``sum`` and ``out``, and void their run when ``out`` rests more than 0.1 V from ``ref``.
   * - R3
     - A bias stuck in its zero state, or an output pinned at a rail, passes a figure measured against
       the run's own end.
     - high
     - The start-up target comes from an operating point solved with the bias on. A bias that never
       gets there voids the run. The wake bench voids a run whose 1 ms level lies more than 0.1 V from
       ``ref``.
     - Bench ``startup`` (row bias_startup) with four zero-state cases, and the planted fault
       ``no_startup`` that must fail it. Bench ``wake`` (row wake_settle).
   * - R4
     - A settle count of 255 keeps Cf shorted past 200 us, and counts under about 50 open the switch
       before the bias is ready.
     - medium
     - The sequencer clamps the count to 64 to 176 cycles.
     - Sequencer testbench cases 0, 1, 63, 64, 176, 177 and 255, and ``enable`` falling at cycles 1
       and 50 of the settle phase (row logic_bench). Rows wake_settle_longest and wake_tone_longest
       at count 176 in both ranges, and ``make wake-counts`` at 64, 80, 130 and 150 (datasheet,
       Wake).
   * - R5
     - A signal present at hand-over is stored on Cin. A 20 mV peak input at its peak gives a 200 mV
       step at ``out`` that decays with the feedback element, and clips at ss_1v08_m20.
     - medium
     - Cin's plate averages ``bufout`` late in fast settle (W4). A loud 1 kHz tone, below that
       average's corner, keeps most of its step, which the datasheet states (L8).
     - ``make handover CORNER=...`` (L8).
   * - R6
     - The slew budget was taken at typical. At ss_1v08_m20 the tail node falls to about 96 mV at full
       switching and any loss of A takes slew below 1.5 V/us.
     - medium
     - The slew budget is taken at ss_1v08_m20. The tail and the injecting device are sized for at most
       60 mV of saturation voltage at full current.
     - Benches ``slew`` (row ota_slew) and ``adaptive`` (row adaptive_gain), which print the tail node
       at full switching.
   * - R7
     - A MOS bypass capacitor cannot filter the bias lines in the audio band, and one tied to a node at
       ``vdd`` in power-down leaks.
     - medium
     - Bias-line noise is met by sizing. Bypass capacitors on nodes that reach ``vdd`` are cap_cmim.
     - Bench ``noise`` at every corner; bench ``idle`` (row power_down_current) at every corner.
   * - R8
     - In fast settle the OTA is a follower into about 22 pF, and noise-sized loads put the mirror pole
       near the crossover, leaving 44 to 48 degrees.
     - medium
     - Fewer copies on the diode node, the highest load overdrive that headroom allows, and an output
       length set by the 52 dB of open-loop gain that the gain window needs.
     - Bench ``loop`` (row loop_stability), which takes the worse of audio and fast settle with the
       real switch, Cin and 10 pF.
   * - CI time
     - The long transients that step with the 1 MHz clock take most of the 30 minutes of CI.
     - low
     - Planted faults aim at short benches (``startup``, ``adaptive``) and at the sequencer's own
       testbench, never at ``wake`` or ``function``.
     - The ``faults`` check of ``signoff run``.
   * - S1
     - The output keeps drifting after the 1 ms wake window. With both pseudo-resistors at 3e10 ohm and
       12 pA at ``in``, the gate charges with a 150 ms time constant and ``out`` can fall 0.4 V by
       60 ms, while wake_settle still passes at 1 ms.
     - high
     - The case holds. The drift of both nodes must be budgeted to steady state, which asks for
       smaller DC drops across both pseudo-resistors at every corner. Not fixed yet.
     - Bench ``drift`` (the project's row wake_drift, 20 mV to 0.5 s with control edges in place of
       the sequencer) gives 29.1 mV at tt_1v20_27, 14.6 mV at ss_1v08_m20 and 16.2 mV at
       ff_1v32_85 (``signoff sim drift``). Unmet at tt_1v20_27 and listed as open (see L5).

Review of the first channel
---------------------------

The whole channel at typical was read again from its netlists, decks and waveforms, and each finding
below names the bench that now covers it. Figures come from ``signoff sim`` of the named bench at
each corner on the committed sources unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - ``slew`` and ``adaptive`` biased the OTA from their own rppd and diode, which gave 5.1 uA of
       idle tail at ss_1v08_m20 where ``piewake_bias`` gives 3.0 uA. With the real bias the rising
       slew there was 1.39 V/us and A was 0.869, with no mismatch run on A.
     - high
     - Both benches take ``nbias`` from ``piewake_bias`` and run in the real feedback network. The tail
       grew from five to seven nbias units and the two injectors were made equal. Rising slew at
       ss_1v08_m20 is 1.77 V/us on the schematic and 1.70 on the extraction, and A is 0.852, 0.820
       and 0.813 at the three corners. A has its own mismatch row.
     - Benches ``slew`` (row ota_slew, also in the OTA's own configuration on its extraction) and
       ``adaptive`` (rows adaptive_gain and adaptive_gain_mismatch, 30 samples at every corner).
   * - L2
     - ``function`` projected two cycles from 0.4 ms onto the tone, inside the decay of the level stored
       at hand-over, and read 20.43 dB at ff_1v32_85 against an ac gain of 19.88 dB.
     - high
     - The tone is fitted together with a cubic baseline. Function and gain agree within 0.04 dB at
       every corner.
     - Known-answer tests of a tone on a decaying exponential and on a ramp in both signs; benches
       ``function`` and ``gain`` at every corner.
   * - L3
     - ``idle`` and ``drift`` passed a channel whose bias never started (10.2 uA enabled, ``out`` at
       0.21 V against ``ref`` at 0.72 V).
     - medium
     - ``idle`` voids its run below 0.2 uA in the bias core's diode or with ``out`` more than 0.1 V
       from ``ref``, and ``drift`` when ``out`` is more than 0.1 V from ``ref`` at 1 ms or at the end.
     - ``idle`` and ``drift`` at every corner, and both voided with the start-up fault applied to a
       copy at tt_1v20_27.
   * - L4
     - The noise record named the follower alone. Per device, the bias block gave 28 uVrms through
       the pbias mirror and the gate element's 2.6e8 ohm at ff_1v32_85 put a pole near 120 Hz at
       ``in``.
     - high
     - The bench prints the total by block. The buffer's source no longer mirrors the core, the
       follower is 10u/1u at 2 uA and the OTA's loads are longer. 32.9, 29.8 and 86.0 uVrms remain
       after three attempts (design notes). The gate element still misses 3e10 ohm at ff_1v32_85,
       for the reason given in the design notes.
     - Bench ``noise`` with its breakdown at every corner; row noise stays in the pending list.
   * - L5
     - The drift at ss_1v08_m20 came from the stack's gate network. Its gates were dragged about
       36 mV low after hand-over.
     - high
     - The pull on the gates was ngspice's default gmin of 1e-12 S on pA nodes. An input device drew
       1.70 pA in the channel where the same device alone draws 0.41 pA, and 0.41 pA with gmin at
       1e-16 S. The options now set gmin to 1e-15 S, and the drift at ss_1v08_m20 is 15.2 mV.
       At tt_1v20_27 the drift is a real DC drop (1.46 pA of input gate current across 1.84e10 ohm
       of stack), 30.8 mV, unmet after three recorded attempts.
     - Bench ``drift`` (row wake_drift) at every corner.
   * - L6
     - The benches that start powered down reached their operating point at ss_1v08_m20 only through
       ngspice's transient fallback.
     - medium
     - Two clusters rested on fA of leakage in power-down: the OTA's foot with the tail and the
       subtractor (behind the open foot switch), and the stack's gates (``ref`` at ``vss``). A weak
       pull of two 0.15u/25u NMOS gated from ``vdd`` holds the foot, and short switches hold the gates
       and ``pgate`` at ``vss`` while ``en`` is low. The true powered-down state then showed ``bufout``
       at 72 mV and ``in`` at 9.3 mV at ss_1v08_m20, which decayed for tens of ms after wake, so
       ``bufout`` is held at ``vss`` too. Power-down current rose to 0.10, 0.003 and 0.55 uA.
     - ``idle``, ``wake``, ``function`` and ``drift`` at ss_1v08_m20, with no transient fallback in
       their logs.
   * - L7
     - CI took 19 minutes, mostly ``function`` (17) and ``wake`` (13).
     - medium
     - The hub clock stops after 250 cycles, once the sequencer is in audio. ``function`` takes about
       70 s and ``wake`` about 2 minutes.
     - The wall time of ``.ci/run``, given in each closing note.
   * - L8
     - A 20 mV tone at its peak at hand-over is stored on Cin (the R5 case).
     - medium
     - None for a tone below the average's corner: the averaging of W4 takes only 6 to 12% off a
       1 kHz tone's step, which read 195, 191 and 204 mV before it (``make handover`` of the channel
       before W4). The case is run and listed.
     - ``make handover CORNER=...``: step at ``out`` of 178.7, 168.3 and 191.1 mV, THD after release
       1.28, 1.02 and 2.16% at tt_1v20_27, ss_1v08_m20 and ff_1v32_85.

Review of the buffer's bias change
----------------------------------

The change that feeds the buffer's source from its own diode, off the beta multiplier, was reviewed
on its own after it was built, at the worst corners with the real loads.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - B1
     - The follower's current now follows the supply through XR2 and XR3. A 1 kHz supply ripple
       reaches ``bufout`` at 0.065 V/V against 0.043 before (ac of the supply from the audio operating
       point at each corner). Referred to the input that is about -23.5 dB, against the 40 dB that
       the supply rejection will need.
     - high
     - Closed by the supply filters (next table). ``pbias`` is now filtered to vdd and shorted in fast
       settle, and ``bufout`` carries 2.7e-3, 2.4e-3 and 4.0e-3 V/V at tt, ss and ff.
     - Bench ``psr`` (row supply_rejection) at every corner.
   * - B2
     - The larger follower leaks 4.3 pA into ``in`` at tt_1v20_27 (2.2 before), so the drop at
       ``in`` rose from 4.7 to 8.1 mV and ``out`` dips 12 mV after wake against 5.5 before.
     - medium
     - Open, traded against noise (design notes).
     - Bench ``drift`` at every corner, which also prints the level of ``in`` at its end.
   * - B3
     - The follower's comment gave its gate-source current only (3.2 and 12 pA). With the gate-drain
       part it is 4.3 and 15 pA, above the 12 pA line at ff_1v32_85.
     - low
     - The comment gives the whole current. ``wake`` at ff_1v32_85 still settles within 4.1 mV.
     - Bench ``wake`` at ff_1v32_85.
   * - B4
     - The source's gm is 0.12 of the follower's, against at most a tenth.
     - low
     - Kept, because its noise was 1.5 uVrms at the input at tt_1v20_27 and 2.2 at ff_1v32_85. The
       supply filters later made the source 4u/1u, and its noise is now 3.7, 3.5 and 6.4 uVrms (P5).
     - Bench ``noise`` (group buffer_source).

Review of the supply filters
----------------------------

Finding L9 of the first channel's review (the supply reaching ``out`` through ``ref``, about 4 dB of
rejection at tt_1v20_27) was mended by filtering ``ref`` and ``pbias`` below the audio band, each
with a bypass in fast settle. The change was reviewed on its own once built, with the real blocks
at every corner and at the ff crossing on a 1.08 V supply.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - Rejection at 1 kHz was 40.6, 41.5 and 39.2 dB at tt, ss and ff, and 39.0 dB at ff on 1.08 V.
       The input pair's gate-drain overlap injects the diode nodes' ripple into both inputs, and the
       two halves reach ``out`` with different weights (Cf at ``sum``, 30 pF at ``ref``).
     - high
     - 0.25 pF cap_cmim from vdd to ``ref`` balances the charge: 56.2, 54.9 and 52.6 dB, 50.8 at ff on
       1.08 V. Noise and drift moved by less than 0.1%.
     - Bench ``psr`` (row supply_rejection, at least 40 dB) at every corner.
   * - P2
     - With abstol at 1e-15 A, the OTA's schematic at ss_1v08_m20 reached an operating point through
       the transient fallback with ``ref`` at 3.8 mV and ``out`` beside it. The 0.1 V check on
       ``out`` against ``ref`` passed it, and gain read -48 dB. A transient from that state brings
       ``ref`` back within 3 s, so it is no latch.
     - medium
     - abstol stays at its default. Plain Newton needed more than its default 100 iterations on the
       pA nodes, and with mismatch at ss_1v08_m20 it failed for 7 of 30 samples; itl1 is now 500, and
       all 30 solve directly. Every bench that starts from an audio op also voids a run whose ``ref``
       is more than 50 mV from 0.6 of the supply (a good op is within 14 mV).
     - Benches ``gain``, ``psr``, ``noise``, ``thd``, ``loop``, ``offset`` and ``slew``.
   * - P3
     - ``offset`` measured from ``ref``, which now sits 4 to 8 mV under the divider's tap. The
       stretch row read 31.0 mV at 3 sigma against 29.9 before.
     - low
     - ``offset`` measures from the divider's tap ``divref``, as the row states.
     - Bench ``offset`` (stretch row output_offset, 30 samples).
   * - P4
     - Comments gave filter corners and times that the runs do not show (``pbias`` corner 26 to
       57 Hz, not below 10 Hz; the bypass takes 63 us to bring ``ref`` within 0.4 mV at ss_1v08_m20,
       not 1 us).
     - low
     - Comments corrected. The shortest settle count still leaves ``ref`` set (wake at ss_1v08_m20
       with 64 counts settles within 1.5 mV).
     - Benches ``wake`` and ``wake-counts``.
   * - P5
     - The new elements and the smaller source add noise, 20.7 uVrms from the ``ref`` element at
       ff_1v32_85, where the signal gain at 20 Hz has fallen to 0.55.
     - low
     - Recorded with the noise notes. The noise row was already unmet; totals are 33.2, 30.0 and
       86.6 uVrms against 32.9, 29.9 and 85.7.
     - Bench ``noise`` (per-block breakdown).
   * - P6
     - The filters add 40 pF of cap_cmim, 26,900 um2, which doubles the channel's MIM area.
     - low
     - None. MIM sits on the top metals and can be placed over the devices.
     - Area taken from the plate sizes.
   * - P7
     - ``wake_drift`` at tt_1v20_27 stays unmet (23.5 mV, 29.1 before). The dip of 22 mV at 14 ms is
       ``bufout`` rising with the gate node, the later rise is the stack's DC drop, and ``ref``
       falls 6 mV with a time constant of 0.14 s, which lowers that rise.
     - none new
     - Stays in the pending list with its three attempts.
     - Bench ``drift`` at every corner.

Review of the landed channel
----------------------------

The channel as landed after supply rejection, the model and the flow was read from its netlists,
decks, faults and pending list, and its band was run from the open-circuit voltage with ``in`` and
the feedback path probed apart. One more finding each came from a review of the plan for the work
beyond the specification (N1 and N2). The fixes below were made in the stack's bias, the band bench,
``make tt`` and the documents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - M1
     - The channel's high-pass corner is 118.6 Hz at ff_1v32_85, where the gain is 25 dB down at
       20 Hz. Both pseudo-resistors fall five to eight times in resistance from tt to ff, because
       their gates follow ``rbias``.
     - high
     - The stack's gates are now set from a mix of a core copy and a leakage-following device
       through 0.15u-fingered diodes, and its drop is 9 to 14 mV at every corner. The stack's own
       corner at ff_1v32_85 fell from 68 to 56 Hz. The gate node at ``in`` rose from 88 to 104 Hz
       there, because its narrower elements follow the follower's gate current over process (see
       U1), and the channel's corner is 122 Hz there, 21 Hz at tt_1v20_27 and 9.2 Hz at
       ss_1v08_m20. Both band edges and the bound at ``in`` are stated at every corner in the
       datasheet.
     - Bench ``band`` at every corner (stretch rows band_low and band_high).
   * - M2
     - wake_drift at tt_1v20_27 is 23.6 mV against 20, from 1.4 pA across 1.8e10 ohm of stack, while
       the stack is eight times lower at ff_1v32_85.
     - high
     - As M1. The stack is 9.9e9 ohm at tt_1v20_27 and 3.2e9 at ff_1v32_85. With the lift at ``in``
       (U1) the drift is 7.3, 5.5 and 5.6 mV at the three corners.
     - Bench ``drift`` (row wake_drift) at every corner.
   * - M3
     - The low-pass corner is 195, 131 and 354 kHz at the three corners, several times the 3 V
       original's 20 kHz.
     - medium
     - Stated at every corner. It is the OTA's closed-loop pole with its 10 pF load, and lowering it
       takes more load or less gm, which the slew at ss_1v08_m20 (1.69 V/us against 1.5) does not
       allow.
     - Bench ``band`` (stretch row band_high).
   * - M4
     - ``make tt`` leaves out ``wake``, ``psr``, ``drift`` and the model, and ends in an error that
       reads as a broken build because the noise row misses.
     - medium
     - ``make tt`` runs every channel bench and the model at typical, ``wake`` first. The README says
       that a non-zero exit is expected while the noise row misses, and what an exit with any other
       missed row means.
     - ``make tt`` on the working tree.
   * - M5
     - The README's target table is split by a blank line, and the datasheet calls figures from the
       extracted OTA "met on the schematic".
     - low
     - One table. The datasheet's status names the netlists behind each figure.
     - The rendered README and datasheet; the datasheet's own tests.
   * - N1
     - A bias set by the gate current itself charges its node with that current and needs
       milliseconds, and starts from zero at every wake.
     - high
     - The stack's gates are still set at wake by nA paths (11 to 150 nA over the corners).
       ``pgate`` is within 1 mV of its level 63 us after enable at ss_1v08_m20.
     - ``make rewake``, a wake after 500 us and after 200 ms of power-down against a cold start,
       at every corner.
   * - N2
     - At ff_1v32_85 ``in`` carries 15 pA on 5.15 pF, so a corner of 45 Hz needs a 10 mV drop and a
       gate below ``vss``, and ``in`` would climb about 30 mV after each wake.
     - high
     - The corner at ``in`` was not lowered at ff_1v32_85. It is 104 Hz at 5.0 mV of drop with the
       narrower elements of U1, and the datasheet states it with its bound.
     - Bench ``band`` (``in_hp_hz`` and the split of the low edge at 20 Hz).

Review of the stack bias
------------------------

The change that sets the stack's gates from one 0.75u/4u sink on ``nbias`` was reviewed once
built, from the feedback and bias blocks and the benches. ``thd``, ``wake`` and ``drift`` were run
at the worst of the three corners and at crossings of process, supply and temperature, ``psr`` and
``loop`` at the three corners, ``idle`` at ss_1v08_m20 and ff_1v32_85, ``function`` at ss_1v08_m20
and ``noise`` at ff_1v32_85, together with scratch operating points of the stack's bias at twelve
crossings and in 30 mismatch samples at each of the three corners, and a scratch probe of
``pgate`` after enable.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - T1
     - THD for a 20 mV peak input at the ff process and 1.32 V is 2.17% at -20 C, 1.58% at 0 C and
       1.02% at 27 C, and 1.68% at 1.08 V and -20 C, against 0.59% at ff_1v32_85. Before the change
       it was 0.40% at 1.32 V and -20 C. The sink carries 19.0 nA there (5.9 nA in the old replica
       sink), so the stack falls to 2.0e9 ohm (6.5e9 before) and drops only 4.3 mV. At the ff process
       the sink's current grows 1.65 times from -20 C to 85 C while the input pair's gate current
       grows 2.2 times (2.1 to 4.7 pA), so the drop of 12 to 15 mV holds at the three corners only.
     - high
     - The sink now mixes a 1.2u/4u core copy on ``nbias`` with a 7u/1u device on ``rbias``, and
       the replica and hold diode are drawn in 0.15u fingers, because the wide replica also strayed
       from the elements over temperature. The stack is 6.2e9 ohm at the ff process, 1.32 V and
       -20 C, and THD there is 0.44%. The fast and cold corner is a listed crossing
       (``crossings/fast_cold.toml``).
     - Bench ``thd`` at the ff process, 1.32 V and -20 C, and at ff_1v32_85; ``drift`` at tt_1v20_27.
   * - T2
     - At ss_1v08_m20 ``pgate`` rises to 0.448 V 13 us after enable, 100 mV above its final 0.345 V.
       In fast settle ``out`` climbs about 0.6 V in that time, and the bootstrap capacitors carry the
       rise onto the gates, which are tied to ``pgate``. Only the sink's 7.9 nA discharges them, at
       about 1.6 mV/us, so with the shortest count (64 cycles) the gates are loaded 22.1 mV high
       (30.7 mV before the change) and are still 23 to 25 mV above their rest 2 ms after enable. With
       100 cycles the error is 1.4 mV. The design notes give 1 mV 40 us after enable at every corner,
       which holds at tt_1v20_27 and ff_1v32_85 (0.15 and 0.08 mV 45 us after enable). The rows
       hold: ``wake`` with 64 cycles at ss_1v08_m20 settles within 2.1 mV (tone 0.09%), and
       ``drift`` with 64 us of fast settle reads 6.7 mV there.
     - low
     - The design notes are corrected. The replica, hold diode and sink were made twice the size of
       the first scratch version of the mixed bias at the same current density. ``pgate`` now comes
       within 1 mV of its level 63 us after enable at ss_1v08_m20 and is 0.6 mV high when the
       shortest count ends (scratch ``drift`` probe with 64 us of fast settle).
     - Scratch probe of ``pgate`` at ss_1v08_m20 with 64 cycles; ``make wake-counts
       CORNER=ss_1v08_m20``.

Review of the revised stack bias
--------------------------------

The stack bias with a 1.2u/4u sink on ``nbias`` and a 7u/1u sink on ``rbias`` under a replica and a
hold diode in 0.15u fingers was read against the feedback, bias and buffer blocks, the benches and
the design notes. ``thd`` was run at the ff process with 1.32 V at -20, 0 and 27 C, with 1.08 V at
-20 C, and at ff_1v32_85 at 1.32 and 1.08 V. ``wake`` was run with 64 settle cycles at
ss_1v08_m20, and ``noise`` and ``psr`` at the three corners. ``idle`` was run at the three corners
and at the ff process with 1.32 V and -20 C. ``drift`` was run at the three corners, at the ff
process with 1.32 V at -20, 0 and 27 C and with 1.08 V at -20 C, at ff_1v32_85 with 1.08 V, and at
tt_1v20_27 with -20 C, 85 C and 1.32 V. It was also run in 30 mismatch samples at tt_1v20_27 and at
ff_1v32_85 with 1.08 V, and once on the feedback network from before the change at the ff process
with 1.32 V at -20 and 0 C. Scratch benches on a copy gave the bias's operating point at seven
corners and crossings and in 30 mismatch samples at ss_1v08_m20 and ff_1v32_85, the last once
more with the 7u/1u sink's mismatch switched off. They also gave the power-down operating point at
the three corners, and the stack's gates and ``in`` through a wake with 64 us of fast settle.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - U1
     - ``drift`` on the ff process reads 32.4 mV at 1.32 V and -20 C, 35.8 mV at 0 C, 27.3 mV at
       27 C and 27.0 mV at 1.08 V and -20 C, against the 20 mV row. It reads 14.8 mV at ff_1v32_85
       and 16.5 mV at ff_1v32_85 with 1.08 V. At 1.32 V and -20 C ``in`` ends the run 19.0 mV above
       ``vss`` (20.5 mV at 0 C), against 5.7 mV at ff_1v32_85. In the scratch wake there ``in``
       climbs from 3.0 mV at 200 us to 4.3 mV at 1 ms and 7.0 mV at 3 ms, ``bufout`` follows, and
       ``out`` falls from 0.7905 V at 200 us to 0.7813 V at 1 ms and 0.7629 V at 3 ms. The lowest
       point in ``drift`` is 32.4 mV under the 1 ms level. Because ``out`` moves only 9.2 mV
       between 200 us and 1 ms, the miss lies after the wake row's window. The change does not
       cause it. The feedback network from before the change gives 33.7 mV at -20 C and 38.0 mV
       at 0 C.
     - high
     - The gate elements at ``in`` are now 0.15u/110u, whose conductance follows the follower's
       gate current over process below 85 C, and a 6u square cap_cmim from ``bufout`` lifts ``in``
       near its rest at wake. ``drift`` on the ff process then reads 11.3 mV at 1.32 V and -20 C,
       14.2 mV at 0 C, 14.3 mV at 27 C and 15.4 mV at 1.08 V and -20 C, and 5.6 mV at ff_1v32_85.
       The lift was reviewed on its own (Review of the gate node's lift).
     - ``signoff sim crossings/fast_cold.toml drift --corner ff_1v32_m20``, alone, with
       ``--at temp=0,27`` and with ``--at vdd=1.08``.

The other cases held. THD at the ff process with 1.32 V is 0.44% at -20 C, 0.32% at 0 C, 0.24% at
27 C and 0.57% at ff_1v32_85. It is 0.22% with 1.08 V at -20 C and 0.53% at ff_1v32_85 with 1.08 V.
With 64 settle cycles at ss_1v08_m20, ``pgate`` peaks at 0.423 V 13 us after enable and is 0.98 mV
above its rest at the end of fast settle, with both gates 0.4 mV above theirs. ``wake`` settles
there within 3.16 mV with a tone error of 0.11%. Every powered-down bench run here (``idle``,
``drift`` and ``wake``) solved its operating point by gmin stepping, without the transient
fallback. In power-down ``pgate``, ``holdbias`` and both gates rest within 1 uV of ``vss``, and the
power-down current is 0.55 uA at ff_1v32_85.

Drift reads 15.0, 3.1 and 14.8 mV at the three corners, 13.1, 6.1 and 16.5 mV at tt_1v20_27 with
-20 C, 85 C and 1.32 V, and 16.5 mV at ff_1v32_85 with 1.08 V. In 30 mismatch samples it spans 12.6
to 18.1 mV (sigma 1.39 mV) at tt_1v20_27 and 15.4 to 17.7 mV (sigma 0.54 mV) at ff_1v32_85 with
1.08 V. At ff_1v32_85 the 7u/1u sink carries 102 of the 149 nA, and its current spreads by 3.0 nA
(sigma) in 30 samples. The stack's drop there spans 11.9 to 18.0 mV (sigma 1.49 mV), and 12.1 to
17.1 mV (sigma 1.38 mV) with that sink's mismatch switched off, so the sink adds little to the
spread.

Noise is 33.6, 30.1 and 84.8 uVrms and supply rejection 56.3, 55.0 and 52.7 dB at tt, ss and ff,
against 33.2, 30.0 and 86.6 uVrms and 56.2, 54.9 and 52.6 dB before the change. The new bias
devices give at most 0.8 uVrms each (the 7u/1u sink at ff_1v32_85). With the sink current
``divref`` sits 4.2 mV below 0.6 of the supply at ff_1v32_85. In audio the gates sit 0.5 to 0.8 mV
above ``pgate`` at the three corners, 1.1 mV at ff_1v32_85 with 1.08 V and 2.5 mV on the ss process
at 1.08 V and 85 C. At ss_1v08_m20 the two diodes leave the sinks 19.7 mV of drain voltage, less
than kT/q there, so the sinks work below saturation. No row was found to miss because of it.

Review of the gate node's lift
------------------------------

The gate elements at ``in`` in two 0.15u/110u devices and the 6u square cap_cmim from ``bufout`` to
``in`` were read against the buffer, the channel, the wake, drift and rewake decks and the design
notes. ``wake`` was run at ff_rwcs_1v32_85 and at ff_1v32_85 with 64 and 176 settle cycles,
``rewake`` at ss_1v08_m20 and ff_1v32_85, ``model`` at tt_1v20_27 and ss_1v08_m20, ``gain``,
``idle`` and ``psr`` at the three corners, ``thd`` at ff_1v32_85, the hand-over case at ss_1v08_m20,
and ``drift`` at ss_1v08_m20 with 85 C and at tt_1v20_27 with -20 and 85 C. A scratch copy of the
drift deck that also prints ``in`` was run at ten corners and crossings, in 11 mismatch samples on
the ff process at 1.08 V and 27 C, and there once without the lift capacitor and once with the
buffer from before the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - V1
     - Drift on the ff process at 1.08 V and 27 C reads 19.4 mV, and 17.5 to 20.5 mV in 11
       mismatch samples (two seeded draws of 5 and 6), one of which gives 20.55 mV against the
       20 mV row. In that sample ``out`` rises from 0.6444 V at 1 ms to 0.6649 V at 0.5 s, where it
       rests 24.4 mV above ``ref`` (23.5 mV without mismatch), so the miss is the feedback stack's
       drop building up after wake. ``in`` is lifted to 6.1 mV and climbs to 9.3 mV, and the lift
       reduces the drift here rather than adding to it. Without the lift capacitor the same
       crossing reads 26.6 mV, and with the buffer from before the change 28.2 mV. The drift
       reads 18.9 mV at 0 C and 15.1 mV at 50 C with 1.08 V, 14.3 mV at 1.32 V and 27 C, and
       7.6 mV at ff_1v32_85 with 1.08 V.
     - medium
     - Listed, in the pending list and the crossings record. The stack drops 24 mV there because
       the input pair's gate current at 1.08 V is about 1.4 times that at 1.32 V, while the sink's
       leakage share is still small at 27 C. A larger share on ``nbias`` would take about 2 mV off,
       at the cost of the stack's resistance at ff and -20 C (THD) and of the high-pass at
       tt_1v20_27. The wake_drift row has no mismatch samples, so this crossing is not seen in
       CI.
     - A scratch copy of the drift deck with a mismatch row, run by ``signoff sim`` at
       ff_1v32_85 with ``--at vdd=1.08 --at temp=27``, with the default seed and with
       ``--seed 2``.

The other cases held. ``in`` is lifted at wake to 8.1, 7.4 and 7.5 mV at ss_1v08_m20, ff_1v32_85
and ff_rwcs_1v32_85, against rests of 7.0, 5.0 and 4.6 mV, and ``in`` rests at 11.3 mV at
tt_1v20_27. The largest overshoot found is at ff_rwcs_1v32_85, where ``wake`` settles within
7.16 mV with a tone error of 0.18%. At ff_1v32_85 with 64 and 176 settle cycles ``wake`` settles
within 5.50 and 6.08 mV, with tone errors of 0.23 and 0.44%. Drift reads 5.7 mV at ss_1v08_m20 with
85 C, 4.2 mV with 1.32 V, 3.6 and 6.5 mV at tt_1v20_27 with -20 and 85 C, 5.6 mV at ff_1v32_85,
7.1 mV at ff_rwcs_1v32_85 and 18.0 mV there with 1.08 V and 27 C. At power-down ``bufout`` falls and
takes ``in`` below ``vss``, and 500 us later ``in`` still sits 0.60 mV below ``vss`` at
ss_1v08_m20 and 0.53 mV below at ff_1v32_85. The re-wake after 500 us then settles within 0.43 and
4.03 mV and drifts 5.6 and 5.1 mV, against 3.59 and 5.56 mV of settle from the cold start. After
200 ms off it settles within 2.89 and 5.56 mV. The power-down current is 0.003, 0.10 and 0.55 uA at
ss, tt and ff. The gain reads 20.19, 20.18 and 20.05 dB at tt, ss and ff, THD 0.56% at ff_1v32_85,
and supply rejection 56.1, 55.1 and 52.5 dB. The model's gain is within 0.007 and 0.013 dB of the
transistors at tt_1v20_27 and ss_1v08_m20. The hand-over case at ss_1v08_m20 leaves a 195 mV step
at ``out`` and 1.69% THD after release, the listed case of R5.

Review of the plan beyond the specification
-------------------------------------------

The plan's steps beyond the specification (the pseudo-resistors over the corners, a second gain
range, more blocks drawn) were read against the specification and the landed circuits, with three
short scratch runs of ``thd`` and ``loop`` with Cf split into two units. N1 and N2 are in the review
of the landed channel above. The fixes below were made with the second gain range.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - N3
     - A second range leaves the stack's drop at ``out`` unchanged but doubles the pull from ``in``,
       so the 26 dB range would have started from the 20 dB range's drift miss (23.6 mV at
       tt_1v20_27 when the plan was reviewed) plus the doubled part from ``in``.
     - high
     - The 20 dB drift was closed first with the stack's bias and the lift at ``in``, and the
       thinnest crossing (P2 below) before the range was built. The 26 dB drift reads 9.5, 7.8 and
       8.6 mV at tt, ss and ff (``signoff sim drift --at gain_high=0,1`` at each corner, on the
       range's sources).
     - Rows wake_drift and wake_drift_high at every corner in CI, and the 36 crossing runs with
       11 mismatch samples at the worst in the crossings document.
   * - N4
     - THD in the 26 dB range with Cf split into two 18.2u units, the idle one on vss, read 1.10%
       at ff_1v32_85 on the older stack, against 1%, and the fast-settle margin fell to 52.1
       degrees at ss and 50.0 at ff.
     - medium
     - The stack with its current bias reads 0.79% at ff_1v32_85 and 0.85% at the ff process with
       1.32 V and -20 C for 10 mV peak in the 26 dB range (``signoff sim thd --at gain_high=1`` at
       ff_1v32_85, and from ``crossings/fast_cold.toml`` at ff_1v32_m20), so the split Cf was built
       and the fallback second Cin at ``bufout`` was not, because it would raise the 20 dB range's
       noise gain from about 13.5 to 24. The fast-settle margin in the 26 dB range is 64.4, 52.7
       and 52.1 degrees at tt, ss and ff (loop bench, both ranges). Idle plates go to vss.
     - Rows thd_high and loop_stability (the worse of both ranges in audio and fast settle) at
       every corner in CI.

Review of the pseudo-resistors over the corners
-----------------------------------------------

The channel after its pseudo-resistors were held by their drop was run from a fresh clone, and its
supply rejection was swept from 20 Hz to 2 MHz. The ids below belong to this review and are not
those of the review of the supply filters.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - The noise row's ``out_of_reach`` gave three sentences, and signoff reads each entry as the
       path of a record file, so the row ended in an error instead of standing as out of reach.
     - high
     - The locked limits now name three record files, one for each attempt, each with what was
       built, its runs and figures at the three corners and why it fell short. The third holds the
       floor analysis. The project carries the locked copy.
     - ``signoff run`` in CI prints the noise row as unmet and recorded as out of reach;
       ``signoff lock`` passes.
   * - P2
     - At the ff process, 1.08 V and 27 C, wake_drift read 19.4 mV against 20, and one of 11
       mismatch samples 20.55 mV, because the input pair's gate current there is about 1.4 times
       that at 1.32 V and the stack dropped 24 mV.
     - high
     - The input pair went from 300u/1u to 300u/0.5u. Its net gate current is the gate-channel
       part, which grows with W times L, less the drain-overlap part, which grows with W alone, so
       the shorter pair carries 2.3 pA there instead of 4.2 pA and the stack drops 15.6 mV. A
       narrower pair raised the gate current (design notes, Second gain range).
     - Drift at 36 crossings of process, supply and temperature in both ranges, worst 11.9 mV
       (20 dB) and 12.6 mV (26 dB), and 11 mismatch samples there, highest 13.0 and 14.2 mV
       (crossings document).
   * - P3
     - The supply rejection row took 1 kHz alone. From 100 Hz to 20 kHz it fell to 36.5, 37.2 and
       29.3 dB at tt, ss and ff at 100 Hz.
     - medium
     - The largest path at 100 Hz was the follower's current through the ``pbias`` filter, not
       ``ref``. The ``pbias`` element is three times longer, ``ref`` sits on 45 pF instead of 30,
       and the balance plate from vdd to ``ref`` is sized at 100 Hz. A second pole on ``ref`` lost
       the cancellation between the two paths and left the operating point at ``ref`` near vss
       (design notes, Second gain range). The lowest rejection from 100 Hz to 20 kHz is 48.3, 43.0
       and 45.4 dB at tt, ss and ff in both ranges.
     - Rows supply_rejection_band and supply_rejection_band_high at every corner in CI.

Review of the drawing steps
---------------------------

The plan's drawing steps were read against the landed netlists, benches, faults and configurations.
Q1, Q3 and Q4 belong to the drawing of the feedback network, the buffer and the bias, and stay
with that work. Q2 reached the second gain range, because the model's Cf fault named the single
Cf that the range split into units.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Q2
     - The model's Cf fault patched the single ``xcf`` of the feedback network, which no longer
       exists once Cf is two units, so the patch stopped applying and the faults check would have
       failed. Once the network is drawn, a fault that edits its schematic needs its GDS rebuilt.
     - high
     - The fault now gives the range unit the 25.8u square of the single Cf it replaced. The 20 dB
       range's Cf grows by about 48%, and the model's gain at tt_1v20_27 falls to 16.75 dB
       (``signoff sim model`` on a patched copy). The rebuild of the GDS comes with the drawn
       network, which has no layout key yet.
     - The faults check of ``signoff run`` in CI (model_gain_window at every corner).

Review of the second gain range
-------------------------------

The 26 dB range, its Cf units and switches, the sequencer's ``gain_high`` and the range rows were
reviewed once by a reviewer who had no part in building them, on a copy of the sources after the
input pair was shortened and before the ``pbias`` and ``ref`` change below. It ran the loop at the
three corners in both ranges, the supply rejection at the passives crossings and on ff at 1.08 V,
THD of the 26 dB range at ff_1v32_85 and ff_1v32_m20, the operating point of the wake deck at the
three corners, and scratch decks for an ``enable`` glitch, the unit switches' leakage, a sleep
between wakes and the shortest settle count. Three faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - W1
     - The lowest supply rejection from 100 Hz to 20 kHz read 39.1 dB in both ranges with slow
       transistors and bcs passives (ss_rbcs_1v08_m20), at 100 Hz, and 40.8 dB on ff at 1.08 V.
       The balance plate on ``ref`` had been sized on the locked corners alone, and bcs passives
       let more supply through the ``pbias`` filter to ``bufout``.
     - medium
     - ``pbias`` sits on 20 pF instead of 10, which takes the buffer's share down so that the partial
       cancellation of the buffer's path and ``ref``'s matters less, and the ``ref`` element is 90u
       instead of 60u. The lowest band rejection over the locked corners, the passives crossings and
       ff at 1.08 V went from 39.1 to 45.3 dB (scratch copies of the psr bench at six corners). It
       costs about 10,000 um2 of MIM on ``pbias`` and 2 to 3 mV of drift on ff at 1.08 V, where
       ``ref`` now settles a larger drop after the release (crossings document).
     - Rows supply_rejection_band and supply_rejection_band_high at every corner in CI; the psr
       bench at the four crossings in both ranges (crossings document).
   * - W2
     - The wake deck's operating point at ss_1v08_m20 was found only by ngspice's transient
       fallback. ngspice's Icarus interface passes only changes, so a reset held low from t=0 acts
       at the first clock edge, and until then every output of the sequencer reads 0. ``settle_n``
       and ``range_n`` were then low with ``settle`` and ``range``, and ``cfplate`` floated. The
       function and hand-over decks start the same way.
     - medium
     - The sequencer's wrapper holds ``settle_n`` and ``range_n`` high until the first clock edge,
       with a digital flip-flop that starts at 1 and clears on that edge, so the channel sees the
       RTL's reset levels from t=0. The operating point at ss_1v08_m20 then converges by gmin
       stepping, and the shorter input pair was found to be what had made the old start fail there.
       A hold of ``cfplate`` to vss in power-down alone did not help, and was not kept.
     - ``signoff sim`` of an operating-point copy of the wake deck at the three corners, of
       ``function`` at ss_1v08_m20 in both ranges, and of ``wake`` at ss_1v08_m20, with no
       transient fallback; CI's ``signoff run`` notes any fallback.
   * - W3
     - The fast-settle phase margin of the 26 dB range is 52.7 degrees at ss_1v08_m20 and 52.1 at
       ff_1v32_85, under the 55 degrees that the plan's fast-settle budget asked for (R8), because
       the idle unit on vss no longer bridges the settle switch. It reads 49.9 degrees with slow
       transistors and bcs passives. The locked row asks for 45.
     - low
     - None in the circuit, because the row holds at every corner and crossing and the range
       switches' size does not move the margin. The budget line is the 20 dB range's, and the
       datasheet gives the 26 dB range's margins as they are.
     - Row loop_stability, the worst of both ranges in audio and fast settle, at every corner in
       CI; the loop bench at the four crossings.

The other cases held. An ``enable`` pulse of 300 ns across a clock edge gave ``bias_en``,
``settle`` and ``range`` for exactly one cycle, and one of 3 us for three cycles, and both returned
to 20 dB; the wake that followed settled within 7.72 mV with a tone error of 0.274% at ss_1v08_m20
with ``gain_high`` set. In power-down after a wake the supply current at ff_1v32_85 is 0.562 uA
against 0.558 uA from a cold start, in both ranges. At ff_1v32_85 the range switches leak 0.62 nA
from ``out``, into ``cfplate`` in the 26 dB range, where ``xrange_ground`` holds it within 1 uV of
vss. ``sum`` carries the same stack current in both ranges (2.65 pA at 1.08 V), and ``out`` moves by
under 0.05 mV between them, so no leakage path reaches ``sum``. With 64 settle cycles at
ss_1v08_m20 ``ref`` is 8.3 mV short of ``divref`` at release, and the drift with the release at
69 us is 10.5 and 11.2 mV against 7.3 and 7.8 mV at 100 cycles, while ``wake`` settles within 3.50
and 6.84 mV with tone errors of 0.114 and 0.259%. THD of the 26 dB range reads 0.785% at ff_1v32_85
and 0.851% at ff_1v32_m20. Every bench with a 26 dB row voids a run whose ``out`` rests far from
``ref`` in that range. ``gain_high`` toggled during fast settle and in audio at transistor level was
not finished: the scratch run with the clock running for 2.4 ms was stopped after 29 minutes. The
sequencer's own bench covers those changes on the RTL, with the range compared every half cycle.

Review of the wake tone
-----------------------

The wake bench was run with the tone rising and falling from ``enable``, at count 176 as well as
100, against a channel held in audio. One fault. Its failing figure comes from ``signoff sim wake``
of the netlists as they were before the fix, with that deck.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - W4
     - With ``settle`` falling near the tone's trough, Cin stored the tone's value: 2.48% at count
       176, 26 dB, ff_1v32_85.
     - high
     - Cin's plate averages ``bufout`` through 8 Mohm late in fast settle.
     - Rows wake_tone*, both ranges; ``make wake-counts``.
