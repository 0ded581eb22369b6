.subckt ota inp inn outp outn vcm ib vdd vss rdl=15.5

* bias from ib
xmb ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode for ib, 1.25 uA/um, l=1 for the mirror
xmt tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail 16 ib, gm/ID 17 at ss_cold so it holds with 0.12 V
xmct ctail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cmfb amplifier tail 2 ib
xmpl pb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ leg for the pmos bias, ib/2
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pmos bias diode, 1 uA a unit

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ gm/ID 15 at tt, 1.2 mS at 80 uA; l=0.5 for gds and 1/f
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ matched to xm1

* fixed part of the loads
xm3 outn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 50 uA, 10 ib/2
xm4 outp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cmfb part of the loads
xm5 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=26 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.6 times the cmfb diode, keeps the cm loop pole above its ugf
xm6 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=26 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair, degenerated
xm7 sx1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 uA source, 0.2 V above the pair at ss_cold
xm8 sx2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 outp gx1 sx1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ weak inversion, gm/ID 20, l=0.35 for the lower threshold
xm10 outn gx2 sx2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ matched to xm9
xrd sx1 sx2 vss sky130_fd_pr__res_high_po w=0.35 l={rdl}  $ 2 R_deg, gm R_deg about 6 so G_neg follows 1/R_deg

* gate dividers to a replica level
* the cross gates see a third of the output swing, centred where the pair's sources sit 0.3 V under vdd,
* so the device on the low output stays saturated at ff_hot and the other stays on at ss_cold
xrk1 outn gx1 vss sky130_fd_pr__res_high_po w=0.35 l=534
xrk2 gx1 vx vss sky130_fd_pr__res_high_po w=0.35 l=267
xrk3 outp gx2 vss sky130_fd_pr__res_high_po w=0.35 l=534
xrk4 gx2 vx vss sky130_fd_pr__res_high_po w=0.35 l=267

* gate level replica
xrh vdd hr vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 0.3 V at 3 uA
xm15 vx vx hr vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ replica of xm9 at its current density
xm16 vx ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ 3 uA
cw5 vx vss 5f

* cm sense
xrc1 outp avg vss sky130_fd_pr__res_high_po w=0.35 l=498
xrc2 outn avg vss sky130_fd_pr__res_high_po w=0.35 l=498
xcc1 outp avg sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ bypass of the sense, pole of 500k with the pair gate
xcc2 outn avg sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* cmfb amplifier
xm11 cmx avg ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA, gm/ID 15
xm12 cmfb vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode on the vcm side sets the sign

* wire loads
cw1 outp vss 8f
cw2 outn vss 8f
cw3 sx1 vss 3f
cw4 sx2 vss 3f
.ends ota
