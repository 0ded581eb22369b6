spectrum of the whole modulator converting a differential sine, calibrated by cal_sar in d_cosim

.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/loop_filter.sp
.include ../circuits/ctdsm.sp

* tone on bin tone_bin of a record of record_bits clocks, amplitude in dB of full scale
.param amplitude_dbfs=-3.59
.param tone_bin=5
.param record_bits=2048
.param settle_clocks=64

* longest time step. The conversion deck's 5 ns left a flat in-band floor about 11 dB over the
* shaped one at ss_cold, and 1, 0.5 and 0.25 ns agreed within a record's spread
.param max_step=0.5n

* cal_done rises at 2.656 us at tt and ss_cold, a fixed count of clocks after rst_n, so the tone starts after it
.param tone_start=3u

* supply and references, valid before rst_n rises
vdd vdd 0 {vdd}
vrefp_src vrefp_in 0 pwl(0 0 5n 0 95n 1.2)
rrefp vrefp_in vrefp 10
vrefn_src vrefn_in 0 pwl(0 0 5n 0 95n 0.4)
rrefn vrefn_in vrefn 10
ibias_src 0 ibias_in 10u
ribias ibias_in 0 10meg
cvcm vcm 0 2p

* input, a sine around 0.8 V through 100 ohm each side
vinp_src inp_in 0 sin(0.8 {0.4*10**(amplitude_dbfs/20)} {tone_bin*40e6/record_bits} {tone_start})
vinn_src inn_in 0 sin(0.8 {-0.4*10**(amplitude_dbfs/20)} {tone_bin*40e6/record_bits} {tone_start})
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

* run to the end of the record with 8 clocks to spare
.csparam stop_time={tone_start + (settle_clocks + record_bits + 8)*25n}
.csparam tone_bin={tone_bin}
.csparam amplitude_dbfs={amplitude_dbfs}
.csparam record_bits={record_bits}
.csparam settle_clocks={settle_clocks}
.csparam tone_start_us={tone_start*1e6}
.csparam max_step={max_step}

.control
set num_threads=1
* xtrtol, gear and klu as in the conversion deck: any xspice device drops trtol to 1 for the whole circuit,
* trapezoidal steps this long made the comparator's latch ring and delay a decision, and klu is faster here
set xtrtol=7
option method=gear
option klu
save vdd clk dout cal_done cal_fail int_rst code0 code1 code2 code3 code4
tran 0.25n $&stop_time 0 $&max_step

* the input as run, for the post script
print tone_bin amplitude_dbfs record_bits settle_clocks tone_start_us

* calibrated code and flags
let logic_high = v(vdd)[length(v(vdd))-1]/2
let cal_code = (code0[length(code0)-1] gt logic_high) + 2*(code1[length(code1)-1] gt logic_high) + 4*(code2[length(code2)-1] gt logic_high) + 8*(code3[length(code3)-1] gt logic_high) + 16*(code4[length(code4)-1] gt logic_high)
let cal_failed = cal_fail[length(cal_fail)-1] gt logic_high
print cal_code cal_failed

set wr_singlescale
set wr_vecnames
linearize clk dout cal_done int_rst
wrdata spectrum.txt clk dout cal_done int_rst

rusage all
.endc

.end
