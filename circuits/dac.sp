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

* r_dac1
xrdp dacp outp vss sky130_fd_pr__res_high_po w=1.41 l=217.08  $ 201/200 of r_in1, drawn at r_in1's width so the ratio holds over corners
xrdn dacn outn vss sky130_fd_pr__res_high_po w=1.41 l=217.08

* parasitics
cw_d d vss 3f  $ wire load estimate
cw_db db vss 3f  $ wire load estimate
cw_dacp dacp vss 2f  $ wire load estimate
cw_dacn dacn vss 2f  $ wire load estimate
cw_drvp drvp vss 1f  $ wire load estimate
cw_drvn drvn vss 1f  $ wire load estimate

.ends dac
