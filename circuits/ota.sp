.subckt ota inp inn outp outn vcm ib vdd vss rdl=15.5

* bias from ib
xmb ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ib diode, 1.25 uA/um, gm/ID 16 tt, l=1
xmt tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 ib, 1.25 uA/um, gm/ID 18.6 at ss_cold, saturated with 0.15 V
xmct ctail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 ib for the cmfb amplifier
xmpl pb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ib/2 into the pmos bias diode
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA/um, vsg 1.1 V tt, 1.22 V ss_cold

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 2 uA/um, gm/ID 13.8 tt, 16.6 ss_cold, vgs 0.64 V at ss_cold, l=1 for half the gds of l=0.5
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ matched to xm1

* fixed part of the loads
xm3 outn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 34 uA fixed, 0.5 uA/um, gm/gds 470
xm4 outp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cmfb part of the loads
xm5 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=26 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 26 uA, 2.6 times the cmfb diode so the mirror pole stays above the cm ugf
xm6 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=26 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair, degenerated
xm7 sx1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA, 0.5 uA/um, gm/ID 15 at ss_cold, holds with 0.2 V
xm8 sx2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 outp gx1 sx1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ 0.5 uA/um, gm/ID 13.1 tt, vsg 0.69 V ss_cold, 0.27 V ff_hot, gm/gds 18 at l=0.5
xm10 outn gx2 sx2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ matched to xm9
* rdl sets g_neg to about 0.83 of the positive output conductance at tt: 15.5 for int1's load, 24 for int2's
xrd sx1 sx2 vss sky130_fd_pr__res_high_po w=0.35 l={rdl}  $ 2 r_deg, gm r_deg about 2

* gate dividers to a replica level
* the cross gates see a third of the output swing, centred where the pair's sources sit 0.3 V under vdd,
* so the device on the low output stays saturated at ff_hot and the other stays on at ss_cold
xrk1 outn gx1 vss sky130_fd_pr__res_high_po w=0.35 l=534  $ 533 k and 267 k, a third of the swing
xrk2 gx1 vx vss sky130_fd_pr__res_high_po w=0.35 l=267
xrk3 outp gx2 vss sky130_fd_pr__res_high_po w=0.35 l=534
xrk4 gx2 vx vss sky130_fd_pr__res_high_po w=0.35 l=267

* gate level replica
xrh vdd hr vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 k, 0.3 V at 3 uA
xm15 vx vx hr vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ xm9 at 0.6 uA/um, its source 0.3 V under vdd
xm16 vx ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ 3 uA
cw5 vx vss 5f

* cm sense
xrc1 outp avg vss sky130_fd_pr__res_high_po w=0.35 l=498  $ 500 k
xrc2 outn avg vss sky130_fd_pr__res_high_po w=0.35 l=498
xcc1 outp avg sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ bypass, else 250 k against the pair gate is a pole near 40 MHz
xcc2 outn avg sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* cmfb amplifier
xm11 cmx avg ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA, 2.5 uA/um, gm/ID 16.5 tt, 19 ss_cold
xm12 cmfb vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode on the vcm side sets the loop sign

* wire loads
cw1 outp vss 8f
cw2 outn vss 8f
cw3 sx1 vss 3f
cw4 sx2 vss 3f
.ends ota
