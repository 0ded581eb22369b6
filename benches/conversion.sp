conversion of a dc input by the whole modulator, calibrated by cal_sar in d_cosim

.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/loop_filter.sp
.include ../circuits/ctdsm.sp

.param vin=0

* supply and references, valid before rst_n rises
vdd vdd 0 {vdd}
vrefp_src vrefp_in 0 pwl(0 0 5n 0 95n 1.2)
rrefp vrefp_in vrefp 10
vrefn_src vrefn_in 0 pwl(0 0 5n 0 95n 0.4)
rrefn vrefn_in vrefn 10
ibias_src 0 ibias_in 10u
ribias ibias_in 0 10meg
cvcm vcm 0 2p

* input, vin of full scale through 100 ohm each side
vinp_src inp_in 0 {0.8 + 0.4*vin}
vinn_src inn_in 0 {0.8 - 0.4*vin}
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
* any xspice device makes ngspice drop trtol from 7 to 1 for the whole circuit, which doubles the time points.
* the analog truncation test keeps the usual 7, and the logic runs on its own event queue
set xtrtol=7
* gear, because with trapezoidal steps that long the comparator's latch rang step to step near mid-rail
* and one decision came 10 ns late
option method=gear
* klu, 232 s against 359 s with the default solver for the run at tt, vin 0, with the same bits
option klu
save vdd clk dout cal_done cal_fail code0 code1 code2 code3 code4 i(vdd)
* the step is set by the clock edges, and between them the integrators only ramp, so 5 ns is enough there
tran 0.25n 10100n 0 5n

* calibrated code and flags
let logic_high = v(vdd)[length(v(vdd))-1]/2
let cal_code = (code0[length(code0)-1] gt logic_high) + 2*(code1[length(code1)-1] gt logic_high) + 4*(code2[length(code2)-1] gt logic_high) + 8*(code3[length(code3)-1] gt logic_high) + 16*(code4[length(code4)-1] gt logic_high)
let cal_failed = cal_fail[length(cal_fail)-1] gt logic_high
print cal_code cal_failed

meas tran idd_avg avg i(vdd) from=3000n to=10000n
let idd_ma = -1000*idd_avg
print idd_ma

set wr_singlescale
set wr_vecnames
linearize clk dout cal_done
wrdata conversion.txt clk dout cal_done

* tran statistics for the log
rusage all
.endc

.end
