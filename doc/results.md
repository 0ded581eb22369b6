Written by doc/datasheet.py from these runs:

- the CI run of 856d4fa

Rows of the specification:

| Row | Limit | Worst | Margin | Range | Values | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| conversion_typical | ±1 %FS | 0.3149 %FS | 0.6851 %FS | -0.2786 to 0.3149 %FS | 3 | tt, vin 0.0 FS | schematic, extracted ota, comparator, dac, cap_bank, rep_bank | met |
| conversion | ±1 %FS | 0.3149 %FS | 0.6851 %FS | -0.2786 to 0.3149 %FS | 9 | tt, vin 0.0 FS | schematic, extracted ota, comparator, dac, cap_bank, rep_bank | met |
| supply_current | ≤ 1.5 mA | 0.5105 mA | 0.9895 mA |  | 1 | tt, vin 0.0 FS | schematic, extracted ota, comparator, dac, cap_bank, rep_bank | met |
| rc_calibrated | ±8 % | 1.727 % | 6.273 % | -0.8886 to 1.727 % | 30 | ff_hot, sample 2 | schematic, extracted ota, cap_bank, rep_bank | met |
| rc_untrimmed | none |  |  | -23.07 to 39.97 % | 30 |  | schematic, extracted ota, cap_bank, rep_bank | reported |
| ota_gain | ≥ 40 dB | 44.28 dB | 4.28 dB | 44.28 to 48.26 dB | 60 | ff_hot, sample 9 | schematic, extracted ota, comparator, dac, cap_bank | met |
| ota_gain_stretch | ≥ 50 dB | 44.28 dB | -5.72 dB | 44.28 to 48.26 dB | 60 | ff_hot, sample 9 | schematic, extracted ota, comparator, dac, cap_bank | missed (stretch) |
| ota_net_conductance | ≥ 0 uS | 1.749 uS | 1.749 uS | 1.749 to 5.306 uS | 60 | ff_hot, sample 6 | schematic, extracted ota, comparator, dac, cap_bank | met |
| ota_ugf | ≥ 50 MHz | 109.7 MHz | 59.7 MHz | 109.7 to 153.4 MHz | 6 | ff_hot | schematic, extracted ota, comparator, dac, cap_bank | met |
| integrator_phase_margin | ≥ 45 deg | 89.95 deg | 44.95 deg | 89.95 to 97.04 deg | 6 | ss_cold | schematic, extracted ota, comparator, dac, cap_bank | met |
| cmfb_phase_margin | ≥ 45 deg | 62.71 deg | 17.71 deg | 62.71 to 74.96 deg | 6 | ff_hot | schematic, extracted ota, comparator, dac, cap_bank | met |
| startup | ≤ 1 us | 0.3580 us | 0.6420 us | 0.01220 to 0.3580 us | 10 | tt | schematic, extracted ota, comparator, dac, cap_bank | met |
| int1_psrr | ≥ 36 dB | 50.40 dB | 14.40 dB | 50.40 to 64.65 dB | 30 | ss_cold, sample 6 | schematic, extracted ota, dac, cap_bank | met |
| sndr_model | ≥ 58 dB | 58.50 dB | 0.50 dB | 58.50 to 59.77 dB | 12 | tt, sample 4 | model | met |
| sndr_model_stretch | ≥ 64 dB | 58.50 dB | -5.50 dB | 58.50 to 59.77 dB | 12 | tt, sample 4 | model | missed (stretch) |
| model_agreement | ≤ 1 %FS | 0.06056 %FS | 0.93944 %FS | 0.01211 to 0.06056 %FS | 3 | tt | model and transistors | met |
| logic_bench | ≤ 0 | 0 | 0 |  | 1 | no corner | RTL in Icarus | met |
| logic_reset | ≤ 0 | 0 | 0 |  | 1 | no corner | RTL in Icarus | met |
| flow_setup_slack | ≥ 0 ns | 5.757 ns | 5.757 ns |  | 1 | no corner | routed sky130hd cells, slow and fast | met |
| flow_hold_slack | ≥ 0 ns | 0.1619 ns | 0.1619 ns |  | 1 | no corner | routed sky130hd cells, slow and fast | met |
| flow_violations | ≤ 0 | 0 | 0 |  | 1 | no corner | routed sky130hd cells, slow and fast | met |

Project rows for cases of the design review:

| Row | Limit | Worst | Margin | Range | Values | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| dr14_decision_before_retiming | ≤ 10 ns | 5.767 ns | 4.233 ns | 1.476 to 5.767 ns | 3 | ss_cold | schematic, extracted ota, comparator, dac, cap_bank | met |
| dr15_reference_settled | ±3 mV | 1.304 mV | 1.696 mV | -1.168 to 1.304 mV | 30 | ff_hot, sample 8 | schematic, extracted ota, cap_bank, rep_bank | met |
| dr8_bank_switch_rc | ≤ 500 ps | 438.5 ps | 61.5 ps | 61.84 to 438.5 ps | 30 | ss_cold, sample 1 | schematic, extracted cap_bank, rep_bank | met |
| dr24_int2_rc | ±8 % | 4.241 % | 3.759 % | -3.037 to 4.241 % | 30 | ff_hot, sample 9 | schematic, extracted ota, cap_bank, rep_bank | met |
| dr21_code_hot_passives_high | 4 to 27 | 6 | 2 |  | 4 | ss_cold at 85 C, sample 1 | schematic, extracted ota, cap_bank, rep_bank | met |
| dr21_rc_hot_passives_high | ±8 % | -0.5659 % | 7.4341 % | -0.5659 to -0.2681 % | 4 | ss_cold at 85 C, sample 3 | schematic, extracted ota, cap_bank, rep_bank | met |
| dr21_code_cold_passives_low | 4 to 27 | 24 | 3 |  | 4 | ff_hot at -40 C, sample 1 | schematic, extracted ota, cap_bank, rep_bank | met |
| dr21_rc_cold_passives_low | ±8 % | 0.2624 % | 7.7376 % | -0.06251 to 0.2624 % | 4 | ff_hot at -40 C, sample 2 | schematic, extracted ota, cap_bank, rep_bank | met |
| dr16_ota_gain_supply_temperature | ≥ 40 dB | 43.27 dB | 3.27 dB | 43.27 to 48.95 dB | 24 | ff_hot at 85 C and 1.62 V | schematic, extracted ota, comparator, dac, cap_bank | met |
| dr16_ota_net_conductance_supply_temperature | ≥ 0 uS | 2.183 uS | 2.183 uS | 2.183 to 4.775 uS | 24 | ff_hot at 85 C and 1.98 V | schematic, extracted ota, comparator, dac, cap_bank | met |
| dr16_ota_gain_ff_hot_low_supply | ≥ 40 dB | 43.27 dB | 3.27 dB | 43.27 to 43.63 dB | 2 | ff_hot at 85 C and 1.62 V | schematic, extracted ota, comparator, dac, cap_bank | met |
| dr10_sndr_model_typical | ≥ 58 dB | 59.39 dB | 1.39 dB |  | 1 | tt | model | met |
| dr32_dac_skew | ±30 ps | -23.69 ps | 6.31 ps | -23.69 to 16.48 ps | 30 | ss_cold, sample 2 | schematic, extracted comparator, dac | met |
| dr32_sndr_model_ss_cold | ≥ 58 dB | 59.81 dB | 1.81 dB |  | 1 | ss_cold | model | met |
| dr17_net_conductance_ff_hot | ≥ 0 uS | 2.183 uS | 2.183 uS | 2.183 to 2.192 uS | 2 | ff_hot | schematic, extracted ota, comparator, dac, cap_bank | met |
| dr22_offset | none | not run |  |  |  |  |  | not run |
| dr23_rc_fixed_code | none |  |  | 2.313 to 9.101 % | 2 |  | schematic, extracted ota, cap_bank, rep_bank | reported |
| dr23_sndr_calibrated_other_end | none |  |  | 58.67 to 59.74 dB | 2 |  | model | reported |
