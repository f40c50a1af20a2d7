# Piewake

Piewake is a duty-cycled readout for a capacitive MEMS microphone on the always-on voice-wake input
of a sensor hub, in IHP SG13G2 at 1.2 V. It is woken for each audio frame, and its main figure is the
time from `enable` to a settled 20 dB gain, at most 200 us. It carries a 3 V microphone preamplifier
(A low-power self-biased rail-to-rail preamplifier as a readout circuit for a capacitor-type
microphone, sections 3.1 to 3.3) to this process, with sg13_lv devices only. Its own technique is an
OTA with adaptive biasing: a current subtractor adds A times the difference of the branch currents
to the tail while a differential input is present.

```
 microphone       buffer                        feedback network
 voc --||--+-- in [PMOS follower] --> bufout --||-- Cin --+-- sum --+--||-- Cf ------+
      5 pF |                                              |         +--[Rp stack]---+
   [Rp gate] to vss                                       |         +--[settle TG]--+
                                                          +-(-) OTA (+)-- ref       |
                                  bias --> nbias, pbias, rbias |  [rppd 0.6 vdd]    |
                                  sequencer --> bias_en, settle, settle_n          |
                                                          out <--------------------+--- 10 pF
```

| block | file | what it is |
|---|---|---|
| piewake_bias | spice/piewake_bias.spice | beta multiplier with start-up, power-down and the pseudo-resistor replica |
| piewake_buffer | spice/piewake_buffer.spice | PMOS source follower, bulk on source, gate held by a pseudo-resistor |
| piewake_ota | spice/piewake_ota.spice | symmetrical OTA with an NMOS pair and the adaptive-bias subtractor |
| piewake_feedback | spice/piewake_feedback.spice | Cin, Cf, pseudo-resistor stack, fast-settle switch, rppd divider |
| piewake_channel | spice/piewake_channel.spice | the four blocks joined, the top that benches include |
| wake_sequencer | rtl/wake_sequencer.sv | synchroniser and settle counter on the 1 MHz hub clock |

## Results at typical

The figures below come from `signoff run signoff/piewake.toml` (run by `make test`) on the committed
sources, read from its `spec/table.md` and `spec/values.csv`. Every block is simulated from its
schematic with estimated wire loads, because the OTA is not drawn yet. At ss_1v08_m20 and ff_1v32_85
the same rows are met except noise (52 and 137 uVrms), and the drift row misses at ss_1v08_m20
(71 mV).
The model and the sequencer's flow are not built yet. Every open item, with its reason, is in
`signoff/pending`.

| row | figure at tt_1v20_27 | unit | limit | status |
|---|---|---|---|---|
| quiescent supply current | 38.1 | uA | at most 120 | met |
| power-down current | 0.00524 | uA | at most 2 | met |
| output settling, 200 us to 1 ms after enable | 0.39 | mV | at most 20 | met |
| 10 kHz tone error from 200 us | 0.0659 | % | at most 1 | met |
| gain at 1 kHz | 20.06 | dB | 19.5 to 20.5 | met |
| THD, 20 mV peak at 1 kHz | 0.258 | % | at most 1 | met |
| input-referred noise, 20 Hz to 20 kHz | 58.5 | uVrms | at most 15 | unmet |
| OTA slew into 10 pF | 3.39 | V/us | at least 1.5 | met |
| gain after a wake through the sequencer | 20.16 | dB | 19.5 to 20.5 | met |
| phase margin, worse of audio and fast settle | 69.5 | deg | at least 45 | met |
| subtractor gain A | 0.805 |  | at most 0.9 | met |
| bias start-up, worst of four cases | 0.207 | us | at most 50 | met |
| output drift to 0.5 s (own row) | 22.5 | mV | at most 20 | unmet |
| sequencer bench mismatches | 0 |  | at most 0 | met |
| unknown outputs after reset | 0 |  | at most 0 | met |

## Running

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, with its reason. It also needs ngspice with the IHP models under
`$PDK_ROOT`, Icarus Verilog and Python 3 with NumPy.

```
make tt      # build, then every channel bench at tt_1v20_27
make test    # build, the project's own tests, then signoff run on signoff/piewake.toml
```

`make wake CORNER=ss_1v08_m20` runs the enable-to-audio transient at one corner, `make wake-counts`
runs it at both ends of the settle count's range (64 and 176 cycles), `make crossings`
runs the short benches at fast and hot with a 1.08 V supply (results in `doc/crossings.rst`), and
`make characterise` remakes the table of lone-device gate current and noise. `make corners`, `make mc`,
`make layout`, `make model` and `make datasheet` are not built yet and say so.

The design review is in `doc/design_review.rst`, and the design failures met so far, with their causes
and fixes, are in `doc/design_notes.rst`.
