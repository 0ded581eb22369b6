.subckt summer i1p i1n i2p i2n dp dn outp outn vss

* int1 legs
xrs1p i1p outp vss sky130_fd_pr__res_high_po w=0.35 l=177.4  $ r_s1 177.5 k from the loop design, l = (r - 964) / 994.9 at tt
xrs1n i1n outn vss sky130_fd_pr__res_high_po w=0.35 l=177.4  $ r_s1 177.5 k

* int2 legs
xrs2p i2p outp vss sky130_fd_pr__res_high_po w=0.35 l=149.8  $ r_s2 150 k
xrs2n i2n outn vss sky130_fd_pr__res_high_po w=0.35 l=149.8  $ r_s2 150 k

* dac direct legs
xrs0p dp dmp vss sky130_fd_pr__res_high_po w=0.35 l=442.7  $ r_s0 882 k in two halves
xrs0pb dmp outp vss sky130_fd_pr__res_high_po w=0.35 l=442.7
xrs0n dn dmn vss sky130_fd_pr__res_high_po w=0.35 l=442.7
xrs0nb dmn outn vss sky130_fd_pr__res_high_po w=0.35 l=442.7

* parasitics
cw_outp outp vss 2f  $ wire load estimate
cw_outn outn vss 2f  $ wire load estimate

.ends summer
