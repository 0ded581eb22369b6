.subckt int1 inp inn resp resn vgp vgn outp outn vcm ib int_rst d0 d1 d2 d3 d4 vdd vss

* r_in1, 50 k
xrip inp vgp vss sky130_fd_pr__res_high_po w=1.41 l=216  $ 231 ohm/um at w=1.41, tt
xrin inn vgn vss sky130_fd_pr__res_high_po w=1.41 l=216

* resonator r_g, 1.84 M for a zero at 0.58 of the band edge
xrgp1 resp rgp1 vss sky130_fd_pr__res_high_po w=0.35 l=462.4  $ four of 461 k, 994.9 ohm/um
xrgp2 rgp1 rgp2 vss sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgp3 rgp2 rgp3 vss sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgp4 rgp3 vgp vss sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn1 resn rgn1 vss sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn2 rgn1 rgn2 vss sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn3 rgn2 rgn3 vss sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn4 rgn3 vgn vss sky130_fd_pr__res_high_po w=0.35 l=462.4

* integrating banks
* cnom 0.95 of the loop's c1 puts typical at code 14, so the kit's rc spread lands on codes 6 to 25
xcbp vgp outn d0 d1 d2 d3 d4 vss cap_bank cnom=1.14e-12
xcbn vgn outp d0 d1 d2 d3 d4 vss cap_bank cnom=1.14e-12

* reset switches
* off leakage 2 pA at ff_hot with the source at 0.8 V, against 8 uA of signal current
xswp vgp int_rst outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn vgn int_rst outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xota vgp vgn outp outn vcm ib vdd vss ota

* wire loads
cwvp vgp vss 5f
cwvn vgn vss 5f
cwop outp vss 10f
cwon outn vss 10f
.ends int1
