# ctdsm

ctdsm is a second-order continuous-time delta-sigma modulator for the baseband of a SKY130 low-IF receiver. It converts a differential input over a 625 kHz band at a 40 MHz clock (OSR 32) into a one-bit stream, aiming at 58 dB peak SNDR from a 1.8 V supply shared with the digital baseband (1.62 to 1.98 V, -40 to 85 C). Each integrator's OTA is a single-stage fully differential amplifier whose gain is boosted by a cross-coupled NMOS negative-resistance load. At start-up a replica of the first capacitor bank is compared against a ladder threshold, and a five-bit successive-approximation search (cal_sar) sets both integrators' banks to 1.1 times the nominal RC product.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (circuits/), the calibration logic is synthesisable SystemVerilog (rtl/), and the benches are plain ngspice decks (benches/).

## Block diagram

```
                 VREFP VREFN                               ref_ladder: VCM 0.8 V, VTH
                   |     |
 INP --R_in1--+   dac (NRZ, retimed on the falling CLK edge) <--- flip-flops <--+
 INN --R_in1--+    |  R_dac1        |  direct leg                              |
              v    v                v                                          |
          +--------+          +--------+          +--------+      +----------+ |
          |  int1  |--------->|  int2  |--------->| summer |----->|comparator|-+--> DOUT
          |ota+bank|<--R_g----|ota+bank|          +--------+      |StrongARM |
          +--------+ (crossed)+--------+              ^           | + SR     |
               ^                                      |           +----------+
               +---- int1 and int2 legs --------------+                ^ CLK

 cal_replica (bank copy, R_rep = 3 R_in1) --> cal_comparator (against VTH) --> CAL_CMP
 cal_sar --> CODE[4:0] to the three banks, REP_RST, REP_CHG, CAL_EN (clock gate), INT_RST
```

## Results

Figures from `signoff run` in `.ci/run` on a clean clone of commit 856d4fa, with shared/ beside it and HOME empty (`bash .ci/run` timed by GNU time: 1,604 s of wall time on 8 cores, 10,228 s of user and 60 s of system time; the spec check of signoff/ctdsm.toml took 1,267 s and its faults 292 s). Every row of signoff/ctdsm.toml simulates the extractions of the drawn OTA, comparator, DAC and banks among the schematic netlists of the other blocks, and cal_sar runs in d_cosim. The model rows come from the model with its parameters from block runs at the same corner and sample (Model). The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Rows with samples ran fixed-seed mismatch samples at each corner (10, or 4 for the model). signoff/ctdsm.toml, signoff/ota.toml, signoff/dac.toml and signoff/cap_bank.toml ended SIGNOFF PASS and signoff/comparator.toml SIGNOFF OPEN (below). doc/results.md has every row with its range, margin, run and the cells that were extracted in it, written by doc/datasheet.py from the same run, and doc/datasheet.md is the datasheet.

| Row | Limit | Worst | Margin | Where | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Conversion error, typical (0, ±0.5 FS) | ±1 %FS | 0.315 %FS (range -0.279 to +0.315) | 0.69 %FS | tt, vin 0 | conversion | extracted ota, comparator, dac, cap_bank, rep_bank | met |
| Conversion error, every corner | ±1 %FS | 0.315 %FS (range -0.279 to +0.315) | 0.69 %FS | tt, vin 0 | conversion | extracted ota, comparator, dac, cap_bank, rep_bank | met |
| Supply current at typical | ≤ 1.5 mA | 0.511 mA | 0.99 mA | tt, vin 0 | conversion | extracted ota, comparator, dac, cap_bank, rep_bank | met |
| Calibrated RC error | ±8 % | +1.73 % (range -0.89 to +1.73) | 6.3 % | ff_hot sample 2 | calibration | extracted ota, cap_bank, rep_bank | met |
| RC error before trim (code 14) | reported | -23.1 to +40.0 % | | every corner | calibration | extracted ota, cap_bank, rep_bank | measured |
| OTA DC gain, full load | ≥ 40 dB | 44.28 dB (range to 48.26) | 4.28 dB | ff_hot sample 9 | ota_dc | extracted ota, comparator, dac, cap_bank | met |
| OTA net output conductance | ≥ 0 uS | 1.75 uS | 1.75 uS | ff_hot sample 6 | ota_dc | extracted ota, comparator, dac, cap_bank | met |
| OTA unity-gain frequency, integrator load | ≥ 50 MHz | 109.7 MHz | 59.7 MHz | ff_hot | ota_ac | extracted ota, comparator, dac, cap_bank | met |
| Integrator loop phase margin | ≥ 45 deg | 90.0 deg | 45.0 deg | ss_cold | ota_ac | extracted ota, comparator, dac, cap_bank | met |
| CMFB phase margin | ≥ 45 deg | 62.7 deg | 17.7 deg | ff_hot | cmfb | extracted ota, comparator, dac, cap_bank | met |
| Start-up settling | ≤ 1 us | 0.358 us | 0.64 us | tt | startup | extracted ota, comparator, dac, cap_bank | met |
| int1 supply rejection, 1 kHz to 1 MHz | ≥ 36 dB | 50.4 dB | 14.4 dB | ss_cold sample 6 | psrr | extracted ota, dac, cap_bank | met |
| Peak SNDR over 625 kHz | ≥ 58 dB | 58.50 dB (range to 59.77) | 0.50 dB | tt sample 4 | model | model | met |
| Model against transistors, mean code at +0.3 FS | ≤ 1 %FS | 0.061 %FS | 0.94 %FS | tt | agreement | model and transistors, all extracted | met |
| cal_sar bench, failed checks | 0 | 0 | | no corner | logic | RTL in Icarus | met |
| cal_sar reset test, unknown outputs | 0 | 0 | | no corner | logic | RTL in Icarus | met |
| cal_sar flow, setup and hold slack | ≥ 0 ns | 5.757 ns (slow), 0.162 ns (fast) | | slow and fast | flow | routed sky130hd | met |
| cal_sar flow, routing and DRC violations | 0 | 0 | | | flow | routed sky130hd | met |
| OTA DC gain, stretch | ≥ 50 dB | 44.28 dB | -5.7 dB | ff_hot sample 9 | ota_dc | extracted ota, comparator, dac, cap_bank | missed (stretch) |
| Peak SNDR, stretch | ≥ 64 dB | 58.50 dB | -5.50 dB | tt sample 4 | model | model | missed (stretch) |

Project rows for cases of the design review, from the same run:

| Row | Limit | Worst | Where | Bench | Netlist | Status |
|---|---|---|---|---|---|---|
| dr14_decision_before_retiming: loop comparator decision at 1 mV | ≤ 10 ns | 5.77 ns | ss_cold | loop_delay | extracted ota, comparator, dac, cap_bank | met |
| dr15_reference_settled: VTH change over the calibration | ±3 mV | 1.30 mV | ff_hot sample 8 | calibration | extracted ota, cap_bank, rep_bank | met |
| dr8_bank_switch_rc: worst bank unit R C | ≤ 500 ps | 439 ps | ss_cold sample 1 | cap_bank | extracted cap_bank, rep_bank | met |
| dr24_int2_rc: int2's calibrated RC against 1.1 times nominal | ±8 % | +4.24 % (range -3.04 to +4.24) | ff_hot sample 9 | calibration | extracted ota, cap_bank, rep_bank | met |
| dr21 code and RC at the highest RC product (ss_cold at 85 C, 4 samples) | codes 4 to 27, ±8 % | code 6, -0.57 % | ss_cold at 85 C | calibration | extracted ota, cap_bank, rep_bank | met |
| dr21 code and RC at the lowest RC product (ff_hot at -40 C, 4 samples) | codes 4 to 27, ±8 % | code 24, +0.26 % | ff_hot at -40 C | calibration | extracted ota, cap_bank, rep_bank | met |
| dr16 OTA gain at 1.62 and 1.98 V and -40 and 85 C | ≥ 40 dB | 43.27 dB | ff_hot at 1.62 V, 85 C | ota_dc | extracted ota, comparator, dac, cap_bank | met |
| dr16 OTA net conductance at the same points | ≥ 0 uS | 2.18 uS | ff_hot at 1.98 V, 85 C | ota_dc | extracted ota, comparator, dac, cap_bank | met |
| dr16_ota_gain_ff_hot_low_supply: ota_dc at ff_hot, 1.62 V, 85 C, nominal | ≥ 40 dB | 43.27 dB | ff_hot at 1.62 V, 85 C | ota_dc | extracted ota, comparator, dac, cap_bank | met |
| dr10_sndr_model_typical: model at tt, nominal | ≥ 58 dB | 59.39 dB | tt | model | model | met |
| dr32_dac_skew: charge edge of a DAC change to a zero less a change to a one, 10 samples | ±30 ps | -23.7 ps (range to +16.5) | ss_cold sample 2 | dac_edges | extracted comparator, dac | met |
| dr32_sndr_model_ss_cold: model at ss_cold, nominal | ≥ 58 dB | 59.81 dB | ss_cold | model | model | met |
| dr17_net_conductance_ff_hot: ota_dc at ff_hot, nominal | ≥ 0 uS | 2.18 uS | ff_hot | ota_dc | extracted ota, comparator, dac, cap_bank | met |
| dr22_offset: conversion at vin 0, 5 samples at tt | reported | not measured: sample 3 gave no value (below) | tt | conversion | extracted ota, comparator, dac, cap_bank, rep_bank | not measured |
| dr23_rc_fixed_code: RC at code 14 at -40 and 85 C | reported | +2.31 and +9.10 % | tt | calibration | extracted ota, cap_bank, rep_bank | reported |
| dr23_sndr_calibrated_other_end: model at one end with the other end's code | reported | 58.67 dB at 85 C, 59.74 dB at -40 C | tt | model_drift | model | reported |

Each drawn cell's own configuration, in the same run:

| Configuration | DRC, LVS, extraction | Row | Worst | Status |
|---|---|---|---|---|
| signoff/ota.toml | pass, 31,172 um², 2,045 fF of wiring | ota_gain_extracted, 10 samples at tt, ≥ 40 dB | 46.31 dB | SIGNOFF PASS |
| signoff/comparator.toml | pass, 1,827 um², 218.5 fF | comparator_decision_1mv, ≤ 2.5 ns | 4.41 ns at ss_cold (2.08 ns at tt, 1.41 ns at ff_hot) | SIGNOFF OPEN |
| | | comparator_offset, 10 samples at tt, reported | -20.9 to +14.8 mV | reported |
| signoff/dac.toml | pass, 5,311 um², 362.6 fF | dac_levels, each level against the reference, 10 samples, ≤ 0.3 % | 0.134 % at ff_hot sample 2 | SIGNOFF PASS |
| signoff/cap_bank.toml | pass, cap_bank 2,623 um² and 187.2 fF, rep_bank 4,891 um² and 428.6 fF | bank_step_error, 10 samples, ≤ 0.5 LSB | 0.299 LSB at ff_hot sample 6 | SIGNOFF PASS |

On a mismatch draw that CI does not use (`--seed 7` with `signoff sim` on the circuit of 856d4fa), the SNDR row, whose margin is the smallest, gave 58.35 dB worst (model with 4 samples at the three corners, ff_hot sample 70004), against 58.50 dB on CI's draw. dr32_dac_skew with 10 samples of the same seed gave -14.3 to +8.1 ps at tt, -13.1 to +10.2 ps at ff_hot and -41.9 to +18.2 ps at ss_cold, so sample 70007 at ss_cold lies outside the row's ±30 ps, where CI's draw gives -23.7 ps. The spread at ss_cold (sigma 12.6 ps on CI's draw and 17.6 ps on seed 7, against 22.0 ps with the one flip-flop) comes in about equal parts from the flip-flops, the buffers and the drivers, and larger kit cells did not narrow it (doc/failures.md, DAC). The model loses about 1.2 dB at 40 ps at ss_cold, where its nominal peak is 59.81 dB. The find stands in signoff/pending (dr32_dac_skew_other_draw). No other row with under 2 dB of margin was run on another draw.

The comparator's configuration is open because the drawn comparator decides in 4.41 ns at 1 mV at ss_cold against the 2.5 ns of the loop's delay budget, where the schematic without wiring takes 1.76 ns. Two floorplans, a mirrored core and five resizings were recorded (doc/failures.md, Comparators), and the row stands in signoff/pending. The loop itself holds, because the DAC is retimed on the falling edge (dr14, 5.77 ns against 10 ns) and the model takes the measured decision time.

The ten planted faults are caught in the same run: ota_cross_pair by dr17_net_conductance_ff_hot (-224.6 uS) and by startup (1.6 us, unsettled), ota_supply_bias by dr16_ota_gain_ff_hot_low_supply (33.96 dB), resonator_uncrossed by dr10_sndr_model_typical (51.27 dB), cal_sar_polarity by logic_bench, retime_single_flop (both DAC lines from one dfxbp's q and q_n) by dr32_dac_skew (-41.0 ps at tt sample 4), and layout_input_finger, layout_comparator_input, layout_dac_leg and layout_bank_bitline by LVS in their cells' configurations.

The conversion deck integrates with gear at the usual truncation tolerance and KLU, with ngspice's device bypass left off as in every deck, because it moved the comparators' decisions near their thresholds (doc/failures.md, Benches). Its figures move by up to a few hundredths of a percent of full scale from one solver setting to another, as the bit pattern of a delta-sigma loop follows any change of the time steps. It is not bit-exact from run to run either at ss_cold in earlier runs, and the cause was not found. In the CI run of 856d4fa one of the five samples of dr22_offset (tt, vin 0, sample 3) gave no value, because DOUT stood between the rails 10 ns after one clock edge, where the conversion's post script reads it: the loop comparator decided 9.98 ns after the edge and its output fell again 13.0 ns after it, as a slow decision that leaves the latch's q and qb both high resolved at the reset. The row is reported and gates nothing, and the find stands in signoff/pending (dout_read_after_slow_decision). The clean-clone .ci/run of 10d32bb, whose changes after 856d4fa are comments, documents and a refactor of the model bench's tone bins, passed on the same machine (1,532 s of wall time, 9,812 s of user and system time). Every figure but those of the conversion runs (conversion, supply current, dr22_offset) repeated, the calibration and startup rows to their last digits. Its conversions were not bit-exact with those of 856d4fa (tt at vin 0 read -0.024 against +0.315 %FS, ss_cold at vin -0.5 +0.279 against -0.024 %FS), and all five dr22_offset samples gave a value there (-0.654 to +0.218 %FS).

The OTA holds 40 dB at all 46 crossings of the specified range (41.09 dB worst at ff, 1.62 V, 85 C, passives high, ota_dc on the extracted OTA without mismatch at 63c0ea5, doc/crossed.md) and in 100 samples at each locked corner (43.82 dB worst at ff_hot sample 25, `make mc` at 63c0ea5, doc/mc.md), both with the comparator, DAC and banks still from their schematics, and the 43 dB aimed at for the worst crossing is missed at the three crossings of 1.62 V and 85 C with passives high. Its budget is in doc/ota.md. The loop design (`make loop` at 25b21ba) gives a worst quantization-limited peak SQNR of 59.13 dB with the delays that loop_delay measures at tt on the drawn comparator and DAC and 59.01 dB with the ss_cold ones, under its 60 dB design target. signoff/pending lists the review cases that are not built yet (DR30, DR31), the comparator's delay budget and CI's cost. On the machine of the CI run of 856d4fa, .ci/run on clean clones took 10,288 s of user and system time and 1,604 s of wall time for 856d4fa, and 10,750 s and 1,715 s for the landed 3da390a, so the DAC's retiming, the dac_edges rows and their planted fault cost no measurable CPU (0.96 of 3da390a). 1e1b4ea, against which ci_cost_drawn is set, was not run on that machine.

## Loop

The loop filter is L(s) = (1/(s tau1)) (a1 + a2/(s tau2)) with a resonator R_g from int2 back to int1, crossed, and a direct DAC leg into the summer. The comparator decides at the rising clock edge, and two kit flip-flops, one for each DAC data line, the second fed from the comparator's q through an inverter, pass the decision to the DAC at the falling edge. The DAC edges therefore carry no input-dependent decision time, and both data lines take the same path, so a change to a one and a change to a zero carry the same charge. That fixed half period, the DAC driver delay and each summer leg's step response are inside the coefficients. Every long res_high_po leg is drawn in pieces as the distributed line it is (the summer's int legs in four, R_g in sixteen), and the direct DAC leg is a tee whose short-circuit current equals the fitted 882 kohm leg's, so that it settles within a clock. `make loop` fits the three summer legs to an NTF with zeros at 0.58 of the band edge and an out-of-band gain of 2.8, using the sampled response of the continuous-time loop with the leg responses and line delays that the loop_delay bench measured at tt, and prints the peak with the ss_cold responses as well.

| Item | Value |
|---|---|
| Full scale | ±0.8 V differential (VREFP - VREFN), common mode 0.8 V |
| R_in1, R_dac1 | 50 kohm, 201/200 of R_in1 (cancels the resonator's DC gain loss) |
| C1 nominal, C2 nominal | 1.2 pF, 0.4 pF per side (the loop's nominal) |
| Banks | C_bank (0.5 + 1.5 code/31) with C_bank 1.14 pF and 0.38 pF, 0.95 of the nominal, so the bank alone gives 1.12 of nominal at code 14 and calibration ends on code 12 or 13 at tt (parasitics included) |
| tau1, tau2 at the calibrated point (RC 1.1) | 2.64 T, 3.17 T (R_2 = 180 kohm) |
| R_g | 1.84 Mohm in sixteen pieces, NTF zero at 0.58 of the band edge |
| Summer legs (int1, int2, DAC) | 177.5 kohm, 150 kohm, and a tee of 100 kohm, 29.3 kohm across the pair, 100 kohm (the current of 882 kohm) |
| DAC edge after the rising clock edge | 13.2 ns at tt (12.5 ns half period plus 0.70 ns), 13.7 ns at ss_cold (loop_delay on the schematic in the CI run of 83475c2) |
| Summer leg delay to half its step at the comparator input (DAC, int1, int2) | 0.53, 0.60, 0.55 ns at tt and 0.61, 0.74, 0.67 ns at ss_cold (loop_delay on the schematic in the CI run of 83475c2) |

## Model

The model (ctdsm/model.py) runs the loop period by period in Python, exact between clock edges, with the state equations written in its docstring: both integrators with their leaks, each OTA's loaded pole and feedthrough zero, R_g as a line, the DAC's current into int1 behind R_dac1's line lag, the three summer legs, the comparator with its offset and decision time, the retimed DAC edge of each direction with jitter, and cal_sar's overload reset. Every parameter comes from block runs at the same corner and sample, which the model bench (`python3 -m ctdsm.modelbench sndr`, ctdsm/modelbench.py) makes through signoff's header and netlist:

| Block run | Deck | Gives |
|---|---|---|
| calibration path | benches/model_calibration.sp | the code that cal_sar sets (the calibration bench's path without its int1 step probes, which the ac run below replaces) |
| loop filter, ac | benches/model_loop.sp | the transfer functions from the input and from the DAC to int1's and int2's outputs and the comparator input, which the state equations are fitted to (integrator gains at the calibrated code, the resonator with its sign, the OTAs' poles and zeros, the summer weights and leg poles; the DAC's gain and line lag into int1 are read from int1's output, where input and DAC meet at one node), int1 alone for its leak, both leaks again with the outputs at ±0.25 V per side, the DAC levels at both data values, and .noise at the comparator input |
| comparator | benches/model_comparator.sp | offset, decision time against overdrive, and the charge edge of each DAC direction after the sampling edge, where a step between the period's end levels carries the charge of the drivers' differential output over the period |
| psrr | benches/psrr.sp | int1's supply rejection |

Two inputs are stated, not measured: 5 ps rms jitter on the DAC edges, and a supply disturbance of 10 mV rms in the band on the shared 1.8 V rail, which reaches the input divided by the supply rejection. The resistor and OTA noise is the .noise output referred to the input through the ac run and is an estimate, since ngspice has no periodic noise analysis. The bench prints sndr_peak_db, the lower of two tone bins' peaks (bins 65 and 129 of a 2^15 record, 79 and 157 kHz) over 12 amplitudes from -9 to -0.5 dBFS, each after 512 settling clocks, with a Hann window, the tone in 5 bins and the noise in bins 3 to 512 scaled to the whole band. The agreement bench (`python3 -m ctdsm.modelbench agreement`) runs the whole modulator on transistors at +0.3 of full scale, an input that no conversion row and no model fit uses, then the model's block runs, and prints the difference of the two triangular-weighted means of 256 bits after calibration and 32 settling cycles. The model runs there without its noise, supply and jitter inputs, since the transistor run has none.

## Blocks

| Block | File | Contents |
|---|---|---|
| ota | circuits/ota.sp, layout/ota.py | NMOS lvt input pair, PMOS loads partly under CMFB, cross-coupled NMOS lvt pair on current sinks to VSS, degenerated by res_high_po, whose gates see 0.3 of the output swing around a replica level that puts the pair's sources 0.19 V above VSS, resistive-average CMFB with its own amplifier. One drawn cell serves both integrators. Its degeneration (25.5 um) suits int2, the pair's sources are the ports sx1 and sx2, and int1 adds a 79.7 um trim across them for its heavier load. Its headroom and conductance budget is in doc/ota.md |
| bias | circuits/bias.sp | IBIAS diode and mirrors, 10 uA to each OTA |
| cap_bank | circuits/cap_bank.sp, layout/cap_bank.py | int2's bank, drawn (59.2 by 44.3 um, 2,623 um²): 28 fixed units and binary parts of 3 to 48 units of one 1.51 um MIM unit (6.13 fF with its wiring), each unit its own instance, in a common-centroid array inside a ring of dummy units, with nfet_01v8_lvt switches on the virtual-ground side sized at ss_cold. int1 places three in parallel on each side |
| int1, int2 | circuits/int1.sp, int2.sp | OTA, banks, input resistors, reset switches, R_g and the degeneration trim on int1, R_2 in eight pieces on int2 |
| summer | circuits/summer.sp | three res_high_po legs to the comparator inputs, the DAC leg as a tee |
| comparator | circuits/comparator.sp, layout/comparator.py | StrongARM, inverter pair, NAND SR latch, drawn (36.9 by 49.5 um, 1,827 um²), its input pair in common centroid (AABBBBAA) on one diffusion with dummies |
| cal_comparator | circuits/cal_comparator.sp | same topology with a large input pair |
| dac | circuits/dac.sp, layout/dac.py | inverters on the reference rails, one for R_dac1 and one for the summer leg on each side, and R_dac1 as a line of eight res_high_po pieces, drawn (50.4 by 105.4 um, 5,311 um²) with the p and n legs interleaved between dummy pieces |
| ref_ladder | circuits/ref_ladder.sp | res_high_po ladder with VCM and VTH taps, MIM decoupling on VCM |
| cal_replica | circuits/cal_replica.sp | R_rep = 3 R_in1, reset and charge switches |
| rep_bank | circuits/rep_bank.sp, layout/cap_bank.py | the replica's bank from the same unit (45 fixed units, binary parts of 9 to 144), switch plates on VREFN, drawn (99.2 by 49.3 um, 4,891 um²) |
| retime | circuits/retime.sp | the clock inverter, a kit flip-flop (dfxtp_1) and a buf_8 for each DAC data line, clocked on the falling edge, the second line's data the comparator's q through an inverter |
| ctdsm | circuits/ctdsm.sp | top level, kit buffer cells on every logic line, the retiming, the clock gate for CAL_EN |
| cal_sar | rtl/cal_sar.sv | the calibration sequence, synthesisable SystemVerilog; rtl/cal_sar_cosim.sv wraps it for d_cosim |

Sizes and their reasons are given beside each device. The gm/ID tables that they cite come from `make tables`.

## Layout

The OTA with its CMFB is the largest drawn cell, 126.4 by 246.7 um. `make gds-ota` runs layout/ota.py, a gdstk script that reads each device's size from circuits/ota.sp by instance name and draws it from the kit's rules, and writes build/gds/ota.gds. Each matched group runs on one diffusion. The input pair and the cross-coupled pair are placed in common centroid (ABBA), the loads, the cross pair's sinks and the CMFB pair are interdigitated, and every group ends in a dummy finger at its own pitch on the same diffusion, with its gate on the rail and both its contacts on the net that it shares, so that no end finger of a matched pair sees another edge than the rest. The cross pair's units share no net, so gates held off on VSS (xm17) join them into one diffusion. The dummies and the separating gates are devices of circuits/ota.sp, so LVS and the extraction see what is drawn. A device that the floorplan does not name, such as a bias device, is placed on a row of its own flavour. The degeneration, divider and sense resistors are interleaved in pairs, and the NMOS and PMOS groups sit in their own tap rings. Every net is labelled, so probes of inner nets work on the extraction. layout/extract.py then extracts it with Magic (capacitance only) into build/pex/ota.spice, with the fingers of each device joined into one instance as the schematic writes them, because the kit's models scale threshold and mismatch with the instance's width. signoff/ota.toml checks DRC (KLayout and Magic), LVS (netgen against circuits/ota.sp) and the extracted gain, and every row of signoff/ctdsm.toml simulates this extraction. No GDS is committed. doc/ota_layout.png is drawn from it by layout/render.py.

![OTA layout](doc/ota_layout.png)

The loop comparator, the DAC and the capacitor banks are drawn in the same way, each by a short gdstk script of its own that reads sizes from its circuit file by instance name, labels every port on metal and wires with fixed tracks. `make gds` runs every script (one target a cell, `make gds-comparator` and so on) and extracts each cell with layout/extract.py into build/pex/. Each cell has a configuration of its own in signoff/ (comparator.toml, dac.toml, cap_bank.toml) that checks DRC in both decks, LVS and extraction and holds one row on that block alone, and signoff/ctdsm.toml gives each its layout key, so every row of the modulator simulates the extracted OTA, comparator, DAC and banks. Once drawn, a cell's schematic has no estimated wire loads, because the extraction gives its wiring.

| Cell | Size | Area | Matching |
|---|---|---|---|
| ota | 126.4 by 246.7 um | 31,172 um² | every matched group on one diffusion with dummy fingers at both ends, pairs in common centroid |
| comparator | 36.9 by 49.5 um | 1,827 um² | input pair AABBBBAA on one diffusion ending on the tail, dummies at both ends, latch pairs mirrored, clock and tail trunks on the centre line between the pair's trunks |
| dac | 50.4 by 105.4 um | 5,311 um² | the two R_dac1 lines interleaved piece by piece between dummy pieces, the PMOS drivers in a well on VREFP, one gate net to a driver row so d and db do not couple |
| cap_bank | 59.2 by 44.3 um | 2,623 um² | mirrored column pairs of one unit cell, full columns centred, a ring of dummy units, a shield on the bottom plate between columns, switches in one row along the top edge |
| rep_bank | 99.2 by 49.3 um | 4,891 um² | as cap_bank, from the same unit cell |

The areas are signoff's figures from the cells' configurations. The unit capacitor is one GDS cell placed by reference, so Magic extracts the banks in about 2 s.

![comparator layout](doc/comparator_layout.png) ![dac layout](doc/dac_layout.png)

![cap_bank layout](doc/cap_bank_layout.png) ![rep_bank layout](doc/rep_bank_layout.png)

## Calibration

After RST_N rises cal_sar waits 48 clocks for the reference ladder to settle, then runs five trials from the MSB. Each trial discharges the replica for 2 clocks and charges it from VREFN toward VREFP through R_rep for 8 clocks. REP_CHG falls at the decision edge, which the clock gate passes to cal_comparator alone, and cal_sar reads CAL_CMP on the following falling edge. A trial bit is kept when the replica crossed VTH (RC too small). After the fifth trial cal_done rises and INT_RST falls, unless the code is 0 or 31, which a stuck comparator gives, in which case cal_fail rises and INT_RST stays high. The banks are drawn at 0.95 of the loop's nominal capacitance, so the kit's RC spread before trim (-28.5 % to +47.1 % at code 14 over the 46 crossings of the specified range, make crossed) lands on codes 6 to 25, at least five codes inside the accepted window of 1 to 30. VTH was placed from transistor runs of the calibration bench at tt, so the replica's own parasitics and the comparator are inside it. An idle replica loads VTH, so the comparator's kickback is common to both of its inputs.

Once cal_done is high, cal_sar reads DOUT on each falling clock edge and counts equal bits in a row. After 16 it raises INT_RST at the next rising edge for 4 clocks, which zeroes both integrators, and then counts afresh. DOUT is not counted during calibration, and after cal_fail INT_RST stays high. In the overload run at tt (`make overload` at 7cbb8b8, input at 1.3 of full scale from 3.0 to 6.2 us and then 0.3), INT_RST pulsed every 20 clocks during the overload and once 6.8 clocks after the return, int1 fell to the reset switches' own drop (64 mV) within one clock, and the record after 32 settling clocks read -0.115 %FS. A sine triggers the reset only near full scale: in the model runs the highest swept amplitude that met no reset is printed as overload_free_dbfs.

## Logic and flow

cal_sar's self-checking Icarus bench (tests/cases/cal_sar_tb.sv, run by the logic command bench ctdsm/logic.py) wraps it in a model of the replica and its comparator. It sweeps the RC product over the bank's whole range in 0.1 % steps and checks that every search ends on the code nearest 1.1 times nominal (within the tie band that VTH's nominal half step leaves at other RC products), with cal_done, cal_fail and INT_RST right against the window of codes 1 to 30. It adds comparators stuck at 0 and 1, late by 0.1 ns to just under half a period, and toggling during the charge, the overload patterns (16 equal bits of either level, runs of 15, alternating bits, DOUT during calibration, random runs against a reference model), a stopped clock with a behavioural second-order loop, and resets at awkward moments. An unknown output at any time after the first reset counts in unknown_outputs. The planted fault cal_sar_polarity keeps each bit on the wrong comparator polarity.

flow/cal_sar/run.sh takes cal_sar through the kit's stock OpenROAD flow on sky130hd at 40 MHz with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners and a 5 % derate on every delay, on one core. The routed block is then timed at each corner alone on its own OpenRCX extraction, and the router's DRC report, its antenna check and the kit's KLayout deck on the GDS are counted as violations. Inputs are constrained as valid 5 ns after the rising edge, which DOUT does not meet at ss_cold (dr14), but cal_sar's DOUT register is clocked on the falling edge, 12.5 ns after the rising one. The outputs must reach the modulator's buffers and clock gate 5 ns before the rising edge, and minimum delays are zero for hold. rst_n is timed as if a register on CLK released it, which is an assumption of the constraints.

## Benches

| Bench | Holds | Prints |
|---|---|---|
| conversion | ctdsm with cal_sar in d_cosim, input through 100 ohm a side, VREFP and VREFN through 10 ohm a rail | error_pct_fs (post script ctdsm/measure.py), idd_ma, cal_code |
| calibration | ref_ladder, cal_replica and rep_bank, cal_comparator, cal_sar in d_cosim, two int1 and an int2 with step probes | rc_error_pct, rc_untrimmed_pct, int2_rc_error_pct, the code, each decision's margin, replica against int1 |
| ota_dc | OTA1 inside its int1 and OTA2 bare, with the real next stages (R_g, the summer cell with the loop comparator and DAC drivers, an int2 in reset for R_2), inputs held by a DC servo, ±0.3 V per side up and down, one OTA at a time | gain_db, gnet_us, gneg_ratio |
| ota_ac | each integrator, 1e6 H across the banks for the operating point | ugf_mhz, pm_deg, the low-frequency slope |
| cmfb | each integrator with the CMFB loop broken, the summer and loop comparator as load | pm_deg |
| startup | both OTAs from a 1 us supply ramp, ±3 sigma offset, outputs forced to the rails by bench switches from 1.4 to 1.6 us with the supply up, INT_RST held and released (loop closed), references before and after VDD | settle_us from the release, for each case |
| psrr | int1 with the dac | psrr_db |
| ota_budget | command `python3 -m ctdsm.budget`: ota_dc's circuit with each OTA forced to -0.3, 0 and +0.3 V per side | each device's drain-source voltage and margin over saturation, G_net, G_neg and G_pos split into devices and the rest (doc/ota.md) |
| loop_delay | summer, comparator, retiming and dac, an int2 for R_2 | comparator delay at 1, 10 and 100 mV at its input, DAC delay, each summer leg's step (gain, delay, fraction at the sampling edge), comparator input capacitance, the half-current delays of the R_dac1 and R_2 lines |
| cap_bank | one bank and the replica's | R C of each unit and the worst, the capacitance at every code and the largest step against the mean step |
| comparator | the loop comparator behind the summer, q loaded by buf_4, a retiming flip-flop and an inverter, its threshold found first | cmp_delay_1mv_ns, cmp_offset_mv |
| dac | the DAC into a virtual-ground load | each level against the reference, dac_level_error_pct |
| dac_edges | the model's comparator run (benches/model_comparator.sp, post script `python3 -m ctdsm.modelbench edges`): comparator, retiming, DAC into held virtual grounds and the summer | t_dac_ns, the charge edge of each direction, dac_skew_ps |
| cal_offset | cal_comparator on a slow ramp | cal_offset_mv |
| model | command `python3 -m ctdsm.modelbench sndr`: the calibration path, the loop filter's ac and noise runs, the comparator and psrr, then the model (Model) | sndr_peak_db, each block parameter, noise_estimate_dbfs, overload_free_dbfs |
| model_drift | command `python3 -m ctdsm.modelbench sndr --calibrate-at other-end`: as model, with the calibration path run at the other end of the temperature range (-40 or 85 C) | sndr_peak_db of a part calibrated at one end and run at the other, calibration_temp, cal_code |
| agreement | command `python3 -m ctdsm.modelbench agreement`: ctdsm as in conversion at +0.3 of full scale, then the model's block runs and the model | code_diff_pct, both mean codes |
| logic | command `python3 -m ctdsm.logic`: cal_sar in Icarus (Logic and flow) | failures, unknown_outputs |
| flow | command `bash flow/cal_sar/run.sh`: the stock OpenROAD flow of cal_sar | setup_slack_ns, hold_slack_ns, violations |
| overload | as conversion, with the input at 1.3 of full scale from 3.0 to 6.2 us and back to 0.3 | error_pct_fs after the return, INT_RST pulses, DOUT runs |
| spectrum | as conversion, with a sine around 0.8 V from 3 us, after cal_done, at amplitude_dbfs (-3.59) on bin tone_bin (5) of a record of 2048 bits, DOUT read on the falling clock edges after 64 settling clocks | sndr_db (Hann window, tone in 5 bins, noise from bin 3 to the band edge), hd2_dbc, hd3_dbc, tone_dbfs, INT_RST pulses in the record (post script ctdsm/measure.py), cal_code |

loop_delay and cap_bank carry project rows for DR14 and DR8, calibration the int2 row of DR24 and with model_drift the reported rows of DR23, comparator, dac and cap_bank the rows of their own configurations, and the model at tt without mismatch carries dr10_sndr_model_typical, the row that the planted resonator fault aims at. cal_offset, overload and spectrum have no row and run only by `signoff sim`, `make overload` or `make spectrum`. ota_dc also writes its gain and net conductance over the sweep into its run folder (ota_dc.txt) for the datasheet.

The spectrum bench holds the time step to 0.5 ns, because the conversion deck's 5 ns left a flat in-band floor at ss_cold (doc/failures.md, Benches). With a -3.59 dBFS sine on bin 5 (97.66 kHz) and nominal devices it gave the figures below (`signoff sim signoff/ctdsm.toml spectrum --corner CORNER --samples 0` on the circuit of b4aaad3, and ngspice's elapsed time on one thread beside other runs). Calibration ended on code 7 at ss_cold and 13 at tt, the tone read -3.63 dBFS, and INT_RST did not pulse in either record.

| Corner | SNDR | HD2 | HD3 | Elapsed |
|---|---|---|---|---|
| ss_cold | 58.31 dB | -74.24 dBc | -75.83 dBc | 1,030 s |
| tt | 59.90 dB | -74.88 dBc | -81.15 dBc | 933 s |

One record of 2048 bits is good to about ±1.5 dB. Below a 1 ns step the SNDR moves by 1 to 2.5 dB from one step to the next without a trend, as the bit pattern follows the time steps, and two runs at ss_cold that differed only in the order of the comparator extraction's capacitors gave 59.02 and 60.49 dB (on the retiming of one flip-flop). The noise in five bins around bin 18 is about -84 dBc at ss_cold and -78 to -82 dBc at tt, so a harmonic below about -80 dBc is not resolved from the noise. The specification's SNDR row is judged on the model, whose record is 2^15 clocks.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V, 1.62 to 1.98 V |
| VREFP, VREFN | input | reference, 1.2 V and 0.4 V, driven through 10 ohm a rail in every conversion figure. They carry the DAC and ladder currents, so a larger source impedance lowers the modulator's gain |
| IBIAS | input | 10 uA into the block |
| CLK | input | 40 MHz, 50 % duty |
| INP, INN | input | signal, common mode 0.8 V, ±0.8 V differential full scale |
| VCM | output | reference mid-point for the input driver |
| DOUT | output | bit stream, high for a positive input. It settles after each decision, 5.71 ns after the rising clock edge for 1 mV at ss_cold (dr14) and later for smaller inputs, so it is read on the falling clock edge, as cal_sar reads it |
| CODE[4:0], REP_RST, REP_CHG, CAL_EN, INT_RST | input | from cal_sar |
| CAL_CMP | output | calibration comparator decision, to cal_sar |

The references and IBIAS must be valid before RST_N of cal_sar rises. cal_sar then waits 48 clocks for the reference ladder to settle before its first trial.

## Using it

The project needs the tools of the `chip` machine: ngspice 45 with its XSPICE code models, Verilator and Icarus Verilog, Magic, netgen and KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy, pytest and gdstk, and `signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make sim` | builds the calibration logic for d_cosim and the extracted OTA, then runs the whole modulator at typical on a DC input of 0.25 of full scale and prints the mean code and its error (3 min 12 s on one core from a clean clone at 6328aa4; the run's figures print when it ends) |
| `make model` | the model's block runs and its SNDR sweep at typical without mismatch (1 min 7 s on one core from a clean clone at d66ce0f, whose model runs the same decks) |
| `make overload` | the whole modulator at typical driven to 1.3 of full scale and back (3 min 53 s on one core at 7cbb8b8) |
| `make spectrum` | the whole modulator at ss_cold (or SPECTRUM_CORNER) converting a -3.59 dBFS sine at 97.66 kHz, with the SNDR and second and third harmonics of 2048 bits after calibration and 64 settling clocks (15 min 32 s of ngspice at ss_cold on one core at 4a711c3) |
| `make flow` | cal_sar through the stock OpenROAD flow into build/flow, printing slack, violations, cells and die area (about 2.5 minutes of one core) |
| `python3 doc/datasheet.py FOLDER --run NAME` | doc/results.md, the datasheet's tables and its three plots from a `signoff run` or `signoff sim` folder (the plots need ImageMagick) |
| `make gds` | every drawn cell's layout into build/gds/ and its extraction into build/pex/, in about 10 s (`make gds-ota`, `gds-comparator`, `gds-dac` and `gds-cap_bank` one at a time) |
| `make test` | the unit tests, then `signoff run` on signoff/ctdsm.toml on one core less than the machine has (CORES, from nproc) and the drawn cells' configurations one after another on the last core, each with its log in build/logs/ |
| `make crossed` | each block's shortest bench at the 46 crossings of process, supply, temperature and passives, outside CI, with a table a bench in build/crossed/ (startup takes about 4 CPU minutes a run and calibration and loop_delay a minute or more, so the whole target takes hours of CPU) |
| `make mc` | ota_dc and cmfb with 100 fixed-seed samples and calibration with 30 at the three corners, outside CI, with the spread in build/mc/spread.md (about 27 minutes on 8 cores, doc/mc.md) |
| `make budget` | the OTA's headroom and conductance budget at the four hardest crossings and the locked corners into build/budget/budget.md, in under a minute (doc/ota.md) |
| `make tables` | gm/ID tables of the four 1.8 V MOSFET flavours at tt, ss_cold and ff_hot into build/gmid/ |
| `make loop` | the loop design: resistor and capacitor values and the quantization-limited SQNR at RC 1.012, 1.1 and 1.188 |
| `signoff sim signoff/ctdsm.toml BENCH --corner tt` | one bench at one corner |

`make test` is the test command that CI runs (.ci/run installs what it needs first).
