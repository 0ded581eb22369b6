ota dc gain and net output conductance with the full load

.param vdd=1.8
.param dvid=0.2m
.param rdl1=15.5
.param rdl2=24

* supplies, references and bias
vdd vdd 0 {vdd}
vcmsrc vcms 0 0.8
rcm vcms vcm 1k
iib vdd ibias 10u
rib vdd ibias 10meg
xbias ibias ib1 ib2 vdd 0 bias

* input servo
* the servo and the input drive are ideal bench elements outside the ip. the servo nulls the
* forced-output current at balance in the operating point and is then frozen, so the sweeps
* see fixed inputs
hs1 h1 0 vm1 -1e6
vfix1 d1 h1 dc 0
bp1 ip1 0 v = v(vcm) + 0.5*v(d1)
bn1 in1 0 v = v(vcm) - 0.5*v(d1)
hs2 h2 0 vm2 -1e6
vfix2 d2 h2 dc 0
bp2 ip2 0 v = v(vcm) + 0.5*v(d2)
bn2 in2 0 v = v(vcm) - 0.5*v(d2)

* differential output forced by one sweep, common mode left to the cmfb
vsw sw 0 dc 0
ef1 o1p f1 sw 0 1
vm1 f1 o1n dc 0
ef2 o2p f2 sw 0 1
vm2 f2 o2n dc 0

* ota1: r_2 to int2's virtual ground, summer int1 leg into 60 k
xo1 ip1 in1 o1p o1n vcm ib1 vdd 0 ota rdl={rdl1}
xl1a o1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xl1b o1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xl1c o1p s1p 0 sky130_fd_pr__res_high_po w=0.35 l=177.4
xl1d o1n s1n 0 sky130_fd_pr__res_high_po w=0.35 l=177.4
xl1e s1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=59.34
xl1f s1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=59.34

* ota2: summer int2 leg into 60 k, r_g back to int1's virtual ground
xo2 ip2 in2 o2p o2n vcm ib2 vdd 0 ota rdl={rdl2}
xl2c o2p s2p 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xl2d o2n s2n 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xl2e s2p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=59.34
xl2f s2n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=59.34
xl2g o2p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=1852.3
xl2h o2n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=1852.3

* degeneration replicas, to turn the source-node swing into cross-pair current
vr1 r1 0 1
xr1 r1 0 0 sky130_fd_pr__res_high_po w=0.35 l={rdl1}
vr2 r2 0 1
xr2 r2 0 0 sky130_fd_pr__res_high_po w=0.35 l={rdl2}

.control
op
setplot const
let rd1 = 1/abs(op1.vr1#branch)
let rd2 = 1/abs(op1.vr2#branch)
let vid1 = op1.d1
let vid2 = op1.d2
let vos1_mv = 1000*vid1
let vos2_mv = 1000*vid2
print vos1_mv vos2_mv
alter @hs1[gain] = 0
alter @hs2[gain] = 0
alter @vfix1[dc] = vid1
alter @vfix2[dc] = vid2

* up, down, and up with the input stepped by dvid
dc vsw -0.6 0.6 0.01
let iu1 = i(vm1)
let iu2 = i(vm2)
let xu1 = (v(xo1.sx1) - v(xo1.sx2))/rd1
let xu2 = (v(xo2.sx1) - v(xo2.sx2))/rd2
dc vsw 0.6 -0.6 -0.01
let id1 = i(vm1)
let id2 = i(vm2)
alter @vfix1[dc] = vid1 + 0.2m
alter @vfix2[dc] = vid2 + 0.2m
dc vsw -0.6 0.6 0.01
let ig1 = i(vm1)
let ig2 = i(vm2)

* per side: g = -2 di/dvod, gm = 2 di/dvid, gain = gm/g
let gnet1 = -2*deriv(dc1.iu1)
let gnet2 = -2*deriv(dc1.iu2)
let gm1 = 2*(ig1 - dc1.iu1)/0.2m
let gm2 = 2*(ig2 - dc1.iu2)/0.2m
let a1 = gm1/gnet1
let a2 = gm2/gnet2
let gneg1 = -2*deriv(dc1.xu1)
let gneg2 = -2*deriv(dc1.xu2)

* hysteresis between the sweeps, down reversed onto the up points
let npt = length(dc1.iu1)
let hy1 = 0*gnet1
let hy2 = 0*gnet2
let k = 0
while k lt npt
  let hy1[k] = abs(dc1.iu1[k] - dc2.id1[npt - 1 - k])
  let hy2[k] = abs(dc1.iu2[k] - dc2.id2[npt - 1 - k])
  let k = k + 1
end
let hyst1_na = 1e9*vecmax(hy1)
let hyst2_na = 1e9*vecmax(hy2)
print hyst1_na hyst2_na

let mid = 60
let ratio1 = gneg1[mid]/(gnet1[mid] + gneg1[mid])
let ratio2 = gneg2[mid]/(gnet2[mid] + gneg2[mid])
let gm1_us = 1e6*gm1[mid]
let gm2_us = 1e6*gm2[mid]
let gpos1_us = 1e6*(gnet1[mid] + gneg1[mid])
let gpos2_us = 1e6*(gnet2[mid] + gneg2[mid])
print gm1_us gm2_us gpos1_us gpos2_us
let gneg_ratio = ratio1
print gneg_ratio
let gneg_ratio = ratio2
print gneg_ratio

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
