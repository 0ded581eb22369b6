int1 supply rejection, input-referred, with the dac

.param vdd=1.8

* supply with ac in the first run
vdd vdd 0 dc {vdd} ac 1

* references and bias
vcmsrc vcms 0 0.8
rcm vcms vcm 1k
vrp vrps 0 1.2
rrp vrps vrefp 20
vrn vrns 0 0.4
rrn vrns vrefn 20
iib vdd ibias 10u
rib vdd ibias 10meg
xbias ibias ib1 ib2 vdd 0 bias

* code 14, the bank's 1.12 of nominal, reset off, dac data held
vhi hi 0 {vdd}
rrst 0 rst 1k
rhi2 hi d2 1k
rhi3 hi d3 1k
rlo0 0 d0 1k
rhi1 hi d1 1k
rlo4 0 d4 1k
rdd hi dd 1k
rdb 0 db 1k

* input through its source resistance, ac in the second run
vinp inps 0 0.8 ac 0
vinn inns 0 0.8 ac 0 180
rsa inps inp 100
rsb inns inn 100

.include ../circuits/int1.sp

* int1 with the dac on its virtual grounds
xint1 inp inn vcm vcm vgp vgn x1p x1n vcm ib1 rst d0 d1 d2 d3 d4 vdd 0 int1
xdac dd db vrefp vrefn vgp vgn drvp drvn vdd 0 dac

* 1e6 H across each bank sets the operating point and is invisible above 1 kHz
lbp vgp x1n 1e6
lbn vgn x1p 1e6

* loads: r_2 to int2's virtual ground, the summer and the comparator input
xr2p1 x1p r2p_1 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p2 r2p_1 r2p_2 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p3 r2p_2 r2p_3 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p4 r2p_3 r2p_4 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p5 r2p_4 r2p_5 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p6 r2p_5 r2p_6 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p7 r2p_6 r2p_7 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p8 r2p_7 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n1 x1n r2n_1 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n2 r2n_1 r2n_2 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n3 r2n_2 r2n_3 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n4 r2n_3 r2n_4 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n5 r2n_4 r2n_5 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n6 r2n_5 r2n_6 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n7 r2n_6 r2n_7 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n8 r2n_7 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xsum x1p x1n vcm vcm drvp drvn sump sumn 0 summer
ccp sump 0 15f
ccn sumn 0 15f

.control
ac dec 10 1k 1meg
alter @vdd[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
ac dec 10 1k 1meg
let hs = mag(ac1.v(x1p) - ac1.v(x1n))
let hi = mag(v(x1p) - v(x1n))
let rej = db(hi/hs)
let psrr_db = vecmin(rej)
print psrr_db
.endc
.end
