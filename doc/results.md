Written by doc/datasheet.py from these runs:

- the CI run of a2bcd09 (/work/ci_a2bcd09)

Rows of the specification:

| Row | Limit | Worst | Margin | Range | Values | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| conversion_typical | ±1 %FS | 0.3028 %FS | 0.6972 %FS | -0.2301 to 0.3028 %FS | 3 | tt, vin -0.5 FS | schematic, extracted OTA | met |
| conversion | ±1 %FS | 0.3270 %FS | 0.6730 %FS | -0.2301 to 0.3270 %FS | 9 | ss_cold, vin -0.5 FS | schematic, extracted OTA | met |
| supply_current | ≤ 1.5 mA | 0.3226 mA | 1.1774 mA |  | 1 | tt, vin 0.0 FS | schematic, extracted OTA | met |
| rc_calibrated | ±8 % | -3.090 % | 4.910 % | -3.090 to 2.602 % | 30 | ss_cold, sample 1 | schematic, extracted OTA | met |
| rc_untrimmed | none |  |  | -22.46 to 35.62 % | 30 |  | schematic, extracted OTA | reported |
| ota_gain | ≥ 40 dB | 40.42 dB | 0.42 dB | 40.42 to 46.92 dB | 60 | ff_hot, sample 10 | schematic, extracted OTA | met |
| ota_gain_stretch | ≥ 50 dB | 40.42 dB | -9.58 dB | 40.42 to 46.92 dB | 60 | ff_hot, sample 10 | schematic, extracted OTA | missed (stretch) |
| ota_net_conductance | ≥ 0 uS | 1.977 uS | 1.977 uS | 1.977 to 5.420 uS | 60 | ff_hot, sample 4 | schematic, extracted OTA | met |
| ota_ugf | ≥ 50 MHz | 120.1 MHz | 70.1 MHz | 120.1 to 188.4 MHz | 6 | ff_hot | schematic, extracted OTA | met |
| integrator_phase_margin | ≥ 45 deg | 90.00 deg | 45.00 deg | 90.00 to 94.63 deg | 6 | ss_cold | schematic, extracted OTA | met |
| cmfb_phase_margin | ≥ 45 deg | 50.45 deg | 5.45 deg | 50.45 to 68.53 deg | 6 | ff_hot | schematic, extracted OTA | met |
| startup | ≤ 1 us | 0.3513 us | 0.6487 us | 0.03618 to 0.3513 us | 9 | ss_cold | schematic, extracted OTA | met |
| int1_psrr | ≥ 36 dB | 50.42 dB | 14.42 dB | 50.42 to 57.55 dB | 30 | ss_cold, sample 3 | schematic, extracted OTA | met |
| sndr_model | ≥ 58 dB | 58.67 dB | 0.67 dB | 58.67 to 60.03 dB | 12 | ff_hot, sample 2 | model | met |
| sndr_model_stretch | ≥ 64 dB | 58.67 dB | -5.33 dB | 58.67 to 60.03 dB | 12 | ff_hot, sample 2 | model | missed (stretch) |
| model_agreement | ≤ 1 %FS | 0.04845 %FS | 0.95155 %FS | 0.01211 to 0.04845 %FS | 3 | ff_hot | model and transistors | met |
| logic_bench | ≤ 0 | 0 | 0 |  | 1 | no corner | RTL in Icarus | met |
| logic_reset | ≤ 0 | 0 | 0 |  | 1 | no corner | RTL in Icarus | met |
| flow_setup_slack | ≥ 0 ns | 5.757 ns | 5.757 ns |  | 1 | no corner | routed sky130hd cells, slow and fast | met |
| flow_hold_slack | ≥ 0 ns | 0.1619 ns | 0.1619 ns |  | 1 | no corner | routed sky130hd cells, slow and fast | met |
| flow_violations | ≤ 0 | 0 | 0 |  | 1 | no corner | routed sky130hd cells, slow and fast | met |

Project rows for cases of the design review:

| Row | Limit | Worst | Margin | Range | Values | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| dr14_decision_before_retiming | ≤ 10 ns | 1.644 ns | 8.356 ns | 0.4797 to 1.644 ns | 3 | ss_cold | schematic | met |
| dr15_reference_settled | ±3 mV | 1.235 mV | 1.765 mV | -1.109 to 1.235 mV | 30 | ff_hot, sample 9 | schematic, extracted OTA | met |
| dr8_bank_switch_rc | ≤ 500 ps | 270.3 ps | 229.7 ps | 49.20 to 270.3 ps | 30 | ss_cold, sample 6 | schematic | met |
| dr21_code_hot_passives_high | 4 to 27 | 6 | 2 |  | 4 | ss_cold at 85 C, sample 1 | schematic, extracted OTA | met |
| dr21_rc_hot_passives_high | ±8 % | -2.607 % | 5.393 % | -2.607 to -2.442 % | 4 | ss_cold at 85 C, sample 2 | schematic, extracted OTA | met |
| dr21_code_cold_passives_low | 4 to 27 | 24 | 3 | 23 to 24 | 4 | ff_hot at -40 C, sample 3 | schematic, extracted OTA | met |
| dr21_rc_cold_passives_low | ±8 % | 2.323 % | 5.677 % | -0.8054 to 2.323 % | 4 | ff_hot at -40 C, sample 3 | schematic, extracted OTA | met |
| dr16_ota_gain_supply_temperature | ≥ 40 dB | 31.89 dB | -8.11 dB | 31.89 to 46.91 dB | 24 | ff_hot at 85 C and 1.62 V | schematic, extracted OTA | missed |
| dr16_ota_net_conductance_supply_temperature | ≥ 0 uS | 2.370 uS | 2.370 uS | 2.370 to 5.052 uS | 24 | ff_hot at 85 C and 1.98 V | schematic, extracted OTA | met |
| dr10_sndr_model_typical | ≥ 58 dB | 59.34 dB | 1.34 dB |  | 1 | tt | model | met |
| dr17_net_conductance_ff_hot | ≥ 0 uS | 2.370 uS | 2.370 uS | 2.370 to 3.241 uS | 2 | ff_hot | schematic, extracted OTA | met |
