calibration of the integrator rc products through the replica, with cal_sar in d_cosim and step probes on int1 and int2

.include ../circuits/int1.sp
.include ../circuits/int2.sp

* supplies, references ramped to end just before rst_n rises. ref_delay holds them back past rst_n,
* for the case of references that are not valid in time (DR7)
.param ref_delay=0
vdd vdd 0 {vdd}
vrefp_src vrefp_in 0 pwl(0 0 {5n + ref_delay} 0 {95n + ref_delay} 1.2)
rrefp vrefp_in vrefp 10
vrefn_src vrefn_in 0 pwl(0 0 {5n + ref_delay} 0 {95n + ref_delay} 0.4)
rrefn vrefn_in vrefn 10

* bias, one block for each int1, the first one's second output for int2
ibias1 0 ibias1_in 10u
ribias1 ibias1_in 0 10meg
xbias1 ibias1_in ib1 ib1_spare vdd 0 bias
ibias2 0 ibias2_in 10u
ribias2 ibias2_in 0 10meg
xbias2 ibias2_in ib2 ib2_spare vdd 0 bias

* clock, 40 MHz, through a kit buffer
vclk clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
rclk clk_in clk_src 50
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* rst_n rises between clock edges
vrstn rstn_in 0 pwl(0 0 100n 0 100.2n {vdd})
rrstn rstn_in rstn 1k

* cal_sar in d_cosim. dout is tied low, so its overload reset raises INT_RST from about 3.05 us, after the
* step probe ends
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

* step probe, 0.2 V differential at 2.8 us
vinp_src inp_in 0 pwl(0 0.8 2800n 0.8 2801n 0.9)
vinn_src inn_in 0 pwl(0 0.8 2800n 0.8 2801n 0.7)
rinp inp_in inp 100
rinn inn_in inn 100

* int1 on the trimmed code
xint1 inp inn lcm lcm vgp vgn outp outn vcm ib1 rst d0 d1 d2 d3 d4 vdd 0 int1

* int2 on the trimmed code, on the same step through its own r_2 and biased from the first block's
* second output, as ota2 is in the modulator
xint2 inp inn vg2p vg2n out2p out2n vcm ib1_spare rst d0 d1 d2 d3 d4 vdd 0 int2

* int1 on code 14, the untrimmed reference, where the bank alone gives 1.12 of nominal
vhigh high_in 0 {vdd}
rhigh high_in high 1k
xbufu0 0 0 0 vdd vdd u0 sky130_fd_sc_hd__buf_2
xbufu1 high 0 0 vdd vdd u1 sky130_fd_sc_hd__buf_2
xbufu2 high 0 0 vdd vdd u2 sky130_fd_sc_hd__buf_2
xbufu3 high 0 0 vdd vdd u3 sky130_fd_sc_hd__buf_2
xbufu4 0 0 0 vdd vdd u4 sky130_fd_sc_hd__buf_2
xint1u inp inn lcm lcm vgpu vgnu outpu outnu vcm ib2 rst u0 u1 u2 u3 u4 vdd 0 int1

* next-stage loads, int2 input and summer leg on every output, and r_g's far end
* in the modulator these end on int2's virtual grounds, the summer and int2's outputs, never on the
* ladder's vcm tap, so an output common-mode error of the ota must not load the ladder here either
vlcm lcm 0 0.8
xlp1 outp lcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xlp2 outp lcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xln1 outn lcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xln2 outn lcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xlpu1 outpu lcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xlpu2 outpu lcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xlnu1 outnu lcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xlnu2 outnu lcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
* int2's summer leg on each output
xl2p out2p lcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xl2n out2n lcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95

.control
set num_threads=1
* xtrtol and gear as in the conversion deck: 46 s against 68 s a run at tt, figures within 0.1 mV and 0.0001 %
set xtrtol=7
option method=gear
save vdd rstn rchg calclk rep vth vcm vrefp vrefn cmp_out d0 d1 d2 d3 d4 cal_done cal_fail rst
+ inp inn vgp vgn outp outn vgpu vgnu outpu outnu vg2p vg2n out2p out2n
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

* rc of each int1 from the change of slope at the step, which removes the offset drift
let vin_trim = v(inp) - v(inn) - (v(vgp) - v(vgn))
let vout_trim = v(outp) - v(outn)
let vin_untrim = v(inp) - v(inn) - (v(vgpu) - v(vgnu))
let vout_untrim = v(outpu) - v(outnu)
meas tran ot_a find vout_trim at=2700n
meas tran ot_b find vout_trim at=2780n
meas tran ot_c find vout_trim at=2820n
meas tran ot_d find vout_trim at=2900n
meas tran it_pre avg vin_trim from=2700n to=2780n
meas tran it_post avg vin_trim from=2820n to=2900n
meas tran ou_a find vout_untrim at=2700n
meas tran ou_b find vout_untrim at=2780n
meas tran ou_c find vout_untrim at=2820n
meas tran ou_d find vout_untrim at=2900n
meas tran iu_pre avg vin_untrim from=2700n to=2780n
meas tran iu_post avg vin_untrim from=2820n to=2900n
let rc_trim = (it_post - it_pre) / ((ot_d - ot_c)/80n - (ot_b - ot_a)/80n)
let rc_untrim = (iu_post - iu_pre) / ((ou_d - ou_c)/80n - (ou_b - ou_a)/80n)
let rc_trim_ns = rc_trim*1e9
let rc_untrim_ns = rc_untrim*1e9
let rc_error_pct = (rc_trim/66n - 1)*100
let rc_untrimmed_pct = (rc_untrim/66n - 1)*100
print rc_trim_ns rc_untrim_ns rc_error_pct rc_untrimmed_pct

* int2's rc on the same code, against 1.1 times r_2 c2 (180 k, 0.4 pF)
let vin_int2 = v(inp) - v(inn) - (v(vg2p) - v(vg2n))
let vout_int2 = v(out2p) - v(out2n)
meas tran o2_a find vout_int2 at=2700n
meas tran o2_b find vout_int2 at=2780n
meas tran o2_c find vout_int2 at=2820n
meas tran o2_d find vout_int2 at=2900n
meas tran i2_pre avg vin_int2 from=2700n to=2780n
meas tran i2_post avg vin_int2 from=2820n to=2900n
let rc_int2 = (i2_post - i2_pre) / ((o2_d - o2_c)/80n - (o2_b - o2_a)/80n)
let int2_rc_ns = rc_int2*1e9
let int2_rc_error_pct = (rc_int2/79.2n - 1)*100
print int2_rc_ns int2_rc_error_pct

* decisions, replica against vth just before each comparator clock
foreach n 1 2 3 4 5
  meas tran t_clk{$n} when v(calclk)=$th rise=$n
  let t_now = t_clk{$n} - 0.1n
  meas tran rep_dec{$n} find v(rep) at=$&t_now
  meas tran vth_dec{$n} find v(vth) at=$&t_now
  let t_read = t_clk{$n} + 10n
  meas tran q_dec{$n} find v(cmp_out) at=$&t_read
  let margin = 1000*(rep_dec{$n} - vth_dec{$n})
  let wrong = (margin gt 0) ne (q_dec{$n} gt $th)
  echo margin{$n}_mv = $&margin
  echo wrong_decision{$n} = $&wrong
end
let vth_settle_mv = 1000*(vth_dec1 - vth_dec5)
print vth_settle_mv

* replica on its last trial, against int1 at the same code
meas tran t_chg_on when v(rchg)=$th rise=5
let t_charge = t_clk5 - 0.1n - t_chg_on
meas tran refp_last find v(vrefp) at=$&t_clk5
meas tran refn_last find v(vrefn) at=$&t_clk5
let rep_tau = t_charge / -ln(1 - (rep_dec5 - refn_last)/(refp_last - refn_last))
let rep_tau_ns = rep_tau*1e9
let code_last = 2*floor(cal_code/2) + 1
let rep_vs_int1_pct = (rep_tau / (3*rc_trim*(31 + 3*code_last)/(31 + 3*cal_code)) - 1)*100
let vth_ratio = (vth_dec5 - refn_last)/(refp_last - refn_last)
print rep_tau_ns rep_vs_int1_pct vth_ratio

* kickback on vth within 2 ns of the last decision
let t_kick_start = t_clk5 - 0.1n
let t_kick_end = t_clk5 + 2n
meas tran vth_kick_max max v(vth) from=$&t_kick_start to=$&t_kick_end
meas tran vth_kick_min min v(vth) from=$&t_kick_start to=$&t_kick_end
let kick_vth_mv = 1000*max(abs(vth_kick_max - vth_dec5), abs(vth_kick_min - vth_dec5))
print kick_vth_mv
.endc

.end
