.subckt ctdsm inp inn vrefp vrefn ibias clk dout vcm code0 code1 code2 code3 code4 rep_rst rep_chg cal_en int_rst cal_cmp vdd vss

* references and bias
xladder vrefp vrefn vcm vth vss ref_ladder
xbias ibias ib1 ib2 vdd vss bias

* logic inputs
xbufclk clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
xbufc0 code0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbufc1 code1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbufc2 code2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbufc3 code3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbufc4 code4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbufrst int_rst vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xbufrr rep_rst vss vss vdd vdd rrst sky130_fd_sc_hd__buf_2
xbufrc rep_chg vss vss vdd vdd rchg sky130_fd_sc_hd__buf_2
xgate clkb cal_en vss vss vdd vdd calclk sky130_fd_sc_hd__dlclkp_1

* loop filter
xlf inp inn vg1p vg1n x1p x1n vg2p vg2n x2p x2n drvp drvn sump sumn vcm ib1 ib2 rst d0 d1 d2 d3 d4 vdd vss loop_filter

* quantizer
xcmp sump sumn clkb q qb vdd vss comparator
xbufout q vss vss vdd vdd dout sky130_fd_sc_hd__buf_4

* dac data retimed on the falling clock edge, so its edges carry no decision time
xretime clkb q dd ddb vdd vss retime
xdac dd ddb vrefp vrefn vg1p vg1n drvp drvn vdd vss dac

* calibration path
xrep vrefp vrefn rrst rchg rep vdd vss cal_replica
xrepbank vrefn rep d0 d1 d2 d3 d4 vss rep_bank
* an idle replica loads vth like rep, so the comparator's kickback is common to both inputs
xvthrep vrefp vrefn vss vss vth vdd vss cal_replica
xvthbank vrefn vth d0 d1 d2 d3 d4 vss rep_bank
xcal rep vth calclk cq cqb vdd vss cal_comparator
xbufcal cq vss vss vdd vdd cal_cmp sky130_fd_sc_hd__buf_2

.ends ctdsm
