input offset of the calibration comparator from a slow differential ramp

vdd vdd 0 {vdd}

* clock through a kit buffer
vclk clk_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 12.4n 25n)
rclk clk_in clk_src 50
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* ramp of 0.1 mV a cycle from -4 mV to +4 mV about 0.9 V, the replica level at the decision
vinp inp_in 0 pwl(0 0.898 10n 0.898 2010n 0.902)
vinn inn_in 0 pwl(0 0.902 10n 0.902 2010n 0.898)
rinp inp_in inp 1k
rinn inn_in inn 1k

xcal inp inn clk q qb vdd 0 cal_comparator

* sampled on the falling edge, as the calibration logic reads it
xclkinv clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_2
xff clkb q 0 0 vdd vdd cal_cmp cal_cmpb sky130_fd_sc_hd__dfxbp_1

.control
set num_threads=1
save vdd clk q cal_cmp inp inn
tran 20p 2020n

let qn = v(cal_cmp) / v(vdd)
let vin = v(inp) - v(inn)
meas tran tflip when qn=0.5 rise=1 td=15n
let tdecide = 2.05n + 25n * floor((tflip - 2.05n) / 25n)
meas tran vflip find vin at=$&tdecide
let cal_offset_mv = vflip * 1000
print cal_offset_mv
.endc

.end
