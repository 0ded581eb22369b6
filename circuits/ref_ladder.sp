.subckt ref_ladder vrefp vrefn vcm vth vss

* lower half, vrefn to vcm
* one unit is cut in two so that both halves hold the same number of heads and body length
xr1 vrefn l1 vss sky130_fd_pr__res_high_po w=1 l=10  $ w=1 units, 0.65 % mismatch each, about 3.6k at tt
xr2 l1 l2 vss sky130_fd_pr__res_high_po w=1 l=10
xr3 l2 l3 vss sky130_fd_pr__res_high_po w=1 l=10
xr4 l3 l4 vss sky130_fd_pr__res_high_po w=1 l=10
xr5 l4 l5 vss sky130_fd_pr__res_high_po w=1 l=10
xr6 l5 l6 vss sky130_fd_pr__res_high_po w=1 l=10
xr7 l6 l7 vss sky130_fd_pr__res_high_po w=1 l=5  $ split unit
xr8 l7 vcm vss sky130_fd_pr__res_high_po w=1 l=5  $ split unit

* upper half, vcm to vrefp, with the vth tap inside the split unit
xr9 vcm u1 vss sky130_fd_pr__res_high_po w=1 l=10
xr10 u1 vth vss sky130_fd_pr__res_high_po w=1 l=6.46  $ split unit, sets vth
xr11 vth u3 vss sky130_fd_pr__res_high_po w=1 l=3.54  $ split unit, rest of it
xr12 u3 u4 vss sky130_fd_pr__res_high_po w=1 l=10
xr13 u4 u5 vss sky130_fd_pr__res_high_po w=1 l=10
xr14 u5 u6 vss sky130_fd_pr__res_high_po w=1 l=10
xr15 u6 u7 vss sky130_fd_pr__res_high_po w=1 l=10
xr16 u7 vrefp vss sky130_fd_pr__res_high_po w=1 l=10

* decoupling
* vth has none of its own. an idle cal_replica on it at the top level matches the replica node,
* so the cal_comparator's kickback lands on both inputs alike.
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2  $ 3.6 pF, holds vcm against the cmfb gates

* wiring
cwvcm vcm vss 20f  $ wire load estimate
cwvth vth vss 10f  $ wire load estimate

.ends ref_ladder
