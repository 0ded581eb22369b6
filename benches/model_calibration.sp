calibration path for the model: the code that cal_sar sets at the corner and sample

* supplies, references ramped to end just before rst_n rises
vdd vdd 0 {vdd}
vrefp_src vrefp_in 0 pwl(0 0 5n 0 95n 1.2)
rrefp vrefp_in vrefp 10
vrefn_src vrefn_in 0 pwl(0 0 5n 0 95n 0.4)
rrefn vrefn_in vrefn 10

* clock, 40 MHz, through a kit buffer
vclk clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
rclk clk_in clk_src 50
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* rst_n rises between clock edges
vrstn rstn_in 0 pwl(0 0 100n 0 100.2n {vdd})
rrstn rstn_in rstn 1k

* cal_sar in d_cosim
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p input_load=1f
.model cal_logic d_cosim simulation="$ROOT/build/cosim/cal_sar.so"
abr_in [clk rstn cmp_out 0] [clk_d rstn_d cmp_d dout_d] to_logic
acal [clk_d rstn_d cmp_d dout_d] [code4_d code3_d code2_d code1_d code0_d reprst_d repchg_d calen_d intrst_d done_d fail_d] cal_logic
abr_out [code4_d code3_d code2_d code1_d code0_d reprst_d repchg_d calen_d intrst_d done_d fail_d]
+ [code4 code3 code2 code1 code0 rep_rst rep_chg cal_en int_rst cal_done cal_fail] to_analog

* logic lines through kit cells, as in the top level
xbufc0 code0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbufc1 code1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbufc2 code2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbufc3 code3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbufc4 code4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbufrst int_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbufrr rep_rst 0 0 vdd vdd rrst sky130_fd_sc_hd__buf_2
xbufrc rep_chg 0 0 vdd vdd rchg sky130_fd_sc_hd__buf_2
xgate clk cal_en 0 0 vdd vdd calclk sky130_fd_sc_hd__dlclkp_1

* calibration path
xladder vrefp vrefn vcm vth 0 ref_ladder
* a second replica, never charged, gives vth the same load so that kickback is common mode
xvthrep vrefp vrefn 0 0 vth vdd 0 cal_replica
xvthbank vrefn vth d0 d1 d2 d3 d4 0 rep_bank
xrep vrefp vrefn rrst rchg rep vdd 0 cal_replica
xrepbank vrefn rep d0 d1 d2 d3 d4 0 rep_bank
xcal rep vth calclk cq cqb vdd 0 cal_comparator
xbufcal cq 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* xtrtol and gear as in the conversion deck
set xtrtol=7
option method=gear
save vdd d0 d1 d2 d3 d4 cal_done cal_fail
tran 50p 2900n 0 0.25n

let logic_high = v(vdd)[length(v(vdd))-1]/2
set th = "$&logic_high"

* final code and flags
meas tran d0_end find v(d0) at=2890n
meas tran d1_end find v(d1) at=2890n
meas tran d2_end find v(d2) at=2890n
meas tran d3_end find v(d3) at=2890n
meas tran d4_end find v(d4) at=2890n
meas tran done_end find v(cal_done) at=2890n
meas tran fail_end find v(cal_fail) at=2890n
let cal_code = (d0_end gt $th) + 2*(d1_end gt $th) + 4*(d2_end gt $th) + 8*(d3_end gt $th) + 16*(d4_end gt $th)
let cal_done = done_end gt $th
let cal_fail = fail_end gt $th
print cal_code cal_done cal_fail

.endc

.end
