# Crossed corners

The locked corners (tt, ss_cold at ss, 1.62 V, -40 C with passives high, ff_hot at ff, 1.98 V, 85 C with passives low) are not the whole specified range. Every process corner of the kit (tt, ss, ff, sf, fs) was crossed with both ends of the supply (1.62 and 1.98 V) and temperature (-40 and 85 C) ranges and both passive corners, and tt transistors also with typical passives, 46 crossings in all. Each block's shortest bench ran once at each crossing without mismatch through `make crossed` (ctdsm/crossed.py), which writes a configuration of the crossings into build/ with the locked rows alone and runs `signoff sim` on it. Names read process, supply (lv 1.62 V, hv 1.98 V), temperature (cold -40 C, hot 85 C) and passives (pl low, ph high), so ff_lv_hot_ph is ff at 1.62 V and 85 C with passives high.

Every figure is from the schematic netlists with the drawn OTA's extraction, at commits ddcc218 (ota_ac, cmfb, psrr) and f79a3d6 (ota_dc, calibration, startup), which have the same circuits, benches and layout. loop_delay, cap_bank and cal_offset ran earlier on the same circuits of the blocks that they hold. startup, at several CPU minutes a run, first ran at 14 crossings (those of the review and the slow, cold and hot ends of each process) at f79a3d6, and at the other 32 at d2bc4ed with `python3 -m ctdsm.crossed --benches startup --corners ...` (same circuits, benches and layout). loop_delay ran at all 46, in two runs. Every bench has now run at all 46 crossings.

## Results

| Bench | Figure | Worst over the crossings | Where | Limit | Result |
|---|---|---|---|---|---|
| ota_dc | gain_db | 30.2 dB | fs_lv_hot_ph | at least 40 dB | missed at 12 crossings: every crossing at 1.62 V and 85 C, and ff_hv_hot_ph (39.7 dB) |
| ota_dc | gnet_us | 1.67 uS | ss_hv_hot_pl | above 0 | held at every crossing |
| ota_dc | gneg_ratio | 0.718 and 0.918 | ff_lv_cold_ph, ss_hv_hot_pl | 0.75 to 0.9 (the architecture's budget) | outside at 6 crossings, 0.72 to 0.92 |
| ota_ac | ugf_mhz | 110.9 MHz | ss_lv_hot_pl | at least 50 MHz | held |
| ota_ac | pm_deg | 89.8 deg | fs_lv_cold_ph | at least 45 deg | held |
| cmfb | pm_deg | 50.2 deg | sf_hv_hot_pl | at least 45 deg | held, under the 55 deg aimed at |
| startup | settle_us | 0.619 us | fs_hv_cold_ph | at most 1 us | held at every crossing |
| psrr | psrr_db | 49.6 dB | sf_lv_cold_pl | at least 36 dB | held |
| loop_delay | comp_delay_1mv_ns | 1.64 ns | ss_lv_cold_ph | at most 10 ns (DR14) | held |
| loop_delay | dac_leg_edge_fraction | 0.99997 | ss_lv_cold_ph | | the direct leg settles within the clock |
| cap_bank | rc_worst_ps | 283 ps | fs_lv_cold_ph | at most 500 ps (0.02 T) | held |
| cal_offset | cal_offset_mv | -0.33 mV | ss_lv_cold_ph | | systematic part only, no mismatch |
| calibration | cal_code | 6 and 25 | ff and fs hot with passives high, ss_lv_cold_pl | 4 to 27 (three codes inside 1 to 30) | held |
| calibration | rc_error_pct | -3.2 % and +3.5 % | ss_hv_cold_ph, ss_lv_cold_pl | ±8 % | held |
| calibration | rc_untrimmed_pct | -28.5 % and +47.1 % | ss_hv_cold_pl, ff_lv_hot_ph | reported | |
| model | sndr_peak_db | 58.65 dB | ff_hv_hot_ph | at least 58 dB | held at every crossing, 58.90 dB worst where 85 C meets 1.62 V |

## Whole modulator at the crossings

After the conversion deck moved to gear at trtol 7 (CI time), the whole modulator converted at four crossings with that deck, at 7d81d75 without mismatch (`signoff sim build/crossed_conv/crossed.toml conversion --corner ff_lv_hot_ph,fs_lv_hot_ph,ss_hv_cold_pl,ss_lv_cold_ph --samples 0`, the configuration from `python3 -m ctdsm.crossed --write-only`). Every point held, with DOUT at a rail at every sampling instant.

| Crossing | Code | Error at vin -0.5, 0, +0.5 | Supply current |
|---|---|---|---|
| ff_lv_hot_ph | 6 | +0.267, +0.061, -0.218 %FS | 0.319 to 0.328 mA |
| fs_lv_hot_ph | 6 | +0.291, +0.048, -0.267 %FS | 0.316 to 0.323 mA |
| ss_hv_cold_pl | 24 | +0.303, +0.024, -0.267 %FS | 0.304 to 0.311 mA |
| ss_lv_cold_ph | 7 | +0.327, +0.133, -0.206 %FS | 0.290 to 0.296 mA |

The same four crossings ran again at 6423e2f, with cal_sar's overload reset and the deck on KLU (`signoff sim build/crossed_conv2/crossed.toml conversion --corner ... --samples 0 -j 3`): the same codes, errors of +0.267, +0.061, -0.218 %FS (ff_lv_hot_ph), +0.291, +0.048, -0.267 (fs_lv_hot_ph), +0.303, +0.048, -0.267 (ss_hv_cold_pl) and +0.327, +0.133, -0.206 (ss_lv_cold_ph), and supply currents of 0.290 to 0.328 mA.

ss_lv_cold_ph has the settings of the locked ss_cold, and its vin -0.5 point gave 0.327 %FS here as in the earlier `signoff sim` run, against 0.363 %FS in the CI run of 83475c2.

## Model at the crossings

The model bench ran at every one of the 46 crossings without mismatch, in two runs of `python3 -m ctdsm.crossed --benches model --corners ...`: the 11 crossings where 85 C meets 1.62 V, where the OTA's gain misses (DR16), at 9c5bb62 (`--out build/crossed_model`), and the other 35 at 6423e2f (`--out build/crossed_model2`). Between the two, the model's overload reset moved one clock later to match the merged cal_sar, which acts only at the top amplitudes of the sweep, above every peak found, and the model came to take its code from the calibration bench itself, which gave the same code (13) at tt. Its loop filter, leaks over the swing and comparator come from block runs at each crossing. Every crossing holds the 58 dB row in the model: 58.65 dB worst at ff_hv_hot_ph and 58.90 dB worst of the hot, low-supply crossings (ff_lv_hot_ph, where int1's dc gain at balance is 38.7 dB). The fit followed the loop filter's ac run within 1.2 to 2.6 %, and the noise estimate lies at -79.4 to -82.3 dBFS. The low OTA gain at 1.62 V and 85 C costs the model's SNDR little, because int1 carries mostly shaped quantization noise and the input is cancelled at its virtual ground in band. The table is in Tables, model.

## What failed and what was done

The OTA's gain is the one figure that misses. At 1.62 V and 85 C the cross pair's gate level follows VDD through its replica while the outputs stay at VCM, so the cross device on the high output runs out of source-drain voltage at the swing ends (DR16). Three redesigns that moved that level onto the output common mode held these crossings better (39.7 dB worst) but missed the locked corners with mismatch, and they are recorded among the design failures. The landed core was kept, the case stays open, and the project row dr16_ota_gain_supply_temperature carries it in signoff/pending with its best figure. The net conductance stays positive at every crossing, so no crossing latches.

The landed calibration ended at code 5 at ff, 1.62 V, 85 C with passives high, one code above the lowest that cal_sar then accepted (DR21). The banks are now drawn at 0.95 of the loop's nominal capacitance and cal_sar accepts codes 1 to 30, so every crossing ends between codes 6 and 25. The project rows dr21_code_hot_passives_high, dr21_rc_hot_passives_high, dr21_code_cold_passives_low and dr21_rc_cold_passives_low keep both ends with mismatch.

The G_neg/G_pos ratio leaves its 0.75 to 0.9 budget at six crossings, low at 1.62 V with passives high (ff, fs and tt) and high at ss, 1.98 V with passives low. Neither end breaks a row at those crossings, and the ratio budget is a design aim, not a row.

## Tables

The tables below were written by `make crossed` (ctdsm/crossed.py) from the run logs named above, one a bench. A range a..b gives both OTAs or both cases of a bench.

## ota_dc

| corner | gain_db | gnet_us | gneg_ratio |
|---|---|---|---|
| ff_hv_cold_ph | 44.587..44.835 | 4.1001..5.3964 | 0.75864..0.78436 |
| ff_hv_cold_pl | 46.435..46.908 | 3.0067..3.7751 | 0.84498..0.86865 |
| ff_hv_hot_ph | 39.668..41.101 | 3.1693..4.3926 | 0.78462..0.79885 |
| ff_hv_hot_pl | 41.165..42.29 | 2.3703..3.2407 | 0.86042..0.87205 |
| ff_lv_cold_ph | 40.745..42.117 | 4.7758..6.3722 | 0.71759..0.74445 |
| ff_lv_cold_pl | 42.558..43.203 | 3.9329..5.021 | 0.79613..0.82412 |
| ff_lv_hot_ph | 30.294..34.391 | 3.9099..5.6935 | 0.73591..0.74097 |
| ff_lv_hot_pl | 31.885..35.363 | 3.286..4.6498 | 0.80745..0.81697 |
| fs_hv_cold_ph | 45.545..45.945 | 3.7055..4.731 | 0.78114..0.8098 |
| fs_hv_cold_pl | 47.479..48.192 | 2.6661..3.1985 | 0.86275..0.88863 |
| fs_hv_hot_ph | 41.222..42.999 | 2.7967..3.7562 | 0.80898..0.8265 |
| fs_hv_hot_pl | 42.988..44.342 | 2.0549..2.6934 | 0.87904..0.89336 |
| fs_lv_cold_ph | 40.927..42.524 | 4.4097..5.6667 | 0.73871..0.77083 |
| fs_lv_cold_pl | 42.832..43.536 | 3.6317..4.3678 | 0.81237..0.84638 |
| fs_lv_hot_ph | 30.238..34.283 | 3.569..5.0929 | 0.75774..0.76578 |
| fs_lv_hot_pl | 31.542..35.091 | 3.0072..4.109 | 0.82389..0.83732 |
| sf_hv_cold_ph | 45.084..45.502 | 3.7893..4.9606 | 0.77796..0.80328 |
| sf_hv_cold_pl | 47.074..47.753 | 2.6763..3.2881 | 0.86306..0.88674 |
| sf_hv_hot_ph | 41.015..41.574 | 2.8364..3.8929 | 0.80898..0.82374 |
| sf_hv_hot_pl | 42.301..42.827 | 1.9983..2.6804 | 0.88376..0.89565 |
| sf_lv_cold_ph | 43.964..44.874 | 4.0308..5.5714 | 0.7545..0.77417 |
| sf_lv_cold_pl | 46.589..46.993 | 2.868..3.7768 | 0.84407..0.86404 |
| sf_lv_hot_ph | 36.242..38.556 | 3.4316..4.8189 | 0.76872..0.78208 |
| sf_lv_hot_pl | 37.799..39.378 | 2.7574..3.7391 | 0.83904..0.85375 |
| ss_hv_cold_ph | 46.185..46.883 | 3.401..4.2823 | 0.80032..0.82939 |
| ss_hv_cold_pl | 48.314..49.431 | 2.337..2.6797 | 0.88078..0.90776 |
| ss_hv_hot_ph | 43.671..44.164 | 2.458..3.2311 | 0.83371..0.85252 |
| ss_hv_hot_pl | 45.338..45.724 | 1.6722..2.0946 | 0.90281..0.91827 |
| ss_lv_cold_ph | 44.847..45.019 | 3.8454..4.9469 | 0.76856..0.799 |
| ss_lv_cold_pl | 46.542..47.151 | 2.9247..3.3774 | 0.84562..0.87968 |
| ss_lv_hot_ph | 37.42..40.292 | 3.0836..4.1469 | 0.79156..0.81068 |
| ss_lv_hot_pl | 39.236..41.188 | 2.4779..3.1365 | 0.85585..0.87688 |
| tt_hv_cold | 46.286..46.894 | 3.2458..4.0841 | 0.82008..0.84679 |
| tt_hv_cold_ph | 45.4..45.884 | 3.7387..4.8225 | 0.78025..0.80767 |
| tt_hv_cold_pl | 47.398..48.184 | 2.6555..3.2039 | 0.86384..0.88918 |
| tt_hv_hot | 42.555..43.347 | 2.4276..3.2471 | 0.84552..0.86102 |
| tt_hv_hot_ph | 41.832..42.712 | 2.8003..3.7897 | 0.8101..0.82676 |
| tt_hv_hot_pl | 43.346..44.076 | 2.0051..2.6431 | 0.88269..0.89627 |
| tt_lv_cold | 43.768..43.963 | 3.9614..5.0522 | 0.77799..0.80839 |
| tt_lv_cold_ph | 42.95..43.386 | 4.3597..5.6983 | 0.74122..0.7708 |
| tt_lv_cold_pl | 44.552..44.67 | 3.5126..4.3019 | 0.81766..0.84905 |
| tt_lv_hot | 34.704..38.142 | 3.1812..4.3777 | 0.79828..0.813 |
| tt_lv_hot_ph | 33.754..37.654 | 3.4806..4.8674 | 0.76495..0.77834 |
| tt_lv_hot_pl | 35.685..38.592 | 2.8664..3.8594 | 0.83278..0.84848 |
| tt_ph | 42.466..43.265 | 3.4691..4.6083 | 0.77837..0.80096 |
| tt_pl | 44.04..44.509 | 2.692..3.4378 | 0.85103..0.87198 |

## ota_ac

| corner | ugf_mhz | pm_deg |
|---|---|---|
| ff_hv_cold_ph | 159.44..204.4 | 91.087..91.424 |
| ff_hv_cold_pl | 145.32..201.87 | 93.301..93.904 |
| ff_hv_hot_ph | 131.84..164.19 | 91.647..92.293 |
| ff_hv_hot_pl | 120.08..162.26 | 94.406..94.627 |
| ff_lv_cold_ph | 153.95..199.44 | 90.476..91.177 |
| ff_lv_cold_pl | 140.1..197.18 | 93.122..93.451 |
| ff_lv_hot_ph | 128.28..161.79 | 91.218..92.154 |
| ff_lv_hot_pl | 116.93..159.96 | 94.305..94.318 |
| fs_hv_cold_ph | 153.51..193.18 | 91.188..91.676 |
| fs_hv_cold_pl | 139.51..190.6 | 93.634..94.056 |
| fs_hv_hot_ph | 126.79..155.32 | 91.724..92.53 |
| fs_hv_hot_pl | 115.41..153.33 | 94.728..94.759 |
| fs_lv_cold_ph | 147.89..189.3 | 89.767..91.065 |
| fs_lv_cold_pl | 134.8..186.86 | 92.903..93.103 |
| fs_lv_hot_ph | 123.56..153.6 | 90.907..92.212 |
| fs_lv_hot_pl | 112.42..151.76 | 94.114..94.457 |
| sf_hv_cold_ph | 157.56..203.67 | 91.126..91.461 |
| sf_hv_cold_pl | 143.46..201.12 | 93.354..93.954 |
| sf_hv_hot_ph | 130.19..163.35 | 91.687..92.34 |
| sf_hv_hot_pl | 118.55..161.42 | 94.479..94.689 |
| sf_lv_cold_ph | 151.49..198.08 | 90.613..91.271 |
| sf_lv_cold_pl | 137.66..195.61 | 93.258..93.629 |
| sf_lv_hot_ph | 126.35..160.67 | 91.27..92.188 |
| sf_lv_hot_pl | 115.11..158.74 | 94.381..94.396 |
| ss_hv_cold_ph | 151.89..192.83 | 91.227..91.709 |
| ss_hv_cold_pl | 137.99..190.23 | 93.683..94.111 |
| ss_hv_hot_ph | 125.3..154.72 | 91.762..92.574 |
| ss_hv_hot_pl | 113.95..152.72 | 94.8..94.822 |
| ss_lv_cold_ph | 145.83..188.37 | 90.004..91.204 |
| ss_lv_cold_pl | 132.71..185.73 | 93.159..93.276 |
| ss_lv_hot_ph | 121.95..152.77 | 90.983..92.254 |
| ss_lv_hot_pl | 110.86..150.84 | 94.218..94.542 |
| tt_hv_cold | 149.66..197.78 | 92.341..92.349 |
| tt_hv_cold_ph | 155.57..198.35 | 91.16..91.566 |
| tt_hv_cold_pl | 141.41..195.91 | 93.49..94.006 |
| tt_hv_hot | 123.52..158.71 | 92.953..93.312 |
| tt_hv_hot_ph | 128.47..159.18 | 91.707..92.43 |
| tt_hv_hot_pl | 116.95..157.24 | 94.598..94.725 |
| tt_lv_cold | 144.11..193.4 | 91.567..92.025 |
| tt_lv_cold_ph | 149.96..193.96 | 90.297..91.209 |
| tt_lv_cold_pl | 136.45..191.51 | 93.212..93.349 |
| tt_lv_hot | 120.33..156.71 | 92.434..93.107 |
| tt_lv_hot_ph | 124.96..157.09 | 91.124..92.204 |
| tt_lv_hot_pl | 113.78..155.29 | 94.284..94.424 |
| tt_ph | 137.77..173.22 | 91.358..92.052 |
| tt_pl | 125.24..171.12 | 94.148..94.345 |

## cmfb

| corner | cm_ugf_mhz | pm_deg |
|---|---|---|
| ff_hv_cold_ph | 19.943..23.111 | 54.81..64.445 |
| ff_hv_cold_pl | 20.003..22.467 | 50.931..61.804 |
| ff_hv_hot_ph | 16.695..19.237 | 54.581..65.799 |
| ff_hv_hot_pl | 16.803..18.733 | 50.455..62.885 |
| ff_lv_cold_ph | 19.629..22.352 | 57.087..66.646 |
| ff_lv_cold_pl | 19.696..21.737 | 53.329..64.067 |
| ff_lv_hot_ph | 16.45..18.719 | 56.355..67.684 |
| ff_lv_hot_pl | 16.57..18.199 | 52.258..64.693 |
| fs_hv_cold_ph | 17.945..19.697 | 56.225..66.233 |
| fs_hv_cold_pl | 18.188..19.364 | 51.603..61.882 |
| fs_hv_hot_ph | 15.407..16.829 | 55.766..67.797 |
| fs_hv_hot_pl | 15.638..16.554 | 50.99..63.228 |
| fs_lv_cold_ph | 17.449..18.953 | 58.518..68.451 |
| fs_lv_cold_pl | 17.682..18.591 | 53.889..63.898 |
| fs_lv_hot_ph | 15.079..16.28 | 57.584..69.695 |
| fs_lv_hot_pl | 15.325..15.993 | 52.787..64.916 |
| sf_hv_cold_ph | 19.922..23.182 | 54.599..64.42 |
| sf_hv_cold_pl | 20.011..22.538 | 50.712..61.85 |
| sf_hv_hot_ph | 16.638..19.215 | 54.349..65.767 |
| sf_hv_hot_pl | 16.774..18.716 | 50.165..62.858 |
| sf_lv_cold_ph | 19.529..22.244 | 57.89..67.314 |
| sf_lv_cold_pl | 19.663..21.622 | 55.087..65.465 |
| sf_lv_hot_ph | 16.363..18.647 | 56.339..67.847 |
| sf_lv_hot_pl | 16.513..18.126 | 52.357..65.002 |
| ss_hv_cold_ph | 18.106..19.981 | 55.877..65.886 |
| ss_hv_cold_pl | 18.362..19.655 | 51.278..61.701 |
| ss_hv_hot_ph | 15.444..16.954 | 55.419..67.488 |
| ss_hv_hot_pl | 15.694..16.687 | 50.615..63.014 |
| ss_lv_cold_ph | 17.562..19.152 | 58.85..68.526 |
| ss_lv_cold_pl | 17.826..18.794 | 54.886..64.627 |
| ss_lv_hot_ph | 15.106..16.381 | 57.389..69.502 |
| ss_lv_hot_pl | 15.37..16.1 | 52.693..64.939 |
| tt_hv_cold | 19.128..21.382 | 53.579..63.866 |
| tt_hv_cold_ph | 19.13..21.661 | 55.284..65.059 |
| tt_hv_cold_pl | 19.275..21.187 | 51.065..61.737 |
| tt_hv_hot | 16.128..17.917 | 53.115..65.161 |
| tt_hv_hot_ph | 16.109..18.161 | 54.926..66.477 |
| tt_hv_hot_pl | 16.295..17.762 | 50.487..62.838 |
| tt_lv_cold | 18.703..20.576 | 56.166..66.208 |
| tt_lv_cold_ph | 18.701..20.871 | 57.766..67.388 |
| tt_lv_cold_pl | 18.864..20.372 | 53.807..64.107 |
| tt_lv_hot | 15.829..17.376 | 54.974..67.078 |
| tt_lv_hot_ph | 15.809..17.61 | 56.765..68.388 |
| tt_lv_hot_pl | 16.004..17.228 | 52.369..64.719 |
| tt_ph | 17.358..19.463 | 55.742..66.673 |
| tt_pl | 17.525..19.035 | 51.419..63.195 |

## startup

The two startup runs named above are merged in this table.

| corner | settle_us |
|---|---|
| tt_lv_cold | 0.033329..0.29289 |
| tt_lv_cold_pl | 0.032282..0.19842 |
| tt_lv_cold_ph | 0.031976..0.3483 |
| tt_lv_hot | 0.043377..0.30764 |
| tt_lv_hot_pl | 0.044203..0.22145 |
| tt_lv_hot_ph | 0.040479..0.39952 |
| tt_hv_cold | 0.04584..0.34606 |
| tt_hv_cold_pl | 0.045818..0.2596 |
| tt_hv_cold_ph | 0.045863..0.47102 |
| tt_hv_hot | 0.052054..0.36769 |
| tt_hv_hot_pl | 0.051943..0.28244 |
| tt_hv_hot_ph | 0.055124..0.48633 |
| ss_lv_cold_pl | 0.035111..0.3602 |
| ss_lv_cold_ph | 0.036181..0.3513 |
| ss_lv_hot_pl | 0.043754..0.22246 |
| ss_lv_hot_ph | 0.043753..0.36819 |
| ss_hv_cold_pl | 0.04498..0.26049 |
| ss_hv_cold_ph | 0.046225..0.43697 |
| ss_hv_hot_pl | 0.050052..0.52335 |
| ss_hv_hot_ph | 0.055656..0.45542 |
| ff_lv_cold_pl | 0.033228..0.231 |
| ff_lv_cold_ph | 0.021828..0.3463 |
| ff_lv_hot_pl | 0.043949..0.25953 |
| ff_lv_hot_ph | 0.021174..0.39305 |
| ff_hv_cold_pl | 0.045762..0.25776 |
| ff_hv_cold_ph | 0.048027..0.4703 |
| ff_hv_hot_pl | 0.05117..0.2781 |
| ff_hv_hot_ph | 0.051035..0.48285 |
| sf_lv_cold_pl | 0.023616..0.23212 |
| sf_lv_cold_ph | 0.02854..0.35721 |
| sf_lv_hot_pl | 0.03022..0.25929 |
| sf_lv_hot_ph | 0.020367..0.39491 |
| sf_hv_cold_pl | 0.042608..0.2573 |
| sf_hv_cold_ph | 0.043807..0.46919 |
| sf_hv_hot_pl | 0.048265..0.27438 |
| sf_hv_hot_ph | 0.052777..0.44481 |
| fs_lv_cold_pl | 0.041566..0.35712 |
| fs_lv_cold_ph | 0.040441..0.35877 |
| fs_lv_hot_pl | 0.04494..0.22132 |
| fs_lv_hot_ph | 0.025237..0.39908 |
| fs_hv_cold_pl | 0.047783..0.26124 |
| fs_hv_cold_ph | 0.047671..0.61865 |
| fs_hv_hot_pl | 0.052598..0.2839 |
| fs_hv_hot_ph | 0.056939..0.45011 |
| tt_pl | 0.038359..0.25709 |
| tt_ph | 0.042656..0.4357 |

## psrr

| corner | psrr_db |
|---|---|
| ff_hv_cold_ph | 57.149 |
| ff_hv_cold_pl | 55.325 |
| ff_hv_hot_ph | 58.485 |
| ff_hv_hot_pl | 56.763 |
| ff_lv_cold_ph | 53.63 |
| ff_lv_cold_pl | 51.693 |
| ff_lv_hot_ph | 56.355 |
| ff_lv_hot_pl | 54.46 |
| fs_hv_cold_ph | 57.091 |
| fs_hv_cold_pl | 55.366 |
| fs_hv_hot_ph | 58.475 |
| fs_hv_hot_pl | 56.847 |
| fs_lv_cold_ph | 54.002 |
| fs_lv_cold_pl | 52.166 |
| fs_lv_hot_ph | 56.679 |
| fs_lv_hot_pl | 54.866 |
| sf_hv_cold_ph | 56.922 |
| sf_hv_cold_pl | 55.082 |
| sf_hv_hot_ph | 58.218 |
| sf_hv_hot_pl | 56.492 |
| sf_lv_cold_ph | 51.941 |
| sf_lv_cold_pl | 49.563 |
| sf_lv_hot_ph | 55.144 |
| sf_lv_hot_pl | 53.224 |
| ss_hv_cold_ph | 56.901 |
| ss_hv_cold_pl | 55.144 |
| ss_hv_hot_ph | 58.217 |
| ss_hv_hot_pl | 56.572 |
| ss_lv_cold_ph | 52.639 |
| ss_lv_cold_pl | 50.486 |
| ss_lv_hot_ph | 55.472 |
| ss_lv_hot_pl | 53.651 |
| tt_hv_cold | 56.294 |
| tt_hv_cold_ph | 57.03 |
| tt_hv_cold_pl | 55.23 |
| tt_hv_hot | 57.661 |
| tt_hv_hot_ph | 58.344 |
| tt_hv_hot_pl | 56.654 |
| tt_lv_cold | 52.387 |
| tt_lv_cold_ph | 53.2 |
| tt_lv_cold_pl | 51.228 |
| tt_lv_hot | 55.122 |
| tt_lv_hot_ph | 55.877 |
| tt_lv_hot_pl | 54.04 |
| tt_ph | 56.801 |
| tt_pl | 55.019 |

## loop_delay

| corner | comp_delay_1mv_ns | dac_delay_ns | dac_leg_edge_fraction | int1_leg_edge_fraction | int2_leg_edge_fraction | comp_cin_ff |
|---|---|---|---|---|---|---|
| ff_hv_cold_pl | 0.5319 | 0.51994 | 0.99999 | 1 | 1 | 6.2229 |
| ff_hv_hot_pl | 0.4797 | 0.56261 | 0.99999 | 1 | 1 | 6.2134 |
| ff_lv_cold_ph | 0.6974 | 0.80597 | 0.99998 | 1 | 1.0001 | 6.2228 |
| ff_lv_hot_ph | 0.5617 | 0.8044 | 0.99998 | 1 | 1 | 6.2122 |
| fs_hv_cold_pl | 1.2088 | 0.55708 | 0.99999 | 1 | 1 | 6.0015 |
| fs_hv_hot_pl | 0.8051 | 0.58806 | 0.99999 | 1 | 1 | 6.0396 |
| fs_lv_cold_ph | 1.6166 | 0.91112 | 0.99998 | 1 | 1 | 6.0016 |
| fs_lv_hot_ph | 0.9432 | 0.90028 | 0.99998 | 1 | 1 | 6.0388 |
| sf_hv_cold_pl | 0.5798 | 0.58887 | 1 | 1 | 1 | 6.1956 |
| sf_hv_hot_pl | 0.5129 | 0.58166 | 1 | 1 | 1 | 6.1724 |
| sf_lv_cold_ph | 0.8252 | 1.0251 | 0.99997 | 1 | 1.0001 | 6.1955 |
| sf_lv_hot_ph | 0.6193 | 0.88843 | 0.99999 | 1 | 1 | 6.1724 |
| ss_hv_cold_pl | 1.2353 | 0.66992 | 0.99999 | 1 | 1 | 5.999 |
| ss_hv_hot_pl | 0.8531 | 0.69637 | 0.99999 | 1 | 1 | 6.0097 |
| ss_lv_cold_ph | 1.6439 | 1.1944 | 0.99997 | 1 | 1.0001 | 5.9992 |
| ss_lv_hot_ph | 1.0067 | 1.1043 | 0.99998 | 1 | 1 | 6.0097 |
| tt_hv_cold_pl | 0.8031 | 0.57203 | 0.99999 | 1 | 1 | 6.1144 |
| tt_hv_hot_pl | 0.6324 | 0.58461 | 0.99999 | 1 | 1 | 6.1125 |
| tt_lv_cold_ph | 1.0584 | 0.95165 | 0.99997 | 1 | 1.0001 | 6.1143 |
| tt_lv_hot_ph | 0.7391 | 0.88753 | 0.99999 | 1 | 1 | 6.1123 |
| ff_hv_cold_ph | 0.5291 | 0.52129 | 1 | 1.0001 | 1.0001 | 6.2228 |
| ff_hv_hot_ph | 0.4763 | 0.56395 | 0.99999 | 1 | 1 | 6.2134 |
| ff_lv_cold_pl | 0.6985 | 0.80426 | 0.99997 | 1 | 1 | 6.2228 |
| ff_lv_hot_pl | 0.5656 | 0.80272 | 0.99998 | 1 | 1 | 6.2122 |
| fs_hv_cold_ph | 1.2596 | 0.55869 | 1 | 1 | 1.0001 | 6.0015 |
| fs_hv_hot_ph | 0.8084 | 0.58975 | 1 | 1 | 1 | 6.0396 |
| fs_lv_cold_pl | 1.539 | 0.90884 | 0.99997 | 1 | 1 | 6.0016 |
| fs_lv_hot_pl | 0.9377 | 0.8979 | 0.99998 | 1 | 1 | 6.0388 |
| sf_hv_cold_ph | 0.5775 | 0.59088 | 1 | 1.0001 | 1.0001 | 6.1956 |
| sf_hv_hot_ph | 0.5093 | 0.58346 | 1 | 1 | 1 | 6.1724 |
| sf_lv_cold_pl | 0.8249 | 1.0225 | 0.99997 | 1 | 1 | 6.1954 |
| sf_lv_hot_pl | 0.623 | 0.88614 | 0.99998 | 1 | 1 | 6.1724 |
| ss_hv_cold_ph | 1.2839 | 0.67228 | 1 | 1 | 1.0001 | 5.999 |
| ss_hv_hot_ph | 0.8577 | 0.69861 | 1 | 1 | 1 | 6.0097 |
| ss_lv_cold_pl | 1.5796 | 1.1912 | 0.99997 | 1 | 1 | 5.9992 |
| ss_lv_hot_pl | 1.0016 | 1.1013 | 0.99998 | 1 | 1 | 6.0097 |
| tt_hv_cold | 0.8116 | 0.57293 | 1 | 1 | 1.0001 | 6.1145 |
| tt_hv_cold_ph | 0.8126 | 0.57374 | 1 | 1 | 1.0001 | 6.1144 |
| tt_hv_hot | 0.6326 | 0.5855 | 1 | 1 | 1 | 6.1125 |
| tt_hv_hot_ph | 0.6304 | 0.58631 | 1 | 1 | 1 | 6.1125 |
| tt_lv_cold | 1.0545 | 0.95054 | 0.99997 | 1 | 1 | 6.1143 |
| tt_lv_cold_pl | 1.0417 | 0.94937 | 0.99997 | 1 | 1 | 6.1144 |
| tt_lv_hot | 0.7414 | 0.88643 | 0.99998 | 1 | 1 | 6.1123 |
| tt_lv_hot_pl | 0.7413 | 0.8853 | 0.99998 | 1 | 1 | 6.1123 |
| tt_ph | 0.7327 | 0.7014 | 0.99999 | 1 | 1 | 6.1129 |
| tt_pl | 0.7321 | 0.69946 | 0.99999 | 1 | 1 | 6.1129 |

## cap_bank

| corner | rc_worst_ps | c_open_ff |
|---|---|---|
| ff_hv_cold_ph | 42.003 | 676 |
| ff_hv_cold_pl | 31.002 | 476.01 |
| ff_hv_hot_ph | 66.874 | 676 |
| ff_hv_hot_pl | 49.276 | 476.01 |
| ff_lv_cold_ph | 143.57 | 676 |
| ff_lv_cold_pl | 105.31 | 476.01 |
| ff_lv_hot_ph | 168.64 | 676 |
| ff_lv_hot_pl | 123.75 | 476.01 |
| fs_hv_cold_ph | 51.123 | 676 |
| fs_hv_cold_pl | 37.796 | 476.01 |
| fs_hv_hot_ph | 79.854 | 676 |
| fs_hv_hot_pl | 58.952 | 476.01 |
| fs_lv_cold_ph | 283.15 | 676 |
| fs_lv_cold_pl | 207.93 | 476.01 |
| fs_lv_hot_ph | 259.5 | 676 |
| fs_lv_hot_pl | 190.62 | 476.01 |
| sf_hv_cold_ph | 42.553 | 676 |
| sf_hv_cold_pl | 31.384 | 476.01 |
| sf_hv_hot_ph | 68.034 | 676 |
| sf_hv_hot_pl | 50.095 | 476.01 |
| sf_lv_cold_ph | 136.3 | 676 |
| sf_lv_cold_pl | 99.683 | 476.01 |
| sf_lv_hot_ph | 164.94 | 676 |
| sf_lv_hot_pl | 120.98 | 476.01 |
| ss_hv_cold_ph | 51.564 | 676 |
| ss_hv_cold_pl | 38.095 | 476.01 |
| ss_hv_hot_ph | 80.971 | 676 |
| ss_hv_hot_pl | 59.737 | 476.01 |
| ss_lv_cold_ph | 252.96 | 676 |
| ss_lv_cold_pl | 185.72 | 476.01 |
| ss_lv_hot_ph | 247.34 | 676 |
| ss_lv_hot_pl | 181.62 | 476.01 |
| tt_hv_cold | 40.011 | 570 |
| tt_hv_cold_ph | 46.449 | 676 |
| tt_hv_cold_pl | 34.303 | 476.01 |
| tt_hv_hot | 63.264 | 570 |
| tt_hv_hot_ph | 73.495 | 676 |
| tt_hv_hot_pl | 54.191 | 476.01 |
| tt_lv_cold | 160.04 | 570 |
| tt_lv_cold_ph | 186.29 | 676 |
| tt_lv_cold_pl | 136.78 | 476.01 |
| tt_lv_hot | 173.69 | 570 |
| tt_lv_hot_ph | 202.19 | 676 |
| tt_lv_hot_pl | 148.43 | 476.01 |
| tt_ph | 89.533 | 676 |
| tt_pl | 65.929 | 476.01 |

## cal_offset

| corner | cal_offset_mv |
|---|---|
| ff_hv_cold_ph | 0.067203 |
| ff_hv_cold_pl | 0.067203 |
| ff_hv_hot_ph | 0.067275 |
| ff_hv_hot_pl | 0.067275 |
| ff_lv_cold_ph | -0.13326 |
| ff_lv_cold_pl | -0.13326 |
| ff_lv_hot_ph | 0.067274 |
| ff_lv_hot_pl | 0.067274 |
| fs_hv_cold_ph | 0.067198 |
| fs_hv_cold_pl | 0.067198 |
| fs_hv_hot_ph | 0.067272 |
| fs_hv_hot_pl | 0.067272 |
| fs_lv_cold_ph | -0.2335 |
| fs_lv_cold_pl | -0.2335 |
| fs_lv_hot_ph | 0.067268 |
| fs_lv_hot_pl | 0.067268 |
| sf_hv_cold_ph | 0.06721 |
| sf_hv_cold_pl | 0.06721 |
| sf_hv_hot_ph | 0.067279 |
| sf_hv_hot_pl | 0.067279 |
| sf_lv_cold_ph | -0.2335 |
| sf_lv_cold_pl | -0.2335 |
| sf_lv_hot_ph | 0.067277 |
| sf_lv_hot_pl | 0.067277 |
| ss_hv_cold_ph | 0.067205 |
| ss_hv_cold_pl | 0.067205 |
| ss_hv_hot_ph | 0.067275 |
| ss_hv_hot_pl | 0.067275 |
| ss_lv_cold_ph | -0.33374 |
| ss_lv_cold_pl | -0.33374 |
| ss_lv_hot_ph | 0.067271 |
| ss_lv_hot_pl | 0.067271 |
| tt_hv_cold | 0.067208 |
| tt_hv_cold_ph | 0.067208 |
| tt_hv_cold_pl | 0.067208 |
| tt_hv_hot | 0.067276 |
| tt_hv_hot_ph | 0.067276 |
| tt_hv_hot_pl | 0.067276 |
| tt_lv_cold | -0.2335 |
| tt_lv_cold_ph | -0.2335 |
| tt_lv_cold_pl | -0.2335 |
| tt_lv_hot | 0.067273 |
| tt_lv_hot_ph | 0.067273 |
| tt_lv_hot_pl | 0.067273 |
| tt_ph | 0.067251 |
| tt_pl | 0.067251 |

## calibration

| corner | cal_code | cal_fail | rc_error_pct | rc_untrimmed_pct | vth_settle_mv |
|---|---|---|---|---|---|
| ff_hv_cold_ph | 7 | 0 | -1.5356 | 37.675 | -1.6284 |
| ff_hv_cold_pl | 23 | 0 | -0.72301 | -27.256 | -0.8927 |
| ff_hv_hot_ph | 6 | 0 | -0.94784 | 46.82 | -1.0004 |
| ff_hv_hot_pl | 21 | 0 | -0.38411 | -22.378 | -0.5202 |
| ff_lv_cold_ph | 7 | 0 | -1.3816 | 37.868 | -1.1946 |
| ff_lv_cold_pl | 24 | 0 | 2.4061 | -27.111 | -0.5611 |
| ff_lv_hot_ph | 6 | 0 | -0.68305 | 47.136 | -0.8256 |
| ff_lv_hot_pl | 21 | 0 | -0.12324 | -22.136 | -0.2968 |
| fs_hv_cold_ph | 7 | 0 | -2.3628 | 36.533 | -1.7446 |
| fs_hv_cold_pl | 23 | 0 | -1.549 | -27.869 | -1.0412 |
| fs_hv_hot_ph | 6 | 0 | -1.7975 | 45.585 | -1.191 |
| fs_hv_hot_pl | 21 | 0 | -1.2266 | -23.047 | -0.6326 |
| fs_lv_cold_ph | 7 | 0 | -2.2107 | 36.718 | -1.6158 |
| fs_lv_cold_pl | 24 | 0 | 1.5523 | -27.723 | -0.9935 |
| fs_lv_hot_ph | 6 | 0 | -1.5139 | 45.915 | -0.9608 |
| fs_lv_hot_pl | 22 | 0 | 2.1707 | -22.785 | -0.4029 |
| sf_hv_cold_ph | 7 | 0 | -2.3793 | 36.51 | 0.5708 |
| sf_hv_cold_pl | 24 | 0 | 1.3488 | -27.887 | 0.969 |
| sf_hv_hot_ph | 6 | 0 | -1.8194 | 45.551 | 0.0625 |
| sf_hv_hot_pl | 21 | 0 | -1.2641 | -23.072 | 0.2305 |
| sf_lv_cold_ph | 8 | 0 | 3.3029 | 36.668 | -1.0165 |
| sf_lv_cold_pl | 24 | 0 | 1.4656 | -27.793 | -0.5911 |
| sf_lv_hot_ph | 6 | 0 | -1.6326 | 45.787 | -0.5721 |
| sf_lv_hot_pl | 22 | 0 | 2.0546 | -22.898 | -0.1756 |
| ss_hv_cold_ph | 7 | 0 | -3.1988 | 35.379 | -1.4388 |
| ss_hv_cold_pl | 24 | 0 | 0.50474 | -28.496 | -0.8662 |
| ss_hv_hot_ph | 6 | 0 | -2.6624 | 44.327 | 0.0605 |
| ss_hv_hot_pl | 21 | 0 | -2.1018 | -23.737 | 0.0331 |
| ss_lv_cold_ph | 8 | 0 | 2.4403 | 35.536 | -1.2653 |
| ss_lv_cold_pl | 25 | 0 | 3.545 | -28.386 | -0.8513 |
| ss_lv_hot_ph | 6 | 0 | -2.4753 | 44.56 | -0.9507 |
| ss_lv_hot_pl | 22 | 0 | 1.1929 | -23.562 | -0.4507 |
| tt_hv_cold | 13 | 0 | -2.9153 | 1.1966 | -1.4857 |
| tt_hv_cold_ph | 7 | 0 | -2.3776 | 36.514 | -1.8 |
| tt_hv_cold_pl | 23 | 0 | -1.5694 | -27.885 | -0.9506 |
| tt_hv_hot | 12 | 0 | -0.84819 | 7.9194 | -0.4529 |
| tt_hv_hot_ph | 6 | 0 | -1.8166 | 45.558 | -0.7781 |
| tt_hv_hot_pl | 21 | 0 | -1.2545 | -23.068 | -0.2875 |
| tt_lv_cold | 14 | 0 | 1.3526 | 1.3529 | -1.2401 |
| tt_lv_cold_ph | 8 | 0 | 3.3251 | 36.695 | -1.5142 |
| tt_lv_cold_pl | 24 | 0 | 1.5235 | -27.749 | -0.9131 |
| tt_lv_hot | 12 | 0 | -0.63283 | 8.1441 | -0.7742 |
| tt_lv_hot_ph | 6 | 0 | -1.6029 | 45.822 | -1.1072 |
| tt_lv_hot_pl | 22 | 0 | 2.0894 | -22.868 | -0.5239 |
| tt_ph | 7 | 0 | 0.69406 | 40.788 | -1.4261 |
| tt_pl | 23 | 0 | 1.5524 | -25.583 | -0.7258 |

## model

| corner | sndr_peak_db | cal_code | int1_dc_gain_db | int2_dc_gain_db | fit_error_pct | noise_estimate_dbfs |
|---|---|---|---|---|---|---|
| ff_hv_cold_ph | 58.744 | 7 | 41.344 | 46.572 | 1.2111 | -81.503 |
| ff_hv_cold_pl | 59.275 | 23 | 44.517 | 49.273 | 2.1153 | -82.316 |
| ff_hv_hot_ph | 58.648 | 6 | 41.108 | 46.944 | 1.4356 | -79.356 |
| ff_hv_hot_pl | 59.047 | 21 | 43.702 | 49.49 | 2.2633 | -80.242 |
| ff_lv_cold_ph | 58.979 | 7 | 39.614 | 45.032 | 1.1704 | -81.495 |
| ff_lv_cold_pl | 58.862 | 24 | 41.606 | 46.721 | 2.0725 | -82.293 |
| ff_lv_hot_ph | 58.898 | 6 | 38.686 | 45.03 | 1.3911 | -79.353 |
| ff_lv_hot_pl | 59.008 | 21 | 40.306 | 46.575 | 2.1616 | -80.236 |
| fs_hv_cold_ph | 58.777 | 7 | 42.302 | 47.325 | 1.3597 | -81.52 |
| fs_hv_cold_pl | 59.758 | 23 | 45.772 | 50.196 | 2.2941 | -82.323 |
| fs_hv_hot_ph | 59.294 | 6 | 42.287 | 47.938 | 1.5493 | -79.375 |
| fs_hv_hot_pl | 60.076 | 21 | 45.085 | 50.643 | 2.4549 | -80.254 |
| fs_lv_cold_ph | 59.438 | 7 | 40.333 | 45.597 | 1.3051 | -81.513 |
| fs_lv_cold_pl | 59.312 | 24 | 42.359 | 47.286 | 2.2302 | -82.302 |
| fs_lv_hot_ph | 59.097 | 6 | 39.374 | 45.712 | 1.4801 | -79.373 |
| fs_lv_hot_pl | 59.78 | 21 | 40.971 | 47.231 | 2.3346 | -80.25 |
| sf_hv_cold_ph | 59.24 | 7 | 42.054 | 47.212 | 1.2926 | -81.53 |
| sf_hv_cold_pl | 59.419 | 24 | 45.714 | 50.244 | 2.2389 | -82.326 |
| sf_hv_hot_ph | 59.113 | 6 | 42.115 | 47.86 | 1.4857 | -79.38 |
| sf_hv_hot_pl | 59.355 | 21 | 45.306 | 50.934 | 2.3947 | -80.258 |
| sf_lv_cold_ph | 58.913 | 8 | 40.785 | 46.505 | 1.3213 | -81.503 |
| sf_lv_cold_pl | 59.501 | 24 | 44.201 | 49.553 | 2.2206 | -82.308 |
| sf_lv_hot_ph | 59.948 | 6 | 40.099 | 46.127 | 1.443 | -79.376 |
| sf_lv_hot_pl | 59.395 | 21 | 42.148 | 48.077 | 2.3045 | -80.251 |
| ss_hv_cold_ph | 59.434 | 7 | 43.166 | 48.038 | 1.4401 | -81.545 |
| ss_hv_cold_pl | 59.863 | 24 | 47.338 | 51.317 | 2.4215 | -82.329 |
| ss_hv_hot_ph | 59.604 | 6 | 43.568 | 49.025 | 1.6151 | -79.397 |
| ss_hv_hot_pl | 59.892 | 21 | 47.226 | 52.415 | 2.5887 | -80.267 |
| ss_lv_cold_ph | 59.216 | 8 | 41.529 | 46.786 | 1.4595 | -81.52 |
| ss_lv_cold_pl | 59.933 | 25 | 44.649 | 49.214 | 2.4067 | -82.307 |
| ss_lv_hot_ph | 59.163 | 6 | 41.127 | 46.958 | 1.5503 | -79.394 |
| ss_lv_hot_pl | 59.661 | 21 | 43.219 | 48.907 | 2.4813 | -80.262 |
| tt_hv_cold | 59.818 | 13 | 43.704 | 48.532 | 1.6892 | -81.916 |
| tt_hv_cold_ph | 59.348 | 7 | 42.233 | 47.296 | 1.3284 | -81.524 |
| tt_hv_cold_pl | 59.849 | 23 | 45.87 | 50.28 | 2.2526 | -82.326 |
| tt_hv_hot | 59.706 | 12 | 43.614 | 49.211 | 1.821 | -79.789 |
| tt_hv_hot_ph | 58.779 | 6 | 42.293 | 47.955 | 1.5213 | -79.377 |
| tt_hv_hot_pl | 59.235 | 21 | 45.355 | 50.888 | 2.4297 | -80.254 |
| tt_lv_cold | 59.315 | 14 | 41.453 | 46.586 | 1.6845 | -81.894 |
| tt_lv_cold_ph | 58.777 | 8 | 40.45 | 45.746 | 1.3433 | -81.498 |
| tt_lv_cold_pl | 59.684 | 24 | 42.762 | 47.634 | 2.2105 | -82.305 |
| tt_lv_hot | 59.518 | 12 | 40.756 | 46.772 | 1.7417 | -79.784 |
| tt_lv_hot_ph | 59.693 | 6 | 39.907 | 45.971 | 1.467 | -79.374 |
| tt_lv_hot_pl | 60.382 | 21 | 41.713 | 47.698 | 2.3231 | -80.249 |
| tt_ph | 58.749 | 7 | 41.353 | 46.87 | 1.4746 | -80.285 |
| tt_pl | 59.05 | 23 | 43.826 | 49.075 | 2.3806 | -81.136 |
