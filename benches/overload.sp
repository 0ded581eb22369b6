overload recovery of the whole modulator, the input driven past full scale after calibration and brought back

.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/loop_filter.sp
.include ../circuits/ctdsm.sp

* supply and references, valid before rst_n rises
vdd vdd 0 {vdd}
vrefp_src vrefp_in 0 pwl(0 0 5n 0 95n 1.2)
rrefp vrefp_in vrefp 10
vrefn_src vrefn_in 0 pwl(0 0 5n 0 95n 0.4)
rrefn vrefn_in vrefn 10
ibias_src 0 ibias_in 10u
ribias ibias_in 0 10meg
cvcm vcm 0 2p

* input through 100 ohm each side: 0.3 of full scale, 1.3 from 3 us, then 0.3 again from 6.2 us.
* int_rst pulses every 20 clocks in the overload, and the return falls about 9 clocks after one ends
* at tt, so the loop is wound up again when the input comes back
vinp_src inp_in 0 pwl(0 0.92 3000n 0.92 3020n 1.32 6180n 1.32 6200n 0.92)
vinn_src inn_in 0 pwl(0 0.68 3000n 0.68 3020n 0.28 6180n 0.28 6200n 0.68)
rinp inp_in inp 100
rinn inn_in inn 100

* clock and reset
vclk clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
rclk clk_in clk 50
vrstn rstn_in 0 pwl(0 0 100n 0 100.2n {vdd})
rrstn rstn_in rstn 1k

* cal_sar in d_cosim
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p input_load=1f
.model cal_logic d_cosim simulation="$ROOT/build/cosim/cal_sar.so"
abr_in [clk rstn cal_cmp dout] [clk_d rstn_d cmp_d dout_d] to_logic
acal [clk_d rstn_d cmp_d dout_d] [code4_d code3_d code2_d code1_d code0_d reprst_d repchg_d calen_d intrst_d done_d fail_d] cal_logic
abr_out [code4_d code3_d code2_d code1_d code0_d reprst_d repchg_d calen_d intrst_d done_d fail_d]
+ [code4 code3 code2 code1 code0 rep_rst rep_chg cal_en int_rst cal_done cal_fail] to_analog

* modulator, loaded by a kit buffer on dout
xdut inp inn vrefp vrefn ibias_in clk dout vcm code0 code1 code2 code3 code4 rep_rst rep_chg cal_en int_rst cal_cmp vdd 0 ctdsm
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* xtrtol and gear as in the conversion deck: any xspice device drops trtol to 1 for the whole circuit,
* and trapezoidal steps this long made the comparator's latch ring and delay a decision
set xtrtol=7
option method=gear
option klu
save vdd clk dout cal_done cal_fail int_rst code0 code1 code2 code3 code4 inp_in inn_in vrefp vrefn
+ xdut.x1p xdut.x1n xdut.x2p xdut.x2n
tran 0.25n 13400n 0 5n

* calibrated code and flags
let logic_high = v(vdd)[length(v(vdd))-1]/2
let cal_code = (code0[length(code0)-1] gt logic_high) + 2*(code1[length(code1)-1] gt logic_high) + 4*(code2[length(code2)-1] gt logic_high) + 8*(code3[length(code3)-1] gt logic_high) + 16*(code4[length(code4)-1] gt logic_high)
let cal_failed = cal_fail[length(cal_fail)-1] gt logic_high
print cal_code cal_failed

set wr_singlescale
set wr_vecnames
let int1_out = v(xdut.x1p) - v(xdut.x1n)
let int2_out = v(xdut.x2p) - v(xdut.x2n)
linearize clk dout cal_done int_rst inp_in inn_in vrefp vrefn int1_out int2_out
wrdata overload.txt clk dout cal_done int_rst inp_in inn_in vrefp vrefn int1_out int2_out

rusage all
.endc

.end
