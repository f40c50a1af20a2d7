| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 1 kHz from the microphone model's open-circuit voltage (transistors) | at least 19.5, at most 20.5 | 20.3 | dB | ff_1v32_85 | 19.9 | 20.3 | met on the schematic |
| input-referred noise from 20 Hz to 20 kHz with the 5 pF source, from .noise of the channel with the extracted OTA (an estimate) | at most 15 | 16.5 | uVrms | ss_1v08_m20 | 12.5 | 16.5 | missed on the schematic |
