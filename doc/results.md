Written by doc/datasheet.py from these runs:

- the CI run of 83475c2 (/tmp/ciroot/main/build/signoff/ctdsm)
- the signoff sim of the model at tt with 4 samples (/work/main/build/model_tt)
- the signoff sim of the model at tt without mismatch at f7b31a5 (/work/wt-doc/build/model_tt)
- the signoff sim of the model at ss_cold without mismatch at f7b31a5 (/work/wt-doc/build/model_ss)
- the signoff sim of the model at ff_hot without mismatch at f7b31a5 (/work/wt-doc/build/model_ff)
- the signoff sim of ota_dc without mismatch with the deck of a2ce17d (/work/wt-doc/build/ota_dc)

Rows of the specification:

| Row | Limit | Worst | Margin | Range | Values | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| conversion_typical | ±1 %FS | 0.3513 %FS | 0.6487 %FS | -0.2301 to 0.3513 %FS | 3 | tt, vin -0.5 FS | schematic, extracted OTA | met | the CI run of 83475c2 |
| conversion | ±1 %FS | 0.3634 %FS | 0.6366 %FS | -0.2665 to 0.3634 %FS | 9 | ss_cold, vin -0.5 FS | schematic, extracted OTA | met | the CI run of 83475c2 |
| supply_current | ≤ 1.5 mA | 0.3226 mA | 1.1774 mA |  | 1 | tt, vin 0.0 FS | schematic, extracted OTA | met | the CI run of 83475c2 |
| rc_calibrated | ±8 % | -3.091 % | 4.909 % | -3.091 to 2.603 % | 30 | ss_cold, sample 1 | schematic, extracted OTA | met | the CI run of 83475c2 |
| rc_untrimmed | none |  |  | -22.46 to 35.62 % | 30 |  | schematic, extracted OTA | reported | the CI run of 83475c2 |
| ota_gain | ≥ 40 dB | 40.42 dB | 0.42 dB | 40.42 to 46.92 dB | 60 | ff_hot, sample 10 | schematic, extracted OTA | met | the CI run of 83475c2 |
| ota_gain_stretch | ≥ 50 dB | 40.42 dB | -9.58 dB | 40.42 to 46.92 dB | 60 | ff_hot, sample 10 | schematic, extracted OTA | missed (stretch) | the CI run of 83475c2 |
| ota_net_conductance | ≥ 0 uS | 1.977 uS | 1.977 uS | 1.977 to 5.420 uS | 60 | ff_hot, sample 4 | schematic, extracted OTA | met | the CI run of 83475c2 |
| ota_ugf | ≥ 50 MHz | 120.1 MHz | 70.1 MHz | 120.1 to 188.4 MHz | 6 | ff_hot | schematic, extracted OTA | met | the CI run of 83475c2 |
| integrator_phase_margin | ≥ 45 deg | 90.00 deg | 45.00 deg | 90.00 to 94.63 deg | 6 | ss_cold | schematic, extracted OTA | met | the CI run of 83475c2 |
| cmfb_phase_margin | ≥ 45 deg | 50.45 deg | 5.45 deg | 50.45 to 68.53 deg | 6 | ff_hot | schematic, extracted OTA | met | the CI run of 83475c2 |
| startup | ≤ 1 us | 0.3513 us | 0.6487 us | 0.03618 to 0.3513 us | 9 | ss_cold | schematic, extracted OTA | met | the CI run of 83475c2 |
| int1_psrr | ≥ 36 dB | 50.42 dB | 14.42 dB | 50.42 to 57.55 dB | 30 | ss_cold, sample 3 | schematic, extracted OTA | met | the CI run of 83475c2 |
| sndr_model | ≥ 58 dB | 58.98 dB | 0.98 dB | 58.98 to 59.51 dB | 4 | tt, sample 3 | model | met | the signoff sim of the model at tt with 4 samples |
| sndr_model_stretch | ≥ 64 dB | 58.98 dB | -5.02 dB | 58.98 to 59.51 dB | 4 | tt, sample 3 | model | missed (stretch) | the signoff sim of the model at tt with 4 samples |
| model_agreement | ≤ 1 %FS | not run |  |  |  |  |  | not run |  |
| logic_bench | ≤ 0 | not run |  |  |  |  |  | not run |  |
| logic_reset | ≤ 0 | not run |  |  |  |  |  | not run |  |
| flow_setup_slack | ≥ 0 ns | not run |  |  |  |  |  | not run |  |
| flow_hold_slack | ≥ 0 ns | not run |  |  |  |  |  | not run |  |
| flow_violations | ≤ 0 | not run |  |  |  |  |  | not run |  |

Project rows for cases of the design review:

| Row | Limit | Worst | Margin | Range | Values | Where | Netlist | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| dr14_decision_before_retiming | ≤ 10 ns | 1.644 ns | 8.356 ns | 0.4797 to 1.644 ns | 3 | ss_cold | schematic | met | the CI run of 83475c2 |
| dr15_reference_settled | ±3 mV | -1.340 mV | 1.660 mV | -1.340 to 0.3272 mV | 30 | ss_cold, sample 3 | schematic, extracted OTA | met | the CI run of 83475c2 |
| dr8_bank_switch_rc | ≤ 500 ps | 270.3 ps | 229.7 ps | 49.20 to 270.3 ps | 30 | ss_cold, sample 6 | schematic | met | the CI run of 83475c2 |
| dr21_code_hot_passives_high | 4 to 27 | 6 | 2 |  | 4 | ss_cold at 85 C, sample 1 | schematic, extracted OTA | met | the CI run of 83475c2 |
| dr21_rc_hot_passives_high | ±8 % | -2.606 % | 5.394 % | -2.606 to -2.440 % | 4 | ss_cold at 85 C, sample 2 | schematic, extracted OTA | met | the CI run of 83475c2 |
| dr21_code_cold_passives_low | 4 to 27 | 24 | 3 | 23 to 24 | 4 | ff_hot at -40 C, sample 3 | schematic, extracted OTA | met | the CI run of 83475c2 |
| dr21_rc_cold_passives_low | ±8 % | 2.322 % | 5.678 % | -0.8070 to 2.322 % | 4 | ff_hot at -40 C, sample 3 | schematic, extracted OTA | met | the CI run of 83475c2 |
| dr16_ota_gain_supply_temperature | ≥ 40 dB | 31.89 dB | -8.11 dB | 31.89 to 46.91 dB | 24 | ff_hot at 85 C and 1.62 V | schematic, extracted OTA | missed | the CI run of 83475c2 |
| dr16_ota_net_conductance_supply_temperature | ≥ 0 uS | 2.370 uS | 2.370 uS | 2.370 to 5.052 uS | 24 | ff_hot at 85 C and 1.98 V | schematic, extracted OTA | met | the CI run of 83475c2 |
