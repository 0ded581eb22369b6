.subckt summer i1p i1n i2p i2n dp dn outp outn vss

* int1 legs
xrs1p i1p outp vss sky130_fd_pr__res_high_po w=0.35 l=179.95  $ r_s1 180 k, l = (r - 964) / 994.9 at tt
xrs1n i1n outn vss sky130_fd_pr__res_high_po w=0.35 l=179.95  $ r_s1 180 k

* int2 legs
xrs2p i2p outp vss sky130_fd_pr__res_high_po w=0.35 l=179.95  $ r_s2 180 k
xrs2n i2n outn vss sky130_fd_pr__res_high_po w=0.35 l=179.95  $ r_s2 180 k

* dac direct legs
xrs0p dp outp vss sky130_fd_pr__res_high_po w=0.35 l=179.95  $ r_s0 180 k
xrs0n dn outn vss sky130_fd_pr__res_high_po w=0.35 l=179.95  $ r_s0 180 k

* parasitics
cw_outp outp vss 2f  $ wire load estimate
cw_outn outn vss 2f  $ wire load estimate

.ends summer
