.subckt summer i1p i1n i2p i2n dp dn outp outn vss

* each leg is a distributed line: the kit puts a resistor's poly capacitance at its two ends, so long legs are
* drawn as equal pieces, as many as it takes for one halving more to move the leg's delay by under 0.1 ns

* int1 legs
xrs1p1 i1p rs1p1 vss sky130_fd_pr__res_high_po w=0.35 l=43.63  $ r_s1 177.5 k in 4, l = (r/4 - 964) / 994.9 at tt
xrs1p2 rs1p1 rs1p2 vss sky130_fd_pr__res_high_po w=0.35 l=43.63
xrs1p3 rs1p2 rs1p3 vss sky130_fd_pr__res_high_po w=0.35 l=43.63
xrs1p4 rs1p3 outp vss sky130_fd_pr__res_high_po w=0.35 l=43.63
xrs1n1 i1n rs1n1 vss sky130_fd_pr__res_high_po w=0.35 l=43.63
xrs1n2 rs1n1 rs1n2 vss sky130_fd_pr__res_high_po w=0.35 l=43.63
xrs1n3 rs1n2 rs1n3 vss sky130_fd_pr__res_high_po w=0.35 l=43.63
xrs1n4 rs1n3 outn vss sky130_fd_pr__res_high_po w=0.35 l=43.63

* int2 legs
xrs2p1 i2p rs2p1 vss sky130_fd_pr__res_high_po w=0.35 l=36.72  $ r_s2 150 k in 4
xrs2p2 rs2p1 rs2p2 vss sky130_fd_pr__res_high_po w=0.35 l=36.72
xrs2p3 rs2p2 rs2p3 vss sky130_fd_pr__res_high_po w=0.35 l=36.72
xrs2p4 rs2p3 outp vss sky130_fd_pr__res_high_po w=0.35 l=36.72
xrs2n1 i2n rs2n1 vss sky130_fd_pr__res_high_po w=0.35 l=36.72
xrs2n2 rs2n1 rs2n2 vss sky130_fd_pr__res_high_po w=0.35 l=36.72
xrs2n3 rs2n2 rs2n3 vss sky130_fd_pr__res_high_po w=0.35 l=36.72
xrs2n4 rs2n3 outn vss sky130_fd_pr__res_high_po w=0.35 l=36.72

* dac direct legs
xrs0p1 dp rs0p1 vss sky130_fd_pr__res_high_po w=0.35 l=109.85  $ r_s0 882 k in 8
xrs0p2 rs0p1 rs0p2 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0p3 rs0p2 rs0p3 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0p4 rs0p3 rs0p4 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0p5 rs0p4 rs0p5 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0p6 rs0p5 rs0p6 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0p7 rs0p6 rs0p7 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0p8 rs0p7 outp vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0n1 dn rs0n1 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0n2 rs0n1 rs0n2 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0n3 rs0n2 rs0n3 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0n4 rs0n3 rs0n4 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0n5 rs0n4 rs0n5 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0n6 rs0n5 rs0n6 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0n7 rs0n6 rs0n7 vss sky130_fd_pr__res_high_po w=0.35 l=109.85
xrs0n8 rs0n7 outn vss sky130_fd_pr__res_high_po w=0.35 l=109.85

* parasitics
cw_outp outp vss 2f  $ wire load estimate
cw_outn outn vss 2f  $ wire load estimate

.ends summer
