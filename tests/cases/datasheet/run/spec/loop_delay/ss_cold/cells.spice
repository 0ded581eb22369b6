* The cells of bench loop_delay
.subckt comparator inp inn clk q qb vdd vss
.ends
