loop delay of the summer, comparator, retiming flip-flop and dac

* supplies and references
vdd vdd 0 {vdd}
vrefp_src vrefp_in 0 1.2
rrefp vrefp_in vrefp 10
vrefn_src vrefn_in 0 0.4
rrefn vrefn_in vrefn 10
vcm_src vcm_in 0 0.8
rcm vcm_in vcm 100

* clock, 40 MHz through a kit buffer
vclk clk_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 12.4n 25n)
rclk clk_in clk_src 50
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* int1 legs carry the test input, 1.5 times the comparator target per side
vi1p i1p_in 0 pwl(0 0.65 16.5n 0.65 16.6n 0.95 41.5n 0.95 41.6n 0.65 66.5n 0.65 66.6n 0.815
+ 91.5n 0.815 91.6n 0.785 116.5n 0.785 116.6n 0.8015 141.5n 0.8015 141.6n 0.7985)
vi1n i1n_in 0 pwl(0 0.95 16.5n 0.95 16.6n 0.65 41.5n 0.65 41.6n 0.95 66.5n 0.95 66.6n 0.785
+ 91.5n 0.785 91.6n 0.815 116.5n 0.815 116.6n 0.7985 141.5n 0.7985 141.6n 0.8015)
ri1p i1p_in i1p 100
ri1n i1n_in i1n 100

* summer and comparator under test
xsum i1p i1n vcm vcm vcm vcm sp sn 0 summer
xcmp sp sn clk q qb vdd 0 comparator

* retiming on the falling edge
xclkinv clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_2
xff clkb q 0 0 vdd vdd ff_q ff_qb sky130_fd_sc_hd__dfxbp_1
xbufd ff_q 0 0 vdd vdd d sky130_fd_sc_hd__buf_8
xbufdb ff_qb 0 0 vdd vdd db sky130_fd_sc_hd__buf_8

* dac into int1 virtual grounds and a loaded summer
xdac d db vrefp vrefn vgp vgn drvp drvn vdd 0 dac
rvgp vgp vcm 100
rvgn vgn vcm 100
xsumload vcm vcm vcm vcm drvp drvn lp ln 0 summer
xcmpload lp ln clk lq lqb vdd 0 comparator

* input capacitance probe
vcin_src cin_in 0 pwl(0 0.8 20n 0.8 20.1n 0.82 30n 0.82 30.1n 0.8)
rcin cin_in cin 100
xcin cin vcm clk cq cqb vdd 0 comparator

.control
set num_threads=1
save vdd clk q sp sn drvp drvn xdac.dacp xdac.dacn vcin_src#branch
tran 5p 180n

let clkn = v(clk) / v(vdd)
let qn = v(q) / v(vdd)

* comparator decisions, 100 mV, 10 mV, 1 mV each way
meas tran tc1 when clkn=0.5 rise=1 td=26n
meas tran tq1 when qn=0.5 rise=1 td=26n
meas tran tc2 when clkn=0.5 rise=1 td=51n
meas tran tq2 when qn=0.5 fall=1 td=51n
meas tran tc3 when clkn=0.5 rise=1 td=76n
meas tran tq3 when qn=0.5 rise=1 td=76n
meas tran tc4 when clkn=0.5 rise=1 td=101n
meas tran tq4 when qn=0.5 fall=1 td=101n
meas tran tc5 when clkn=0.5 rise=1 td=126n
meas tran tq5 when qn=0.5 rise=1 td=126n
meas tran tc6 when clkn=0.5 rise=1 td=151n
meas tran tq6 when qn=0.5 fall=1 td=151n
let delay100 = max(tq1 - tc1, tq2 - tc2)
let delay10 = max(tq3 - tc3, tq4 - tc4)
let delay1 = max(tq5 - tc5, tq6 - tc6)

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

* summer step from +100 mV to -100 mV at 41.55 ns
let vsum = v(sp) - v(sn)
meas tran tsum when vsum=-0.0264 fall=1 td=41n
let tau = tsum - 41.55n

* input charge in the reset phase and after regeneration
meas tran qreset integ vcin_src#branch from=19.9n to=22n
meas tran qlatched integ vcin_src#branch from=29.9n to=32n
let cin = max(abs(qreset), abs(qlatched)) / 0.02

let comp_delay_100mv_ns = delay100 * 1e9
let comp_delay_10mv_ns = delay10 * 1e9
let comp_delay_1mv_ns = delay1 * 1e9
let dac_delay_ns = max(dacfall, dacrise) * 1e9
let dac_skew_ns = dacskew * 1e9
let summer_tau_ns = tau * 1e9
let comp_cin_ff = cin * 1e15
print comp_delay_100mv_ns comp_delay_10mv_ns comp_delay_1mv_ns dac_delay_ns dac_skew_ns summer_tau_ns comp_cin_ff
.endc

.end
