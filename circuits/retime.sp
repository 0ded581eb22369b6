.subckt retime clk q qb dd ddb vdd vss

* falling edge
xinvclk clk vss vss vdd vdd clkn sky130_fd_sc_hd__clkinv_2

* one flip-flop and one buffer for each data line, each fed from its own side of the comparator's latch.
* both lines then take the same path, so every dac change pairs a rising and a falling line whichever way
* it goes and both directions carry the same charge. q and q_n of one dfxbp took different paths, which
* put the two directions' charge edges 21 ps apart at ss_cold and up to 41 ps apart with mismatch
xffd clkn q vss vss vdd vdd qr sky130_fd_sc_hd__dfxtp_1
xffdb clkn qb vss vss vdd vdd qrb sky130_fd_sc_hd__dfxtp_1
xbufd qr vss vss vdd vdd dd sky130_fd_sc_hd__buf_8  $ about 330 fF of driver gates, rising in 0.5 ns at ss_cold
xbufdb qrb vss vss vdd vdd ddb sky130_fd_sc_hd__buf_8  $ as xbufd

.ends retime
