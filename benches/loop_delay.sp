loop delay of the summer legs, comparator, retiming flip-flop, dac and the r_dac1 and r_2 lines

.include ../circuits/int2.sp

* leg values of circuits/summer.sp, for the drive that puts a true 1 mV on the comparator
.param r_s1=177.5k r_s2=150k r_a=100k r_b=100k r_c=29.3k
.param r_tee={r_b + r_a * r_c / 2 / (r_a + r_c / 2)}
.param gain_s1={(1/r_s1) / (1/r_s1 + 1/r_s2 + 1/r_tee)}

* supplies and references
vdd vdd 0 {vdd}
vrefp_src vrefp_in 0 1.2
rrefp vrefp_in vrefp 10
vrefn_src vrefn_in 0 0.4
rrefn vrefn_in vrefn 10
vcm_src vcm_in 0 0.8
rcm vcm_in vcm 100

* clock, 40 MHz through a kit buffer, rising at 2.05 ns + k 25 ns
vclk clk_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 12.4n 25n)
rclk clk_in clk 50
xclkbuf clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4

* decisions: the int1 leg carries +-100, +-10 and +-1 mV of comparator input, changed 3 ns after each rising edge
* -1 mV is held for two edges so the 1 mV decisions start from a settled input
.param d1={0.05/gain_s1} d2={0.005/gain_s1} d3={0.0005/gain_s1}
vi1p i1p_in 0 pwl(0 {0.8-d1} 5.1n {0.8-d1} 5.15n {0.8+d1} 30.1n {0.8+d1} 30.15n {0.8-d1} 55.1n {0.8-d1} 55.15n {0.8+d2}
+ 80.1n {0.8+d2} 80.15n {0.8-d2} 105.1n {0.8-d2} 105.15n {0.8-d3} 130.1n {0.8-d3} 130.15n {0.8+d3}
+ 155.1n {0.8+d3} 155.15n {0.8-d3})
vi1n i1n_in 0 pwl(0 {0.8+d1} 5.1n {0.8+d1} 5.15n {0.8-d1} 30.1n {0.8-d1} 30.15n {0.8+d1} 55.1n {0.8+d1} 55.15n {0.8-d2}
+ 80.1n {0.8-d2} 80.15n {0.8+d2} 105.1n {0.8+d2} 105.15n {0.8+d3} 130.1n {0.8+d3} 130.15n {0.8-d3}
+ 155.1n {0.8-d3} 155.15n {0.8+d3})
ri1p i1p_in i1p 1k
ri1n i1n_in i1n 1k
xsum i1p i1n vcm vcm vcm vcm sp sn 0 summer
xcmp sp sn clkb q qb vdd 0 comparator

* retiming on the falling edge, dac into int1 virtual grounds and a loaded summer
xretime clkb q d db vdd 0 retime
xdac d db vrefp vrefn vgp vgn drvp drvn vdd 0 dac
rvgp vgp vcm 100
rvgn vgn vcm 100
xsumd vcm vcm vcm vcm drvp drvn dlp dln 0 summer
xcmpd dlp dln clkb dq dqb vdd 0 comparator

* leg steps: the dac leg steps once, at the falling edge of 89.55 ns, from data set by an ideal logic fixture
vdata data_in 0 pwl(0 0 70n 0 70.1n {vdd})
rdata data_in data 100
xretimes clkb data ds dsb vdd 0 retime
xdacs ds dsb vrefp vrefn vgsp vgsn s0p s0n vdd 0 dac
rvgsp vgsp vcm 100
rvgsn vgsn vcm 100
xsum0 vcm vcm vcm vcm s0p s0n o0p o0n 0 summer
xcmp0 o0p o0n clkb q0 q0b vdd 0 comparator

* int1 and int2 legs step at the same instant by their -3 dBFS swing of the loop design (0.45 V differential)
* the sources are ideal behind 1 k and 1.4 k, about 1/gm of each OTA in its integrator
vs1p s1p_in 0 pwl(0 0.6875 90.25n 0.6875 90.3n 0.9125)
vs1n s1n_in 0 pwl(0 0.9125 90.25n 0.9125 90.3n 0.6875)
rs1p s1p_in s1p 1k
rs1n s1n_in s1n 1k
xsum1 s1p s1n vcm vcm vcm vcm o1p o1n 0 summer
xcmp1 o1p o1n clkb q1 q1b vdd 0 comparator
vs2p s2p_in 0 pwl(0 0.6875 90.25n 0.6875 90.3n 0.9125)
vs2n s2n_in 0 pwl(0 0.9125 90.25n 0.9125 90.3n 0.6875)
rs2p s2p_in s2p 1.4k
rs2n s2n_in s2n 1.4k
xsum2 vcm vcm s2p s2n vcm vcm o2p o2n 0 summer
xcmp2 o2p o2n clkb q2 q2b vdd 0 comparator

* r_2 stepped at int1's output (1 k, about 1/gm of OTA1) into int2 integrating at code 14
* 1e6 H across each bank sets the operating point and is invisible above 1 kHz
iib vdd ibias 10u
rib vdd ibias 10meg
xbias ibias ib1 ib2 vdd 0 bias
vhi hi 0 {vdd}
rrst 0 rst 1k
rlo0 0 k0 1k
rhi1 hi k1 1k
rhi2 hi k2 1k
rhi3 hi k3 1k
rlo4 0 k4 1k
vr2p r2p_in 0 pwl(0 0.75 90.25n 0.75 90.3n 0.85)
vr2n r2n_in 0 pwl(0 0.85 90.25n 0.85 90.3n 0.75)
rr2p r2p_in r2p 1k
rr2n r2n_in r2n 1k
xint2 r2p r2n vg2p vg2n x2p x2n vcm ib2 rst k0 k1 k2 k3 k4 vdd 0 int2
lb2p vg2p x2n 1e6
lb2n vg2n x2p 1e6

* input capacitance probe
vcin_src cin_in 0 pwl(0 0.8 20n 0.8 20.1n 0.82 30n 0.82 30.1n 0.8)
rcin cin_in cin 100
xcin cin vcm clkb cq cqb vdd 0 comparator

.control
set num_threads=1
* klu, 115 s against 132 s with the default solver at tt, with the same figures
option klu
save vdd clkb q sp sn drvp drvn xdac.dacp xdac.dacn vcin_src#branch s0p s0n o0p o0n s1p s1n o1p o1n s2p s2n o2p o2n
save xdacs.dacp xdacs.dacn vgsp vgsn r2p r2n xint2.r2p7 xint2.r2n7 vg2p vg2n
tran 5p 190n

let clkn = v(clkb) / v(vdd)
let qn = v(q) / v(vdd)
let vsum = v(sp) - v(sn)

* comparator decisions and the input that each one saw
meas tran tc1 when clkn=0.5 rise=1 td=26n
meas tran tq1 when qn=0.5 rise=1 td=26n
meas tran tc2 when clkn=0.5 rise=1 td=51n
meas tran tq2 when qn=0.5 fall=1 td=51n
meas tran tc3 when clkn=0.5 rise=1 td=76n
meas tran tq3 when qn=0.5 rise=1 td=76n
meas tran tc4 when clkn=0.5 rise=1 td=101n
meas tran tq4 when qn=0.5 fall=1 td=101n
meas tran tc6 when clkn=0.5 rise=1 td=151n
meas tran tq6 when qn=0.5 rise=1 td=151n
meas tran tc7 when clkn=0.5 rise=1 td=176n
meas tran tq7 when qn=0.5 fall=1 td=176n
meas tran vin3 find vsum at=76.9n
meas tran vin4 find vsum at=101.9n
meas tran vin6 find vsum at=151.9n
meas tran vin7 find vsum at=176.9n
let delay100 = max(tq1 - tc1, tq2 - tc2)
let delay10 = max(tq3 - tc3, tq4 - tc4)
let delay1 = max(tq6 - tc6, tq7 - tc7)

* dac edges after the falling clock edges at 39.55 ns and 64.55 ns
meas tran tf2 when clkn=0.5 fall=1 td=38n
meas tran tf3 when clkn=0.5 fall=1 td=63n
meas tran tdp1 when v(drvp)=0.8 fall=1 td=38n
meas tran tdn1 when v(drvn)=0.8 rise=1 td=38n
meas tran trp1 when v(xdac.dacp)=0.8 fall=1 td=38n
meas tran trn1 when v(xdac.dacn)=0.8 rise=1 td=38n
meas tran tdp2 when v(drvp)=0.8 rise=1 td=63n
meas tran tdn2 when v(drvn)=0.8 fall=1 td=63n
meas tran trp2 when v(xdac.dacp)=0.8 rise=1 td=63n
meas tran trn2 when v(xdac.dacn)=0.8 fall=1 td=63n
let dacfall = max(max(tdp1, tdn1), max(trp1, trn1)) - tf2
let dacrise = max(max(tdp2, tdn2), max(trp2, trn2)) - tf3
let dacskew = max(abs(tdp1 - tdn1), abs(tdp2 - tdn2))

* leg steps at the comparator input, from the source's midpoint to the sampling edges that follow
* levels are taken as the clock rises through 20 %, just before the comparator's tail conducts, because the
* comparator kicks its input by several mV as it latches and again as it resets
meas tran te1 when clkn=0.2 rise=1 td=101n
let src0 = v(s0p) - v(s0n)
let src1 = v(s1p) - v(s1n)
let src2 = v(s2p) - v(s2n)
let leg0 = v(o0p) - v(o0n)
let leg1 = v(o1p) - v(o1n)
let leg2 = v(o2p) - v(o2n)

meas tran l0_start find leg0 when clkn=0.2 rise=1 td=76n
meas tran l0_end find leg0 when clkn=0.2 rise=1 td=176n
meas tran s0_start find src0 at=88n
meas tran s0_end find src0 at=185n
let y0 = (leg0 - l0_start) / (l0_end - l0_start)
let x0 = (src0 - s0_start) / (s0_end - s0_start)
meas tran ts0 when x0=0.5 cross=1 td=88n
meas tran t0_50 when y0=0.5 cross=1 td=88n
meas tran t0_90 when y0=0.9 cross=1 td=88n
meas tran y0_e1 find y0 when clkn=0.2 rise=1 td=101n
meas tran y0_e2 find y0 when clkn=0.2 rise=1 td=126n

meas tran l1_start find leg1 when clkn=0.2 rise=1 td=76n
meas tran l1_end find leg1 when clkn=0.2 rise=1 td=176n
meas tran s1_start find src1 at=88n
meas tran s1_end find src1 at=185n
let y1 = (leg1 - l1_start) / (l1_end - l1_start)
let x1 = (src1 - s1_start) / (s1_end - s1_start)
meas tran ts1 when x1=0.5 cross=1 td=88n
meas tran t1_50 when y1=0.5 cross=1 td=88n
meas tran t1_90 when y1=0.9 cross=1 td=88n
meas tran y1_e1 find y1 when clkn=0.2 rise=1 td=101n
meas tran y1_e2 find y1 when clkn=0.2 rise=1 td=126n

meas tran l2_start find leg2 when clkn=0.2 rise=1 td=76n
meas tran l2_end find leg2 when clkn=0.2 rise=1 td=176n
meas tran s2_start find src2 at=88n
meas tran s2_end find src2 at=185n
let y2 = (leg2 - l2_start) / (l2_end - l2_start)
let x2 = (src2 - s2_start) / (s2_end - s2_start)
meas tran ts2 when x2=0.5 cross=1 td=88n
meas tran t2_50 when y2=0.5 cross=1 td=88n
meas tran t2_90 when y2=0.9 cross=1 td=88n
meas tran y2_e1 find y2 when clkn=0.2 rise=1 td=101n
meas tran y2_e2 find y2 when clkn=0.2 rise=1 td=126n

* input charge in the reset phase and after regeneration
meas tran qreset integ vcin_src#branch from=19.9n to=22n
meas tran qlatched integ vcin_src#branch from=29.9n to=32n
let cin = max(abs(qreset), abs(qlatched)) / 0.02

let comp_delay_100mv_ns = delay100 * 1e9
let comp_delay_10mv_ns = delay10 * 1e9
let comp_delay_1mv_ns = delay1 * 1e9
let comp_input_10mv_mv = min(abs(vin3), abs(vin4)) * 1e3
let comp_input_1mv_mv = min(abs(vin6), abs(vin7)) * 1e3
let dac_delay_ns = max(dacfall, dacrise) * 1e9
let dac_skew_ns = dacskew * 1e9
let comp_cin_ff = cin * 1e15
print comp_delay_100mv_ns comp_delay_10mv_ns comp_delay_1mv_ns comp_input_10mv_mv comp_input_1mv_mv
print dac_delay_ns dac_skew_ns comp_cin_ff

let dac_leg_step_mv = abs(l0_end - l0_start) * 1e3
let dac_leg_gain = (l0_end - l0_start) / (s0_end - s0_start)
let dac_leg_delay_ns = (t0_50 - ts0) * 1e9
let dac_leg_t90_ns = (t0_90 - ts0) * 1e9
let dac_leg_edge_fraction = y0_e1
let dac_leg_next_edge_fraction = y0_e2
let dac_leg_edge_ns = (te1 - ts0) * 1e9
print dac_leg_step_mv dac_leg_gain dac_leg_delay_ns dac_leg_t90_ns dac_leg_edge_fraction dac_leg_next_edge_fraction dac_leg_edge_ns

let int1_leg_step_mv = (l1_end - l1_start) * 1e3
let int1_leg_gain = (l1_end - l1_start) / (s1_end - s1_start)
let int1_leg_delay_ns = (t1_50 - ts1) * 1e9
let int1_leg_t90_ns = (t1_90 - ts1) * 1e9
let int1_leg_edge_fraction = y1_e1
let int1_leg_next_edge_fraction = y1_e2
let int1_leg_edge_ns = (te1 - ts1) * 1e9
print int1_leg_step_mv int1_leg_gain int1_leg_delay_ns int1_leg_t90_ns int1_leg_edge_fraction int1_leg_next_edge_fraction int1_leg_edge_ns

let int2_leg_step_mv = (l2_end - l2_start) * 1e3
let int2_leg_gain = (l2_end - l2_start) / (s2_end - s2_start)
let int2_leg_delay_ns = (t2_50 - ts2) * 1e9
let int2_leg_t90_ns = (t2_90 - ts2) * 1e9
let int2_leg_edge_fraction = y2_e1
let int2_leg_next_edge_fraction = y2_e2
let int2_leg_edge_ns = (te1 - ts2) * 1e9
print int2_leg_step_mv int2_leg_gain int2_leg_delay_ns int2_leg_t90_ns int2_leg_edge_fraction int2_leg_next_edge_fraction int2_leg_edge_ns

* line delays, from the middle of the step at the line's input to half the current step into the virtual
* ground. r_2's current is the drop across its last piece, whose far end sits on int2's virtual ground
let rd_in = v(xdacs.dacp) - v(xdacs.dacn)
let rd_out = v(vgsp) - v(vgsn)
meas tran rd_in_start find rd_in at=88n
meas tran rd_in_end find rd_in at=100n
meas tran rd_out_start find rd_out at=88n
meas tran rd_out_end find rd_out at=100n
let rd_x = (rd_in - rd_in_start) / (rd_in_end - rd_in_start)
let rd_y = (rd_out - rd_out_start) / (rd_out_end - rd_out_start)
meas tran rd_t_in when rd_x=0.5 cross=1 td=88n
meas tran rd_t_out when rd_y=0.5 cross=1 td=88n

let r2_in = v(r2p) - v(r2n)
let r2_out = v(xint2.r2p7) - v(vg2p) - v(xint2.r2n7) + v(vg2n)
meas tran r2_in_start find r2_in at=88n
meas tran r2_in_end find r2_in at=100n
meas tran r2_out_start find r2_out at=88n
meas tran r2_out_end find r2_out at=100n
let r2_x = (r2_in - r2_in_start) / (r2_in_end - r2_in_start)
let r2_y = (r2_out - r2_out_start) / (r2_out_end - r2_out_start)
meas tran r2_t_in when r2_x=0.5 cross=1 td=88n
meas tran r2_t_out when r2_y=0.5 cross=1 td=88n

let r_dac1_delay_ns = (rd_t_out - rd_t_in) * 1e9
let r2_delay_ns = (r2_t_out - r2_t_in) * 1e9
print r_dac1_delay_ns r2_delay_ns
.endc

.end
