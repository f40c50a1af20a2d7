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
     - ``make wake`` at ss_1v08_m20 with a 20 mV tone at its peak at hand-over. Not run yet, listed
       as open.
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
       the sequencer) gives 22.5 mV at tt_1v20_27, 71.4 mV at ss_1v08_m20 and 7.3 mV at
       ff_1v32_85 (``signoff run``). Listed as open.
