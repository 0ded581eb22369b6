.subckt ota inp inn outp outn vcm ib sx1 sx2 vdd vss

* multi-finger devices are single instances, not m copies, because m copies share one mismatch
* draw and would overstate the load and tail current errors that the cmfb has to absorb

* bias from ib
xmb ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ ib diode, 1.25 uA/um, gm/ID 16 tt, l=1
xmt tail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86  $ 16 ib, 1.25 uA/um, gm/ID 18.6 at ss_cold, saturated with 0.15 V
xmct ctail ib vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 2 ib for the cmfb amplifier
xmpl pb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ib/2 into the pmos bias diode
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ 0.5 uA/um, vsg 1.1 V tt, 1.22 V ss_cold

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 2 uA/um, gm/ID 13.8 tt, 16.6 ss_cold, vgs 0.64 V at ss_cold, l=1 for half the gds of l=0.5
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ matched to xm1

* fixed part of the loads
* 2 um fingers as in xmpd. with 4 um fingers the mirror gave 16 % less at ff hot and the cmfb,
* short of transconductance, left the output common mode 40 mV low
xm3 outn pb vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=70 ad=20.3 as=20.88 pd=160.3 ps=164.9  $ 70 uA, the cross pair's 30 and 40 of the input's 80, 0.5 uA/um, vsd 0.5 V left at 1.62 V and +0.3 V per side
xm4 outp pb vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=70 ad=20.3 as=20.88 pd=160.3 ps=164.9

* cmfb part of the loads
xm5 outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18  $ 40 uA, 4 times the cmfb diode for cm accuracy, mirror pole still above the cm ugf
xm6 outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* cross-coupled pair, degenerated, on the nmos side
* the pair's headroom is referred to vss and vcm rather than vdd, so the device on the low output
* keeps 0.5 V less its source at any supply
xm7 sx1 ib vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  $ 3 ib, 1.25 uA/um as the tail, saturated near 0.1 V
xm8 sx2 ib vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xm9 outp gx1 sx1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ 0.5 uA/um, vdsat 0.05 V cold and 0.08 V hot, gm r_deg about 8 so g_neg follows the resistors
xm10 outn gx2 sx2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ matched to xm9
xm17 sx1 vss sx2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74  $ gates held off between the pair's units, so that the pair runs on one diffusion
* one cell for both integrators. r_deg inside suits int2, whose load is the lighter, and the sources
* come out as ports so that int1 adds a trim across them for its heavier load
xrd sx1 sx2 vss sky130_fd_pr__res_high_po w=0.35 l=25.5  $ 2 r_deg, 26.3 k

* gate dividers to a replica level
xrk1 outn gx1 vss sky130_fd_pr__res_high_po w=0.35 l=557.7  $ 557 k and 243 k, 0.3 of the swing
xrk2 gx1 vx vss sky130_fd_pr__res_high_po w=0.35 l=243.3
xrk3 outp gx2 vss sky130_fd_pr__res_high_po w=0.35 l=557.7
xrk4 gx2 vx vss sky130_fd_pr__res_high_po w=0.35 l=243.3

* gate level replica, referred to vss
* a replica of xm9 stands on a resistor to vss, so the pair's sources sit at i r above vss whatever
* the supply and the threshold. both otas take 10 uA from the bias block because the level follows ib
xm16 vx pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ 0.3 ib from the pmos bias
xm15 vx vx hr vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ xm9 at 0.5 uA/um
xrh hr vss vss sky130_fd_pr__res_high_po w=0.35 l=62.7  $ 63 k, 0.19 V at 3 uA, low for the pair on the low output hot, high enough for the sinks cold with resistors low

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

* dummies at the ends of each matched row, on its diffusion at its pitch, gate on the rail and
* drain and source on the net of the contact that each one shares
xmd1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd9 sx1 vss sx1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd11 cmx vss cmx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd12 cmfb vss cmfb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3 outn vdd outn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd4 outp vdd outp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ota
