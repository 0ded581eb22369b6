.subckt int1 inp inn resp resn vgp vgn outp outn vcm ib int_rst d0 d1 d2 d3 d4 vdd vss

* r_in1, 50 k
xrip inp vgp vss sky130_fd_pr__res_high_po w=1.41 l=216  $ 231 ohm/um at w=1.41, tt
xrin inn vgn vss sky130_fd_pr__res_high_po w=1.41 l=216

* resonator r_g, 1.844 M for a zero at 0.58 of the band edge
* a distributed line whose current reaches half its step 16 ns late at tt, drawn in 16 pieces (32 move that by 0.2 ns)
xrgp1 resp rgp1 vss sky130_fd_pr__res_high_po w=0.35 l=114.87  $ 115.25 k each, l = (r - 964) / 994.9 at tt
xrgp2 rgp1 rgp2 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp3 rgp2 rgp3 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp4 rgp3 rgp4 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp5 rgp4 rgp5 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp6 rgp5 rgp6 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp7 rgp6 rgp7 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp8 rgp7 rgp8 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp9 rgp8 rgp9 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp10 rgp9 rgp10 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp11 rgp10 rgp11 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp12 rgp11 rgp12 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp13 rgp12 rgp13 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp14 rgp13 rgp14 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp15 rgp14 rgp15 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgp16 rgp15 vgp vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn1 resn rgn1 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn2 rgn1 rgn2 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn3 rgn2 rgn3 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn4 rgn3 rgn4 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn5 rgn4 rgn5 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn6 rgn5 rgn6 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn7 rgn6 rgn7 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn8 rgn7 rgn8 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn9 rgn8 rgn9 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn10 rgn9 rgn10 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn11 rgn10 rgn11 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn12 rgn11 rgn12 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn13 rgn12 rgn13 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn14 rgn13 rgn14 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn15 rgn14 rgn15 vss sky130_fd_pr__res_high_po w=0.35 l=114.87
xrgn16 rgn15 vgn vss sky130_fd_pr__res_high_po w=0.35 l=114.87

* integrating banks, three int2 banks in parallel a side
* 1.14 pF, 0.95 of the loop's c1, puts 1.12 of nominal at code 14 (12 or 13 once trimmed at tt), so the kit's rc spread lands on codes 6 to 25.
* int2's unit makes int1's track int2's and the replica's over the kit's capacitor corners, and the switches in parallel keep r times c
xcbp1 vgp outn d0 d1 d2 d3 d4 vss cap_bank
xcbp2 vgp outn d0 d1 d2 d3 d4 vss cap_bank
xcbp3 vgp outn d0 d1 d2 d3 d4 vss cap_bank
xcbn1 vgn outp d0 d1 d2 d3 d4 vss cap_bank
xcbn2 vgn outp d0 d1 d2 d3 d4 vss cap_bank
xcbn3 vgn outp d0 d1 d2 d3 d4 vss cap_bank

* reset switches
* off leakage 2 pA at ff_hot with the source at 0.8 V, against 8 uA of signal current
xswp vgp int_rst outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn vgn int_rst outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xota vgp vgn outp outn vcm ib sxa sxb vdd vss ota
xrdt sxa sxb vss sky130_fd_pr__res_high_po w=0.35 l=79.7  $ 80 k, with the drawn 26.3 k gives int1's 19.8 k

* wire loads
cwvp vgp vss 5f
cwvn vgn vss 5f
cwop outp vss 10f
cwon outn vss 10f
.ends int1
