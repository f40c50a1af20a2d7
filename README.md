# Piewake

Piewake is a duty-cycled readout for a capacitive MEMS microphone on the always-on voice-wake input
of a sensor hub, in IHP SG13G2 at 1.2 V. It is woken for each audio frame, and its main figure is the
time from `enable` to a settled 20 dB gain, at most 200 us. It carries a 3 V microphone preamplifier
(A low-power self-biased rail-to-rail preamplifier as a readout circuit for a capacitor-type
microphone, sections 3.1 to 3.3) to this process, with sg13_lv devices only. Its own technique is an
OTA with adaptive biasing: a current subtractor adds A times the difference of the branch currents
to the tail while a differential input is present. At 85 C the injectors also conduct at balance, so
the idle current at the hot corners is well above the typical figure. A second gain range of 26 dB,
for quiet and distant speech, is chosen at each wake with the sequencer's `gain_high` input.

```
 microphone       buffer                        feedback network
 voc --||--+-- in [PMOS follower] --> bufout --||-- Cin --+-- sum --+--||-- Cf1 -----+
                                                          |         +--||-- Cf2 --[range]
      5 pF |                                              |         +--[Rp stack]---+
   [Rp gate] to vss                                       |         +--[settle TG]--+
                                                          +-(-) OTA (+)-- ref       |
                         bias --> nbias, pbias (filtered), rbias |  [rppd 0.6 vdd, filtered]
                         sequencer --> bias_en, settle, settle_n, range, range_n   |
                                                          out <--------------------+--- 10 pF
```

| block | file | what it is |
|---|---|---|
| piewake_bias | spice/piewake_bias.spice | beta multiplier with start-up, power-down, the pseudo-resistor replica and the buffer's filtered `pbias` |
| piewake_buffer | spice/piewake_buffer.spice | PMOS source follower, bulk on source, gate held by a pseudo-resistor and lifted to its rest at wake |
| piewake_ota | spice/piewake_ota.spice, layout/piewake_ota.py | symmetrical OTA with an NMOS pair and the adaptive-bias subtractor, drawn |
| piewake_feedback | spice/piewake_feedback.spice | Cin with its plate switch and averaging resistor, Cf in two units with the range switches, pseudo-resistor stack with its gate bias, fast-settle switch and load, rppd divider and the filter that holds `ref` below the audio band |
| piewake_channel | spice/piewake_channel.spice | the four blocks joined, the top that benches include |
| wake_sequencer | rtl/wake_sequencer.sv | synchroniser, settle counter, averaging window and range register on the 1 MHz hub clock |

The OTA is drawn (`layout/piewake_ota.py`, described in `doc/layout.rst`), and every channel bench
simulates its C-only extraction. The other three blocks are simulated from their schematics with
estimated wire loads.

## Gain ranges

Cf is two units. The 20 dB range uses both, and the 26 dB range uses one, with the idle unit's
bottom plate switched from `out` to `vss`, so `sum` keeps its capacitance and no switch touches
`sum` or `in`. The sequencer takes `gain_high` on the clock edge that starts a wake, together with
`settle_count`, and drives `range` and `range_n` (1 selects 26 dB) through the kit's buffer cells. A
change of `gain_high` while awake waits for the next wake, so the range only moves inside a
fast-settle phase, and power-down returns it to 20 dB. Every bench takes a deck parameter
`gain_high`, and the rows of the 26 dB range set it with signoff's `at`, so `signoff sim` of a bench
runs it in each range that its rows ask for.

## Results

The figures below come from `.ci/run` on a fresh clone of commit a5e3d28, which runs `signoff run`
on `signoff/piewake.toml`, whole, at the three corners, with the OTA extracted. Later commits
changed only documents, the datasheet's generator and its tests, generated files and a comment. The
OTA's own configuration, `signoff/piewake_ota.toml`, judges its DRC, LVS and slew on the extraction
alone. The datasheet (`doc/datasheet.md`, written by `make datasheet` from that run and from `make
wake-counts` at the three corners on the same circuit) gives the same rows with their spread and
plots, both gain ranges side by side, and the tone's figure at every settle count that was run.
Every open item, with its reason, is in `signoff/pending`.

| row | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 | unit | limit | status |
|---|---|---|---|---|---|---|
| quiescent supply current | 42.63 |  |  | uA | at most 120 (typical) | met |
| power-down current | 0.1021 | 0.003172 | 0.5604 | uA | at most 2 | met |
| output settling, 200 us to 1 ms after enable, settle count 100 | 0.8913 | 3.652 | 3.7 | mV | at most 20 | met |
| 10 kHz tone error from 200 us, settle count 100, worst of a tone starting at a zero crossing at enable, rising or falling, against its steady peak-to-peak at the audio operating point | 0.1585 | 0.103 | 0.2946 | % | at most 1 | met |
| gain at 1 kHz | 20.08 | 20.08 | 19.92 | dB | 19.5 to 20.5 | met |
| THD, 20 mV peak at 1 kHz | 0.03477 | 0.1541 | 0.5659 | % | at most 1 | met |
| input-referred noise, 20 Hz to 20 kHz (extracted OTA, an estimate) | 32.24 | 25.9 | 92.5 | uVrms | at most 15 | unmet, out of reach |
| OTA slew into 10 pF, slower edge | 2.86 | 1.642 | 4.204 | V/us | at least 1.5 | met |
| THD, 20 mV peak, model (stretch) | 0.06638 | 0.1694 | 0.497 | % | at most 0.1 | unmet at ss, ff |
| output offset from the divider level, mean less and plus 3 sigma of 30 mismatch samples (stretch) | 1.17 to 4.53 |  |  | mV | -30 to 30 | met |
| gain after a wake through the sequencer, typical | 20.09 |  |  | dB | 19.5 to 20.5 | met |
| gain after a wake through the sequencer | 20.09 | 20.06 | 19.93 | dB | 19.5 to 20.5 | met |
| phase margin, worst of audio and both parts of fast settle in both ranges | 61.92 | 55.47 | 56.23 | deg | at least 45 | met |
| subtractor gain A = 1 - I_idle / I_full of the tail current at full differential input; the loop latches at A = 1 | 0.8494 | 0.8302 | 0.8145 |  | at most 0.9 | met |
| bias start-up, worst of four cases | 0.2009 | 0.2878 | 0.1463 | us | at most 50 | met |
| model against transistors, gain at 1 kHz | 0.006634 | 0.01321 | 0.001545 | dB | at most 0.3 | met |
| sequencer bench mismatches | 0 |  |  |  | at most 0 | met |
| unknown outputs after reset | 0 |  |  |  | at most 0 | met |
| sequencer routing violations (stock OpenROAD flow) | 0 |  |  |  | at most 0 | met |
| sequencer setup slack, slow and fast with 5% derate | 798.2 |  |  | ns | at least 0 | met |
| sequencer hold slack, slow and fast with 5% derate | 0.107 |  |  | ns | at least 0 | met |
| output drift to 0.5 s (own row) | 6.849 | 9.075 | 3.53 | mV | at most 20 | met |
| supply rejection at 1 kHz, referred to the open-circuit voltage (own row) | 56.15 | 51.93 | 69.05 | dB | at least 40 | met |
| lowest supply rejection from 100 Hz to 20 kHz (own row) | 55.81 | 48.44 | 48.3 | dB | at least 40 | met |
| model's gain at 1 kHz (model, own row) | 20.08 | 20.09 | 19.92 | dB | 19.5 to 20.5 | met |
| 26 dB range: model against transistors (own row) | 0.01149 | 0.02391 | 0.0004221 | dB | at most 0.3 | met |
| 26 dB range: model's gain at 1 kHz (model, own row) | 26.1 | 26.1 | 25.86 | dB | 25.5 to 26.5 | met |
| subtractor gain A in each of 30 mismatch samples at every corner (own row) | 0.804 to 0.87 |  |  |  | at most 0.9 | met |
| gain at 20 Hz relative to 1 kHz (own row, stretch) | -3.381 | -0.7872 | -25.96 | dB | at least -3 | unmet at tt, ff |
| low-pass corner, 3 dB below the gain at 1 kHz (own row, stretch) | 191.6 | 126.3 | 350 | kHz | at most 60 | unmet at tt, ss, ff |
| 26 dB range: gain at 1 kHz (own row) | 26.09 | 26.07 | 25.86 | dB | 25.5 to 26.5 | met |
| 26 dB range: THD, 10 mV peak at 1 kHz (own row) | 0.1749 | 0.3064 | 0.9649 | % | at most 1 | met |
| 26 dB range: output settling from 200 us, settle count 100 (own row) | 1.884 | 7.24 | 4.708 | mV | at most 20 | met |
| 26 dB range: 5 mV, 10 kHz tone error from 200 us, settle count 100, conditions of the tone row (own row) | 0.3194 | 0.1977 | 0.6201 | % | at most 1 | met |
| 10 kHz tone error from 200 us, settle count 176, conditions of the tone row (own row) | 0.1586 | 0.1167 | 0.1834 | % | at most 1 | met |
| 26 dB range: 5 mV tone error, settle count 176, conditions of the tone row (own row) | 0.317 | 0.2267 | 0.3797 | % | at most 1 | met |
| output settling from 200 us, settle count 176 (own row) | 0.8703 | 3.699 | 3.796 | mV | at most 20 | met |
| 26 dB range: output settling from 200 us, settle count 176 (own row) | 1.789 | 7.34 | 4.966 | mV | at most 20 | met |
| 26 dB range: output drift to 0.5 s (own row) | 10.5 | 10.45 | 6.115 | mV | at most 20 | met |
| 26 dB range: gain after a wake through the sequencer (own row) | 26.09 | 26.03 | 25.9 | dB | 25.5 to 26.5 | met |
| 26 dB range: supply rejection at 1 kHz (own row) | 56.15 | 51.93 | 69.02 | dB | at least 40 | met |
| 26 dB range: lowest supply rejection, 100 Hz to 20 kHz (own row) | 55.8 | 48.43 | 48.29 | dB | at least 40 | met |

Figures come from the transistors (the OTA extracted, the other blocks as schematics) except the
rows marked model, which come from `model/piewake_model.py` fitted to block simulations at the same
corner. A blank cell is a row stated at typical alone, a flow figure that covers its own slow and
fast corners, or a row over mismatch samples, whose range stands in the first column. The tone rows'
counts 100 and 176 are those that CI runs. The datasheet's Wake section gives the other counts from
`make wake-counts` at the three corners, where count 64 leaves the least margin (0.854% in the 26 dB
range at ff_1v32_85). The noise row read 32.2, 25.9 and 89.8 uVrms at commit 1207cd0, before Cin's
plate averaging, and 32.2, 25.9 and 92.5 uVrms in this run. The model's supply rejection at 1 kHz
(56.3, 52.1 and 69.6 dB, model bench in the same run) follows the transistors' within 0.6 dB. THD in
the 26 dB range at ff_1v32_85 reads 0.965% against the 1% of its own row, up from 0.785% at commit
1207cd0.

The band bench of the same run puts the band edges, where the gain from the open-circuit voltage
falls 3 dB below its value at 1 kHz, here:

| edge | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 | unit |
|---|---|---|---|---|
| high-pass, channel, 20 dB | 21.4 | 9.79 | 135 | Hz |
| high-pass of the gate node `in` alone | 11.5 | 6.14 | 104 | Hz |
| high-pass of the feedback stack alone, 20 dB | 16.4 | 6.68 | 70 | Hz |
| low-pass, 20 dB | 192 | 126 | 350 | kHz |
| high-pass, channel, 26 dB | 35.7 | 15.3 | 187 | Hz |
| high-pass of the feedback stack alone, 26 dB | 32.3 | 13.1 | 138 | Hz |
| low-pass, 26 dB | 112 | 72.6 | 223 | kHz |

In the 26 dB range the stack works against one Cf unit, so its corner is about twice as high, and
the higher noise gain brings the low-pass down.

Each pseudo-resistor carries a gate current, and a node of capacitance C carrying Ig has its corner
times its DC drop near Ig / (2 pi C). The drop becomes output drift after each wake, so the corner at
`in` on the fast process cannot come much lower (the datasheet gives the bound at each corner).
Cin stores the buffer's level averaged, with a time constant of about 85 us, from the point where
the sequencer's `average` rises until one cycle after `settle` falls. A 10 kHz tone then leaves
only a small level at `out`, while a loud 1 kHz tone keeps most of its value: the 20 mV tone at its
peak when `settle` falls (`make handover CORNER=...`) leaves a step at `out` after release. That
limit is listed in the design review.

## Running

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, with its reason. It also needs ngspice with the IHP models under
`$PDK_ROOT`, KLayout with the kit's PCells, Icarus Verilog, the stock OpenROAD flow under
`$FLOW_HOME`, and Python 3 with NumPy, SciPy, matplotlib and the klayout module.

```
make tt      # build, then every channel bench and the model at tt_1v20_27
make test    # build, the project's own tests and rule measurements, then signoff run on both configurations
```

`signoff sim`, and with it `make tt`, exits non-zero when any row other than a stretch row misses its
limit, even a row that `signoff/pending` lists. Run alone at tt_1v20_27, the noise bench exited with 1
on its missed noise row, and the band bench exited with 0 with both of its stretch rows missed. `make tt`,
run once on a working tree of this version before its final sizes, ran every bench, printed every row
and then stopped with make's error (exit status 2), because the noise row missed. That row is out of reach and listed in
`signoff/pending`, so a non-zero exit of `make tt` is expected while it misses. One that comes with a
missed row not on that list points to a fault.

| target | what it runs |
|---|---|
| `make layout` | draws the OTA, measures LU.b and the wide-metal spacing (`layout/rules.py`), remakes the layout picture and runs `signoff run signoff/piewake_ota.toml` |
| `make corners` | every channel bench at ss_1v08_m20 and ff_1v32_85, output under `build/corners/` |
| `make mc` | the mismatch rows with 300 samples, output in `build/mc/mc.txt` |
| `make wake CORNER=ss_1v08_m20` | the enable-to-audio transient at one corner, in both ranges |
| `make wake-counts` | the wake at the settle counts that CI leaves out (64, 80, 130 and 150 cycles), in both ranges |
| `make handover CORNER=ss_1v08_m20` | a 20 mV tone at its peak when `settle` falls, a listed case |
| `make overload CORNER=ss_1v08_m20` | a 100 mV tone for 5 ms, then silence: how far `ref` moves and how long `out` takes to return, a listed case |
| `make rewake CORNER=ss_1v08_m20` | a silent wake after 500 us and after 200 ms of power-down, against a cold start, a listed case |
| `make crossings` | the short benches and the wake at fast and hot with a 1.08 V supply, and at fast and cold (`crossings/fast_cold.toml`), in both ranges, with results in `doc/crossings.rst` |
| `make characterise` | the table of lone-device gate current and noise |
| `make model` | the model at the three corners in both ranges, with its records (THD against level, noise contributors, wake time against the settle count, offset samples, and the 26 dB range's gain, THD, noise and supply rejection) in `build/model/` and `doc/model_records.md` |
| `make flow` | the sequencer through the stock OpenROAD flow (`flow/`), with its cell count and run time |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run`, the `make wake-counts` runs and the model |

`crossings/passives.toml` adds corners of slow transistors with bcs passives and fast transistors
with wcs passives, for `signoff sim` outside CI.

The design review is in `doc/design_review.rst`, and the design failures met so far, with their causes
and fixes, are in `doc/design_notes.rst`.
