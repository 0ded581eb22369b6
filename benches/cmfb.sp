common-mode loop gain of ota1 in int1 and ota2 in int2

.param vdd=1.8

* supplies, references and bias
vdd vdd 0 {vdd}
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

* both integrators are written out as in int1 and int2, so that each ota's reference can be
* driven alone. the cm loop is opened at the error amplifier's input: the ac on an ota's vcm
* port is the injected error, and the sense node avg is the return, so the loop gain is
* v(avg)/(v(vcm) - v(avg)) with every load in place. the gate injection point draws no current.
* 1e6 H across each bank sets the operating point and is invisible above 1 kHz.

* each ota's reference, ac on one at a time
vcm1a vcm vcm1 dc 0 ac 1
vcm2a vcm vcm2 dc 0 ac 0

* input through its source resistance
vinp inps 0 0.8
vinn inns 0 0.8
rsa inps ina 100
rsb inns inb 100

* int1 network, ota1 opened at its gates
vmi1p ina ia1p 0
xri1p ia1p v1p 0 sky130_fd_pr__res_high_po w=1.41 l=216
vmi1n inb ia1n 0
xri1n ia1n v1n 0 sky130_fd_pr__res_high_po w=1.41 l=216
vmg1p x2n ig1p 0
xrg1p1 ig1p rg1p1 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrg1p2 rg1p1 rg1p2 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrg1p3 rg1p2 rg1p3 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrg1p4 rg1p3 v1p 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
vmg1n x2p ig1n 0
xrg1n1 ig1n rg1n1 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrg1n2 rg1n1 rg1n2 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrg1n3 rg1n2 rg1n3 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrg1n4 rg1n3 v1n 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xcb1p1 v1p x1n d0 d1 d2 d3 d4 0 cap_bank
xcb1p2 v1p x1n d0 d1 d2 d3 d4 0 cap_bank
xcb1p3 v1p x1n d0 d1 d2 d3 d4 0 cap_bank
xcb1n1 v1n x1p d0 d1 d2 d3 d4 0 cap_bank
xcb1n2 v1n x1p d0 d1 d2 d3 d4 0 cap_bank
xcb1n3 v1n x1p d0 d1 d2 d3 d4 0 cap_bank
xsw1p v1p rst x1n 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1n v1n rst x1p 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwv1p v1p 0 5f
cwv1n v1n 0 5f
cwo1p x1p 0 10f
cwo1n x1n 0 10f
lb1p v1p x1n 1e6
lb1n v1n x1p 1e6
xota1 v1p v1n x1p x1n vcm1 ib1 t1a t1b vdd 0 ota
xrdt1 t1a t1b 0 sky130_fd_pr__res_high_po w=0.35 l=79.7  $ int1's r_deg trim
xdac dd db vrefp vrefn dap dan drvp drvn vdd 0 dac
vmd1p dap v1p 0
vmd1n dan v1n 0

* int2 network, ota2 opened at its gates
xri2p x1p v2p 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xri2n x1n v2n 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xcb2p v2p x2n d0 d1 d2 d3 d4 0 cap_bank
xcb2n v2n x2p d0 d1 d2 d3 d4 0 cap_bank
xsw2p v2p rst x2n 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2n v2n rst x2p 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwv2p v2p 0 5f
cwv2n v2n 0 5f
cwo2p x2p 0 10f
cwo2n x2n 0 10f
lb2p v2p x2n 1e6
lb2n v2n x2p 1e6
xota2 v2p v2n x2p x2n vcm2 ib2 t2a t2b vdd 0 ota
* summer with the loop comparator, clock held low
xsum x1p x1n x2p x2n drvp drvn sump sumn 0 summer
rclk 0 clk 1k
xcmp sump sumn clk q qb vdd 0 comparator

.control
ac dec 20 1k 10g
alter @vcm1a[acmag] = 0
alter @vcm2a[acmag] = 1
ac dec 20 1k 10g
let t1 = ac1.v(xota1.avg)/(ac1.v(vcm1) - ac1.v(xota1.avg))
let t2 = ac2.v(xota2.avg)/(ac2.v(vcm2) - ac2.v(xota2.avg))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
meas ac dc1 find t1db at=1k
meas ac dc2 find t2db at=1k
meas ac ugf1 when t1db=0 fall=last
meas ac ugf2 when t2db=0 fall=last
meas ac ph1 find t1ph at=ugf1
meas ac ph2 find t2ph at=ugf2
let pn1 = ph1 - 360*floor((ph1 + 180)/360)
let pn2 = ph2 - 360*floor((ph2 + 180)/360)
let cm_ugf_mhz = ugf1/1e6
print cm_ugf_mhz
let cm_ugf_mhz = ugf2/1e6
print cm_ugf_mhz
let pm_deg = 180 + pn1
print pm_deg
let pm_deg = 180 + pn2
print pm_deg
.endc
.end
