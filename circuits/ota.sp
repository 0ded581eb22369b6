.subckt ota inp inn outp outn vcm ib vdd vss

* multi-finger devices are single instances, not m copies, because m copies share one mismatch
* draw and would overstate the load and tail current errors that the cmfb has to absorb

* bias from ib
xmb ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ ib diode, 1.25 uA/um, gm/ID 16 tt, l=1
xmt tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86  $ 16 ib, 1.25 uA/um, gm/ID 18.6 at ss_cold, saturated with 0.15 V
xmct ctail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 2 ib for the cmfb amplifier
xmpl pb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ib/2 into the pmos bias diode
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  $ 0.25 uA/um, so the pair's current sources hold with 0.15 V at 1.62 V

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 2 uA/um, gm/ID 13.8 tt, 16.6 ss_cold, vgs 0.64 V at ss_cold, l=1 for half the gds of l=0.5
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ matched to xm1

* fixed part of the loads
xm3 outn pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  $ 6 uA fixed, 0.25 uA/um, kept small so the cmfb carries most of the load
xm4 outp pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* cmfb part of the loads
xm5 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18  $ 40 uA, 4 times the cmfb diode for cm accuracy, mirror pole still above the cm ugf
xm6 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* cross-coupled pair, degenerated
xm7 sx1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98  $ 3 ib, 0.25 uA/um, gm/ID 18 at ss_cold. a current source near triode shunts r_deg and raises g_neg, so it gets the low vdsat
xm8 sx2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98
xm9 outp gx1 sx1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ 0.5 uA/um, gm/ID 13.1 tt, vsg 0.69 V ss_cold, 0.27 V ff_hot, gm/gds 18 at l=0.5
xm10 outn gx2 sx2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ matched to xm9
* one cell for both integrators. the degenerated g_neg hardly moves with ib, so int2's ota, whose
* external load is 3.9 uS per side against int1's 8.8 uS, runs at twice the ib to bring its own
* positive conductance near int1's. that conductance is mostly device gds, which does not follow
* the resistor corner and temperature as g_neg does, so r_deg is set for int2 at ss, 1.62 V, 85 C
* with resistors low, and int1 keeps a lower ratio
xrd1 sx1 sxm vss sky130_fd_pr__res_high_po w=0.35 l=10.0  $ r_deg, split so that sxm is the pair's source common mode
xrd2 sxm sx2 vss sky130_fd_pr__res_high_po w=0.35 l=10.0

* gate dividers to the servo level
* the cross gates see 0.3 of the output swing, which moves the pair's sources by about 0.07 V at
* +-0.3 V per side, so the pair and its current sources share what is left above the high output
xrk1 outn gx1 vss sky130_fd_pr__res_high_po w=0.35 l=557.7  $ 557 k and 243 k, 0.3 of the swing
xrk2 gx1 vx vss sky130_fd_pr__res_high_po w=0.35 l=243.3
xrk3 outp gx2 vss sky130_fd_pr__res_high_po w=0.35 l=557.7
xrk4 gx2 vx vss sky130_fd_pr__res_high_po w=0.35 l=243.3

* source level servo
* the divider gate level vx is servoed so that the pair's source common mode sits at 1.83 vcm,
* 0.66 V over the output common mode at every supply, because the pair's vsg spans 0.27 to 0.69 V
* over the corners and a replica tied to vdd left the high output no room at 1.62 V. the level
* splits what 1.62 V leaves between xm9 on the high output and xm7 on the other side
xrs1 sxm st vss sky130_fd_pr__res_high_po w=0.35 l=415.8  $ 415 k and 500 k, st = sxm/1.83, 1.6 uA
xrs2 st vss vss sky130_fd_pr__res_high_po w=0.35 l=501.6
xm17 vx st stl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ ib/2 a side, 0.6 uA/um, gm/ID 18 tt, l=2 so that its ro does not halve the dividers' 400 k
xm18 sd vcm stl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ matched to xm17
xm19 stl ib vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ ib
xm20 vx sd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 0.5 uA/um, l=2 for the servo's gain, vsd 0.3 V left at vx 1.23 V and 1.62 V
xm21 sd sd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ diode on the vcm side sets the loop sign
xcx vx vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, servo pole under the gate-divider pole
cw5 vx vss 5f

* cm sense
xrc1 outp avg vss sky130_fd_pr__res_high_po w=0.35 l=498  $ 500 k
xrc2 outn avg vss sky130_fd_pr__res_high_po w=0.35 l=498
xcc1 outp avg sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ bypass, else 250 k against the pair gate is a pole near 40 MHz
xcc2 outn avg sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* cmfb amplifier
xm11 cmx avg ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA, 2.5 uA/um, gm/ID 16.5 tt, 19 ss_cold
xm12 cmfb vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xm14 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  $ diode on the vcm side sets the loop sign

* wire loads
cw1 outp vss 8f
cw2 outn vss 8f
cw3 sx1 vss 3f
cw4 sx2 vss 3f
.ends ota
