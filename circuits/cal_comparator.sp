.subckt cal_comparator inp inn clk q qb vdd vss

* input pair and tail
xm0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ clocked tail, sized for the large pair
xm1 xn inp tail vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ wl 64 um2 gives a pair sigma of 0.6 mV, regular vt for its lower mismatch
xm2 xp inn tail vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ matched to xm1

* regenerative latch
xm3 outn outp xn vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ long and wide so the latch offset stays small at the input, 4 um fingers since the 2 um by 1 um bin has a negative dsub
xm4 outp outn xp vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ matched to xm3
xm5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ long and wide so the latch offset stays small at the input
xm6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ matched to xm5

* reset
xm7 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ precharge within the 12.5 ns low phase
xm8 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xm7
xm9 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xm7
xm10 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xm7

* output buffers, so the latch state never loads outp and outn unequally
xm19 bn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pmos puts the trip near 0.5 V, so the slow common-mode fall of the latch nodes never sets both sides
xm20 bn outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong nmos for the low trip point
xm21 bp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xm19
xm22 bp outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xm20
xm23 sn bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xm19
xm24 sn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xm20
xm25 sp bp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xm19
xm26 sp bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xm20

* nand sr latch
xm11 q sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives cal_sar through a kit buffer
xm12 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as xm11
xm13 q sn sq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series, 2x for equal edges
xm14 sq qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xm13
xm15 qb sp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as xm11
xm16 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as xm11
xm17 qb sp sqb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xm13
xm18 sqb q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xm13

* parasitics
cw_inp inp vss 4f  $ wire load estimate
cw_inn inn vss 4f  $ wire load estimate
cw_xn xn vss 0.5f  $ wire load estimate
cw_xp xp vss 0.5f  $ wire load estimate
cw_outp outp vss 1f  $ wire load estimate
cw_outn outn vss 1f  $ wire load estimate
cw_bn bn vss 0.5f  $ wire load estimate
cw_bp bp vss 0.5f  $ wire load estimate
cw_sn sn vss 0.5f  $ wire load estimate
cw_sp sp vss 0.5f  $ wire load estimate
cw_q q vss 1f  $ wire load estimate
cw_qb qb vss 1f  $ wire load estimate
cw_tail tail vss 0.5f  $ wire load estimate

.ends cal_comparator
