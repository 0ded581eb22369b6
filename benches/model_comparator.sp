loop comparator for the model: offset, decision time against input, and the retimed dac edge

* supply, references, clock as in the top level
vdd vdd 0 {vdd}
vrp vrefp 0 1.2
vrn vrefn 0 0.4
vcm vcm 0 0.8
vclk clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
rclk clk_in clk 50
xbufclk clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4

* input steps at each falling edge: +-300, +-100, +-30 and +-10 mV, then a ramp from -30 to +30 mV
* in 2 mV steps that brackets the offset. 50 k of source resistance is about the summer's
vinp inp_src 0 pwl(
+ 0 0.65 17.5n 0.65 17.6n 0.95 42.5n 0.95 42.6n 0.65 67.5n 0.65 67.6n 0.85 92.5n 0.85
+ 92.6n 0.75 117.5n 0.75 117.6n 0.815 142.5n 0.815 142.6n 0.785 167.5n 0.785 167.6n 0.805 192.5n 0.805
+ 192.6n 0.795 217.5n 0.795 217.6n 0.785 242.5n 0.785 242.6n 0.786 267.5n 0.786 267.6n 0.787 292.5n 0.787
+ 292.6n 0.788 317.5n 0.788 317.6n 0.789 342.5n 0.789 342.6n 0.79 367.5n 0.79 367.6n 0.791 392.5n 0.791
+ 392.6n 0.792 417.5n 0.792 417.6n 0.793 442.5n 0.793 442.6n 0.794 467.5n 0.794 467.6n 0.795 492.5n 0.795
+ 492.6n 0.796 517.5n 0.796 517.6n 0.797 542.5n 0.797 542.6n 0.798 567.5n 0.798 567.6n 0.799 592.5n 0.799
+ 592.6n 0.8 617.5n 0.8 617.6n 0.801 642.5n 0.801 642.6n 0.802 667.5n 0.802 667.6n 0.803 692.5n 0.803
+ 692.6n 0.804 717.5n 0.804 717.6n 0.805 742.5n 0.805 742.6n 0.806 767.5n 0.806 767.6n 0.807 792.5n 0.807
+ 792.6n 0.808 817.5n 0.808 817.6n 0.809 842.5n 0.809 842.6n 0.81 867.5n 0.81 867.6n 0.811 892.5n 0.811
+ 892.6n 0.812 917.5n 0.812 917.6n 0.813 942.5n 0.813 942.6n 0.814 967.5n 0.814 967.6n 0.815
+ )
vinn inn_src 0 pwl(
+ 0 0.95 17.5n 0.95 17.6n 0.65 42.5n 0.65 42.6n 0.95 67.5n 0.95 67.6n 0.75 92.5n 0.75
+ 92.6n 0.85 117.5n 0.85 117.6n 0.785 142.5n 0.785 142.6n 0.815 167.5n 0.815 167.6n 0.795 192.5n 0.795
+ 192.6n 0.805 217.5n 0.805 217.6n 0.815 242.5n 0.815 242.6n 0.814 267.5n 0.814 267.6n 0.813 292.5n 0.813
+ 292.6n 0.812 317.5n 0.812 317.6n 0.811 342.5n 0.811 342.6n 0.81 367.5n 0.81 367.6n 0.809 392.5n 0.809
+ 392.6n 0.808 417.5n 0.808 417.6n 0.807 442.5n 0.807 442.6n 0.806 467.5n 0.806 467.6n 0.805 492.5n 0.805
+ 492.6n 0.804 517.5n 0.804 517.6n 0.803 542.5n 0.803 542.6n 0.802 567.5n 0.802 567.6n 0.801 592.5n 0.801
+ 592.6n 0.8 617.5n 0.8 617.6n 0.799 642.5n 0.799 642.6n 0.798 667.5n 0.798 667.6n 0.797 692.5n 0.797
+ 692.6n 0.796 717.5n 0.796 717.6n 0.795 742.5n 0.795 742.6n 0.794 767.5n 0.794 767.6n 0.793 792.5n 0.793
+ 792.6n 0.792 817.5n 0.792 817.6n 0.791 842.5n 0.791 842.6n 0.79 867.5n 0.79 867.6n 0.789 892.5n 0.789
+ 892.6n 0.788 917.5n 0.788 917.6n 0.787 942.5n 0.787 942.6n 0.786 967.5n 0.786 967.6n 0.785
+ )
rinp inp_src inp 50k
rinn inn_src inn 50k

* comparator, its output buffer and the retiming flip-flop into the dac
xcmp inp inn clkb q qb vdd 0 comparator
xbufout q 0 0 vdd vdd dout sky130_fd_sc_hd__buf_4
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__buf_2
xretime clkb q dd ddb vdd 0 retime
xdac dd ddb vrefp vrefn vgp vgn drvp drvn vdd 0 dac

* dac loads: int1's virtual grounds held at the common mode, the summer's dac legs
vvgp vgp vcm 0
vvgn vgn vcm 0
xsum vcm vcm vcm vcm drvp drvn sump sumn 0 summer
csp sump 0 15f
csn sumn 0 15f

.control
set wr_singlescale
set wr_vecnames
option noacct
tran 20p 1000n 0 0.1n
wrdata model_comparator.txt v(clkb) v(q) v(inp)-v(inn) v(xdac.dacp)-v(xdac.dacn)
.endc

.end
