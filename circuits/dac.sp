.subckt dac d db vrefp vrefn outp outn drvp drvn vdd vss

* r_dac1 drivers
xmp1 dacp d vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ lvt for 1.2 V of drive, 71 ohm at ss_cold against 100 ohm
xmn1 dacp d vrefn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 66 ohm at ss_cold with 0.4 V of source bias, near the pmos
xmp2 dacn db vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ as xmp1
xmn2 dacn db vrefn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ as xmn1

* summer leg drivers
xmp3 drvp d vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 k against the 180 k leg
xmn3 drvp d vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 k against the 180 k leg
xmp4 drvn db vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xmp3
xmn4 drvn db vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmn3

* r_dac1, 201/200 of r_in1 at r_in1's width so the ratio holds over corners
* a distributed line drawn in 8 pieces of 6.28 k, l = (r - 277.6) / 230.31 at w=1.41 and tt. half the current step
* reaches the virtual ground 0.45 ns after the drivers' outputs at tt, and 16 pieces moved the line's delay by 0.013 ns
xrdp1 dacp rdp1 vss sky130_fd_pr__res_high_po w=1.41 l=26.08  $ 1.005 r_in1 in 8, 0.056 % high against it at ss_cold and 0.023 % low at ff_hot
xrdp2 rdp1 rdp2 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdp3 rdp2 rdp3 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdp4 rdp3 rdp4 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdp5 rdp4 rdp5 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdp6 rdp5 rdp6 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdp7 rdp6 rdp7 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdp8 rdp7 outp vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdn1 dacn rdn1 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdn2 rdn1 rdn2 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdn3 rdn2 rdn3 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdn4 rdn3 rdn4 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdn5 rdn4 rdn5 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdn6 rdn5 rdn6 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdn7 rdn6 rdn7 vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdn8 rdn7 outn vss sky130_fd_pr__res_high_po w=1.41 l=26.08

* dummy pieces at both ends of the interleaved legs
xrdd1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=26.08
xrdd2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=26.08

.ends dac
