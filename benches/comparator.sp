loop comparator alone: offset from a decaying search, then decisions at 1 mV beyond its own threshold

* summer leg values, as in loop_delay, for the gain from the int1 leg to the comparator input
.param r_s1=177.5k r_s2=150k r_a=100k r_b=100k r_c=29.3k
.param r_tee={r_b + r_a * r_c / 2 / (r_a + r_c / 2)}
.param gain_s1={(1/r_s1) / (1/r_s1 + 1/r_s2 + 1/r_tee)}

* search: the int1 leg moves against each decision by a step that shrinks by 0.7 a clock, from 15 mV
* at the comparator input, which reaches +-50 mV and ends under 0.01 mV after 24 clocks
.param tclk=25n tlock=602n ratio=0.7 step0={0.015/gain_s1}
.param decay={ln(1 / ratio) / tclk} drive={1p * step0 * ln(1 / ratio) / tclk / (1 - ratio)}

vdd vdd 0 {vdd}
vcm vcm 0 0.8

* clock, 40 MHz through a kit buffer as in the modulator, rising at 2.05 ns + k 25 ns
vclk clk_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 12.4n 25n)
rclk clk_in clk 50
xclkbuf clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4

* search integrator, idle in the operating point, where its capacitor is open, and frozen at tlock
ctrack track 0 1p
rtrack track 0 1e12
btrack 0 track i={drive} * exp(-time * {decay}) * (time > 1n ? 1 : 0) * (time < {tlock} ? 1 : 0) * (1 - 2 * v(q) / v(vdd))

* steps beyond the frozen threshold, changed 3 ns after each rising edge: +100 mV, -1, +1, -100, +1, -1 mV
.param big={0.1/gain_s1} small={0.001/gain_s1}
vstep step 0 pwl(0 0 605n 0 605.05n {big} 630n {big} 630.05n {-small} 655n {-small} 655.05n {small}
+ 680n {small} 680.05n {-big} 705n {-big} 705.05n {small} 730n {small} 730.05n {-small})

* int1 leg driven from about 1/gm of the ota, the other legs held at the common mode
ep i1p_in 0 vol='0.8 + (v(track) + v(step)) / 2'
en i1n_in 0 vol='0.8 - (v(track) + v(step)) / 2'
ri1p i1p_in i1p 1k
ri1n i1n_in i1n 1k
xsum i1p i1n vcm vcm vcm vcm sp sn 0 summer
xcmp sp sn clkb q qb vdd 0 comparator

* q's load in the modulator: the output buffer, and a flip-flop and an inverter of circuits/retime.sp
xbufout q 0 0 vdd vdd dout sky130_fd_sc_hd__buf_4
xclkinv clkb 0 0 vdd vdd clkf sky130_fd_sc_hd__clkinv_2
xffd clkf q 0 0 vdd vdd qr sky130_fd_sc_hd__dfxtp_1
xinvd q 0 0 vdd vdd qn sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option klu
save vdd clkb q sp sn track
tran 5p 765n

let clkn = v(clkb) / v(vdd)
let qn = v(q) / v(vdd)
let vsum = v(sp) - v(sn)

* threshold: the input just before the tail conducts at the last four edges of the search
meas tran th1 find vsum when clkn=0.2 rise=22
meas tran th2 find vsum when clkn=0.2 rise=23
meas tran th3 find vsum when clkn=0.2 rise=24
meas tran th4 find vsum when clkn=0.2 rise=25
let threshold = (th1 + th2 + th3 + th4) / 4

* decisions at 1 mV beyond the threshold, each against the edge that made it
meas tran tc1 when clkn=0.5 rise=1 td=640n
meas tran tq1 when qn=0.5 fall=1 td=640n
meas tran tc2 when clkn=0.5 rise=1 td=665n
meas tran tq2 when qn=0.5 rise=1 td=665n
meas tran tc3 when clkn=0.5 rise=1 td=715n
meas tran tq3 when qn=0.5 rise=1 td=715n
meas tran tc4 when clkn=0.5 rise=1 td=740n
meas tran tq4 when qn=0.5 fall=1 td=740n
meas tran v1 find vsum when clkn=0.2 rise=1 td=640n
meas tran v2 find vsum when clkn=0.2 rise=1 td=665n
meas tran v3 find vsum when clkn=0.2 rise=1 td=715n
meas tran v4 find vsum when clkn=0.2 rise=1 td=740n

let cmp_offset_mv = threshold * 1e3
let cmp_delay_1mv_ns = max(max(tq1 - tc1, tq2 - tc2), max(tq3 - tc3, tq4 - tc4)) * 1e9
let cmp_overdrive_mv = min(min(threshold - v1, v2 - threshold), min(v3 - threshold, threshold - v4)) * 1e3
print cmp_offset_mv cmp_delay_1mv_ns cmp_overdrive_mv
.endc

.end
