.subckt retime clk q dd ddb vdd vss

* falling edge
xinvclk clk vss vss vdd vdd clkn sky130_fd_sc_hd__clkinv_2

* one flip-flop and one buffer for each data line, so both lines take the same path from the clock and every
* dac change pairs a rising and a falling line whichever way it goes. q and q_n of one flip-flop take
* different paths inside the cell and give the two directions unequal charge.
* the second line's data is q inverted, not the latch's qb: a slow decision can leave q and qb both high
* until the comparator resets, and two flip-flops on q and qb then set both lines alike
xinvd q vss vss vdd vdd qn sky130_fd_sc_hd__inv_1
xffd clkn q vss vss vdd vdd qr sky130_fd_sc_hd__dfxtp_1
xffdb clkn qn vss vss vdd vdd qrb sky130_fd_sc_hd__dfxtp_1
xbufd qr vss vss vdd vdd dd sky130_fd_sc_hd__buf_8  $ about 330 fF of driver gates, rising in 0.5 ns at ss_cold
xbufdb qrb vss vss vdd vdd ddb sky130_fd_sc_hd__buf_8  $ as xbufd

.ends retime
