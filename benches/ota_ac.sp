integrator loop gain of ota1 in int1 and ota2 in int2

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

* the loops are opened between each virtual ground and its ota gate, so both integrator
* networks are written out here as in int1 and int2. middlebrook's voltage and current
* injections keep every load at the break, and the two runs give the exact loop gain.
* 1e6 H across each bank sets the operating point and is invisible above 1 kHz.

* input through its source resistance
vinp inps 0 0.8 ac 0
vinn inns 0 0.8 ac 0 180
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
vmy1p v1p j1p 0
vmx1p j1p k1p 0
vz1p g1p k1p dc 0 ac 0.5
iz1p 0 j1p dc 0 ac 0.5
vmy1n v1n j1n 0
vmx1n j1n k1n 0
vz1n g1n k1n dc 0 ac 0.5 180
iz1n 0 j1n dc 0 ac 0.5 180
xota1 g1p g1n x1p x1n vcm ib1 t1a t1b vdd 0 ota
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
vmy2p v2p j2p 0
vmx2p j2p k2p 0
vz2p g2p k2p dc 0 ac 0.5
iz2p 0 j2p dc 0 ac 0.5
vmy2n v2n j2n 0
vmx2n j2n k2n 0
vz2n g2n k2n dc 0 ac 0.5 180
iz2n 0 j2n dc 0 ac 0.5 180
xota2 g2p g2n x2p x2n vcm ib2 t2a t2b vdd 0 ota
* summer with the loop comparator, clock held low
xsum x1p x1n x2p x2n drvp drvn sump sumn 0 summer
rclk 0 clk 1k
xcmp sump sumn clk q qb vdd 0 comparator

.control
* sources off except the one run
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
ac dec 20 1k 10g
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 0.5
alter @iz1n[acmag] = 0.5
ac dec 20 1k 10g
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
alter @vz2p[acmag] = 0.5
alter @vz2n[acmag] = 0.5
ac dec 20 1k 10g
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 0.5
alter @iz2n[acmag] = 0.5
ac dec 20 1k 10g
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
ac dec 20 1k 10g

* middlebrook: tv = -vy/vx, ti = iy/ix with both currents leaving the junction, t = (tv ti - 1)/(tv + ti + 2)
let tv1 = -(ac1.v(v1p) - ac1.v(v1n))/(ac1.v(g1p) - ac1.v(g1n))
let ti1 = -(ac2.vmy1p#branch - ac2.vmy1n#branch)/(ac2.vmx1p#branch - ac2.vmx1n#branch)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -(ac3.v(v2p) - ac3.v(v2n))/(ac3.v(g2p) - ac3.v(g2n))
let ti2 = -(ac4.vmy2p#branch - ac4.vmy2n#branch)/(ac4.vmx2p#branch - ac4.vmx2n#branch)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
meas ac ugf1 when t1db=0 fall=last
meas ac ugf2 when t2db=0 fall=last
meas ac ph1 find t1ph at=ugf1
meas ac ph2 find t2ph at=ugf2

* integrator transfers in the last run, slopes over 10 kHz to 100 kHz and 100 kHz to 1 MHz.
* int1's leak pole (ota gain times 25 k at its virtual ground, against c1) sits near 30 kHz. int1's is taken against
* the summed current of r_in1, r_dac1 and r_g, since the resonator alone turns x1 into a band-pass
let i1 = vmi1p#branch + vmg1p#branch + vmd1p#branch - vmi1n#branch - vmg1n#branch - vmd1n#branch
let h1 = db((v(x1p) - v(x1n))/i1)
let h2 = db((v(x2p) - v(x2n))/(v(x1p) - v(x1n)))
meas ac h1a find h1 at=10k
meas ac h1b find h1 at=100k
meas ac h2a find h2 at=10k
meas ac h2b find h2 at=100k
meas ac h1c find h1 at=1meg
meas ac h2c find h2 at=1meg

* phase at the ugf folded into -180 to 180
let pn1 = ph1 - 360*floor((ph1 + 180)/360)
let pn2 = ph2 - 360*floor((ph2 + 180)/360)
let ugf_mhz = ugf1/1e6
print ugf_mhz
let ugf_mhz = ugf2/1e6
print ugf_mhz
let pm_deg = 180 + pn1
print pm_deg
let pm_deg = 180 + pn2
print pm_deg
let slope_10k_db_dec = h1b - h1a
print slope_10k_db_dec
let slope_10k_db_dec = h2b - h2a
print slope_10k_db_dec
let slope_100k_db_dec = h1c - h1b
print slope_100k_db_dec
let slope_100k_db_dec = h2c - h2b
print slope_100k_db_dec
.endc
.end
