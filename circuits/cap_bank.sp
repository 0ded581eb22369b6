.subckt cap_bank a b d0 d1 d2 d3 d4 vss

* one unit, int2's cnom/62 at 0.38 pF, is the only capacitor of every bank, so int1's and the
* replica's units (three of these) have the same perimeter share and each its own mismatch draw.
* its 1.51 um side gives 5.51 fF at tt, and the extraction adds 0.62 fF of its own strip and shield,
* which makes the 6.13 fF unit and keeps the step of the landed bank

* fixed part, 28 units. half of nominal is 31, and the drawn bank's fixed wiring (16 fF at code 0 in the
* extraction, the top-plate strips and the off switches' drain-source wiring) stands in for the other 3
xcf_1 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51  $ 6.13 fF with its wiring
xcf_2 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_3 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_4 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_5 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_6 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_7 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_8 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_9 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_10 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_11 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_12 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_13 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_14 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_15 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_16 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_17 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_18 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_19 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_20 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_21 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_22 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_23 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_24 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_25 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_26 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_27 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_28 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51

* binary units, top plate on the switch side
xc0_1 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51  $ 1 lsb, 3 units
xc0_2 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc0_3 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_1 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51  $ 2 lsb
xc1_2 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_3 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_4 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_5 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_6 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_1 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51  $ 4 lsb
xc2_2 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_3 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_4 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_5 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_6 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_7 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_8 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_9 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_10 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_11 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_12 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_1 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51  $ 8 lsb
xc3_2 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_3 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_4 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_5 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_6 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_7 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_8 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_9 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_10 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_11 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_12 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_13 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_14 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_15 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_16 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_17 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_18 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_19 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_20 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_21 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_22 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_23 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_24 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_1 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51  $ 16 lsb, msb
xc4_2 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_3 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_4 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_5 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_6 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_7 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_8 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_9 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_10 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_11 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_12 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_13 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_14 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_15 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_16 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_17 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_18 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_19 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_20 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_21 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_22 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_23 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_24 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_25 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_26 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_27 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_28 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_29 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_30 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_31 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_32 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_33 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_34 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_35 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_36 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_37 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_38 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_39 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_40 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_41 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_42 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_43 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_44 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_45 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_46 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_47 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_48 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51

* ring and array fill, shorted on the bottom plate, so m carries no matched device here
xd b b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51 m=86

* switches at the virtual ground
* one 1.11 um finger per lsb keeps r times c equal across the bits. with 0.82 V of gate drive at ss_cold
* the margin is kept for vth mismatch, and l=0.35 has the lowest r per um there
xm0 a d0 n0 vss sky130_fd_pr__nfet_01v8_lvt w=1.11 l=0.35 nf=1 ad=0.3219 as=0.3219 pd=2.8 ps=2.8  $ 11 k at ss_cold against 18.4 fF, int1's 3.7 k against 55 fF
xm1 a d1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=2.22 l=0.35 nf=2 ad=0.3219 as=0.6438 pd=2.8 ps=5.6
xm2 a d2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=4.44 l=0.35 nf=4 ad=0.6438 as=0.9657 pd=5.6 ps=8.4
xm3 a d3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=8.88 l=0.35 nf=8 ad=1.288 as=1.61 pd=11.2 ps=14
xm4 a d4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=17.76 l=0.35 nf=16 ad=2.575 as=2.897 pd=22.4 ps=25.2  $ msb

.ends cap_bank
