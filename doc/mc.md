# Mismatch sweeps

The locked rows draw 10 fixed-seed mismatch samples at each corner in CI. Longer sweeps run outside CI, and this page records what they gave, failures too. Every figure is from the schematic netlists with the drawn OTA's extraction, at commit 28979a4, whose circuits, benches and layout are those of the CI run of 4ae86ab.

`make mc` runs ota_dc and cmfb with 100 samples and calibration with 30 at tt, ss_cold and ff_hot, through a configuration that carries the locked rows alone and adds a sampled CMFB row (ctdsm/sweep.py). It was not run whole here, because its ota_dc part takes about an hour of CPU a corner. The parts run were the same sweeps, one bench at a time. build/mc2/mc.toml included signoff/ctdsm.toml whole with the sampled CMFB row (the first form of the target), which added the DR16 points without mismatch to the ota_dc run, and build/mc2/locked.toml is the locked rows alone, as ctdsm/sweep.py now writes them:

```
signoff sim build/mc2/mc.toml cmfb --corner tt,ss_cold,ff_hot --samples 100
signoff sim build/mc2/mc.toml ota_dc --corner ff_hot --samples 100
signoff sim build/mc2/locked.toml calibration --corner tt,ss_cold,ff_hot --samples 30
```

ota_dc ran first at ff_hot, the corner with the least gain margin in CI. Its 100 samples at tt and ss_cold ran later, at d2bc4ed (same circuits, benches and layout), through the configuration that `make mc` writes:

```
python3 -m ctdsm.sweep --out build/mc3/mc.toml
signoff sim build/mc3/mc.toml ota_dc --corner tt,ss_cold --samples 100 -j 4 --out build/mc3/ota_dc
python3 -m ctdsm.spread --by-corner build/mc3/ota_dc/spec/values.csv
```

That run took 172 CPU minutes for its 200 runs. Every part of `make mc` has now run at every corner, in these pieces.

## Results

Each ota_dc and cmfb line holds both OTAs of every sample. The ota_dc lines at tt and ss_cold were written by ctdsm/spread.py from the run's values.csv. The other lines were first written from the run logs by a script outside the project, and `python3 -m ctdsm.spread --by-corner` on the values.csv of build/mc2's ota_dc, cmfb and calibration runs gives the same figures for every ota_dc, cmfb and rc line. The cal_code and vth_settle_mv lines are not rows of those runs, so they come from the run logs alone.

| Figure | Values | Mean | Sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|
| ota_dc gain_db at ff_hot (100 samples, both OTAs) | 200 | 41.7 | 0.986 | 39.56 | 44.57 | dB |
| ota_dc gnet_us at ff_hot (100 samples, both OTAs) | 200 | 2.804 | 0.544 | 1.601 | 4.196 | uS |
| ota_dc gain_db at tt (100 samples, both OTAs) | 200 | 43.53 | 0.697 | 41.83 | 45.72 | dB |
| ota_dc gnet_us at tt (100 samples, both OTAs) | 200 | 3.575 | 0.585 | 2.26 | 5.11 | uS |
| ota_dc gain_db at ss_cold (100 samples, both OTAs) | 200 | 45.02 | 1.03 | 43.04 | 49.28 | dB |
| ota_dc gnet_us at ss_cold (100 samples, both OTAs) | 200 | 4.373 | 0.729 | 2.451 | 6.37 | uS |
| calibration rc_error_pct at tt (30 samples) | 30 | 0.0101 | 0.774 | -4.06 | 0.3028 | % |
| calibration rc_untrimmed_pct at tt (30 samples) | 30 | 4.403 | 0.0858 | 4.266 | 4.64 | % |
| calibration cal_code at tt (30 samples) | 30 | 12.97 | 0.183 | 12 | 13 |  |
| calibration vth_settle_mv at tt (30 samples) | 30 | -0.929 | 0.213 | -1.285 | -0.4984 | mV |
| calibration rc_error_pct at ss_cold (30 samples) | 30 | 1.513 | 2.1 | -3.317 | 2.603 | % |
| calibration rc_untrimmed_pct at ss_cold (30 samples) | 30 | 35.55 | 0.114 | 35.37 | 35.86 | % |
| calibration cal_code at ss_cold (30 samples) | 30 | 7.833 | 0.379 | 7 | 8 |  |
| calibration vth_settle_mv at ss_cold (30 samples) | 30 | -1.184 | 0.186 | -1.472 | -0.805 | mV |
| calibration rc_error_pct at ff_hot (30 samples) | 30 | -0.3723 | 1.18 | -3.596 | 2.867 | % |
| calibration rc_untrimmed_pct at ff_hot (30 samples) | 30 | -22.36 | 0.066 | -22.46 | -22.18 | % |
| calibration cal_code at ff_hot (30 samples) | 30 | 21 | 0.371 | 20 | 22 |  |
| calibration vth_settle_mv at ff_hot (30 samples) | 30 | -0.1976 | 0.453 | -1.351 | 0.6012 | mV |
| cmfb pm_deg at tt (100 samples, both OTAs) | 200 | 59.67 | 5.97 | 51.41 | 68.37 | deg |
| cmfb pm_deg at ss_cold (100 samples, both OTAs) | 200 | 63.74 | 5.21 | 55.92 | 73.62 | deg |
| cmfb pm_deg at ff_hot (100 samples, both OTAs) | 200 | 56.61 | 6.4 | 48.04 | 64.86 | deg |

## What failed

The OTA gain misses 40 dB at ff_hot in 6 of 100 samples (39.56 dB worst, samples 14, 57, 66, 89, 91 and 96), although the 10 samples of the CI run hold with 40.42 dB. The mean is 41.7 dB with a sigma of 0.99 dB over both OTAs, so the design sits about 1.7 sigma above the limit at ff_hot. The net conductance stays positive in every sample (1.60 uS worst), so no sample latches. The gain at ff_hot is the case that DR16 leaves open, and it is listed in signoff/pending. At tt and ss_cold every sample holds, with 41.83 dB and 43.04 dB worst (2.5 and 2.9 sigma above the limit) and G_net of 2.26 uS and 2.45 uS worst.

The CMFB phase margin holds 45 deg in every sample (48.0 deg worst at ff_hot), under the 55 deg aimed at. The calibration holds ±8 % in every sample (-4.06 to +2.87 %), on codes 12 to 13 at tt, 7 to 8 at ss_cold and 20 to 22 at ff_hot, and VTH moves by 1.47 mV at most.
