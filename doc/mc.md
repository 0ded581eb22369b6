# Mismatch sweeps

The locked rows draw 10 fixed-seed mismatch samples at each corner in CI. Longer sweeps run outside CI, and this page records what they gave. Every figure is from the schematic netlists with the drawn OTA's extraction.

`make mc` runs ota_dc and cmfb with 100 samples and calibration with 30 at tt, ss_cold and ff_hot, through a configuration that carries the locked rows alone and adds a sampled CMFB row (ctdsm/sweep.py), and writes the spread with ctdsm/spread.py. Its ota_dc and cmfb part ran whole at 63c0ea5, whose circuits, layout and ota_dc and cmfb decks are those of the final commit, in 17 minutes on 8 cores. Its calibration part at 63c0ea5 missed the ±8 % row in 9 of 90 samples because the calibration bench loaded the reference ladder with the OTA's output common mode (Design failures, Benches). The bench was mended at f537559 and the calibration part ran again there:

```
make mc
signoff sim build/mc/mc.toml calibration --corner tt,ss_cold,ff_hot --samples 30 --out build/mc/calibration
python3 -m ctdsm.spread --by-corner build/mc/ota/spec/values.csv build/mc/calibration/spec/values.csv
```

## Results

Written by ctdsm/spread.py from the two runs' values.csv. Each ota_dc and cmfb line holds both OTAs of every sample, so it has 200 values. Sample k draws the same mismatch at every corner, and samples 1 to 10 are the ones that CI uses.

| Row | Values | Mean | Sigma | Mean less 3 sigma | Least | Least at | Greatest | Unit |
|---|---|---|---|---|---|---|---|---|
| ota_gain at tt | 200 | 46.95 | 0.539 | 45.34 | 45.9 | tt sample 26 | 49.12 | dB |
| ota_gain at ss_cold | 200 | 47.11 | 0.844 | 44.58 | 45.47 | ss_cold sample 68 | 49.96 | dB |
| ota_gain at ff_hot | 200 | 45.99 | 0.763 | 43.7 | 43.82 | ff_hot sample 25 | 48.09 | dB |
| ota_net_conductance at tt | 200 | 3.149 | 0.354 | 2.086 | 2.11 | tt sample 86 | 4.075 | uS |
| ota_net_conductance at ss_cold | 200 | 4.496 | 0.509 | 2.97 | 3.04 | ss_cold sample 86 | 5.84 | uS |
| ota_net_conductance at ff_hot | 200 | 2.143 | 0.267 | 1.342 | 1.409 | ff_hot sample 17 | 2.798 | uS |
| cmfb_phase_margin_mismatch at tt | 200 | 69.71 | 3.57 | 59 | 62.55 | tt sample 67 | 75.43 | deg |
| cmfb_phase_margin_mismatch at ss_cold | 200 | 73.13 | 3.23 | 63.44 | 65.87 | ss_cold sample 35 | 79.37 | deg |
| cmfb_phase_margin_mismatch at ff_hot | 200 | 66.15 | 3.69 | 55.08 | 59.01 | ff_hot sample 67 | 71.77 | deg |

| Row | Values | Mean | Sigma | Mean less 3 sigma | Least | Least at | Greatest | Unit |
|---|---|---|---|---|---|---|---|---|
| rc_calibrated at tt | 30 | -0.1678 | 1.29 | -4.041 | -4.073 | tt sample 22 | 0.445 | % |
| rc_calibrated at ss_cold | 30 | -2.928 | 0.0996 | -3.227 | -3.166 | ss_cold sample 26 | -2.72 | % |
| rc_calibrated at ff_hot | 30 | -0.2786 | 0.087 | -0.5396 | -0.4605 | ff_hot sample 10 | -0.1143 | % |
| rc_untrimmed at tt | 30 | 4.507 | 0.11 | 4.177 | 4.345 | tt sample 22 | 4.825 | % |
| rc_untrimmed at ss_cold | 30 | 35.74 | 0.143 | 35.31 | 35.52 | ss_cold sample 14 | 36.16 | % |
| rc_untrimmed at ff_hot | 30 | -22.3 | 0.082 | -22.55 | -22.43 | ff_hot sample 22 | -22.08 | % |

Every sample holds every limit. The OTA gain's mean less three sigma is 43.7 dB at ff_hot, 44.6 dB at ss_cold and 45.3 dB at tt, and its least value is 43.82 dB (ff_hot, sample 25). The net conductance stays positive in every sample (1.41 uS least, ff_hot sample 17). The CMFB phase margin is 59.0 deg at least (ff_hot, sample 67), above the 55 deg aimed at. The calibration holds ±8 % in every sample (-4.07 to +0.45 %).

Before the redesign, 100 samples at ff_hot put 6 under 40 dB (39.56 dB least, mean 41.7 dB, sigma 0.99 dB) and the CMFB margin reached 48.0 deg there (the sweeps at 28979a4 and d2bc4ed).
