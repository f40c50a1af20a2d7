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
| piewake_ota | spice/piewake_ota.spice, layout/piewake_ota.py | symmetrical OTA with an NMOS pair and the adaptive-bias subtractor, drawn |
| piewake_feedback | spice/piewake_feedback.spice | Cin, Cf, pseudo-resistor stack, fast-settle switch, rppd divider |
| piewake_channel | spice/piewake_channel.spice | the four blocks joined, the top that benches include |
| wake_sequencer | rtl/wake_sequencer.sv | synchroniser and settle counter on the 1 MHz hub clock |

The OTA is drawn (`layout/piewake_ota.py`, described in `doc/layout.rst`), and every channel bench
simulates its C-only extraction. The other three blocks are simulated from their schematics with
estimated wire loads.

## Results

The figures below come from `signoff sim` of each bench at each corner on the committed sources
(the same benches and netlists that `make test` runs through `signoff run`), with the OTA extracted.
The OTA's own configuration, `signoff/piewake_ota.toml`, judges its DRC, LVS and slew on the
extraction alone. The model and the sequencer's flow are not built yet. Every open item, with its
reason, is in `signoff/pending`.

| row | tt_1v20_27 | ss_1v08_m20 | ff_1v32_85 | unit | limit | status |
|---|---|---|---|---|---|---|
| quiescent supply current | 42.3 | | | uA | at most 120 (typical) | met |
| power-down current | 0.103 | 0.0033 | 0.548 | uA | at most 2 | met |
| output settling, 200 us to 1 ms after enable | 0.73 | 2.57 | 3.26 | mV | at most 20 | met |
| 10 kHz tone error from 200 us | 0.075 | 0.099 | 0.076 | % | at most 1 | met |
| gain at 1 kHz | 20.19 | 20.18 | 20.07 | dB | 19.5 to 20.5 | met |
| THD, 20 mV peak at 1 kHz | 0.196 | 0.303 | 0.776 | % | at most 1 | met |
| input-referred noise, 20 Hz to 20 kHz (extracted OTA, an estimate) | 32.9 | 29.9 | 85.7 | uVrms | at most 15 | unmet |
| OTA slew into 10 pF, slower edge (extracted) | 3.00 | 1.70 | 4.33 | V/us | at least 1.5 | met |
| gain after a wake through the sequencer | 20.15 | 20.17 | 20.06 | dB | 19.5 to 20.5 | met |
| phase margin, worse of audio and fast settle | 69.3 | 64.8 | 54.3 | deg | at least 45 | met |
| subtractor gain A | 0.852 | 0.820 | 0.813 | | at most 0.9 | met |
| subtractor gain A, worst of the mismatch samples (own row) | 0.875 | 0.851 | 0.832 | | at most 0.9 | met |
| bias start-up, worst of four cases | 0.201 | 0.287 | 0.145 | us | at most 50 | met |
| output drift to 0.5 s (own row) | 29.1 | 14.6 | 16.2 | mV | at most 20 | unmet at tt |
| output offset, 3 sigma (stretch) | 28.8 | | | mV | within 30 | met |
| sequencer bench mismatches | 0 | | | | at most 0 | met |
| unknown outputs after reset | 0 | | | | at most 0 | met |

Every figure comes from the transistors, with the OTA extracted and the other blocks as schematics.
A blank cell is a row that the specification states at typical alone. The mismatch figures come
from `make mc` (300 samples, recorded in `doc/mismatch.rst`), where CI runs 30. The 20 mV tone at its peak when `settle` falls (`make handover CORNER=...`) leaves a step of
195, 191 and 204 mV at `out` after release and 1.25, 2.87 and 2.55% THD in the first cycles, because
Cin stores the signal at hand-over. That limit is listed in the design review.

## Running

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, with its reason. It also needs ngspice with the IHP models under
`$PDK_ROOT`, KLayout with the kit's PCells, Icarus Verilog, and Python 3 with NumPy and the klayout
module.

```
make tt      # build, then every channel bench at tt_1v20_27
make test    # build, the project's own tests and rule measurements, then signoff run on both configurations
```

| target | what it runs |
|---|---|
| `make layout` | draws the OTA, measures LU.b and the wide-metal spacing (`layout/rules.py`), remakes the layout picture and runs `signoff run signoff/piewake_ota.toml` |
| `make corners` | every channel bench at ss_1v08_m20 and ff_1v32_85, output under `build/corners/` |
| `make mc` | the mismatch rows with 300 samples, output in `build/mc/mc.txt` |
| `make wake CORNER=ss_1v08_m20` | the enable-to-audio transient at one corner |
| `make wake-counts` | the wake at both ends of the settle count's range (64 and 176 cycles) |
| `make handover CORNER=ss_1v08_m20` | a 20 mV tone at its peak when `settle` falls, a listed case |
| `make crossings` | the short benches at fast and hot with a 1.08 V supply (results in `doc/crossings.rst`) |
| `make characterise` | the table of lone-device gate current and noise |

`crossings/passives.toml` adds corners of slow transistors with bcs passives and fast transistors
with wcs passives, for `signoff sim` outside CI. `make model` and `make datasheet` are not built yet
and say so.

The design review is in `doc/design_review.rst`, and the design failures met so far, with their causes
and fixes, are in `doc/design_notes.rst`.
