| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 1 kHz from the microphone model's open-circuit voltage (transistors) | at least 19.5, at most 20.5 | 20.3 | dB | ff_1v32_85 | 19.9 | 20.3 | met on the schematic |
| gain at 1 kHz | at most 1 | 20.3 |
