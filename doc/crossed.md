# Crossed corners

The locked corners (tt, ss_cold at ss, 1.62 V, -40 C with passives high, ff_hot at ff, 1.98 V, 85 C with passives low) are not the whole specified range. Every process corner of the kit (tt, ss, ff, sf, fs) was crossed with both ends of the supply (1.62 and 1.98 V) and temperature (-40 and 85 C) ranges and both passive corners, and tt transistors also with typical passives, 46 crossings in all. Each block's shortest bench ran once at each crossing without mismatch through `make crossed` (ctdsm/crossed.py), which writes a configuration of the crossings into build/ with the locked rows alone and runs `signoff sim` on it. Names read process, supply (lv 1.62 V, hv 1.98 V), temperature (cold -40 C, hot 85 C) and passives (pl low, ph high), so ff_lv_hot_ph is ff at 1.62 V and 85 C with passives high.

Every figure is from the schematic netlists with the drawn OTA's extraction. The benches that hold the OTA ran on the NMOS-side OTA: ota_dc at 63c0ea5 (`python3 -m ctdsm.crossed --benches ota_dc --cores 7`), ota_ac, cmfb, psrr, model and startup at f537559 (`python3 -m ctdsm.crossed --benches ota_ac,cmfb,psrr,model,startup --cores 8`), and calibration, with its loads moved off the ladder (Design failures, Benches), at bad1b3b (`python3 -m ctdsm.crossed --benches calibration --cores 5`), which have the same circuits, layout and decks of those benches. loop_delay, cap_bank and cal_offset hold no OTA, and their tables are from earlier runs on the same circuits of the blocks that they hold. dac_edges ran at b4aaad3 (`python3 -m ctdsm.crossed --benches dac_edges --cores 2`) on the drawn comparator and DAC with the retiming of two flip-flops. The whole modulator did not run at the crossings on the new OTA.

## Results

| Bench | Figure | Worst over the crossings | Where | Limit | Result |
|---|---|---|---|---|---|
| ota_dc | gain_db | 41.09 dB | ff_lv_hot_ph | at least 40 dB | held at every crossing, under the 43 dB aimed at at ff_lv_hot_ph, sf_lv_hot_ph (41.14 dB) and tt_lv_hot_ph (42.46 dB) |
| ota_dc | gnet_us | 0.91 uS | ss_hv_hot_pl | above 0 | held at every crossing |
| ota_dc | gneg_ratio | 0.711 and 0.964 | ff_lv_cold_ph, ss_hv_hot_pl | | the ratio at balance, measured against replicas of the degeneration |
| ota_ac | ugf_mhz | 113.7 MHz | ss_lv_hot_pl | at least 50 MHz | held |
| ota_ac | pm_deg | 89.7 deg | fs_lv_cold_ph | at least 45 deg | held |
| cmfb | pm_deg | 61.9 deg | sf_hv_hot_pl | at least 45 deg | held, above the 55 deg aimed at |
| startup | settle_us | 0.525 us | tt_lv_cold_pl | at most 1 us | held at every crossing |
| psrr | psrr_db | 50.2 dB | sf_lv_cold_pl | at least 36 dB | held |
| model | sndr_peak_db | 58.30 dB | ff_lv_cold_ph | at least 58 dB | held at every crossing |
| loop_delay | comp_delay_1mv_ns | 1.64 ns | ss_lv_cold_ph | at most 10 ns (DR14) | held |
| dac_edges | dac_skew_ps | -2.05 and +4.72 ps | fs_hv_hot_pl, ss_lv_hot_ph | ±30 ps with mismatch (DR32) | held at every crossing, nominal devices |
| loop_delay | dac_leg_edge_fraction | 0.99997 | ss_lv_cold_ph | | the direct leg settles within the clock |
| cap_bank | rc_worst_ps | 283 ps | fs_lv_cold_ph | at most 500 ps (0.02 T) | held |
| cal_offset | cal_offset_mv | -0.33 mV | ss_lv_cold_ph | | systematic part only, no mismatch |
| calibration | cal_code | 6 and 24 | ff_hv_hot_ph, tt_lv_cold_pl | 4 to 27 (three codes inside 1 to 30) | held, cal_fail 0 at every crossing |
| calibration | rc_error_pct | -3.01 % and +1.61 % | ss_hv_cold_ph, sf_lv_cold_pl | ±8 % | held |
| calibration | rc_untrimmed_pct | -28.4 % and +47.3 % | ss_hv_cold_pl, ff_lv_hot_ph | reported | |
| calibration | vth_settle_mv | -1.88 and +1.77 mV | ff_lv_cold_ph, sf_hv_hot_ph | ±3 mV (DR15) | held |

## Model at the crossings

The model bench ran at every one of the 46 crossings without mismatch on the NMOS-side OTA, with its loop filter, leaks over the swing, comparator and supply rejection from block runs at each crossing. Every crossing holds the 58 dB row: 58.30 dB worst at ff_lv_cold_ph, 60.18 dB best at ss_lv_cold_pl. The OTA before the redesign gave 58.65 dB worst (ff_hv_hot_ph) at 6423e2f and 9c5bb62. The noise estimate lies at -82.2 to -79.2 dBFS.

## Whole modulator at the crossings

With the OTA before the redesign, the whole modulator converted at four crossings (ff_lv_hot_ph, fs_lv_hot_ph, ss_hv_cold_pl, ss_lv_cold_ph) at 7d81d75 and 6423e2f without mismatch, within ±0.33 %FS, with codes 6, 6, 24 and 7 and DOUT at a rail at every sampling instant. These runs were not repeated on the NMOS-side OTA. On it the whole modulator ran at the locked corners in CI only.

## What failed and what was done

Nothing misses a limit at the crossings. The OTA's gain, which missed 40 dB at 12 crossings before the redesign (30.2 dB at fs_lv_hot_ph, DR16), now holds 41.09 dB worst, but stays under the 43 dB aimed at at three crossings of 1.62 V and 85 C with passives high (ff, sf and tt). There the input device on the low output has least drain-source voltage at ff and G_neg is smallest against G_pos, because G_neg follows the resistors (doc/ota.md). The model's margin is smallest cold at ff with low supply and passives high (58.30 dB).

## Tables

The tables below were written by `make crossed` (ctdsm/crossed.py) from the run logs named above, one a bench. A range a..b gives both OTAs or both cases of a bench.

## ota_dc

| corner | gain_db | gnet_us | gneg_ratio |
|---|---|---|---|
| ff_hv_cold_ph | 45.31..45.766 | 5.2185..5.7085 | 0.72679..0.79054 |
| ff_hv_cold_pl | 48.948..48.977 | 3.1438..3.4583 | 0.85073..0.88979 |
| ff_hv_hot_ph | 43.069..43.264 | 3.8468..4.1922 | 0.77044..0.82534 |
| ff_hv_hot_pl | 45.895..46.208 | 2.0769..2.1924 | 0.89248..0.91823 |
| ff_lv_cold_ph | 44.163..44.567 | 5.6074..6.1262 | 0.71127..0.77717 |
| ff_lv_cold_pl | 47.553..47.586 | 3.4891..3.8644 | 0.83507..0.87825 |
| ff_lv_hot_ph | 41.085..41.258 | 4.5321..4.909 | 0.74035..0.79949 |
| ff_lv_hot_pl | 43.406..43.627 | 2.7274..2.9056 | 0.86158..0.89463 |
| fs_hv_cold_ph | 47.098..47.564 | 4.3427..4.8029 | 0.76464..0.82318 |
| fs_hv_cold_pl | 52.42..52.974 | 2.1789..2.4281 | 0.89277..0.92268 |
| fs_hv_hot_ph | 45.692..45.912 | 3.0176..3.3352 | 0.81262..0.86084 |
| fs_hv_hot_pl | 50.036..50.958 | 1.1762..1.23 | 0.93819..0.95308 |
| fs_lv_cold_ph | 46.37..46.855 | 4.5355..5.1002 | 0.75239..0.81562 |
| fs_lv_cold_pl | 52.401..53.059 | 2.2112..2.642 | 0.88314..0.92093 |
| fs_lv_hot_ph | 43.776..44.008 | 3.5627..3.9556 | 0.78429..0.83888 |
| fs_lv_hot_pl | 47.591..48.212 | 1.6191..1.8112 | 0.91099..0.93606 |
| sf_hv_cold_ph | 45.692..46.138 | 4.8853..5.3618 | 0.74499..0.80601 |
| sf_hv_cold_pl | 49.481..49.58 | 2.7996..3.0769 | 0.86846..0.90323 |
| sf_hv_hot_ph | 43.234..43.406 | 3.5592..3.8881 | 0.78869..0.84033 |
| sf_hv_hot_pl | 46.027..46.461 | 1.7862..1.8607 | 0.90973..0.93074 |
| sf_lv_cold_ph | 44.491..44.876 | 5.2647..5.7674 | 0.72962..0.79284 |
| sf_lv_cold_pl | 47.92..48.086 | 3.1442..3.4787 | 0.85284..0.89176 |
| sf_lv_hot_ph | 41.139..41.29 | 4.2413..4.602 | 0.75826..0.81446 |
| sf_lv_hot_pl | 43.391..43.7 | 2.4372..2.5758 | 0.87855..0.90721 |
| ss_hv_cold_ph | 47.594..48.035 | 4.038..4.4824 | 0.78197..0.83751 |
| ss_hv_cold_pl | 53.123..53.986 | 1.8697..2.0784 | 0.9092..0.93465 |
| ss_hv_hot_ph | 46.04..46.217 | 2.746..3.0448 | 0.83032..0.87495 |
| ss_hv_hot_pl | 50.419..51.623 | 0.90653..0.91651 | 0.95447..0.96441 |
| ss_lv_cold_ph | 46.84..47.274 | 4.2324..4.7746 | 0.76975..0.82989 |
| ss_lv_cold_pl | 52.891..53.935 | 1.9192..2.3096 | 0.89932..0.93241 |
| ss_lv_hot_ph | 44.006..44.197 | 3.2901..3.664 | 0.8017..0.85296 |
| ss_lv_hot_pl | 47.749..48.562 | 1.3546..1.5032 | 0.92695..0.94733 |
| tt_hv_cold | 48.027..48.34 | 3.711..4.1134 | 0.81038..0.85954 |
| tt_hv_cold_ph | 46.335..46.794 | 4.6362..5.105 | 0.75386..0.81378 |
| tt_hv_cold_pl | 50.702..50.945 | 2.5202..2.7845 | 0.87921..0.91185 |
| tt_hv_hot | 46.005..46.006 | 2.5019..2.7366 | 0.85599..0.89318 |
| tt_hv_hot_ph | 44.464..44.665 | 3.2986..3.6221 | 0.8..0.85006 |
| tt_hv_hot_pl | 47.898..48.502 | 1.4982..1.5632 | 0.9229..0.94113 |
| tt_lv_cold | 46.995..47.259 | 3.9869..4.4639 | 0.79635..0.84963 |
| tt_lv_cold_ph | 45.304..45.726 | 4.9455..5.4695 | 0.73957..0.80261 |
| tt_lv_cold_pl | 49.586..49.901 | 2.7468..3.1186 | 0.86573..0.9039 |
| tt_lv_hot | 43.747..43.778 | 3.1011..3.4019 | 0.82618..0.87014 |
| tt_lv_hot_ph | 42.457..42.646 | 3.9218..4.2947 | 0.77039..0.82575 |
| tt_lv_hot_pl | 45.327..45.744 | 2.0616..2.2209 | 0.89328..0.9202 |
| tt_ph | 45.234..45.561 | 3.846..4.2489 | 0.77995..0.83503 |
| tt_pl | 49.243..49.748 | 1.8683..2.0448 | 0.90498..0.9304 |

## ota_ac

| corner | ugf_mhz | pm_deg |
|---|---|---|
| ff_hv_cold_ph | 167.2..175.28 | 91.894..92.865 |
| ff_hv_cold_pl | 155.65..162.36 | 94.548..95.014 |
| ff_hv_hot_ph | 133.95..140.99 | 92.363..93.711 |
| ff_hv_hot_pl | 125.24..130.14 | 95.193..96.141 |
| ff_lv_cold_ph | 162.34..168.48 | 90.883..92.599 |
| ff_lv_cold_pl | 149.76..157.61 | 93.79..94.841 |
| ff_lv_hot_ph | 131.38..136.84 | 91.665..93.53 |
| ff_lv_hot_pl | 121.62..127.6 | 94.692..96.035 |
| fs_hv_cold_ph | 158.04..167.55 | 91.99..93.112 |
| fs_hv_cold_pl | 148.53..153.45 | 94.692..95.351 |
| fs_hv_hot_ph | 126.81..135.02 | 92.433..93.945 |
| fs_hv_hot_pl | 119.73..123.09 | 95.32..96.472 |
| fs_lv_cold_ph | 154.01..159.53 | 89.73..92.42 |
| fs_lv_cold_pl | 142.18..149.56 | 92.852..94.779 |
| fs_lv_hot_ph | 124.71..130.66 | 91.162..93.555 |
| fs_lv_hot_pl | 116.13..121.17 | 94.337..96.179 |
| sf_hv_cold_ph | 165.48..172.58 | 91.904..92.922 |
| sf_hv_cold_pl | 153.13..160.58 | 94.566..95.097 |
| sf_hv_hot_ph | 132.31..138.54 | 92.385..93.791 |
| sf_hv_hot_pl | 122.96..128.44 | 95.234..96.257 |
| sf_lv_cold_ph | 160.08..165.3 | 90.969..92.704 |
| sf_lv_cold_pl | 146.78..155.49 | 93.874..94.981 |
| sf_lv_hot_ph | 129.41..134.07 | 91.717..93.638 |
| sf_lv_hot_pl | 119.04..125.57 | 94.761..96.184 |
| ss_hv_cold_ph | 156.72..165.09 | 91.994..93.164 |
| ss_hv_cold_pl | 146.24..152.07 | 94.702..95.429 |
| ss_hv_hot_ph | 125.37..132.71 | 92.446..94.02 |
| ss_hv_hot_pl | 117.57..121.69 | 95.352..96.588 |
| ss_lv_cold_ph | 152.31..157.1 | 89.95..92.577 |
| ss_lv_cold_pl | 139.81..147.76 | 93.064..94.964 |
| ss_lv_hot_ph | 123.09..128.09 | 91.246..93.68 |
| ss_lv_hot_pl | 113.71..119.46 | 94.432..96.344 |
| tt_hv_cold | 159.89..161.41 | 93.07..93.915 |
| tt_hv_cold_ph | 161.74..170.09 | 91.95..93.016 |
| tt_hv_cold_pl | 150.84..156.9 | 94.628..95.219 |
| tt_hv_hot | 128.06..129.89 | 93.604..94.884 |
| tt_hv_hot_ph | 129.52..136.74 | 92.41..93.868 |
| tt_hv_hot_pl | 121.3..125.58 | 95.276..96.358 |
| tt_lv_cold | 154.81..155.43 | 91.791..93.566 |
| tt_lv_cold_ph | 157.06..162.82 | 90.527..92.621 |
| tt_lv_cold_pl | 144.71..152.6 | 93.524..94.935 |
| tt_lv_hot | 125.57..125.68 | 92.796..94.668 |
| tt_lv_hot_ph | 126.97..132.41 | 91.5..93.616 |
| tt_lv_hot_pl | 117.59..123.33 | 94.599..96.2 |
| tt_ph | 140.33..147.25 | 92.029..93.506 |
| tt_pl | 130.6..136.35 | 94.887..95.926 |

## cmfb

| corner | cm_ugf_mhz | pm_deg |
|---|---|---|
| ff_hv_cold_ph | 15.481..18.075 | 67.022..73.604 |
| ff_hv_cold_pl | 15.111..17.906 | 62.795..69.106 |
| ff_hv_hot_ph | 13.038..15.407 | 67.25..74.542 |
| ff_hv_hot_pl | 12.786..15.353 | 62.77..69.577 |
| ff_lv_cold_ph | 15.904..18.849 | 69.642..75.97 |
| ff_lv_cold_pl | 15.429..18.638 | 65.573..71.563 |
| ff_lv_hot_ph | 13.183..15.732 | 69.596..76.726 |
| ff_lv_hot_pl | 12.862..15.644 | 65.203..71.768 |
| fs_hv_cold_ph | 13.858..16.152 | 68.435..73.571 |
| fs_hv_cold_pl | 13.721..16.21 | 63.4..67.698 |
| fs_hv_hot_ph | 11.874..14.022 | 68.753..74.777 |
| fs_hv_hot_pl | 11.813..14.123 | 63.542..68.621 |
| fs_lv_cold_ph | 13.815..16.224 | 71.442..75.989 |
| fs_lv_cold_pl | 13.637..16.278 | 66.368..69.892 |
| fs_lv_hot_ph | 11.769..13.986 | 71.414..77.006 |
| fs_lv_hot_pl | 11.681..14.082 | 66.152..70.638 |
| sf_hv_cold_ph | 15.345..17.889 | 66.316..73.316 |
| sf_hv_cold_pl | 15.01..17.757 | 61.925..68.705 |
| sf_hv_hot_ph | 12.909..15.254 | 66.556..74.248 |
| sf_hv_hot_pl | 12.693..15.234 | 61.906..69.161 |
| sf_lv_cold_ph | 15.701..18.613 | 68.949..75.77 |
| sf_lv_cold_pl | 15.256..18.426 | 64.716..71.256 |
| sf_lv_hot_ph | 13.035..15.567 | 68.858..76.434 |
| sf_lv_hot_pl | 12.746..15.51 | 64.296..71.359 |
| ss_hv_cold_ph | 13.944..16.268 | 67.609..73.269 |
| ss_hv_cold_pl | 13.822..16.339 | 62.513..67.46 |
| ss_hv_hot_ph | 11.884..14.04 | 67.903..74.423 |
| ss_hv_hot_pl | 11.844..14.164 | 62.609..68.288 |
| ss_lv_cold_ph | 13.938..16.405 | 70.528..75.668 |
| ss_lv_cold_pl | 13.77..16.465 | 65.426..69.693 |
| ss_lv_hot_ph | 11.796..14.032 | 70.468..76.611 |
| ss_lv_hot_pl | 11.725..14.145 | 65.141..70.3 |
| tt_hv_cold | 14.599..17.187 | 65.41..71.538 |
| tt_hv_cold_ph | 14.808..17.291 | 67.258..73.483 |
| tt_hv_cold_pl | 14.545..17.239 | 62.632..68.384 |
| tt_hv_hot | 12.358..14.744 | 65.528..72.341 |
| tt_hv_hot_ph | 12.506..14.807 | 67.492..74.472 |
| tt_hv_hot_pl | 12.361..14.838 | 62.632..68.976 |
| tt_lv_cold | 14.775..17.602 | 68.22..73.942 |
| tt_lv_cold_ph | 15.019..17.717 | 70.026..75.887 |
| tt_lv_cold_pl | 14.681..17.639 | 65.48..70.759 |
| tt_lv_hot | 12.361..14.896 | 67.998..74.509 |
| tt_lv_hot_ph | 12.532..14.97 | 69.939..76.663 |
| tt_lv_hot_pl | 12.339..14.978 | 65.111..71.09 |
| tt_ph | 13.687..16.198 | 68.385..74.948 |
| tt_pl | 13.453..16.175 | 63.684..69.656 |

## startup

| corner | settle_us |
|---|---|
| ff_hv_cold_ph | 0.031825..0.4811 |
| ff_hv_cold_pl | 0.027513..0.26246 |
| ff_hv_hot_ph | 0.010882..0.49806 |
| ff_hv_hot_pl | 0.010732..0.28497 |
| ff_lv_cold_ph | 0.021755..0.34905 |
| ff_lv_cold_pl | 0.019168..0.23313 |
| ff_lv_hot_ph | 0.023956..0.39862 |
| ff_lv_hot_pl | 0.019693..0.26126 |
| fs_hv_cold_ph | 0.032711..0.4847 |
| fs_hv_cold_pl | 0.026157..0.2634 |
| fs_hv_hot_ph | 0.012806..0.46824 |
| fs_hv_hot_pl | 0.026782..0.28913 |
| fs_lv_cold_ph | 0.034841..0.35815 |
| fs_lv_cold_pl | 0.031655..0.50074 |
| fs_lv_hot_ph | 0.033712..0.37408 |
| fs_lv_hot_pl | 0.03007..0.39675 |
| sf_hv_cold_ph | 0.031261..0.442 |
| sf_hv_cold_pl | 0.02348..0.26322 |
| sf_hv_hot_ph | 0.012515..0.45957 |
| sf_hv_hot_pl | 0.027586..0.42377 |
| sf_lv_cold_ph | 0.023424..0.3462 |
| sf_lv_cold_pl | 0.018875..0.23205 |
| sf_lv_hot_ph | 0.022523..0.3987 |
| sf_lv_hot_pl | 0.035571..0.22395 |
| ss_hv_cold_ph | 0.033399..0.4439 |
| ss_hv_cold_pl | 0.027747..0.49386 |
| ss_hv_hot_ph | 0.012463..0.46842 |
| ss_hv_hot_pl | 0.025177..0.42111 |
| ss_lv_cold_ph | 0.034015..0.36395 |
| ss_lv_cold_pl | 0.030288..0.49961 |
| ss_lv_hot_ph | 0.034973..0.37046 |
| ss_lv_hot_pl | 0.025445..0.23 |
| tt_hv_cold | 0.032116..0.35553 |
| tt_hv_cold_ph | 0.032278..0.44355 |
| tt_hv_cold_pl | 0.0289..0.26292 |
| tt_hv_hot | 0.010834..0.37444 |
| tt_hv_hot_ph | 0.013513..0.46267 |
| tt_hv_hot_pl | 0.022662..0.42212 |
| tt_lv_cold | 0.023826..0.3675 |
| tt_lv_cold_ph | 0.02837..0.35532 |
| tt_lv_cold_pl | 0.023776..0.52531 |
| tt_lv_hot | 0.027037..0.31195 |
| tt_lv_hot_ph | 0.027072..0.39953 |
| tt_lv_hot_pl | 0.022594..0.22429 |
| tt_ph | 0.013622..0.44341 |
| tt_pl | 0.011116..0.49988 |

## psrr

| corner | psrr_db |
|---|---|
| ff_hv_cold_ph | 57.176 |
| ff_hv_cold_pl | 55.217 |
| ff_hv_hot_ph | 58.436 |
| ff_hv_hot_pl | 56.558 |
| ff_lv_cold_ph | 53.674 |
| ff_lv_cold_pl | 51.636 |
| ff_lv_hot_ph | 56.046 |
| ff_lv_hot_pl | 54.089 |
| fs_hv_cold_ph | 57.107 |
| fs_hv_cold_pl | 55.184 |
| fs_hv_hot_ph | 58.394 |
| fs_hv_hot_pl | 56.546 |
| fs_lv_cold_ph | 54.007 |
| fs_lv_cold_pl | 52.001 |
| fs_lv_hot_ph | 56.202 |
| fs_lv_hot_pl | 54.271 |
| sf_hv_cold_ph | 56.974 |
| sf_hv_cold_pl | 55.007 |
| sf_hv_hot_ph | 58.245 |
| sf_hv_hot_pl | 56.353 |
| sf_lv_cold_ph | 52.255 |
| sf_lv_cold_pl | 50.196 |
| sf_lv_hot_ph | 55.261 |
| sf_lv_hot_pl | 53.283 |
| ss_hv_cold_ph | 56.934 |
| ss_hv_cold_pl | 54.986 |
| ss_hv_hot_ph | 58.221 |
| ss_hv_hot_pl | 56.347 |
| ss_lv_cold_ph | 52.871 |
| ss_lv_cold_pl | 50.827 |
| ss_lv_hot_ph | 55.522 |
| ss_lv_hot_pl | 53.557 |
| tt_hv_cold | 56.266 |
| tt_hv_cold_ph | 57.058 |
| tt_hv_cold_pl | 55.1 |
| tt_hv_hot | 57.578 |
| tt_hv_hot_ph | 58.329 |
| tt_hv_hot_pl | 56.45 |
| tt_lv_cold | 52.449 |
| tt_lv_cold_ph | 53.291 |
| tt_lv_cold_pl | 51.247 |
| tt_lv_hot | 54.991 |
| tt_lv_hot_ph | 55.791 |
| tt_lv_hot_pl | 53.827 |
| tt_ph | 56.807 |
| tt_pl | 54.851 |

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

## dac_edges

| corner | t_dac_ns | dac_edge_one_ns | dac_edge_zero_ns | dac_skew_ps |
|---|---|---|---|---|
| ff_hv_cold_ph | 12.99 | 12.99 | 12.991 | 0.087952 |
| ff_hv_cold_pl | 12.99 | 12.99 | 12.99 | 0.067719 |
| ff_hv_hot_ph | 13.017 | 13.016 | 13.017 | 1.0971 |
| ff_hv_hot_pl | 13.016 | 13.016 | 13.016 | 0.62084 |
| ff_lv_cold_ph | 13.208 | 13.207 | 13.209 | 2.1328 |
| ff_lv_cold_pl | 13.207 | 13.206 | 13.208 | 2.1183 |
| ff_lv_hot_ph | 13.19 | 13.19 | 13.19 | 0.055744 |
| ff_lv_hot_pl | 13.19 | 13.19 | 13.19 | 0.047692 |
| fs_hv_cold_ph | 13.015 | 13.014 | 13.015 | 0.72893 |
| fs_hv_cold_pl | 13.014 | 13.014 | 13.015 | 0.74083 |
| fs_hv_hot_ph | 13.05 | 13.051 | 13.049 | -2.0387 |
| fs_hv_hot_pl | 13.05 | 13.051 | 13.049 | -2.0474 |
| fs_lv_cold_ph | 13.276 | 13.276 | 13.276 | 0.62007 |
| fs_lv_cold_pl | 13.275 | 13.275 | 13.276 | 0.6305 |
| fs_lv_hot_ph | 13.278 | 13.277 | 13.278 | 0.75834 |
| fs_lv_hot_pl | 13.277 | 13.277 | 13.277 | 0.75623 |
| sf_hv_cold_ph | 13.06 | 13.059 | 13.061 | 1.6255 |
| sf_hv_cold_pl | 13.06 | 13.059 | 13.06 | 1.6323 |
| sf_hv_hot_ph | 13.059 | 13.058 | 13.06 | 1.7478 |
| sf_hv_hot_pl | 13.059 | 13.058 | 13.059 | 1.7253 |
| sf_lv_cold_ph | 13.377 | 13.376 | 13.378 | 1.3822 |
| sf_lv_cold_pl | 13.376 | 13.375 | 13.377 | 1.3779 |
| sf_lv_hot_ph | 13.284 | 13.284 | 13.285 | 1.0559 |
| sf_lv_hot_pl | 13.284 | 13.283 | 13.284 | 1.2176 |
| ss_hv_cold_ph | 13.134 | 13.135 | 13.134 | -1.82 |
| ss_hv_cold_pl | 13.134 | 13.135 | 13.134 | -1.2713 |
| ss_hv_hot_ph | 13.15 | 13.15 | 13.151 | 0.84674 |
| ss_hv_hot_pl | 13.15 | 13.149 | 13.15 | 0.84258 |
| ss_lv_cold_ph | 13.529 | 13.529 | 13.53 | 0.73771 |
| ss_lv_cold_pl | 13.529 | 13.53 | 13.529 | -1.2732 |
| ss_lv_hot_ph | 13.424 | 13.421 | 13.426 | 4.7168 |
| ss_lv_hot_pl | 13.423 | 13.421 | 13.425 | 4.4038 |
| tt_hv_cold | 13.021 | 13.021 | 13.021 | 0.75971 |
| tt_hv_cold_ph | 13.021 | 13.021 | 13.022 | 0.83049 |
| tt_hv_cold_pl | 13.021 | 13.021 | 13.021 | 0.50349 |
| tt_hv_hot | 13.056 | 13.055 | 13.057 | 1.8996 |
| tt_hv_hot_ph | 13.057 | 13.056 | 13.058 | 2.4665 |
| tt_hv_hot_pl | 13.056 | 13.055 | 13.057 | 1.9023 |
| tt_lv_cold | 13.305 | 13.304 | 13.306 | 1.3321 |
| tt_lv_cold_ph | 13.305 | 13.305 | 13.306 | 1.369 |
| tt_lv_cold_pl | 13.305 | 13.304 | 13.305 | 1.3431 |
| tt_lv_hot | 13.277 | 13.276 | 13.277 | 0.8311 |
| tt_lv_hot_ph | 13.277 | 13.276 | 13.277 | 0.83401 |
| tt_lv_hot_pl | 13.276 | 13.276 | 13.277 | 0.82986 |
| tt_ph | 13.134 | 13.133 | 13.134 | 1.3448 |
| tt_pl | 13.133 | 13.132 | 13.134 | 1.3446 |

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
| ff_hv_cold_ph | 7 | 0 | -1.3263 | 37.96 | -0.6314 |
| ff_hv_cold_pl | 23 | 0 | -0.55975 | -27.136 | -0.3373 |
| ff_hv_hot_ph | 6 | 0 | -0.7744 | 47.082 | 0.8052 |
| ff_hv_hot_pl | 21 | 0 | -0.28081 | -22.307 | 0.8395 |
| ff_lv_cold_ph | 7 | 0 | -1.229 | 38.082 | -1.875 |
| ff_lv_cold_pl | 23 | 0 | -0.47324 | -27.064 | -1.3091 |
| ff_lv_hot_ph | 6 | 0 | -0.63374 | 47.264 | -0.4361 |
| ff_lv_hot_pl | 21 | 0 | -0.15277 | -22.196 | -0.2071 |
| fs_hv_cold_ph | 7 | 0 | -2.1799 | 36.783 | -1.5164 |
| fs_hv_cold_pl | 23 | 0 | -1.432 | -27.785 | -0.9527 |
| fs_hv_hot_ph | 6 | 0 | -1.6528 | 45.804 | -1.2244 |
| fs_hv_hot_pl | 21 | 0 | -1.1748 | -23.015 | -0.7872 |
| fs_lv_cold_ph | 7 | 0 | -2.0947 | 36.886 | -0.8356 |
| fs_lv_cold_pl | 23 | 0 | -1.3655 | -27.728 | -0.391 |
| fs_lv_hot_ph | 6 | 0 | -1.5246 | 45.968 | -0.7911 |
| fs_lv_hot_pl | 21 | 0 | -1.0648 | -22.919 | -0.364 |
| sf_hv_cold_ph | 7 | 0 | -2.1701 | 36.796 | -0.5065 |
| sf_hv_cold_pl | 24 | 0 | 1.5207 | -27.764 | -0.7812 |
| sf_hv_hot_ph | 6 | 0 | -1.6212 | 45.845 | 1.7661 |
| sf_hv_hot_pl | 21 | 0 | -1.1293 | -22.973 | 1.5376 |
| sf_lv_cold_ph | 7 | 0 | -2.07 | 36.921 | -0.7678 |
| sf_lv_cold_pl | 24 | 0 | 1.6126 | -27.689 | -0.4977 |
| sf_lv_hot_ph | 6 | 0 | -1.4787 | 46.029 | -0.6782 |
| sf_lv_hot_pl | 21 | 0 | -0.99845 | -22.86 | -0.4672 |
| ss_hv_cold_ph | 7 | 0 | -3.0092 | 35.638 | -1.0825 |
| ss_hv_cold_pl | 24 | 0 | 0.63916 | -28.401 | -0.8317 |
| ss_hv_hot_ph | 6 | 0 | -2.4868 | 44.586 | 0.1657 |
| ss_hv_hot_pl | 21 | 0 | -2.0095 | -23.671 | 0.268 |
| ss_lv_cold_ph | 7 | 0 | -2.9228 | 35.744 | -0.5697 |
| ss_lv_cold_pl | 24 | 0 | 0.70994 | -28.342 | -0.165 |
| ss_lv_hot_ph | 6 | 0 | -2.3568 | 44.752 | -0.2061 |
| ss_lv_hot_pl | 21 | 0 | -1.8961 | -23.573 | -0.0153 |
| tt_hv_cold | 13 | 0 | -2.7326 | 1.3865 | -0.4209 |
| tt_hv_cold_ph | 7 | 0 | -2.1748 | 36.79 | -0.5573 |
| tt_hv_cold_pl | 23 | 0 | -1.4179 | -27.773 | -0.2887 |
| tt_hv_hot | 12 | 0 | -0.69611 | 8.0848 | 0.5796 |
| tt_hv_hot_ph | 6 | 0 | -1.6377 | 45.824 | 0.4222 |
| tt_hv_hot_pl | 21 | 0 | -1.1517 | -22.994 | 0.6343 |
| tt_lv_cold | 14 | 0 | 1.4728 | 1.4732 | -0.058 |
| tt_lv_cold_ph | 7 | 0 | -2.0831 | 36.904 | -0.2317 |
| tt_lv_cold_pl | 24 | 0 | 1.5892 | -27.708 | 0.1004 |
| tt_lv_hot | 12 | 0 | -0.56881 | 8.2191 | -0.494 |
| tt_lv_hot_ph | 6 | 0 | -1.5037 | 45.997 | -0.7436 |
| tt_lv_hot_pl | 21 | 0 | -1.0317 | -22.89 | -0.344 |
| tt_ph | 7 | 0 | 0.84526 | 41 | 0.0079 |
| tt_pl | 22 | 0 | -1.4105 | -25.548 | 0.3185 |

## model

| corner | sndr_peak_db | cal_code | int1_dc_gain_db | int2_dc_gain_db | fit_error_pct | noise_estimate_dbfs |
|---|---|---|---|---|---|---|
| ff_hv_cold_ph | 58.982 | 7 | 41.486 | 46.836 | 1.2653 | -81.361 |
| ff_hv_cold_pl | 59.571 | 23 | 45.897 | 51.197 | 2.2177 | -82.148 |
| ff_hv_hot_ph | 58.477 | 6 | 41.855 | 47.273 | 1.3293 | -79.193 |
| ff_hv_hot_pl | 59.023 | 21 | 46.86 | 52.733 | 2.3787 | -80.044 |
| ff_lv_cold_ph | 58.303 | 7 | 40.639 | 46.087 | 1.2849 | -81.347 |
| ff_lv_cold_pl | 59.669 | 23 | 44.638 | 50.159 | 2.2201 | -82.124 |
| ff_lv_hot_ph | 58.566 | 6 | 40.411 | 45.966 | 1.3013 | -79.185 |
| ff_lv_hot_pl | 59.73 | 21 | 44.484 | 50.547 | 2.3542 | -80.03 |
| fs_hv_cold_ph | 59.22 | 7 | 42.949 | 48.203 | 1.4104 | -81.369 |
| fs_hv_cold_pl | 60.031 | 23 | 49.079 | 54.239 | 2.4213 | -82.14 |
| fs_hv_hot_ph | 58.914 | 6 | 43.846 | 49.171 | 1.4919 | -79.204 |
| fs_hv_hot_pl | 59.743 | 21 | 51.53 | 57.685 | 2.6055 | -80.042 |
| fs_lv_cold_ph | 58.909 | 7 | 42.153 | 47.528 | 1.4795 | -81.355 |
| fs_lv_cold_pl | 60.018 | 23 | 47.858 | 53.373 | 2.4191 | -82.116 |
| fs_lv_hot_ph | 58.935 | 6 | 42.223 | 47.737 | 1.4427 | -79.195 |
| fs_lv_hot_pl | 59.777 | 21 | 48.219 | 54.651 | 2.5747 | -80.028 |
| sf_hv_cold_ph | 59.39 | 7 | 42 | 47.332 | 1.3652 | -81.387 |
| sf_hv_cold_pl | 59.481 | 24 | 46.821 | 52.148 | 2.3753 | -82.158 |
| sf_hv_hot_ph | 59.48 | 6 | 42.404 | 47.825 | 1.414 | -79.218 |
| sf_hv_hot_pl | 59.749 | 21 | 47.901 | 53.953 | 2.5132 | -80.062 |
| sf_lv_cold_ph | 59.112 | 7 | 41.123 | 46.565 | 1.3847 | -81.375 |
| sf_lv_cold_pl | 59.44 | 24 | 45.446 | 51.028 | 2.3856 | -82.138 |
| sf_lv_hot_ph | 59.132 | 6 | 40.881 | 46.451 | 1.3895 | -79.21 |
| sf_lv_hot_pl | 59.247 | 21 | 45.263 | 51.495 | 2.4926 | -80.048 |
| ss_hv_cold_ph | 59.404 | 7 | 43.544 | 48.779 | 1.5065 | -81.394 |
| ss_hv_cold_pl | 59.401 | 24 | 50.369 | 55.574 | 2.5737 | -82.15 |
| ss_hv_hot_ph | 59.223 | 6 | 44.55 | 49.878 | 1.5827 | -79.227 |
| ss_hv_hot_pl | 59.747 | 21 | 53.366 | 59.986 | 2.7332 | -80.059 |
| ss_lv_cold_ph | 59.322 | 7 | 42.709 | 48.082 | 1.5692 | -81.382 |
| ss_lv_cold_pl | 60.178 | 24 | 48.959 | 54.588 | 2.5788 | -82.128 |
| ss_lv_hot_ph | 58.751 | 6 | 42.81 | 48.347 | 1.5401 | -79.219 |
| ss_lv_hot_pl | 59.758 | 21 | 49.411 | 56.215 | 2.7079 | -80.045 |
| tt_hv_cold | 59.82 | 13 | 44.371 | 49.622 | 1.7413 | -81.758 |
| tt_hv_cold_ph | 59.213 | 7 | 42.432 | 47.73 | 1.3879 | -81.378 |
| tt_hv_cold_pl | 59.316 | 23 | 47.777 | 53.039 | 2.3717 | -82.153 |
| tt_hv_hot | 58.896 | 12 | 45.353 | 50.845 | 1.8699 | -79.607 |
| tt_hv_hot_ph | 58.35 | 6 | 43.086 | 48.462 | 1.4536 | -79.211 |
| tt_hv_hot_pl | 59.381 | 21 | 49.459 | 55.547 | 2.5583 | -80.052 |
| tt_lv_cold | 59.87 | 13 | 43.372 | 48.791 | 1.78 | -81.741 |
| tt_lv_cold_ph | 58.81 | 7 | 41.577 | 46.99 | 1.4237 | -81.365 |
| tt_lv_cold_pl | 59.999 | 24 | 46.427 | 51.981 | 2.423 | -82.122 |
| tt_lv_hot | 59.489 | 12 | 43.386 | 49.092 | 1.8554 | -79.596 |
| tt_lv_hot_ph | 58.572 | 6 | 41.507 | 47.05 | 1.4186 | -79.203 |
| tt_lv_hot_pl | 59.297 | 21 | 46.533 | 52.836 | 2.5322 | -80.038 |
| tt_ph | 58.838 | 7 | 42.73 | 48.09 | 1.4525 | -80.122 |
| tt_pl | 59.694 | 22 | 48.804 | 54.487 | 2.5178 | -80.946 |
