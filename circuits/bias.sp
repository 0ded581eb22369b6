.subckt bias ibias ib1 ib2 vdd vss

* ibias diode and its copy
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 10 uA, 2.5 uA/um, gm/ID 11.7 and vgs 0.79 V at ss_cold, l=2
xm2 pd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 1:1 into the pmos diode

* pmos outputs
xm3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  $ 0.5 uA/um, vsg 1.23 V at ss_cold against 1.0 V across the outputs, l=2 for gm/gds 750
xm4 ib1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  $ 10 uA for ota1
xm5 ib2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  $ 10 uA for ota2 as well, so both otas set the same source level for their cross pairs

* wire loads
cw1 pd vss 5f
cw2 ibias vss 5f
.ends bias
