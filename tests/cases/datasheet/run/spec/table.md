| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain with its full load, each integrator | at least 40 | 41.5 | dB | tt sample 2 | 41.5 | 44 | met on the schematic |
| OTA DC gain with its full load, each integrator (stretch) | at least 50 | 41.5 | dB | tt sample 2 | 41.5 | 44 | missed on the schematic (stretch) |
| Peak SNDR over 625 kHz after calibration, from the model with parameters from block runs | at least 58 |  | dB |  |  |  | not measured |
| Loop comparator decision at 1 mV (DR14) | at most 10 | 1.6439 | ns | ss_cold | 1.6439 | 1.6439 | met on the schematic |
