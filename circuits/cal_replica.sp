.subckt cal_replica vrefp vrefn rep_rst rep_chg rep vdd vss

* the replica's bank (rep_bank) is a drawn cell of its own and is placed beside this one at the level
* above, from vrefn to rep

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

* wiring, the bank's own from its extraction
cwrep rep vss 20f  $ wire load estimate
cwtop top vss 5f  $ wire load estimate
cwchgb chgb vss 2f  $ wire load estimate

.ends cal_replica
