.subckt int2 inp inn vgp vgn outp outn vcm ib int_rst d0 d1 d2 d3 d4 vdd vss

* r_2, 180 k
xr2p inp vgp vss sky130_fd_pr__res_high_po w=0.35 l=179.95
xr2n inn vgn vss sky130_fd_pr__res_high_po w=0.35 l=179.95

* integrating banks, 0.38 pF nominal, 0.95 of the loop's c2
xcbp vgp outn d0 d1 d2 d3 d4 vss cap_bank
xcbn vgn outp d0 d1 d2 d3 d4 vss cap_bank

* reset switches
xswp vgp int_rst outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn vgn int_rst outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the drawn r_deg suits int2, so its source ports are left open
xota vgp vgn outp outn vcm ib sxa sxb vdd vss ota

* wire loads
cwvp vgp vss 5f
cwvn vgn vss 5f
cwop outp vss 10f
cwon outn vss 10f
.ends int2
