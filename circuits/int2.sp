.subckt int2 inp inn vgp vgn outp outn vcm ib int_rst d0 d1 d2 d3 d4 vdd vss

* r_2, 177 k, 0.983 of the loop's 180 k, because the drawn banks' wiring left int2's rc 1.7 % above int1's
* at tt. a distributed line in 8 pieces of 22.1 k, l = (r - 964) / 994.9 at tt. half the current step reaches
* the virtual ground 0.16 ns after int2's inputs at tt, and 16 pieces moved the line's delay by 0.013 ns
xr2p1 inp r2p1 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p4 r2p3 r2p4 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p5 r2p4 r2p5 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p6 r2p5 r2p6 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p7 r2p6 r2p7 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p8 r2p7 vgp vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n1 inn r2n1 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n4 r2n3 r2n4 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n5 r2n4 r2n5 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n6 r2n5 r2n6 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n7 r2n6 r2n7 vss sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n8 r2n7 vgn vss sky130_fd_pr__res_high_po w=0.35 l=21.262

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
