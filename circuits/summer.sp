.subckt summer i1p i1n i2p i2n dp dn outp outn vss

* legs are distributed lines: the kit puts a resistor's poly capacitance at its two ends, so every leg is
* drawn in pieces of at most 50 k, where one halving more moves its delay by under 0.05 ns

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

* dac legs, a tee with a differential shunt
* a single leg of 882 k carries 30 fF of poly and delivered 0.82 of its step at the sampling edge at ss_cold,
* so the dac swing is divided down first and the legs are short
xrs0ap1 dp rs0ap1 vss sky130_fd_pr__res_high_po w=0.35 l=49.29  $ r_a 100 k in 2
xrs0ap2 rs0ap1 tp vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xrs0an1 dn rs0an1 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xrs0an2 rs0an1 tn vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xrs0c tp tn vss sky130_fd_pr__res_high_po w=0.35 l=28.48  $ r_c 29.3 k, the tee passes the short-circuit current of an 882 k leg
xrs0bp1 tp rs0bp1 vss sky130_fd_pr__res_high_po w=0.35 l=49.29  $ r_b 100 k in 2
xrs0bp2 rs0bp1 outp vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xrs0bn1 tn rs0bn1 vss sky130_fd_pr__res_high_po w=0.35 l=49.29
xrs0bn2 rs0bn1 outn vss sky130_fd_pr__res_high_po w=0.35 l=49.29

* parasitics
cw_outp outp vss 2f  $ wire load estimate
cw_outn outn vss 2f  $ wire load estimate
cw_tp tp vss 1f  $ wire load estimate
cw_tn tn vss 1f  $ wire load estimate

.ends summer
