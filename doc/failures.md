# Design failures

Each entry is a failure met while designing, with its cause and the fix. The run or bench that showed it is named where there was one.

## Loop

- **Coefficient fit one clock off.** The first fit compared the sampled pulse response one edge early against L(z), so the direct DAC leg came out negative and far too large. The response is now compared from the first edge after the pulse starts, and a test checks the undelayed NRZ loop against (2z - 1)/(z - 1)^2.

- **Out-of-band gain at 1.5 and 4 missed the 60 dB design target.** `make loop` gave a worst quantization-limited peak of 56.5 dB (OBG 1.5) and 56.9 dB (OBG 4, at RC 1.012), because a low OBG gives too little in-band shaping and a high one overloads a one-bit loop at the slow end of the window. The NTF was set to OBG 2.8, which gave 59.8 to 60.7 dB over RC 1.012 to 1.188.
- **Summer pole slower than its 1 ns budget.** With the fitted legs (177.5 k, 150 k, 882 k) the loop_delay bench gives 1.48 ns at tt and 1.82 ns at ss_cold in the sign-off run. Lower legs would load both OTAs further, so the pole was taken into the coefficient fit at its measured tt value instead.

- **Direct DAC leg too slow at the sampling edge (DR19).** The 882 kohm leg, drawn as two halves, delivered 0.92 of its step at the sampling edge at tt and 0.82 at ss_cold once it was split into eight pieces as the distributed line it is (loop_delay, runs at tt and ss_cold while designing). The loop design with those responses gave 53.99 dB at ss_cold. The leg is now a tee (100 kohm, a 29.3 kohm differential shunt, 100 kohm) that passes the same short-circuit current and settles within 0.99997 of its step. `make loop` then gives 58.50 dB worst over RC 1.012 to 1.188 with the ss_cold delays.
- **A least-squares refit with R_g's line lag lost 1 dB.** Refitting the legs with every measured lag gave 157.2, 150 and 936 kohm and only 57.5 to 57.9 dB. Out-of-band gains of 2.4 to 3.2 gave 56.6 to 58.4 dB. The fit now treats R_g as a plain resistor, and only the simulation carries its lag. The 60 dB design target is missed by 1.5 dB at RC 1.188 after three recorded attempts (these two and the tee), and R_g's lag costs about 1 dB of it.
- **Comparator kickback in the leg measurement.** The comparator kicks its inputs by 6 to 9 mV when it latches and resets, so leg levels taken at the clock's 50 % point read gains of 0.408 and 0.425. Levels are taken as the clock rises through 20 %.

## OTA

- **Negative conductance collapsed over the swing.** With the cross-pair gates on the outputs, G_neg fell to zero at ±0.3 V per side: the device on the high output cut off at ss_cold and the one on the low output went into triode at ff_hot. The gates now see 0.3 of the output swing through res_high_po dividers referred to a replica level that puts the pair's sources 0.3 V under VDD.
- **Input pair gds too high at l = 0.5.** The pair alone gave about 18 uS, so G_pos reached 32 uS. The pair is now at l = 1.
- **Input-pair VGS of 0.5 V is not reachable at ss_cold.** The gm/ID tables give 0.64 V for the lvt pair at 2 uA/um (more with body effect), which left the tail at 0.146 V against its 0.15 V budget. The tail runs at 1.25 uA/um (gm/ID 18.6) so that it stays saturated near 0.1 V.
- **One R_deg cannot serve both OTAs.** G_pos is 25 uS for OTA1 and 17 uS for OTA2, so R_deg is an instance parameter (15.5 and 24 um of res_high_po).
- **Gain at ff_hot with mismatch was 38.0 dB.** The whole sign-off run gave 9 of 60 ota_dc values under 40 dB. Raising the tail to 180 uA did not help. The cause was mostly output common-mode error: devices written as m copies shared one mismatch draw, which overstated their current errors, and the CMFB had too small a share of the load to correct them. The devices are now single multi-finger instances, the CMFB mirror carries 40 uA of each load (4 times its diode), the fixed load is 6 uA, and the cross pair runs at 30 uA a side so that its negative conductance does not compress at the swing ends. The gate divider was trimmed to 0.304 of the swing to keep the ratio in 0.75 to 0.9. Five attempts were recorded; the kept one gives 40.31 dB worst at ff_hot (ota_dc, 10 samples) with the ratio at 0.7503 at ss_cold. The CMFB phase margin fell from 65 to 49 deg because the larger mirror lowers its pole.
- **Start-up with INT_RST released failed in an open loop.** Without the DAC the released loop filter integrated the bench's 12 mV offset and OTA2 overloaded at the resonator's ring (1.5 to 1.9 us). The modulator never runs open, so the released cases now close the loop through the comparator, the retiming flip-flop and the DAC, and settle within 0.35 us.
- **Start-up bench bias sources were shared.** Two bias blocks shared each 10 uA source, so each got about half its current. Every bias block has its own source now.

- **Gain collapsed hot at low supply (DR16).** The landed OTA gave 30.4 dB at ff, 1.62 V, 85 C with passives high, because the cross pair's gate level came from a replica tied to VDD, which left the device on the high output no source-drain voltage. Three redesigns were recorded, each in signoff sim runs of ota_dc at the 46 crossings: a servo that holds the pair's source common mode at 1.83 VCM with one r_deg for both OTAs (7.2 um) latched OTA2 at 11 crossings with resistors low or hot; the same at 10 um gave no latch but 37.4 dB (ff, 1.62 V, 85 C, passives low) and 37.97 dB at ff_hot with 10 samples; per-integrator trims on that servo design reached 39.7 dB at the worst crossing without mismatch and latched OTA2 at ss_cold in one sample of 10. The servo design made G_neg track the resistor corner while OTA2's positive conductance is mostly device gds, so the ratio spread 0.65 to 1.0 over the crossings. The kept OTA is the landed core with its sources brought out as ports (below), which holds the locked corners with mismatch, and the crossings stay open in signoff/pending with their figures.
- **Gain margin at ff_hot too thin for a long sweep.** The CI's 10 samples hold 40.42 dB at ff_hot, but 100 samples there put 6 under 40 dB (39.56 dB worst, Mismatch sweeps). The cause is the same compression of G_neg at the swing ends that DR16 leaves open (G_net rises from about 3.3 uS at balance to 8.8 uS at ±0.3 V per side at ff_hot). It is listed in signoff/pending.
- **One drawn cell could not take two degeneration values.** int1 and int2 passed rdl=15.5 and rdl=24 to the OTA, and a drawn, extracted cell has no parameters (ngspice stopped on 'Mismatch: 0 formal but 1 actual params'). The drawn r_deg is int2's (24 um), the pair's sources are the ports sx1 and sx2, and int1 adds a 47.4 um trim across them, which gives its 16.4 kohm.
- **False root in the ota_dc operating point.** With the DC servo unbounded, one mismatch sample at ss_cold settled with 3.3 V across OTA1's input pair and a negative gm, and printed a gain of -100 dB. The servo drive is clamped to ±50 mV.
- **Stale bench nets.** The servo nodes of ota_dc were named d1 and d2, the same nets as two bank code lines, so the bank code was set by the servo. The servo nodes are sv1 and sv2.

- **PMOS pair with its source level referred to VCM (DR16), the candidate that was not kept.** The cross pair's sources are held at about 1.72 VCM by a servo (a divider on the source common mode against VCM, driving the gate dividers' level), inside the window that 1.62 V leaves: 1.62 V less the high output (1.11 V) is 0.51 V, shared by the cross device on the high output, xm7 or xm8 on the rising source and twice the source swing (0.06 V). The tail went to 24 ib to raise gm. Sources straight to VDD through the degeneration were rejected by hand, because the pair's current then sets gm r_deg to at most gm/ID times VDD less the source level, about 3 at 1.62 V, and moves G_neg with the supply. The cuts below were ota_dc runs on the schematic without mismatch at ff_lv_hot_ph, fs_lv_hot_ph, ss_lv_cold_ph and ff_hv_hot_pl. The first (xm7 and xm8 at 0.25 uA/um and l=1, cross devices 60 um wide) gave 33.6, 36.1, 40.5 and 35.2 dB, because the fixed loads left the CMFB diode 70 % of its tail and the output common mode sat 76 mV low. With the loads rebalanced, the cross devices at 120 um and r_deg at 16 um it gave 38.9, 40.3, 43.9 and 41.0 dB. Doubling the cross current put the CMFB off centre again (output common mode 0.75 V) and gave 37.4, 40.0, 45.4 and 39.9 dB. A 0.2 divider with r_deg at 11 um, meant to cut the source swing and G_neg's share of the resistor corner, gave 39.6, 41.0, 44.0 and 41.6 dB, with OTA2's G_net down to 0.75 uS at ff_hv_hot_pl, because G_neg's spread from passives high to low was no smaller. The kept cut (xm7, xm8 and the fixed loads at l=2, cross devices 240 um wide, r_deg 22 um, 0.3 divider) gives 40.30, 41.83, 44.54 and 42.57 dB.
- **PMOS pair at ff, 1.62 V, 85 C.** That cut gives 40.30 dB at ff_lv_hot_ph against the 43 dB aim. At +0.3 V per side the cross device on the high output has 0.19 V across it (vdsat 0.12 V, gds 61 uS against 11 uS at balance), xm8 on the rising source 0.20 V (vdsat 0.12 V), and the input device on the low output 0.28 V, which nearly doubles its gds (15.5 to 27.4 uS in OTA1). OTA1's G_net rises from 5.7 uS at balance to 14.2 uS at the swing end (ota_dc on the schematic, with operating points at the end of the sweep).
- **PMOS pair start-up too slow at ss_cold with the bias late.** Its first cut settled in 1.245 us at ss_cold (startup on the schematic, references and IBIAS after VDD, INT_RST held), against 1 us, and in 0.35 to 0.91 us at tt, ff_hot, ff_lv_hot_ph and fs_lv_hot_ph. The PMOS bias node pb carries about 12 pF of mirror gates (xm3, xm4, xm7 and xm8 at l=2) and was pulled down by ib/2 alone, so it took about 1 us to settle once IBIAS arrived, and the source level servo rang against the moving current sources meanwhile. A larger servo capacitor (7.2 pF), a smaller one (0.2 pF) and a sense divider ten times lower gave 1.12 to 1.29 us. The diode now takes 4 ib at the same density and finger width, which leaves the operating point as it was (40.21 dB at ff_lv_hot_ph against 40.30 dB).
- **Choice between the two structures (DR16, DR27).** Both candidates were taken to ota_dc at the four hardest crossings, the locked corners with 10 samples of CI's draw and of seed 7, and the 46 crossings, on the schematic. The PMOS pair with its level servoed to VCM reached 40.21 dB at ff_lv_hot_ph and 42.10 dB worst at the locked corners with mismatch, with a servo loop, a 1.8 pF hold capacitor and about 0.5 mA for the modulator. The NMOS-side pair reached 41.06 dB at ff_lv_hot_ph and 44.22 dB worst at the locked corners with mismatch, with no loop and about 0.43 mA, so it was kept. Neither reached the 43 dB aimed at for the worst crossing, because in both the input device on the low output has about 0.25 to 0.3 V left at ff hot and its gds roughly doubles at the swing end, and G_neg follows the resistors while half of G_pos is device gds.
- **NMOS cross pair with its source level at 0.3 V.** The first cut of the cross pair on the NMOS side (sinks to VSS, sources set by a replica of the cross device standing on 100 kohm at 0.3 ib, OTA2 still at 6 uA) gave 33.7 dB at ff_lv_hot_ph, 39.6 dB at fs_lv_hot_ph, 51.2 dB at ss_lv_cold_ph and a latch at ff_hv_hot_pl (G_net -1.26 uS), in signoff sim runs of ota_dc on build/crossed/crossed.toml with the schematic and no mismatch. The level is I R, so it rose to 0.34 V with resistors high and hot and left the cross device on the low output 0.08 V of drain-source voltage at +0.3 V per side (gds 168 uS). It also scaled with each OTA's own ib, which put OTA2's sources 0.6 times as high. OTA2 now takes 10 uA from the bias block like OTA1, and the level was tried at 0.24 to 0.15 V in steps.
- **Output common mode pulled off by the fixed load's mirror.** With the cross current carried by the PMOS loads, the fixed part (70 uA) was drawn with 4 um fingers against the 2 um fingers of its diode and gave 56 uA at ff_lv_hot_ph. The CMFB could not make up the difference at its low transconductance, and the output common mode sat 54 mV under 0.8 V there. At 0.2 V of source level the four crossings gave 37.8, 42.9, 50.8 dB and a latch at ff_hv_hot_pl (-1.54 uS), same runs. The fixed loads now have 2 um fingers, which put ff_lv_hot_ph at 41.6 dB.
- **Input pair at l = 2.** An input pair of w = 80, l = 2 at the same current lowered G_pos by about 2 uS at every crossing, but the spread of G_net over the crossings stayed 3.6 uS and the rise at the swing ends stayed 4.2 uS at ff_lv_hot_ph (gm/gds at the low output, about 0.25 V of drain-source voltage at ff hot, is near 32 at both lengths). Without a new trim it latched at ff_hv_hot_pl (-0.64 uS) and ss_hv_hot_pl (-1.71 uS), so the pair stays at l = 1.
- **NMOS cross pair latched with mismatch at ss_hv_hot_pl.** With the sources at 0.18 V and the drawn r_deg at 24.6 um, the 46 crossings held without mismatch (41.6 dB worst at ff_lv_hot_ph, 0.25 uS at ss_hv_hot_pl), but 10 samples at ss_hv_hot_pl latched 4 (G_net -0.20 uS). The ratio G_neg/G_pos still spreads 0.74 to 0.99 over the crossings, because G_neg follows the resistors and about half of G_pos is device gds. r_deg and int1's trim were raised 3.5 %, which moves every crossing up by about 0.45 uS.
- **Cross-pair sinks out of headroom cold with resistors low.** At a source level of 0.15 V (with r_deg 25.5 um and int1's trim 79.7 um) the 46 crossings held without mismatch (41.7 dB worst at ff_lv_hot_ph, 0.72 uS worst), but 10 samples at ss_lv_cold_pl latched 5 (G_net -2.02 uS, ota_dc on build/crossed/crossed.toml, schematic). The level falls to 0.12 V there, and at +0.3 V per side the sink under the high output has 0.09 V left, so its gds rises to 54 uS and G_neg grows at that end of the swing. At 0.17 V two of 20 values still failed (-0.70 uS). At 0.19 V the same 10 samples hold (0.46 uS worst) and ff_lv_hot_ph gives 41.06 dB without mismatch, so the level is 0.19 V.

## Layout

- **Magic DRC on the first drawing.** LU.3 (p-diffusion more than 15 um from an n-tap), licon.9 with psdm.5a (gate contacts 0.19 um from p-diffusion) and met3.6 (one-via trunks) fired. Every row has its own tap strap, contacts are 0.235 um clear and trunks at least 0.8 um long.
- **Cuts off the 5 nm grid.** ct.1_b, ct.2, via.1a_b and mcon.2 fired with a resistor length that put cut centres off grid. Cut and via centres are snapped.
- **Per-finger extraction was too slow.** Magic writes a device for each finger, and one ota_dc run took 601 s against 96 s once the script joined parallel fingers into one device of summed width, as the schematic writes them. The kit's models scale threshold shift and mismatch with the instance's width, so joining also keeps the mismatch of the schematic.
- **Unbalanced outputs.** The outputs had 46.6 fF between them and 132 against 143 fF to ground. Rail tracks now run on both sides of each pair's tracks with equal lengths.

- **Dummies on shared diffusion failed LVS until the schematic held them.** Dummy fingers with both contacts on the net that they share and the gate on the rail, drawn at the ends of the input, CMFB, load and cross-pair arrays, gave LVS counts of 14 NMOS lvt against 9 (signoff run of signoff/ota.toml with --only drc,lvs on a scratch copy), because a device whose drain and source are one net is still a device when that net is not the rail. The landed dummies had every terminal on the rail and dropped out. The dummies and the off gates between the cross pair's units are now devices of circuits/ota.sp, and layout/ota.py takes each end's dummy from the schematic by net and shape.
- **Planted faults stopped applying after the redraw.** tests/faults/layout_input_finger.patch and tests/faults/ota_cross_pair.patch no longer applied (`git apply --check`) once layout/ota.py and circuits/ota.sp changed, and an unapplied fault cannot be caught. Both were made again from the new files, the layout fault on the first real finger of xm1 after its dummy, and each was built in a scratch copy (LVS failed with the layout fault, make gds passed with the cross-pair fault) before the CI run.

## Benches

- **The budget bench first read G_pos wrong.** Its first tables counted the cross devices' gds in the devices' part of G_pos, although the current through the degeneration that G_neg is measured from already holds it, and took one output only when the outputs are apart, so the resistors' part came out negative (-24 uS at +0.3 V per side at tt). The cross devices are now left out of that part and the two outputs averaged, and the resistors' part reads 12.4 uS at every point of OTA1 at tt, as a fixed resistive load should.
- **The calibration bench loaded the ladder with the OTA's output common mode.** With the NMOS-side OTA, `make mc`'s calibration sweep (30 samples at each locked corner, at 63c0ea5) missed the ±8 % row in 9 of 90 samples (-9.65 % worst at ff_hot, sample 21), with every calibrated RC 3 to 10 % low, although the conversion run at tt, whose path is the modulator's own, still calibrated to code 13. At tt, nominal, VTH read 904.3 mV at the first decision against 893.2 mV with the OTA before the redesign, and the search ended on code 12. The bench's eight 180 kohm next-stage loads and int1's R_g inputs ended on the ladder's vcm tap, so the new OTA's output common mode, about 25 mV over VCM, drove about 1 uA into the ladder and lifted VTH with it. In the modulator those loads end on int2's virtual grounds, the summer and int2's outputs, and no output current reaches the ladder. They now end on a bench source at 0.8 V, and the bench gives codes 13, 7 and 21 at tt, ss_cold and ff_hot (-0.28, -2.92 and +0.26 %), with VTH at 894.3 mV at tt.
- **ota_dc settled with the outputs near ground.** With the real next stages in the bench, the operating point found a solution with both outputs low. A .nodeset at the common mode starts it there.
- **False hysteresis in ota_dc.** reltol 1e-3 on the several uA through the forcing source read as up to 1 nA of hysteresis between the up and down sweeps, which the bench prints as a negative G_net. The deck runs at reltol 1e-5.
- **Trapezoidal ringing in the comparator latch at the usual truncation tolerance.** ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE devices are present, which doubled the conversion run's time points. With trtol back at 7 (`set xtrtol=7`) the run took half the time, but in the clean-clone CI run of 52969fb the conversion at tt, vin 0 stopped with DOUT between the rails at a sampling instant. A rerun of that deck with the latch nodes saved showed outp and outn alternating step to step around mid-rail for 8 ns with 0.5 to 1 ns steps, the point-to-point ringing of the trapezoidal rule on a regenerative node, so one decision came 10 ns after the clock edge. The deck now integrates with gear at trtol 7. That gave 35 to 43 thousand time points against 55 to 70 thousand, DOUT at a rail at every sampling instant of the nine runs, and figures within 0.07 %FS of the trapezoidal run at trtol 1 (equal at vin 0).
- **CI over 30 minutes once the model, its agreement, the logic and the flow were in.** The clean-clone .ci/run of 011cbb9 passed but took 2093 s on 8 cores (spec check of signoff/ctdsm.toml 1631 s, its faults 408 s), against 1550 s before. The model added 13 runs and the agreement three whole-modulator transients, and the faults ran the 12 runs of the net-conductance project row beside the start-up fault's three long runs. Each deck was then timed alone on one core from that run's folders: KLU took the conversion at tt, vin 0, from 359 to 232 s with the same bits, startup from 181 to 135 s and loop_delay from 132 to 115 s with the same figures, while ota_dc stopped with KLU (its .nodeset needs matrix elements that KLU cannot add), so it keeps the default solver. The calibration decks have XSPICE devices as the conversion deck has, and gear at trtol 7 took a run from 68 to 46 s with figures within 0.1 mV and 0.0001 %. A 1 ns step limit on top gave 36 s but moved vth_settle_mv by 0.2 mV, so the 0.25 ns limit stays. The cross-pair fault now aims at a one-run project row of the net conductance at ff_hot (DR17), where the fault reads -22 uS on OTA2.
- **The overload deck lost the loop filter after the merge.** The overload deck was written against ctdsm before the loop filter became a level of its own (circuits/loop_filter.sp), so after both were merged `make overload` stopped with an unknown subcircuit. The deck includes the level now, and a test checks that every deck that includes a level includes the levels below it first.
- **Comparison in a .control line read as a redirect.** `>` in a `let` of the conversion and start-up decks made ngspice stop with an ambiguous output redirect. The decks use `gt` and `lt`.
- **CI at 65 minutes and 422 CPU minutes (DR28).** The clean-clone .ci/run of ce7cb48 took 65.4 minutes on 8 cores with 25,330 s of user time, and each of its nine conversion runs took 690 to 1,210 s. The conversion deck of ce7cb48 was profiled at tt, vin 0, from its `signoff sim` folder run again by hand with `rusage all` and its time points written out. Alone on the machine it took 181 s (183.5 s of user time) with the landed figures (code 13, 0.0242 %FS), and three such runs at once, with two or three runs of other worktrees beside them, took 238 to 311 s. The run has 42,077 time points, of which 8,712 (21 %) failed the truncation test, and 191,677 Newton iterations (4.6 a point). Matrix loads take 120 s of the 181, KLU's factor 26 s, the solve 7 s and the truncation test 7 s. The record holds 81 accepted points a clock period: 26 within 1.2 ns of the rising edge (the clock source's breakpoints, then 30 to 50 ps steps through the StrongARM's regeneration and the SR latch), 45 between the falling edge and 14.5 ns (the comparator's reset, then 15 to 25 ps steps from 13.1 to 13.45 ns through the retiming flip-flop, the buf_8 drivers and the DAC inverters), and about ten elsewhere, where the step grows to 4 ns. The calibration, up to cal_done at 2.66 us (106 clocks), holds 28 % of the points at 87 a clock. cal_sar in d_cosim saw 827 clock and 440 DOUT events and changed its outputs about 40 times, so neither the logic nor the bridges' 100 ps edges sets the step, and the deck saves 12 vectors. The steps are set by the kit's logic cells and the comparators at the usual tolerances, and none of the settings below shortened the run without moving the figures.
- **Device bypass moved the comparators' decisions.** ngspice 45 leaves device bypass off. `option bypass=1` in the conversion deck cut the load time by a quarter at the same iteration count (215 against 260 s at tt, vin 0, three runs at once, and 157 to 252 s for the nine runs), but the bits moved. The nine runs with bypass (`signoff sim signoff/ctdsm.toml conversion --samples 0 -j 3`) gave 0.2907, 0.0363 and -0.1817 %FS at tt (vin -0.5, 0, +0.5) against the landed 0.3028, 0.0242 and -0.2301, 0.2665, 0.1090 and -0.1575 at ss_cold against 0.3513, 0.1332 and -0.2059, and 0.2180, 0.0121 and -0.2180 at ff_hot against 0.2544, 0.0363 and -0.2180, with the same codes (13, 7, 21), and the agreement at tt read 0.085 %FS. The ss_cold and ff_hot references are the landed deck run by hand from the same folders, and at ss_cold they repeat the CI run of 2ebc10d (0.351 and 0.133 %FS) rather than that of a2bcd09 (0.327 at vin -0.5). In the calibration deck at tt, sample 1, the fifth decision went the wrong way at a 3.5 mV margin, so the search ended on code 12 (-2.84 %) instead of 13 (+0.17 %). Bypass reuses a device's last evaluation while its terminal voltages move by less than the tolerances, which a latch resolving a few mV cannot afford, so it stays off in every deck.
- **Other solver settings of the conversion deck.** Each was run at tt, vin 0, three runs at once, against the unchanged deck (260 s). itl4 = 30 gave the same time points and iterations, so no point reached the limit of ten and the rejections come from the truncation test. abstol 1e-10 and `option newtrunc` saved nothing, and the first moved the error to 0.0363 %FS. reltol 2e-3 cut the points by a quarter (225 s) but moved the error from 0.0242 to 0.0969 %FS. A clock with raised-cosine edges in a B source, with the pulse's slope at mid-edge and no breakpoints, left DOUT between the rails at a sampling instant and ended on code 12.
- **KLU gave the calibration deck no steady gain.** With `option klu` the calibration deck kept every row figure at tt, ss_cold and ff_hot (samples 1 and 2, decision margins within 0.0001 mV), but beside the unchanged deck it took 41.0 against 47.3 s at tt, sample 1, and 45.5 against 42.9 s at ff_hot, sample 1, while the model's calibration path deck took 15.5 against 11.8 s. Both keep the default solver.
- **A longer step limit in loop_delay moved its delays.** The deck's `tran 5p 190n` gives no step limit, so ngspice holds every step at 5 ps. Beside the unchanged deck at tt (73 s), a 20 ps limit took 21 s and a 50 ps limit 10 s, but the 20 ps limit moved the comparator delay at 1 mV from 0.7343 to 0.7347 ns, the DAC delay from 0.7005 to 0.7040 ns, the leg delays by up to 1.4 ps and the comparator input capacitance from 6.113 to 6.064 fF, and the 50 ps limit moved the DAC delay by 29 ps. The three runs are 2 % of the estimate below, and the deck keeps its 5 ps steps for the loop design's delays.
- **Where CI's time goes.** One run of each bench on this machine, three at once with other worktrees' runs beside them, took: conversion 238 to 311 s at tt, 226 to 266 s at ss_cold and 236 to 269 s at ff_hot, agreement a conversion run and 18 s of block runs, startup 124 s, loop_delay 73 to 105 s, calibration 36 to 47 s at tt and 58 to 67 s at ss_cold and ff_hot, model 39 s (its calibration path 10 s, comparator 11 s, the model in Python about 14 s), ota_dc 25 to 38 s, psrr, cap_bank, ota_ac and cmfb 2 s or less, logic 9 s, and DRC with LVS of the OTA 12 s, with pytest at 41 s (wall times of the run folders, which equal the CPU time of one-thread runs). With CI's counts (9 conversion, 3 agreement, 38 calibration, 54 ota_dc with signoff/ota.toml and the fault, 6 startup with the fault, 14 model with the fault, 3 loop_delay, 66 short ac runs, the flow at about 150 s) this is about 9,000 CPU seconds, a third of the user time of the CI run of ce7cb48. The machine's own contention does not make up the rest: calibration copies at tt took 31 s alone and 36 to 39 s three at once with 7 of 8 cores busy. The nine conversions and three agreements are 34 % of the estimate, the calibrations 24 % and ota_dc 19 %, so even a conversion deck that cost nothing would not halve it.
- **KLU in ota_dc was slower without the node set it cannot take.** ota_dc runs six 61-point sweeps on Sparse 1.3, because KLU stops on its .nodeset ("doAnalyses: out of memory", at the operating point and again at every sweep when the operating point ran on Sparse first). The ff_hot run folder of the clean-clone CI run of 1e1b4ea, run again by hand alone with signoff's start-up file, took 8.0 s as it is, 42 s with KLU and no node set and 53 s on Sparse with no node set, with the same gain and G_net to 7 digits. The node set is what makes the run short, so the deck keeps it and Sparse.
- **Both signoff runs on every core.** `make test` started signoff/ctdsm.toml and signoff/ota.toml at once, each at its default of one simulation a core, so up to 16 simulations shared 8 cores. Eight copies of the conversion deck of ce7cb48 cut to its first 3 us (run by hand from one `signoff sim` folder) took 51 s alone, 75 to 82 s each eight at once, and 118 to 123 s of CPU each (238 to 243 s of wall) sixteen at once, so sixteen at once cost half as much CPU again as eight and took longer in all. The 690 to 1,210 s of CI's conversion runs fit that. The modulator's run now takes one core less than the machine has and the drawn OTA's run one core. The clean-clone .ci/run of 1e1b4ea then took 1,881 s of wall time on 8 cores with 10,651 s of user and 60 s of system time, and its 14 conversion runs (nine rows, five offset samples) took 247 to 382 s each. The clean-clone .ci/run of ce7cb48, run right after it on the same machine in the same way, took 1,979 s with 13,274 s of user and 72 s of system time, and its nine conversion runs 396 to 613 s each. So the change of cores took a conversion run from about 500 to 300 s, but the whole run only to 0.80 of ce7cb48's CPU (10,711 against 13,346 s), because the other benches cost about the same and the offset row added five conversion runs. The 25,330 s reported for ce7cb48 from another machine of this kind were not reproduced here, and CI was not halved.

- **CI past 40 minutes with the drawn cells.** The clean-clone .ci/run of 6ddfe50 passed (signoff/ctdsm.toml and every drawn cell's configuration but the comparator's SIGNOFF PASS) but took 2,563 s of wall time on 8 cores and 14,602 s of user and 79 s of system time, against 1,881 s and 10,711 s for 1e1b4ea on the same machine. Summed over their run folders, the 40 calibration runs took 3,957 s against 1,949 s, loop_delay 642 against 244 s, conversion 4,706 against 4,207 s, and the start-up fault's three runs one after another set the faults' 606 s. Each bank unit is its own MIM instance, 448 of them in the calibration deck, so the parallel units of each bit were joined into one instance with m and mult of their count, which the kit's MIM model takes as the sum of independent draws. The calibration deck at tt and at -40 and 85 C gave the same figures to nine digits, and the runs took 238 and 122 s against 132 and 250 s for the unjoined extraction, two at once, so the units are not what costs the time and the extraction keeps one device a unit. The cost stands open in signoff/pending as ci_cost_drawn.
- **The spectrum deck's 5 ns step raised the in-band floor at ss_cold.** With the conversion deck's `tran 0.25n ... 0 5n`, the first full spectrum run at ss_cold (-3.59 dBFS on bin 5, `make spectrum` at 458a343) gave 48.76 dB SNDR, -56.92 dBc HD2 and -57.35 dBc HD3. Its in-band spectrum was flat at about -64 dBc a bin from bin 3 to the band edge, where the run at tt fell to -87 dBc a bin at the low end as the noise transfer function expects, and gave 56.83 dB. The floor was not the DAC's transition density, whose in-band spectrum accounted for 2 % of the in-band power in a least-squares fit. With the longest step at 1, 0.5 and 0.25 ns the same input at ss_cold gave 60.23, 59.02 and 61.60 dB (HD2 -68.63, -70.34 and -72.07 dBc) in 795, 883 and 1,185 s against 773 s, and the in-band spectrum followed the noise shaping again. The deck now steps at 0.5 ns at most (its parameter max_step). The conversion and overload decks keep their 5 ns, and their figures were not run again with a shorter step.

## Comparators

- **Loop comparator missed decisions at 1 mV.** The NAND latch loaded the StrongARM outputs by an amount that depended on the previous decision, which gave hysteresis. An inverter pair now sits on each side between the StrongARM and the latch.
- **cal_comparator flipped early.** Its slow, large input pair let both StrongARM outputs fall together, so both latch inputs asserted and q glitched each cycle. The first inverter now has a low trip point (PMOS l = 0.42, NMOS l = 1), and q is read on the falling edge, as cal_sar reads it.
- **ngspice stopped on a kit model bin.** nfet_01v8 at w = 4, l = 1, nf = 2 falls in a bin with a negative Dsub, which is fatal. The device uses 4 um fingers (w = 8, nf = 2).
- **cal_comparator offset too large.** A w = 16, l = 2 pair gave about 1.3 mV sigma over four samples. The pair is now w = 32, l = 2 with larger latch devices (about 0.8 mV over four samples).
- **Drawn comparator: via pads too close on short gates.** The first drawing fired m1.2 and m2.2 in KLayout and met1.2 and met2.2 in Magic (signoff run of signoff/comparator.toml with --only drc,lvs,pex), because at the 0.44 um contact pitch of a 0.15 um gate two via pads on one track stand 0.12 um apart. layout/comparator.py joins such pads on m1 and m2. The lone 0.15 um gates also get a contact head of their own (poly 0.27 um, li 0.33 um, npc 0.37 um wide), since the OTA's gate bars are as wide as a gate of 0.5 um or more.
- **Drawn comparator: columns shorted at the gap.** With the buffers and the latch in a column of their own, tracks of both columns at one height met in the gap between them. LVS shorted outp to outn, and via2.1a_b and nwell.2a fired (the same run). Each column now keeps its own tracks and trunks, the nets of both columns are joined on m4, and the gap holds the n-wells 1.27 um apart. A via1 pad beside a via2 pad on one track then left an m2 notch (m2.2), which is filled.
- **Comparator bench ran its search source to 10^5 V.** The offset search integrates a current into a capacitor with a 1 Tohm leak, and in the operating point the capacitor is open, so the search current flowed into the leak (signoff sim of the comparator bench at tt). The current is now zero until 1 ns.
- **Drawn comparator offset by its wiring.** The two-column drawing gave a systematic offset of 7.67 mV at tt, 5.45 mV at ss_cold and 9.35 mV at ff_hot (signoff sim of the comparator bench with --samples 0), and loop_delay's 1 mV decisions found no edge, so dr14 was not measured. mos_row stacks the n half of every pair one track pitch further from its devices than the p half, so xn carried 1.7 fF and outn 2.2 fF more than their partners. layout/comparator.py now ranks the nets' names before mos_row stacks them and chooses in each row which half lies nearer. Of the choices whose extractions balanced the halves best, the one kept gives -0.07 mV at tt, 0.58 mV at ss_cold and -1.39 mV at ff_hot in the sign-off run, and loop_delay's 1 mV decision takes 2.08 ns at tt.
- **Drawn comparator wiring far above its estimates.** The first extraction put 26 fF on xn, 43 fF on outn and 24 to 31 fF on each buffer and latch node, against 0.5 to 1 fF in the old estimates, because every net ran on m2 tracks to trunks beside the cell across nine rows. The trunks now stand over the devices, the first inverters sit with the StrongARM and the rest in a column of their own, and the rows carry no rail tracks between the halves of a pair, which halves their depth. xn is now 10.2 fF, outn 15.5 fF and the buffer and latch nodes 12 to 19 fF. The decision at 1 mV still takes 4.41 ns at ss_cold against 2.5 ns (1.76 ns on the schematic without wiring), and this is open.
- **Planted comparator fault broke DRC instead of crossing the input.** Its first form dropped the via2 of the inp gate track on the inn trunk. Once the trunks stood over the devices, the inn trunk no longer reached that track, so the via was left alone on m3 (m3.2 and m3.6) and the inp gates floated instead of joining inn (signoff run of a scratch configuration on the patched layout with --only drc,lvs). The fault now exchanges the labels of the two input trunks, which leaves every wire as drawn and fails LVS alone.
- **Drawn comparator shorted bn to vss at other sizes.** With the latch and buffers at twice their widths, the script set the m4 straps of bn and vss 0.3 um apart, and LVS found bn on vss (signoff sim of the comparator bench on a scratch configuration, which checks the extraction against the schematic). Each strap is now placed at least 1 um from the straps already drawn.

## DAC

- **Gate contacts and pads of the short NMOS drivers failed DRC.** The first drawing of the DAC gave 12 DRC items (KLayout npc.1, li.1, li.6, ct.4, m1.2 and m2.2, Magic li.5, licon.1, licon.8, met1.2 and met2.2) in `signoff run signoff/dac.toml --only drc,lvs,pex`. The drivers' NMOS are l=0.15, and the row drawer of the OTA's script draws a gate contact bar as wide as the gates it joins, which over a lone finger (an end dummy, xmn3, xmn4) leaves no room for a licon and its poly, li and npc enclosures. The two contacts of such a finger on one net also land on one track 0.44 um apart, so their via pads stand 0.12 um apart on m1 and m2. layout/dac.py widens each lone short gate's bar to 0.27 um of poly with li and npc around its contact, and joins pads of one net that sit closer than the metal spacing. The same run then passed DRC and LVS.
- **The level row read 199.9 % on the first bench.** benches/dac.sp took a high d to put dacp on VREFP, but each driver is an inverter, so a high d puts dacp on VREFN (first `signoff run signoff/dac.toml`, 10 samples at tt). The bench now compares each level with the reference of its own sign, and reads 0.124 to 0.134 % over the three corners with mismatch.
- **Drawn wiring slowed the DAC edges by 0.14 ns.** With the first extracted DAC in the modulator's benches, loop_delay at tt gave dac_delay_ns 0.8385 against 0.7005 with the schematic's wire loads, and dac_skew_ns 0.284 against 0.228. The extraction put 37 and 42 fF on d and db against 3 fF estimates, 15.9 fF of it between d and db, which switch in opposite directions, so it counts twice at every edge. The drivers of both sides were interleaved in one row, and the row drawer runs the gate tracks of d and db side by side, since only nets named as a pair (p and n, 1 and 2) get a rail track between them. Each driver row now holds the devices of one gate net (xmn1 with xmn3, xmn2 with xmn4, and the same for the PMOS), which leaves 1.7 fF between d and db and 24 fF on each, and the same bench gives dac_delay_ns 0.7555 and dac_skew_ns 0.246.
- **The model's fit error rose from 1.9 to 7.5 % with the R_dac1 line in (DR25).** The model at tt gave fit_error_pct 1.88 with the schematic DAC, 7.40 with the first drawn DAC and R_2 as one resistor, 7.50 with both lines in pieces and 7.48 with the redrawn driver rows, while sndr_peak_db went from 59.31 to 58.75, 59.21 and 59.00 dB. The fit takes k_v as a fixed ratio of k_u read off int1's flat band, so a delay on the DAC path alone shows up as misfit. Over the locked row's 4 samples at the three corners the fit error runs from 6.1 to 8.9 % against 1.6 to 2.5 %, and the worst SNDR is 58.95 dB against 58.69 dB before (signoff sim of model with --samples 4). The model is unchanged, and its fit stays open in signoff/pending.
- **The DAC's two directions carried unequal charge.** The retiming took both data lines from one dfxbp_1, q and q_n, which take different paths inside the cell. The dac_edges bench (the charge edge of each direction from the drivers' differential output over each period) put a change to a zero 21 ps before a change to a one at ss_cold with nominal devices, and -41 to +32 ps apart with mismatch at tt. Each transition then adds the same charge error, and the transitions' density follows the input, so the error lands in band. The model had taken one DAC delay, the median of both directions' zero crossings, and saw none of it. With each direction at its own charge edge, the model's sndr_model row read 57.84 dB at tt sample 4 (-41 ps). Each line now has a flip-flop (dfxtp_1) and buf_8 of its own (circuits/retime.sp). The nominal difference fell to -2.0 to +4.7 ps over the 46 crossings (`python3 -m ctdsm.crossed --benches dac_edges`), the spread with mismatch to -23.7 to +16.5 ps at ss_cold, and the model's worst rose to 58.50 dB (tt sample 4). A full-circuit DC run at ss_cold (vin 0, 0.1 ns step limit, a copy of the conversion deck with the driver nodes saved) agreed with the bench before the change, -9 ps, and the same run with the references through 100 ohm and the supply through 0.5 ohm gave -17 ps. A report of 65 ps in the other direction at ss_cold, with 55.4 to 57.0 dB SNDR on transistors, was not reproduced. The spectrum bench (-3.59 dBFS on bin 5, one record of 2048 bits) read 59.02 to 61.60 dB at ss_cold on the retiming of one flip-flop with steps of 0.25 to 1 ns, and 59.15 and 60.57 dB with 0.1 and 0.05 ns (copies of the deck), with HD2 -68.6 to -73.3 dBc. On the mended retiming it reads 58.31 dB at ss_cold and 59.90 dB at tt, HD2 -74.2 and -74.9 dBc.
- **Flip-flops on both latch outputs set both DAC lines alike.** The first mended retiming fed the second flip-flop from the comparator's qb. The spectrum bench at tt then read 30.1 and 30.9 dB (HD2 -35 and -39 dBc) in two runs, against 60.8 dB at ss_cold. A slow decision can leave the NAND latch's q and qb both high until the comparator resets, which the one flip-flop on q never saw. In a run of the same deck with the retiming nodes saved it happened once in 200 clocks, q rising 4.4 ns after the clock edge and qb staying high, so both lines were high for a period and the DAC gave no differential level. The second flip-flop now takes q through an inverter, and the same bench at tt reads 59.9 dB.
- **Larger retiming cells did not narrow the spread.** With mismatch the remaining difference comes in about equal parts from the flip-flops, the buffers and the drivers (decomposed from the edges of each stage in 10 samples at ss_cold). buf_16 in place of buf_8 left it at a sigma of 11.8 ps, clkbuf_16 gave 17.8 ps and dfxtp_4 with buf_16 27.3 ps, against 11.8 ps for the landed cells (dac_edges, 10 samples at ss_cold each, with the flip-flops on q and qb). The landed cells were kept. With the second flip-flop on q through an inverter, 10 samples of seed 7 gave a sigma of 17.6 ps at ss_cold and -41.9 ps at sample 70007, outside the ±30 ps of dr32_dac_skew, which CI's draw meets at -23.7 ps.

## Calibration path

- **Comparator kickback mistrimmed RC by 26 % at tt.** About 45 mV of kickback on the 1.3 pF replica against a 7.2 pF VTH decoupling capacitor made wrong decisions with the replica 15 to 40 mV above VTH (code 6). The VTH decoupling capacitor was removed and VTH is loaded by an idle cal_replica instead, so the kickback is common to both comparator inputs. VTH now moves by 76 to 92 mV at the decision (calibration runs of the sign-off run), which is outside the 0.5 mV kickback budget but common-mode.
- **The replica's own node load made it 17 % slow.** About 190 fF of resistor and comparator capacitance sat on the replica node, and the error changed with code. The replica's fixed part was cut from 31 to 21 units to cancel it.
- **A bare bank copy on VTH unbalanced the kickback again.** Once only the replica's fixed part was trimmed, decisions went wrong with the replica 5.5 mV above VTH (-8.9 % at tt). The idle load on VTH is now a whole cal_replica.
- **Replica unit at the old size.** A 3.9 um unit side left over from an earlier half-LSB unit ended the trim at code 4 (-35 %). The unit is now cnom/62.
- **Bank parameters lost in the netlist.** Parameters declared inside cap_bank became undefined once the cell was written out twice (listed, and inside cal_replica). The expressions are written into each device line.
- **MIM side off by a factor of 10^6.** The capacitor's w is already in um. Fixed.

- **Calibration one code from cal_fail at the hot end (DR21).** At ff, 1.62 V, 85 C with passives high the landed calibration ended at code 5 with the RC product 40.4 to 40.9 % high before trim, and cal_sar accepted codes 4 to 27 only. Over the 46 crossings the kit's spread before trim runs from -28.5 % to +47.1 % at code 14, which no placement of a 4 to 27 window holds with three codes to spare. The banks are drawn at 0.95 of the loop's nominal capacitance and cal_sar accepts codes 1 to 30, since a stuck comparator still ends at 0 or 31. Every crossing now ends on codes 6 to 25 (make crossed), and 10 samples at both ends stay on codes 6 and 7 and 23 and 24.

- **Notches and small pads on the first bank drawing.** The first DRC of the drawn banks (`signoff run signoff/cap_bank.toml --only drc,lvs,pex`) gave m3.6 on every via stack from a strip to its track, whose m3 was 0.4 um square, and m2.2 where a strip's via2 pad sat 0.045 um from a switch contact's via1 pad on the same track. The stacks have 0.5 um of m3, and pads closer than 0.7 um on one track are joined.
- **The drawn wiring moved the trim from code 13 to code 9.** With 31 fixed int2 units in cap_bank and 63 in rep_bank, calibration at tt on the extracted banks ended at code 9 with -4.6 % after trim and +18.9 % before (signoff sim of calibration at tt). The extraction adds about 37 fF to each cap_bank at code 0 (the top-plate strips over the bottom-plate sheet and the off switches' drain-source wiring) and about 0.3 fF to each unit, and about 205 fF to the replica node at code 12, 47 fF of it the sheet's capacitance to the substrate. The fixed parts were cut to 22 units (cap_bank) and 31 units (rep_bank), which puts int1's capacitance at code 13 and the replica's at code 12 within 1.1 % of the landed values. The trim landed on code 13 again, with -0.75 % after trim and +4.22 % before (landed 0.26 % and 4.51 %). With the shields and the partial columns of the next case it lands on code 13 with +0.90 % after trim and +6.06 % before.
- **A slotted bottom plate saved nothing.** Cutting the m3 sheet under each strip between units left the open bank's capacitance at 226.7 fF (226.65 fF before), and Magic then read the sheet's pieces as unrelated metal3 beside each capacitor (capm.11). The sheet is whole again.
- **The two smallest bits were heavy by 0.1 LSB each.** With 22 fixed units the extracted bank's largest step error was 0.38 LSB at tt and 0.48 LSB at ff_hot against the row's 0.5 (signoff run of signoff/cap_bank.toml, 10 samples a corner). An m4 shield on the bottom plate between columns, which turns the 1 fF between neighbouring columns' strips into capacitance to the bottom plate, left it at 0.38 LSB at tt, with every odd step about 1.1 LSB and the step from code 23 to 24 at 0.62 LSB (signoff sim of cap_bank at tt, steps printed from its run.sp). Partial columns were point reflections of each other, so the strip of every second one ran over dummies, whose plates are the bottom plate, and the LSB and the next bit, which sit only in partial columns, took about 2 strip cells of parasitic a unit against 1.2 for the others. Partial columns now keep their units at the exit edge in both columns of a pair, which moves the centroid of those bits along the columns by up to 2 pitches and keeps it on the array's axis. The largest step error is 0.22 LSB at tt and 0.27 LSB at ff_hot. What remains is mostly the step from code 23 to 24 (0.78 LSB at tt), where the MSB's and the next bit's switches and tracks couple by 4.6 fF.
- **Fewer fixed units made the bank's step coarser.** Cutting the fixed part to 22 units brought the trim back to code 13, but the extracted unit was 6.74 fF against 6.13 fF, so the step at code 8 grew from 5.5 % to 6.2 % of the total and the code range from 50 to 200 % of nominal to 43 to 208 % (signoff sim of cap_bank at tt, 20.2 fF a step). That widens the half step that the calibration budget of DR9 carries, and four samples at ss_cold gave -4.16 % on one of them at code 7 (signoff sim of calibration at ss_cold with 4 samples). The unit side is now 1.51 um, whose 5.51 fF and 0.62 fF of own wiring make 6.13 fF, and the fixed parts are 28 units (cap_bank) and 45 units (rep_bank). The step is 18.38 fF, the span 4.04 and int1's capacitance at code 13 within 0.4 % of the landed bank, and calibration at tt lands on code 13 with +0.70 % after trim and +5.43 % before.
- **The code sweep lost its vectors.** The first cap_bank bench stopped with "no assignment found", because a `let` vector belongs to the plot of the analysis before it and every ac run starts a new plot. The codes' capacitances are kept in the operating point's plot (op1), which each step selects again before it writes.
- **The bank's row ran at typical only.** A row with samples and no corners runs its samples at the typical corner, and the first full run of signoff/cap_bank.toml said that no run had set the capacitor corner. The row names its three corners, and its worst value moved from 0.39 LSB at tt to 0.48 LSB at ff_hot on that drawing.
- **int2's RC drifted from int1's with the drawn banks, and the model's SNDR fell at ff_hot.** With every bank drawn from one unit and extracted, the calibration bench put int2's RC 1.7 % above int1's at tt, 2 % below at ss_cold and 4 % above at ff_hot (int2 +5.7 % against 1.1 times nominal there), because R_2 (w = 0.35) and R_in1 (w = 1.41) no longer share a corner behaviour with the capacitors' perimeter term to hide it. The model row with 4 samples at the three corners gave 58.30 dB at ff_hot sample 4 (`signoff sim signoff/ctdsm.toml model --corner tt,ss_cold,ff_hot --samples 4`, comparator, dac and banks extracted). R_2 is now 0.983 of 180 k, which puts int2 on int1 at tt (+0.05 against +0.07 % at 85 C, +2.35 against +2.32 % at -40 C), -2.9 % at ss_cold and +3.9 % at ff_hot (calibration, nominal), and the same model runs gave 59.09 dB worst at ss_cold and ff_hot.

## Crossed corners

- **Project rows multiplied the crossings.** The first crossed configuration included signoff/ctdsm.toml whole, so rows with their own `at` supply and temperature ran at every crossing instead of the crossing itself, and with `--samples 0` the plain crossing did not run at all. The crossed configuration now carries the library, cells and benches with the locked rows alone.
- **signoff's summary line stops after 30 figures.** The crossed tables read each run's log instead.

## Model

- **One pole for each OTA left the model 15 % off its block run.** The first fit of the state equations to the loop filter's ac run (tt, code 13) followed the comparator input within 2 % below 1 MHz but missed int1's output by 5 to 9 % from 1 to 20 MHz, and read int1's dc gain as 31 dB. A single-stage OTA driving a capacitor has a feedthrough zero beside its loaded pole, so each integrator output now carries a pole and a zero. The fit then follows int1's output and the comparator input within 6 % up to 40 MHz and within 0.3 % below 1 MHz.
- **int1's leak and r_g's lag traded against each other.** With both free, the fit put int1's leak near zero and r_g's lag at 2.4 ns, because both set the resonator's damping and nothing else in the loop's response. int1 alone, with its resonator input at the common mode, is now in the same ac run and gives its leak (41.7 dB of dc gain at tt), and the loop is fitted twice: first with both free, then with int1's own leak and the lag moved to keep the damping (30.7 ns at tt).
- **The fit wandered off from a poor start.** A hand-written Levenberg-Marquardt fit from the shape-based start ended with an 18 ps OTA pole and a 5.5 ns zero, 84 % off the run, and with a factor-of-50 bound on each value it still left some samples 16 % off (ff_hot sample 1, signoff sim of the model at ss_cold and ff_hot). The fit is now SciPy's bounded least squares in the logarithms of the values, with physical bounds on every time constant, and the two-stage fit above starts the second stage from the first. The same runs then fit within 1.4 to 2.3 %, and a fit worse than 10 % up to 40 MHz stops the bench.
- **The input and the dac were fitted apart.** k_u and k_v came out 3 % apart, which would move the model's mean code by 0.9 %FS at 0.3 of full scale. Both reach int1 at one node, so their ratio is taken from the run (flat at 1.0037 from 100 kHz to 10 MHz at tt) and only k_u is fitted. The band below 1 MHz also weighs three times as much, since it carries the dc balance.
- **The loop filter deck lost its own figures.** Its first run printed no DAC levels, because a `let` vector belongs to the plot of the analysis before it and the second operating point made a new current plot, and it wrote no noise, because `setplot noise1` named a plot that ngspice had numbered after the ac runs. Each level is printed right after its own operating point, and the noise spectrum is taken with `setplot previous` from the integrated-noise plot that the analysis leaves current.
- **A complex column read as two real ones.** wrdata writes a complex vector as a real and an imaginary column under the same name, so a file of one complex vector has the width of one with two real vectors, and a test of the table reader passed the wrong count unnoticed. The reader now takes a file as complex only where the names come in equal pairs.
- **The agreement printed a signed difference against a lone maximum.** The first agreement run printed -0.012 %FS for a row that bounds the difference by 1 %FS from above only, so a large negative difference would have passed. code_diff_pct is now the size of the difference, and its sign is printed as code_diff_signed_pct.
- **The calibration bench was most of the model's time.** The model's first runs took the code from the calibration bench, whose two int1 step probes made it 73 s of a 90 s run, so the model runs the calibration path alone (benches/model_calibration.sp, 22 s with gear against 46 s for the bench) and takes int1's real rc at that code from the loop filter's ac run. A review of the change put the model back on the bench itself to drop the second deck, and the clean-clone .ci/run of 285fbe1 then took 1892 s, over the 30 minutes (the same work had taken 1606 s at 2ebc10d, and most of the difference was the machine, with every bench slower). The separate path deck was kept for the 13 model runs' 24 s each, and both decks share the circuit files.

- **A free DAC lag in the loop fit took up another path's error.** The first fit with a DAC-path lag left k_v and tau_d free among the other loop fields. On the lumped schematic at tt it found tau_d 0.63 ns and tau1 0.74 ns, lowered the weighted misfit from 0.265 to 0.208 by bettering int2's output, and raised the fit error to int1's output and the comparator input from 1.9 to 8.2 %, near the 10 % limit (the model at tt, `signoff sim` into build/model_taud). k_v and tau_d are now read from int1's output, where the input and the DAC meet, so that the lag is that of the DAC path alone: on the lumped schematic it reads a 13 ps lead and is held at none (fit error 1.88 %), and with R_dac1 a line it reads 0.57 ns (fit error 1.96 %).

## Logic

- **Icarus case statements on strings.** A `case` on the testbench's case names stopped vvp with "%cmp/u operand width mismatch". The names are compared with if and else.
- **One seed for every random run.** `$random(seed)` inside an automatic task did not write the seed back, so every random DOUT run had the same length (285 overload pulses where about 87 were expected). The seed lives at module scope and the lengths come from `$dist_uniform`.
- **Unbounded wait under the planted fault.** The random-runs case waited for its bit queue to empty, which never happens after cal_fail, so the polarity fault's run took 91 s. It waits a counted number of clocks, and the watchdog stops the bench after 1,000,000 clocks.
- **The behavioural loop of the stopped-clock case recovered by itself.** A clipped second-order loop with rails at realistic multiples of its swing came back within about 30 bits after a 10-clock stop, with runs of 8 to 15 equal bits, so the detector never fired. The bench's loop has wide rails (8 and 32 against swings of 1.5 and 3) so that it winds up, and at 0 FS, where the wind-up gives only 15 equal bits, the case is judged on conversion alone.

- **Unknown outputs in the reset test.** rst_n starting at 0 at time zero gives no falling edge, so the outputs stayed unknown until the first clock. The testbench now drives rst_n from x to 0.
- **vlnggen named the library after nothing.** Given only .sv sources, it wrote `.so`. The make rule links the wrapper in as `cal_sar.v`.

## Flow

- **The router stuck on four spacing markers.** With the default 1 um core margin the power grid's last met4 stripe sat at the core's edge, and its via stack left four met3 spacing markers against the side pins int_rst and code[3] that no iteration cleared (each later iteration about 40 s, of a limit of 64; the run was stopped after 19). The pins are now on met2 at the top and bottom edges (below), and the router stops after 20 iterations, so a route that does not converge ends in counted violations.
- **Minimum-area markers on side pins.** With a 4 um margin the route was clean, but the kit's KLayout deck found four m3.6 (met3 minimum area) markers on the router's met3 pads at the side pins. With every pin on met2 at the top and bottom edges and the default margin, both the router's report and the deck are clean.
- **OpenSTA's report_units takes no redirect.** `report_units > file` stopped with STA-0564. The timing script writes its reports through sta::redirect_file_begin.
