.subckt rep_bank a b d0 d1 d2 d3 d4 vss

* the replica's bank, three int2 units for each int1 unit, with the switch plates on a (vrefn) and
* the bottom plates on b (the replica node)

* fixed part, 45 units. int1's 31 fixed units less 10 for the node's own load (r_rep's substrate capacitance,
* the reset switch and the cal_comparator input) make 21, 63 of these, and 18 more are dropped for the drawn
* bank's fixed wiring, about 120 fF on the replica node in the extraction besides the units' own, 43 fF of
* it the bottom plate's capacitance to the substrate. without that the load is a fixed part of a
* code-dependent total and the trim moves by up to 3 % from code 8 to code 19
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
xcf_29 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_30 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_31 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_32 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_33 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_34 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_35 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_36 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_37 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_38 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_39 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_40 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_41 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_42 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_43 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_44 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xcf_45 a b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51

* binary units, three times int1's count in int2 units
xc0_1 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51  $ 1 lsb, 9 units
xc0_2 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc0_3 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc0_4 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc0_5 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc0_6 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc0_7 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc0_8 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc0_9 n0 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_1 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51  $ 2 lsb
xc1_2 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_3 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_4 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_5 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_6 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_7 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_8 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_9 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_10 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_11 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_12 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_13 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_14 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_15 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_16 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_17 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc1_18 n1 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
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
xc2_13 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_14 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_15 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_16 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_17 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_18 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_19 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_20 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_21 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_22 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_23 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_24 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_25 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_26 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_27 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_28 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_29 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_30 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_31 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_32 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_33 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_34 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_35 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc2_36 n2 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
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
xc3_25 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_26 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_27 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_28 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_29 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_30 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_31 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_32 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_33 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_34 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_35 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_36 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_37 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_38 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_39 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_40 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_41 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_42 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_43 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_44 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_45 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_46 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_47 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_48 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_49 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_50 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_51 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_52 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_53 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_54 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_55 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_56 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_57 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_58 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_59 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_60 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_61 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_62 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_63 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_64 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_65 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_66 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_67 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_68 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_69 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_70 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_71 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc3_72 n3 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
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
xc4_49 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_50 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_51 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_52 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_53 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_54 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_55 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_56 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_57 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_58 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_59 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_60 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_61 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_62 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_63 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_64 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_65 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_66 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_67 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_68 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_69 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_70 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_71 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_72 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_73 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_74 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_75 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_76 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_77 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_78 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_79 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_80 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_81 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_82 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_83 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_84 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_85 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_86 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_87 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_88 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_89 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_90 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_91 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_92 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_93 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_94 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_95 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_96 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_97 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_98 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_99 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_100 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_101 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_102 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_103 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_104 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_105 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_106 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_107 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_108 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_109 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_110 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_111 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_112 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_113 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_114 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_115 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_116 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_117 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_118 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_119 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_120 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_121 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_122 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_123 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_124 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_125 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_126 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_127 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_128 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_129 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_130 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_131 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_132 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_133 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_134 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_135 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_136 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_137 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_138 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_139 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_140 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_141 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_142 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_143 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xc4_144 n4 b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51

* ring and array fill, shorted on the bottom plate
xd b b sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51 m=105

* switches with int1's fingers, three for each int1 lsb, so the replica's r times c is int1's
* at 1.22 V of gate drive from vrefn
xm0 a d0 n0 vss sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35 nf=3 ad=0.6438 as=0.6438 pd=5.6 ps=5.6
xm1 a d1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=6.66 l=0.35 nf=6 ad=0.9657 as=1.288 pd=8.4 ps=11.2
xm2 a d2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=13.32 l=0.35 nf=12 ad=1.931 as=2.253 pd=16.8 ps=19.6
xm3 a d3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=26.64 l=0.35 nf=24 ad=3.863 as=4.185 pd=33.6 ps=36.4
xm4 a d4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=53.28 l=0.35 nf=48 ad=7.726 as=8.048 pd=67.2 ps=70

.ends rep_bank
