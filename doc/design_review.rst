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
       and 50 of the settle phase (row logic_bench). ``make wake-counts`` at ss_1v08_m20 runs the
       ``wake`` bench at counts 64 and 176: settle 4.10 and 4.17 mV, tone 0.10 and 0.19%.
   * - R5
     - A signal present at hand-over is stored on Cin. A 20 mV peak input at its peak gives a 200 mV
       step at ``out`` that decays with the feedback element, and clips at ss_1v08_m20.
     - medium
     - None within these blocks. The datasheet will state the limit, and a second release phase is
       left for later work.
     - ``make handover CORNER=ss_1v08_m20``, a 20 mV tone at its peak at hand-over (see L8).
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
     - None within these blocks, as R5. The case is run and listed.
     - ``make handover CORNER=...``: step at ``out`` of 195, 191 and 204 mV, THD after release 1.25,
       2.87 and 2.55% at tt_1v20_27, ss_1v08_m20 and ff_1v32_85.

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
