ota dc gain and net output conductance with the real next stages
.include ../circuits/int1.sp
.include ../circuits/int2.sp

.param vdd=1.8
.param dvid=0.2m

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

* code 14, the bank's 1.12 of nominal, dac data held, loop comparator clock low
vhi hi 0 {vdd}
rrst 0 rst 1k
rrsth hi rsth 1k
rhi2 hi d2 1k
rhi3 hi d3 1k
rlo0 0 d0 1k
rhi1 hi d1 1k
rlo4 0 d4 1k
rdd hi dd 1k
rdb 0 db 1k
rclk 0 clk 1k

* input servo
* the servo, the input drive and the output forcing are ideal bench elements outside the ip. the
* servo nulls each forced-output current at balance in the operating point and is then frozen,
* so the sweeps see fixed inputs. the drive is clamped to +-50 mV, many sigma of offset, because
* the operating point could otherwise settle on a false root with volts across the input pair
hs1 h1 0 vm1 -1e6
vfix1 sv1 h1 dc 0
bp1 v1p 0 v = v(vcm) + 0.5*max(-0.05, min(0.05, v(sv1)))
bn1 v1n 0 v = v(vcm) - 0.5*max(-0.05, min(0.05, v(sv1)))
hs2 h2 0 vm2 -1e6
vfix2 sv2 h2 dc 0
bp2 g2p 0 v = v(vcm) + 0.5*max(-0.05, min(0.05, v(sv2)))
bn2 g2n 0 v = v(vcm) - 0.5*max(-0.05, min(0.05, v(sv2)))

* differential outputs forced one ota at a time, common mode left to each cmfb
vsw1 sw1 0 dc 0
ef1 x1p f1 sw1 0 1
vm1 f1 x1n dc 0
vsw2 sw2 0 dc 0
ef2 x2p f2 sw2 0 1
vm2 f2 x2n dc 0

* ota1 in its own int1, virtual grounds driven by the servo. r_g from ota2 lands there, so ota2
* sees the resonator into a held virtual ground as in the circuit
xint1 vcm vcm x2n x2p v1p v1n x1p x1n vcm ib1 rst d0 d1 d2 d3 d4 vdd 0 int1
xdac dd db vrefp vrefn v1p v1n drvp drvn vdd 0 dac

* ota2 bare, because int2 has no port on its virtual grounds
xo2 g2p g2n x2p x2n vcm ib2 t2a t2b vdd 0 ota

* ota1's r_2 into int2's virtual ground. this copy of int2 is held in reset with its outputs
* forced to vcm, so its virtual ground sits at vcm behind the reset switch (about 1 % of r_2,
* which reads the load slightly light). it has its own bias, so the otas under test keep theirs
xint2l x1p x1n l2vp l2vn l2p l2n vcm lb2 rsth d0 d1 d2 d3 d4 vdd 0 int2
iibl vdd ibiasl 10u
ribl vdd ibiasl 10meg
xbiasl ibiasl lb1 lb2 vdd 0 bias
vl2p l2p vcm dc 0
vl2n l2n vcm dc 0

* summer with the loop comparator, its dac legs from the dac drivers
xsum x1p x1n x2p x2n drvp drvn sump sumn 0 summer
xcmp sump sumn clk q qb vdd 0 comparator

* degeneration replicas, the drawn xrd and int1's trim, to turn the source swing into pair current
vr r 0 1
xr r 0 0 sky130_fd_pr__res_high_po w=0.35 l=25.5
vrt rt 0 1
xrt rt 0 0 sky130_fd_pr__res_high_po w=0.35 l=79.7

* start the operating point at the common mode, else it can settle with the outputs near ground
.nodeset v(x1p)=0.8 v(x1n)=0.8 v(x2p)=0.8 v(x2n)=0.8 v(sv1)=0 v(sv2)=0

.control
* tighter than the default, because reltol 1e-3 of the several uA through the forcing source
* reads as up to 1 nA of false hysteresis between the sweeps
option reltol=1e-5
op
setplot const
let rd = 1/abs(op1.vr#branch)
let rd1 = 1/(abs(op1.vr#branch) + abs(op1.vrt#branch))
let rd2 = rd
let sx1_mv = 1000*(op1.v(xint1.sxa)/2 + op1.v(xint1.sxb)/2 - op1.v(x1p)/2 - op1.v(x1n)/2)
let sx2_mv = 1000*(op1.v(t2a)/2 + op1.v(t2b)/2 - op1.v(x2p)/2 - op1.v(x2n)/2)
print sx1_mv sx2_mv
let vid1 = op1.sv1
let vid2 = op1.sv2
let vos1_mv = 1000*vid1
let vos2_mv = 1000*vid2
print vos1_mv vos2_mv
alter @hs1[gain] = 0
alter @hs2[gain] = 0
alter @vfix1[dc] = vid1
alter @vfix2[dc] = vid2

* each ota up, down, and up with its input stepped by dvid, the other held at balance
dc vsw1 -0.6 0.6 0.02
let iu1 = i(vm1)
let xu1 = (v(xint1.sxa) - v(xint1.sxb))/rd1
dc vsw1 0.6 -0.6 -0.02
let id1 = i(vm1)
alter @vfix1[dc] = vid1 + 0.2m
dc vsw1 -0.6 0.6 0.02
let ig1 = i(vm1)
alter @vfix1[dc] = vid1
dc vsw2 -0.6 0.6 0.02
let iu2 = i(vm2)
let xu2 = (v(t2a) - v(t2b))/rd2
dc vsw2 0.6 -0.6 -0.02
let id2 = i(vm2)
alter @vfix2[dc] = vid2 + 0.2m
dc vsw2 -0.6 0.6 0.02
let ig2 = i(vm2)

* per side: g = -2 di/dvod, gm = 2 di/dvid, gain = gm/g
let gnet1 = -2*deriv(dc1.iu1)
let gnet2 = -2*deriv(dc4.iu2)
let gm1 = 2*(dc3.ig1 - dc1.iu1)/0.2m
let gm2 = 2*(dc6.ig2 - dc4.iu2)/0.2m
let a1 = gm1/gnet1
let a2 = gm2/gnet2
set wr_singlescale
set wr_vecnames
wrdata ota_dc.txt a1 a2 gnet1 gnet2

* hysteresis between the sweeps, down reversed onto the up points
let npt = length(dc1.iu1)
let hy1 = 0*gnet1
let hy2 = 0*gnet2
let k = 0
while k lt npt
  let hy1[k] = abs(dc1.iu1[k] - dc2.id1[npt - 1 - k])
  let hy2[k] = abs(dc4.iu2[k] - dc5.id2[npt - 1 - k])
  let k = k + 1
end
let hyst1_na = 1e9*vecmax(hy1)
let hyst2_na = 1e9*vecmax(hy2)
print hyst1_na hyst2_na

* ratio of the pair's negative conductance to the positive one at balance
let gneg1 = -2*deriv(dc1.xu1)
let gneg2 = -2*deriv(dc4.xu2)
let mid = 30
let gneg_ratio = gneg1[mid]/(gnet1[mid] + gneg1[mid])
print gneg_ratio
let gneg_ratio = gneg2[mid]/(gnet2[mid] + gneg2[mid])
print gneg_ratio
let gm1_us = 1e6*gm1[mid]
let gm2_us = 1e6*gm2[mid]
let gbal1_us = 1e6*gnet1[mid]
let gbal2_us = 1e6*gnet2[mid]
print gm1_us gm2_us gbal1_us gbal2_us

* worst figures, with a latch or over 1 nA of hysteresis printed as negative
let g1 = 1e6*vecmin(gnet1)
let g2 = 1e6*vecmin(gnet2)
if hyst1_na gt 1
  let g1 = -hyst1_na
end
if hyst2_na gt 1
  let g2 = -hyst2_na
end
let gnet_us = g1
print gnet_us
let gnet_us = g2
print gnet_us
let amin1 = vecmin(a1)
let amin2 = vecmin(a2)
let gain_db = -100
if amin1 gt 0
  let gain_db = 20*log10(amin1)
end
print gain_db
let gain_db = -100
if amin2 gt 0
  let gain_db = 20*log10(amin2)
end
print gain_db
.endc
.end
