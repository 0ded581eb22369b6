Written by doc/datasheet.py from these runs:

- the CI run of 1e1b4ea (signoff/ctdsm.toml)

Rows of the specification:

| Row | Limit | Worst | Margin | Range | Values | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| conversion_typical | ±1 %FS | 0.3028 %FS | 0.6972 %FS | -0.2665 to 0.3028 %FS | 3 | tt, vin -0.5 FS | schematic, extracted OTA | met |
| conversion | ±1 %FS | 0.3876 %FS | 0.6124 %FS | -0.2907 to 0.3876 %FS | 9 | ss_cold, vin -0.5 FS | schematic, extracted OTA | met |
| supply_current | ≤ 1.5 mA | 0.5053 mA | 0.9947 mA |  | 1 | tt, vin 0.0 FS | schematic, extracted OTA | met |
| rc_calibrated | ±8 % | -3.080 % | 4.920 % | -3.080 to 0.4365 % | 30 | ss_cold, sample 10 | schematic, extracted OTA | met |
| rc_untrimmed | none |  |  | -22.41 to 36.16 % | 30 |  | schematic, extracted OTA | reported |
| ota_gain | ≥ 40 dB | 44.65 dB | 4.65 dB | 44.65 to 49.60 dB | 60 | ff_hot, sample 5 | schematic, extracted OTA | met |
| ota_gain_stretch | ≥ 50 dB | 44.65 dB | -5.35 dB | 44.65 to 49.60 dB | 60 | ff_hot, sample 5 | schematic, extracted OTA | missed (stretch) |
| ota_net_conductance | ≥ 0 uS | 1.736 uS | 1.736 uS | 1.736 to 5.377 uS | 60 | ff_hot, sample 9 | schematic, extracted OTA | met |
| ota_ugf | ≥ 50 MHz | 125.2 MHz | 75.2 MHz | 125.2 to 157.1 MHz | 6 | ff_hot | schematic, extracted OTA | met |
| integrator_phase_margin | ≥ 45 deg | 89.95 deg | 44.95 deg | 89.95 to 96.14 deg | 6 | ss_cold | schematic, extracted OTA | met |
| cmfb_phase_margin | ≥ 45 deg | 62.77 deg | 17.77 deg | 62.77 to 75.67 deg | 6 | ff_hot | schematic, extracted OTA | met |
| startup | ≤ 1 us | 0.3639 us | 0.6361 us | 0.01073 to 0.3639 us | 10 | ss_cold | schematic, extracted OTA | met |
| int1_psrr | ≥ 36 dB | 51.61 dB | 15.61 dB | 51.61 to 65.04 dB | 30 | ss_cold, sample 8 | schematic, extracted OTA | met |
| sndr_model | ≥ 58 dB | 58.69 dB | 0.69 dB | 58.69 to 59.75 dB | 12 | tt, sample 4 | model | met |
| sndr_model_stretch | ≥ 64 dB | 58.69 dB | -5.31 dB | 58.69 to 59.75 dB | 12 | tt, sample 4 | model | missed (stretch) |
| model_agreement | ≤ 1 %FS | 0.06056 %FS | 0.93944 %FS | 0.04845 to 0.06056 %FS | 3 | tt | model and transistors | met |
| logic_bench | ≤ 0 | 0 | 0 |  | 1 | no corner | RTL in Icarus | met |
| logic_reset | ≤ 0 | 0 | 0 |  | 1 | no corner | RTL in Icarus | met |
| flow_setup_slack | ≥ 0 ns | 5.757 ns | 5.757 ns |  | 1 | no corner | routed sky130hd cells, slow and fast | met |
| flow_hold_slack | ≥ 0 ns | 0.1619 ns | 0.1619 ns |  | 1 | no corner | routed sky130hd cells, slow and fast | met |
| flow_violations | ≤ 0 | 0 | 0 |  | 1 | no corner | routed sky130hd cells, slow and fast | met |

Project rows for cases of the design review:

| Row | Limit | Worst | Margin | Range | Values | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| dr14_decision_before_retiming | ≤ 10 ns | 1.644 ns | 8.356 ns | 0.4797 to 1.644 ns | 3 | ss_cold | schematic | met |
| dr15_reference_settled | ±3 mV | 1.320 mV | 1.680 mV | -1.115 to 1.320 mV | 30 | ff_hot, sample 8 | schematic, extracted OTA | met |
| dr8_bank_switch_rc | ≤ 500 ps | 270.3 ps | 229.7 ps | 49.20 to 270.3 ps | 30 | ss_cold, sample 6 | schematic | met |
| dr21_code_hot_passives_high | 4 to 27 | 6 | 2 |  | 4 | ss_cold at 85 C, sample 1 | schematic, extracted OTA | met |
| dr21_rc_hot_passives_high | ±8 % | -2.499 % | 5.501 % | -2.499 to -2.342 % | 4 | ss_cold at 85 C, sample 2 | schematic, extracted OTA | met |
| dr21_code_cold_passives_low | 4 to 27 | 23 | 4 |  | 4 | ff_hot at -40 C, sample 1 | schematic, extracted OTA | met |
| dr21_rc_cold_passives_low | ±8 % | -0.6677 % | 7.3323 % | -0.6677 to -0.5115 % | 4 | ff_hot at -40 C, sample 2 | schematic, extracted OTA | met |
| dr16_ota_gain_supply_temperature | ≥ 40 dB | 43.41 dB | 3.41 dB | 43.41 to 48.98 dB | 24 | ff_hot at 85 C and 1.62 V | schematic, extracted OTA | met |
| dr16_ota_net_conductance_supply_temperature | ≥ 0 uS | 2.077 uS | 2.077 uS | 2.077 to 4.775 uS | 24 | ff_hot at 85 C and 1.98 V | schematic, extracted OTA | met |
| dr16_ota_gain_ff_hot_low_supply | ≥ 40 dB | 43.41 dB | 3.41 dB | 43.41 to 43.63 dB | 2 | ff_hot at 85 C and 1.62 V | schematic, extracted OTA | met |
| dr10_sndr_model_typical | ≥ 58 dB | 59.31 dB | 1.31 dB |  | 1 | tt | model | met |
| dr17_net_conductance_ff_hot | ≥ 0 uS | 2.077 uS | 2.077 uS | 2.077 to 2.192 uS | 2 | ff_hot | schematic, extracted OTA | met |
| dr22_offset | none |  |  | -1.308 to 0.3270 %FS | 5 |  | schematic, extracted OTA | reported |
