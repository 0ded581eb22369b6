Design review
=============

The plan of the modulator was reviewed before design work by working concrete failing cases through it. The table keeps each finding, its severity, what was done about it and the test or run that covers it. DR14 and DR15 come from a second reading of the plan and the specification, after the first cut was planned. DR16 to DR21 come from reading the landed netlists and running them at crossings of the specified range, and DR22 to DR29 from reading the netlists, benches, model and layout script again, a clean-clone CI run and runs on mismatch draws that CI does not use.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - With ideal blocks the quantization-limited SQNR sat at 58 to 60 dB, so any other noise above -72 dBFS or a resonator zero at 0.50 of the band edge left the worst corner near 57 dB.
     - Loop coefficients fitted at the calibrated point with the measured delays, zero at 0.58 of the band edge, peak searched over 12 amplitudes and two tone bins at RC 1.012, 1.1 and 1.188.
     - ``make loop`` (ctdsm/loop.py) prints the peaks at RC 1.012, 1.1 and 1.188 with the leg responses measured at tt and at ss_cold: 58.77 and 58.50 dB worst, so the 60 dB design target is missed by 1.5 dB (DR19). The model row sndr_model, with the loop filter, OTAs, comparator, noise estimate, supply and jitter from block runs, peak searched over 12 amplitudes and two tone bins: 58.67 dB (ff_hot sample 2) worst over the three corners with 4 samples each (the CI run of a2bcd09), and 58.65 dB worst over the 46 crossings without mismatch (Crossed corners, model). The noise estimate sits at -80.2 to -81.6 dBFS.
   * - DR2
     - serious
     - An OTA with a 50 MHz loaded UGF and a slow summer add 0.2 T of delay that the coefficients did not hold.
     - OTA designed for a 200 MHz loaded UGF, small loop comparator, summer legs of 150 kohm and more, delays fed to the loop design.
     - The loop_delay bench prints the comparator and DAC delays and each summer leg's step at the comparator input at each corner. In the CI run of 83475c2 the legs reach half their step in 0.53 to 0.60 ns at tt and 0.61 to 0.74 ns at ss_cold, and their step responses are taken into the coefficient fit.
   * - DR3
     - serious
     - The resonator makes the loop's DC gain finite, which errs by about -0.25 % FS at ±0.5 FS.
     - R_dac1 is 201/200 of R_in1. The loop design prints the residual DC gain.
     - The conversion rows at -0.5, 0 and +0.5 FS, and the agreement row at +0.3 FS, where the model, with the resonator's dc path from the loop filter's ac run, meets the transistors within 0.05 %FS at every corner (the CI run of a2bcd09). A test of the model (tests/test_model.py) checks its dc code against the input.
   * - DR4
     - serious
     - A symmetric start-up bench can never show the cross-coupled pair latching.
     - The startup bench adds a fixed ±3 sigma offset, presets the outputs at both rails and orders the supplies both ways.
     - The startup row at every corner.
   * - DR5
     - serious
     - G_net judged at balance only misses the growth of the negative conductance over the swing at ss_cold.
     - Ratio window 0.75 to 0.9 at balance, degeneration with gm R_deg of 1 or more, a DC servo sweep over ±0.3 V per side both ways.
     - ota_dc with its samples at every corner.
   * - DR6
     - serious
     - The replica trims an RC that int1 does not have (its resistor's parasitics, the comparator's input, int1's 1/wu term).
     - VTH placed from a transistor run of the calibration path at tt, replica switches on the plate held at VREFN, cal_comparator clocked only at the decision edge.
     - The calibration rows, and the calibration bench, which prints the replica against int1 and the decision margins. The comparator's kickback on VTH is 76 to 92 mV, far over its 0.5 mV budget, but an idle replica on VTH makes it common to both inputs, and the calibrated error stays within -4.5 to +1.0 % over the corners and samples.
   * - DR7
     - serious
     - With the references not valid, all five trials agree and the code ends at 0 or 31 with cal_done raised.
     - cal_sar raises cal_fail and holds INT_RST for a final code outside 4 to 27.
     - The logic bench's cases with cal_cmp stuck at 0 and at 1, and its sweep of the RC product over the bank's range against cal_fail outside the window (0 failures in the CI run of a2bcd09). The calibration bench at ff_hot with its references held back by ref_delay (``signoff sim signoff/ctdsm.toml calibration --corner ff_hot --samples 0 --at ref_delay=0,1e-6,3e-6`` at 351425c): on time and 1 us late, inside the 48-clock wait, the search ends on code 21 with cal_done; 3 us late, with no valid reference during the search, it ends on code 31 with cal_fail raised and INT_RST held.
   * - DR8
     - serious
     - Bank switches sized at tt have 3.4 times their R C budget at ss_cold.
     - nfet_01v8_lvt switches sized at ss_cold.
     - The project row dr8_bank_switch_rc: the worst unit R C is 270 ps at ss_cold with 10 samples (CI run of 83475c2), against 500 ps.
   * - DR9
     - moderate
     - The 5-bit 50 to 200 % bank has a 5.5 % step at ss_cold, which left the calibration budget at 7.8 %.
     - cal_comparator offset sigma of 1 mV or less.
     - The calibration row at ss_cold with its samples.
   * - DR10
     - moderate
     - The CI estimate left out the planted faults' re-runs, and the model could not see the resonator.
     - One conversion run timed before its length was fixed. The model takes the loop filter from an ac block run of int1, int2, the summer and the dac, fitted to its state equations, so a resistor or resonator slip moves it.
     - One conversion run at tt took 368 CPU seconds with a 1 ns step limit and about 320 with 5 ns, with the same figures, and about 460 with the extracted OTA. ngspice cuts trtol to 1 when XSPICE devices are present, and the deck now sets it back to 7 and integrates with gear, which halved the time points (161 to 238 s a run for the nine points in one `signoff sim` on 8 cores, deck of 6432c1f, figures within 0.07 %FS). The clean-clone .ci/run of 4ae86ab, with the extracted OTA, both configurations at once and the three planted OTA faults, took 1741 s on 8 cores (spec check 1376 s), and that of 83475c2, with the conversion deck on gear, 1550 s (spec check 1197 s). With the model, the agreement, the logic, the flow and the two last faults, that of 011cbb9 took 2093 s, over the 30 minutes, and with KLU on the longest transients and gear on the calibration decks that of 0afa24f took 1647 s and that of 2ebc10d 1606 s. With the model's calibration briefly on the calibration bench, that of 285fbe1 took 1892 s, and that of a2bcd09, back on the calibration path deck, 1444 s (spec check 1262 s, faults 123 s) (Design failures, Benches). The planted resonator fault (tests/faults/resonator_uncrossed.patch) aims at the project row dr10_sndr_model_typical: in a scratch copy it turned the fitted resonator's sign and gave 50.98 dB against 59.34 dB at tt, with the fit within 1.5 %, and CI catches it.
   * - DR11
     - moderate
     - A free-running calibration comparator fires again at the read-back edge, on a replica charged one more clock.
     - REP_CHG falls at the decision edge, the clock gate passes that edge alone, cal_sar reads CAL_CMP on the following falling edge.
     - The logic bench (the logic command bench, tests/cases/cal_sar_tb.sv) delays cal_cmp from 0.1 ns to just under T/2 and toggles it during the charge, with 0 failures in the CI run of a2bcd09.
   * - DR12
     - moderate
     - At a ratio of 0.68 and ff_hot the 40 dB row leaves 7 uS for every other conductance.
     - Ratio floor 0.75, the OTA loads of 150 kohm and more.
     - ota_dc at ff_hot with samples prints the ratio and the gain.
   * - DR13
     - moderate
     - A DC-bias inductor written 1MH is one millihenry and resonates near 4 MHz.
     - Written 1e6 in every deck.
     - The psrr and ota_ac benches.
   * - DR14
     - serious
     - The StrongARM's decision time moves with its input (tau ln(1/vin)), so an unretimed NRZ DAC carries tens of ps of signal-dependent edge jitter at ss_cold, far above the noise budget, and no mean-code row sees it.
     - DOUT is retimed by a kit flip-flop on the falling clock edge before the DAC. The fixed half period is inside the loop coefficients.
     - The loop_delay bench prints the comparator delay against input (0.68 ns at 100 mV to 1.46 ns at 1 mV at ss_cold, which is the case) and the DAC edge from the falling clock. The project row dr14_decision_before_retiming holds the 1 mV decision under 10 ns at every corner. The model takes the comparator's offset, its decision time against overdrive (t0 + tau ln(1 V/overdrive)) and the retimed DAC edge from a block run of the comparator, the retiming flip-flop and the dac (benches/model_comparator.sp), and a decision later than the falling edge leaves the DAC at its old level for a period.
   * - DR15
     - serious
     - References that become valid just before RST_N leave VTH still rising at the first decision, and the search can end at code 16 with RC 16 % high and cal_done raised.
     - cal_sar waits 48 clocks after reset, more than eight ladder time constants at the slowest corner, before its first trial.
     - The calibration bench raises the references just before RST_N. With a one-clock wait (a copy of cal_sar run outside the project), VTH was still 7.7 mV low at the first decision at ss_cold, although the code still ended at 7. With the 48-clock wait it moves by 1.4 mV at most. The project row dr15_reference_settled holds that change within ±3 mV at every corner and sample, and an Icarus case checks that no trial starts before the wait ends.
   * - DR16
     - serious
     - The OTA's gain collapsed hot at low supply (30.4 dB at ff, 1.62 V, 85 C with passives high), because the cross pair's gate level followed VDD through a replica while the outputs stayed at VCM. No locked corner reaches this case.
     - Three redesigns that moved the PMOS pair's source level onto the output common mode each missed the locked corners with mismatch. A written headroom and conductance budget at the hardest crossings (doc/ota.md) then showed that the window above the high output was shared out by the threshold, not by need. The cross pair moved to the NMOS side on its own sinks, its source level set by a replica on a resistor to VSS, so its headroom and the input pair's are referred to VSS and VCM and not to VDD. A PMOS pair with a servo to VCM was tried beside it and not kept (Design failures, OTA).
     - The project rows dr16_ota_gain_supply_temperature and dr16_ota_net_conductance_supply_temperature run ota_dc at 1.62 and 1.98 V and -40 and 85 C at each locked corner (43.41 dB and 2.08 uS worst, at ff_hot with 1.62 V and 85 C and with 1.98 V and 85 C, in the CI run of 1e1b4ea, against 31.9 dB before), and dr16_ota_gain_ff_hot_low_supply once at ff_hot with 1.62 V and 85 C, the row that the planted fault ota_supply_bias (the level referred back to VDD) fails (34.0 dB in a scratch copy at 63c0ea5). ota_dc at all 46 crossings holds 41.09 dB worst (ff_lv_hot_ph) and 0.91 uS (Crossed corners), under the 43 dB aimed at at three crossings of 1.62 V and 85 C with passives high.
   * - DR17
     - serious
     - ota_dc loaded each OTA more heavily than the circuit (the summer node tied through 60 kohm against a real 128 to 148 kohm), which read G_net about 1 uS per side high at ff_hot, on the side that hides a latch.
     - ota_dc holds OTA1 inside its own int1, with R_g from OTA2 landing on its virtual grounds, the summer cell with the loop comparator and DAC drivers, and an int2 in reset for R_2. ota_ac and cmfb load the summer with the comparator cell. The OTA is one drawn cell for both integrators, with its sources as ports, and int1 trims the degeneration across them.
     - With the real loads the landed OTA read 44.2 dB and 2.0 uS at tt and 42.1 dB and 1.15 uS at ff_hot (ota_dc without mismatch). The kept OTA, extracted, gives 40.42 dB and 1.98 uS worst at the locked corners with 10 samples (the CI run of a2bcd09). The project row dr17_net_conductance_ff_hot runs ota_dc once at ff_hot, where the net conductance is lowest, and the planted cross-pair fault aims at it (-22 uS on OTA2 in the fault's run of 011cbb9).
   * - DR18
     - serious
     - The start-up presets at the rails were set while VDD was still 0 and collapsed, so no case started latched with the supply up and the start-up row could not fail.
     - Ideal bench switches outside the IP force each OTA's outputs to the rails from 1.4 to 1.6 us, with the supply up, and settle_us runs from the release. The other cases (±3 sigma input offset, INT_RST held and released with the loop closed, references before and after VDD) stay.
     - The startup row at every corner, and the planted fault ota_cross_pair (its current sources drawn ten times too wide), which holds the outputs near the supply so that startup fails. A degeneration or cross-device slip alone cannot fail startup, because every OTA sits in DC feedback (its reset switch or the modulator loop); ota_net_conductance catches those.
   * - DR19
     - serious
     - The loop delays were measured wrong and in part not at all. The summer gain was taken as 1/3 where it is 0.419, and the direct DAC leg, two 441 kohm halves with about 15 fF on their middle node, delivered only 0.92 of its step at the sampling edge at tt and 0.82 at ss_cold. With those responses the landed loop design gave 53.99 dB at ss_cold.
     - Every long res_high_po leg is split into pieces as the distributed line it is (summer legs in four, R_g in sixteen). The direct DAC leg is a tee (100 kohm, a 29.3 kohm differential shunt, 100 kohm) with the same short-circuit current, which settles to 0.99997 of its step. loop_delay steps each leg at its real size and threshold, and the loop design takes a step response for each leg and the line delays of R_g and R_dac1.
     - ``make loop`` (run on the merged design while designing) gives a worst quantization-limited peak of 58.67 dB before and 58.77 dB after with the tt delays, and 53.99 dB before and 58.50 dB after with the ss_cold delays, over RC 1.012, 1.1 and 1.188, two tone bins and 12 amplitudes. The 60 dB design target is missed by 1.5 dB at RC 1.188, and R_g's line lag costs about 1 dB of it. loop_delay ran at all 46 crossings (Crossed corners, loop_delay). The model takes each leg from the ac run of the real loop filter with its distributed legs, fitted with a pole for each summer leg, a pole and a zero for each OTA and R_g as a line, within 1.4 to 2.5 % up to 40 MHz, and its SNDR row holds (DR1).
   * - DR21
     - serious
     - Calibration at ff, 1.62 V, 85 C with passives high ended at code 5 with the RC product 40.4 to 40.9 % high before trim, one step above the lowest code that cal_sar accepted (4). The kit's RC spread is lopsided about code 12.
     - The banks are drawn at 0.95 of the loop's nominal capacitance (1.14 pF and 0.38 pF per side), so calibration ends on code 12 or 13 at tt (30 samples of the mismatch sweeps), and cal_sar accepts codes 1 to 30. A stuck comparator still ends at 0 or 31 and raises cal_fail.
     - Calibration with 10 samples at ss, 1.62 V, 85 C, passives high ended on codes 6 and 7 (RC 42.9 to 43.4 % high before trim) and at ff, 1.98 V, -40 C, passives low on codes 23 and 24 (27.7 to 28.0 % low), with the calibrated RC within -3.7 to +2.2 % (``signoff sim`` of the crossed configuration while designing). The project rows dr21_code_hot_passives_high, dr21_rc_hot_passives_high, dr21_code_cold_passives_low and dr21_rc_cold_passives_low hold codes 4 to 27 and ±8 % there, and Icarus cases check the stuck comparator and the new window.
   * - DR20
     - moderate
     - The README claimed more than the files showed: no wire loads on the CMFB nodes, "no row" for loop_delay although dr14 uses it, a 1 mV step that was 1.26 mV, m copies still in bias.sp, and DR8's cap_bank figure with no recorded run.
     - The OTA is extracted now, so its CMFB nodes carry their drawn capacitance. loop_delay applies a true 1 mV at the comparator input. bias.sp uses single multi-finger devices. cap_bank prints its worst unit R C.
     - The README's results table names the run of each figure. The project row dr8_bank_switch_rc holds the worst unit R C under 0.02 T with 10 samples at every corner (283 ps worst over the crossings without mismatch, against 500 ps).
   * - DR22
     - moderate
     - The OTA1 offset reaches the output through 1 + R_in1/R_dac1 + R_in1/R_g, about 2.03, and the conversion rows run without mismatch, so no figure stated the modulator's offset (conversion at tt, vin 0, with three samples of another draw gave -0.46 to +0.085 %FS).
     - The datasheet states the input-referred offset with its sigma from conversion at vin 0 with mismatch samples. DC lies outside a low-IF receiver's channel, so no trim is added.
     - The reported project row dr22_offset runs conversion at tt, vin 0, with 5 samples, and doc/datasheet.py writes the mean, sigma and range into the datasheet's Offset section (mean -0.25 %FS, sigma 0.65 %FS, range -1.31 to +0.33 %FS, that is -2.0 mV, 5.2 mV and -10.5 to +2.6 mV at the input, the CI run of 1e1b4ea).
   * - DR23
     - moderate
     - The calibration holds only at the temperature where it ran: res_high_po's coefficient moves the RC product at a fixed code by about 6.6 % from -40 to 85 C.
     - The datasheet states the drift at a fixed code and the model's SNDR at the drifted RC products, with a rule for recalibration.
     - The reported rows dr23_rc_fixed_code (the calibration bench at tt, -40 and 85 C) and dr23_sndr_calibrated_other_end (the model_drift bench, the model at one end with the code that calibration set at the other). In the CI run of 6ddfe50 the RC at code 14 is +2.31 and +9.10 %, a drift of 0.053 % per kelvin, and the model gives 58.73 dB at 85 C (code 13 from -40 C) and 59.69 dB at -40 C (code 12 from 85 C). The datasheet's Temperature drift section gives the rule for recalibration, and notes that a part that ends on code 14 at -40 C reaches +9.10 % at 85 C.
   * - DR24
     - serious
     - int2's bank unit does not track int1's and the replica's over the MIM perimeter corners, so int2's calibrated RC can reach about ±9 %, and no row sees int2. The units are written as m copies that share one mismatch draw.
     - Every bank and the replica are built from one unit capacitor, and the calibration bench probes int2 too.
     - Every bank is built from one 1.51 um MIM unit, each unit its own instance (circuits/cap_bank.sp, rep_bank.sp), drawn in common centroid by layout/cap_bank.py and checked by signoff/cap_bank.toml (SIGNOFF PASS, step error 0.30 LSB worst). The calibration bench probes int2, and the project row dr24_int2_rc gives -3.04 to +4.24 % with 10 samples at the three corners in the CI run of 6ddfe50. R_2 is 0.983 of 180 k, because the drawn banks left int2's RC 1.7 % above int1's at tt (Design failures, Calibration path).
   * - DR25
     - serious
     - R_dac1 and R_2 are single kit resistors whose capacitance the kit lumps at the ends, so no run carries their line delay, and the model's fit cannot put a delay on the DAC path alone.
     - Both resistors are drawn in pieces as lines and measured by loop_delay, and the model's fit carries a delay on the DAC path.
     - R_dac1 is drawn in 8 pieces by layout/dac.py (signoff/dac.toml checks its DRC, LVS and extraction) and R_2 is written in 8 pieces in int2, and loop_delay prints r_dac1_delay_ns and r2_delay_ns (0.45 and 0.16 ns at tt, 0.50 and 0.21 ns at ss_cold). The model carries the DAC's current into int1 behind a lag tau_d of its own, read with k_v from int1's output, where the input and the DAC meet (0.57 ns at tt in the CI run of 6ddfe50, fit errors 1.9 to 2.6 % over its model runs, against 7.5 % at tt with the old tie). `make loop` with the drawn delays gives 59.13 and 59.01 dB, so the loop was not refitted, and the model's SNDR row gives 58.95 dB worst in the CI run of 6ddfe50, 0.05 dB short of the 59 dB aimed at.
   * - DR26
     - moderate
     - The layout's dummies were islands of their own, 0.6 um from the array, and ABBA with two-finger units put both ends of the input array on xm1 and of the cross array on xm9, so edge stress and poly density fell on one device of each pair.
     - layout/ota.py runs each matched group on one diffusion and ends it with a dummy finger at the array's own pitch, its gate on the rail and both contacts on the net it shares. The cross pair's units share no net, so gates held off (xm17) join them. The dummies and the separating gates are devices of circuits/ota.sp, so that LVS compares what is drawn.
     - signoff/ota.toml checks DRC in KLayout and Magic and LVS in netgen on the redrawn OTA (SIGNOFF PASS in the CI run of 1e1b4ea, 31,172 um²), the planted fault layout_input_finger still fails LVS, and doc/ota_layout.png is drawn again from it.
   * - DR27
     - serious
     - The OTA gain row held by 0.42 dB on CI's 10 samples, 6 of 100 samples at ff_hot fell under 40 dB, and 24 samples of another draw put one under, because G_neg compressed and the input device on the low output lost its drain-source voltage at the swing ends.
     - The OTA was redesigned from a written headroom and ratio budget at the extreme crossings (doc/ota.md). The cross pair moved to the NMOS side on its own sinks, with its source level referred to VSS by a replica on a resistor, so every device keeps at least 55 mV beyond saturation at ±0.3 V per side at the four hardest crossings.
     - ota_gain with CI's 10 samples (44.65 dB worst at ff_hot, sample 5, against 40.42 dB before, the CI run of 1e1b4ea). ``make mc`` with 100 samples at each locked corner (43.82 dB least at ff_hot, sample 25, and the mean less three sigma 43.7 dB or more at each corner, with G_net 1.41 uS least, doc/mc.md). The same 10 samples of seed 7 gave 44.22 dB worst on the schematic while designing.
   * - DR28
     - serious
     - The clean-clone .ci/run took 65.4 minutes on 8 cores and 422 CPU minutes on one machine, against 1,444 s reported from another. Both signoff runs took every core at once, so sixteen simulations shared eight cores.
     - The conversion run was profiled (doc/failures.md, Benches) and no solver setting cut it without moving its figures. ``make test`` now runs the drawn OTA's configuration on one core and the modulator's on the rest, which takes the per-run CPU of a conversion from 2.35 to 1.5 times its time alone in a test of 16 and 8 copies.
     - .ci/run timed by GNU time on clean clones with shared/ beside them and HOME empty, one after the other on the same 8-core machine: ce7cb48 took 1,979 s of wall time and 13,274 s of user and 72 s of system time (its nine conversions 396 to 613 s each), and 1e1b4ea 1,881 s, 10,651 s and 60 s (fourteen conversions, five of them the new offset row, 247 to 382 s each). That is 178.5 CPU minutes, under the 200 that the fix names, but 0.80 of ce7cb48 on the same machine, not the half that was aimed at. The 65.4 minutes and 25,330 s reported for ce7cb48 were not reproduced on this machine. The ratio stands open in signoff/pending as ci_cost_half.
   * - DR29
     - moderate
     - The datasheet's list of runs named a folder of the machine, and ctdsm/model.py and ctdsm/modelbench.py imported each other.
     - doc/datasheet.py names each run by the name it is given (commit and configuration) and never by its folder. The model's command has one entry point, ``python3 -m ctdsm.modelbench``, and the model imports no bench.
     - tests/test_datasheet.py checks that the results table names no folder, and tests/test_model.py that ctdsm/model.py imports no bench and has no entry point.
   * - DR32
     - moderate
     - One dfxbp's q and q_n drove the DAC, parting its two directions' charge edges by up to 41 ps with mismatch, and the model held one delay.
     - A flip-flop for each line. The model takes each direction's edge.
     - dr32_dac_skew, sndr_model, fault retime_single_flop.
