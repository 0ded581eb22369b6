.subckt cal_replica vrefp vrefn rep_rst rep_chg d0 d1 d2 d3 d4 rep vdd vss

* bank copy with the int1 units and switches, switch plates held at vrefn
* the fixed part drops 10 of its 31 units (184 fF) for the node's own load: r_rep's substrate
* capacitance, the reset switch, wiring and the cal_comparator input. without it that load is a
* fixed part of a code-dependent total and the trim moves by up to 3 % from code 8 to code 19.
xcf vrefn rep sky130_fd_pr__cap_mim_m3_1 w=2.8821 l=2.8821 m=21  $ int1 unit of 18.39 fF
xc0 n0 rep sky130_fd_pr__cap_mim_m3_1 w=2.8821 l=2.8821 m=3
xc1 n1 rep sky130_fd_pr__cap_mim_m3_1 w=2.8821 l=2.8821 m=6
xc2 n2 rep sky130_fd_pr__cap_mim_m3_1 w=2.8821 l=2.8821 m=12
xc3 n3 rep sky130_fd_pr__cap_mim_m3_1 w=2.8821 l=2.8821 m=24
xc4 n4 rep sky130_fd_pr__cap_mim_m3_1 w=2.8821 l=2.8821 m=48
xm0 vrefn d0 n0 vss sky130_fd_pr__nfet_01v8_lvt w=3.325 l=0.35 nf=1 ad=0.964 as=0.964 pd=7.23 ps=7.23  $ as in cap_bank, 1.22 V of drive here
xm1 vrefn d1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=6.65 l=0.35 nf=2 ad=0.964 as=1.928 pd=7.23 ps=14.46
xm2 vrefn d2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=13.3 l=0.35 nf=4 ad=1.928 as=2.893 pd=14.46 ps=21.69
xm3 vrefn d3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=26.6 l=0.35 nf=8 ad=3.857 as=4.821 pd=28.92 ps=36.15
xm4 vrefn d4 n4 vss sky130_fd_pr__nfet_01v8_lvt w=53.2 l=0.35 nf=16 ad=7.714 as=8.678 pd=57.84 ps=65.07

* r_rep, three r_in1 units in series
xr1 top r1 vss sky130_fd_pr__res_high_po w=1.41 l=216  $ same geometry as r_in1, 50 k
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=216
xr3 r2 rep vss sky130_fd_pr__res_high_po w=1.41 l=216

* charge switch at vrefp
* the pmos sits at the reference end so its gate drive stays 1.2 V over the whole charge
xmc top chgb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  $ 340 ohm at ss_cold, 0.2 % of r_rep
xmci chgb rep_chg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverter, drives 80 fF of gate
xmcn chgb rep_chg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch to vrefn
xmr rep rep_rst vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 730 ohm at ss_cold, 2.4 pF settles in 2 ns of the 50 ns reset

* wiring
cwrep rep vss 20f  $ wire load estimate
cwtop top vss 5f  $ wire load estimate
cwchgb chgb vss 2f  $ wire load estimate
cwa vrefn vss 20f  $ wire load estimate
cw0 n0 vss 1f  $ wire load estimate
cw1 n1 vss 1f  $ wire load estimate
cw2 n2 vss 2f  $ wire load estimate
cw3 n3 vss 3f  $ wire load estimate
cw4 n4 vss 5f  $ wire load estimate

.ends cal_replica
