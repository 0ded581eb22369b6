ota start-up in both integrators, int_rst held and released, references before and after vdd

.param vdd=1.8
.param vos=12m

* both integrators are written out as in int1 and int2, so that a fixed 3 sigma offset
* (12 mV, from sigma 4 mV in the ota_dc samples) can sit in series with each ota's positive gate.
* with int_rst held the dac is left out and the integrators see only the offset.
.subckt startup_core vdd vcm ibias rst d0 d1 d2 d3 d4 frc fhi flo vos=12m
xbias ibias ib1 ib2 vdd 0 bias
xri1p vcm v1p 0 sky130_fd_pr__res_high_po w=1.41 l=216
xri1n vcm v1n 0 sky130_fd_pr__res_high_po w=1.41 l=216
xrgp1 x2n rgp1 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgp2 rgp1 rgp2 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgp3 rgp2 rgp3 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgp4 rgp3 v1p 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn1 x2p rgn1 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn2 rgn1 rgn2 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn3 rgn2 rgn3 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn4 rgn3 v1n 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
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
xcb2p v2p x2n d0 d1 d2 d3 d4 0 cap_bank
xcb2n v2n x2p d0 d1 d2 d3 d4 0 cap_bank
xsw2p v2p rst x2n 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2n v2n rst x2p 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwv2p v2p 0 5f
cwv2n v2n 0 5f
cwo2p x2p 0 10f
cwo2n x2n 0 10f
xr2p1 x1p r2p_1 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p2 r2p_1 r2p_2 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p3 r2p_2 r2p_3 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p4 r2p_3 r2p_4 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p5 r2p_4 r2p_5 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p6 r2p_5 r2p_6 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p7 r2p_6 r2p_7 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2p8 r2p_7 v2p 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n1 x1n r2n_1 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n2 r2n_1 r2n_2 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n3 r2n_2 r2n_3 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n4 r2n_3 r2n_4 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n5 r2n_4 r2n_5 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n6 r2n_5 r2n_6 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n7 r2n_6 r2n_7 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2n8 r2n_7 v2n 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
vos1 g1p v1p dc {vos}
vos2 g2p v2p dc {vos}
xota1 g1p v1n x1p x1n vcm ib1 t1a t1b vdd 0 ota
xrdt1 t1a t1b 0 sky130_fd_pr__res_high_po w=0.35 l=79.7  $ int1's r_deg trim
xota2 g2p v2n x2p x2n vcm ib2 t2a t2b vdd 0 ota
xsum x1p x1n x2p x2n vcm vcm sump sumn 0 summer
ccp sump 0 15f
ccn sumn 0 15f
* output forcing
s1p x1p fhi frc 0 force
s1n x1n flo frc 0 force
s2p x2p fhi frc 0 force
s2n x2n flo frc 0 force
.ends startup_core


* with int_rst released the loop is closed as in ctdsm, because an open loop filter integrates the
* offset, rings at the resonator's 360 kHz and overloads ota2, which the modulator never does.
* vcm comes from the ladder as in the top. the calibration path is idle here and is left out
.subckt startup_loop vdd vrefp vrefn ibias clk rst d0 d1 d2 d3 d4 frc fhi flo vos=12m
xladder vrefp vrefn vcm vth 0 ref_ladder
xbias ibias ib1 ib2 vdd 0 bias

* int1
xri1p vcm v1p 0 sky130_fd_pr__res_high_po w=1.41 l=216
xri1n vcm v1n 0 sky130_fd_pr__res_high_po w=1.41 l=216
xrgp1 x2n rgp1 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgp2 rgp1 rgp2 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgp3 rgp2 rgp3 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgp4 rgp3 v1p 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn1 x2p rgn1 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn2 rgn1 rgn2 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn3 rgn2 rgn3 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xrgn4 rgn3 v1n 0 sky130_fd_pr__res_high_po w=0.35 l=462.4
xcb1p1 v1p x1n d0 d1 d2 d3 d4 0 cap_bank
xcb1p2 v1p x1n d0 d1 d2 d3 d4 0 cap_bank
xcb1p3 v1p x1n d0 d1 d2 d3 d4 0 cap_bank
xcb1n1 v1n x1p d0 d1 d2 d3 d4 0 cap_bank
xcb1n2 v1n x1p d0 d1 d2 d3 d4 0 cap_bank
xcb1n3 v1n x1p d0 d1 d2 d3 d4 0 cap_bank
xsw1p v1p rst x1n 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1n v1n rst x1p 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vos1 g1p v1p dc {vos}
xota1 g1p v1n x1p x1n vcm ib1 t1a t1b vdd 0 ota
xrdt1 t1a t1b 0 sky130_fd_pr__res_high_po w=0.35 l=79.7  $ int1's r_deg trim
cwv1p v1p 0 5f
cwv1n v1n 0 5f
cwo1p x1p 0 10f
cwo1n x1n 0 10f

* int2
xr2pb1 x1p r2pb_1 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2pb2 r2pb_1 r2pb_2 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2pb3 r2pb_2 r2pb_3 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2pb4 r2pb_3 r2pb_4 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2pb5 r2pb_4 r2pb_5 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2pb6 r2pb_5 r2pb_6 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2pb7 r2pb_6 r2pb_7 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2pb8 r2pb_7 v2p 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2nb1 x1n r2nb_1 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2nb2 r2nb_1 r2nb_2 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2nb3 r2nb_2 r2nb_3 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2nb4 r2nb_3 r2nb_4 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2nb5 r2nb_4 r2nb_5 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2nb6 r2nb_5 r2nb_6 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2nb7 r2nb_6 r2nb_7 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xr2nb8 r2nb_7 v2n 0 sky130_fd_pr__res_high_po w=0.35 l=21.262
xcb2p v2p x2n d0 d1 d2 d3 d4 0 cap_bank
xcb2n v2n x2p d0 d1 d2 d3 d4 0 cap_bank
xsw2p v2p rst x2n 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2n v2n rst x2p 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vos2 g2p v2p dc {vos}
xota2 g2p v2n x2p x2n vcm ib2 t2a t2b vdd 0 ota
cwv2p v2p 0 5f
cwv2n v2n 0 5f
cwo2p x2p 0 10f
cwo2n x2n 0 10f

* top-level wire loads
cwx1p x1p 0 10f
cwx1n x1n 0 10f
cwx2p x2p 0 10f
cwx2n x2n 0 10f

* summer, quantizer and dac
xsum x1p x1n x2p x2n drvp drvn sump sumn 0 summer
xbufclk clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
xcmp sump sumn clkb q qb vdd 0 comparator
xbufout q 0 0 vdd vdd dout sky130_fd_sc_hd__buf_4
xretime clkb q dd ddb vdd 0 retime
xdac dd ddb vrefp vrefn v1p v1n drvp drvn vdd 0 dac
* output forcing
s1p x1p fhi frc 0 force
s1n x1n flo frc 0 force
s2p x2p fhi frc 0 force
s2n x2n flo frc 0 force
.ends startup_loop

* supply ramp over 1 us, ending at 1.1 us
vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})

* references and ibias before vdd (refs_first) and after it (refs_last)
vcme vcme 0 pwl(0 0 0.05u 0.8)
vcml vcml 0 pwl(0 0 1.1u 0 1.3u 0.8)
rcme vcme vcma 1k
rcml vcml vcmb 1k
vrpe vrpe 0 pwl(0 0 0.05u 1.2)
vrpl vrpl 0 pwl(0 0 1.1u 0 1.3u 1.2)
vrne vrne 0 pwl(0 0 0.05u 0.4)
vrnl vrnl 0 pwl(0 0 1.1u 0 1.3u 0.4)
rrpe vrpe vrefpa 10
rrpl vrpl vrefpb 10
rrne vrne vrefna 10
rrnl vrnl vrefnb 10
* ibias from a bench rail held at the final vdd, with 10 meg of source resistance. each bias block
* has its own source, because one source shared by two bias inputs gives each about half of 10 uA
vbr br 0 {vdd}
iibe br ibae pwl(0 0 0.05u 10u)
iibl br ibal pwl(0 0 1.1u 0 1.3u 10u)
ribe br ibae 10meg
ribl br ibal 10meg
iibe2 br ibae2 pwl(0 0 0.05u 10u)
iibl2 br ibal2 pwl(0 0 1.1u 0 1.3u 10u)
ribe2 br ibae2 10meg
ribl2 br ibal2 10meg

* 40 mhz clock, running through the ramp at the level of vdd
vclkp clkp 0 pulse(0 1 5n 0.1n 0.1n 12.4n 25n)
bclk clks 0 v = v(vdd)*v(clkp)
rclk clks clk 50

* int_rst follows vdd when held, low when released
rrh vdd rsth 1k
rrl 0 rstl 1k

* code 14, the bank's 1.12 of nominal
rhi2 vdd d2 1k
rhi3 vdd d3 1k
rlo0 0 d0 1k
rhi1 vdd d1 1k
rlo4 0 d4 1k

xa vdd vcma ibae rsth d0 d1 d2 d3 d4 frc rail 0 startup_core vos={vos}
xb vdd vcmb ibal rsth d0 d1 d2 d3 d4 frc 0 rail startup_core vos={-vos}
xc vdd vrefpa vrefna ibae2 clk rstl d0 d1 d2 d3 d4 frc rail 0 startup_loop vos={vos}
xd vdd vrefpb vrefnb ibal2 clk rstl d0 d1 d2 d3 d4 frc 0 rail startup_loop vos={-vos}

* outputs forced to the rails once the supply, ibias and references are up, latched one way in
* a and c and the other in b and d, and released at 1.6 us. the switches are ideal bench elements
* outside the ip, 100 ohm on, and settle_us runs from the release
.model force sw vt=0.5 vh=0 ron=100 roff=1e12
vfrc frc 0 pwl(0 0 1.4u 0 1.401u 1 1.6u 1 1.601u 0)
vrail rail 0 {vdd}

.control
* klu, 135 s against 181 s with the default solver at tt, with the same settling times
option klu
save v(vdd) v(vcma) v(vcmb) v(xc.vcm) v(xd.vcm)
+ v(xa.x1p) v(xa.x1n) v(xa.x2p) v(xa.x2n) v(xb.x1p) v(xb.x1n) v(xb.x2p) v(xb.x2n)
+ v(xc.x1p) v(xc.x1n) v(xc.x2p) v(xc.x2n) v(xd.x1p) v(xd.x1n) v(xd.x2p) v(xd.x2n)
tran 2n 3.2u 0 5n uic

* settle_us runs from the release to the last time point that breaks the case's criterion.
* held: both otas' output cm within 50 mV of vcm and each output pair within 0.2 V
let bad = (abs((v(xa.x1p) + v(xa.x1n))/2 - v(vcma)) gt 0.05) + (abs((v(xa.x2p) + v(xa.x2n))/2 - v(vcma)) gt 0.05)
let bad = bad + (abs(v(xa.x1p) - v(xa.x1n)) gt 0.2) + (abs(v(xa.x2p) - v(xa.x2n)) gt 0.2)
let settle_us = 1e6*(vecmax(time*(bad gt 0.5)) - 1.6u)
if settle_us lt 0
  let settle_us = 0
end
let settle_held_refs_first_us = settle_us
print settle_us
print settle_held_refs_first_us

let bad = (abs((v(xb.x1p) + v(xb.x1n))/2 - v(vcmb)) gt 0.05) + (abs((v(xb.x2p) + v(xb.x2n))/2 - v(vcmb)) gt 0.05)
let bad = bad + (abs(v(xb.x1p) - v(xb.x1n)) gt 0.2) + (abs(v(xb.x2p) - v(xb.x2n)) gt 0.2)
let settle_us = 1e6*(vecmax(time*(bad gt 0.5)) - 1.6u)
if settle_us lt 0
  let settle_us = 0
end
let settle_held_refs_last_us = settle_us
print settle_us
print settle_held_refs_last_us

* released: output cm within 50 mV of the ladder's vcm and every output within 0.3 to 1.3 V. a
* differential output beyond 0.5 V must also change sign within the next 0.2 us. int1's own swing
* reaches 0.7 V at ff_hot with code 12, but only a latch holds one sign for 8 clocks
let d1 = v(xc.x1p) - v(xc.x1n)
let d2 = v(xc.x2p) - v(xc.x2n)
let bad = (abs((v(xc.x1p) + v(xc.x1n))/2 - v(xc.vcm)) gt 0.05) + (abs((v(xc.x2p) + v(xc.x2n))/2 - v(xc.vcm)) gt 0.05)
let bad = bad + (v(xc.x1p) lt 0.3) + (v(xc.x1n) lt 0.3) + (v(xc.x2p) lt 0.3) + (v(xc.x2n) lt 0.3)
let bad = bad + (v(xc.x1p) gt 1.3) + (v(xc.x1n) gt 1.3) + (v(xc.x2p) gt 1.3) + (v(xc.x2n) gt 1.3)
let k = length(time) - 1
let flip1 = time[k]
let flip2 = time[k]
while k gt 0
  if (d1[k] gt 0) ne (d1[k-1] gt 0)
    let flip1 = time[k]
  end
  if (d2[k] gt 0) ne (d2[k-1] gt 0)
    let flip2 = time[k]
  end
  let stuck = (abs(d1[k]) gt 0.5)*(flip1 - time[k] gt 0.2u) + (abs(d2[k]) gt 0.5)*(flip2 - time[k] gt 0.2u)
  if bad[k] + stuck gt 0.5
    break
  end
  let k = k - 1
end
let settle_us = 1e6*(time[k] - 1.6u)
if settle_us lt 0
  let settle_us = 0
end
let settle_released_refs_first_us = settle_us
print settle_us
print settle_released_refs_first_us

let d1 = v(xd.x1p) - v(xd.x1n)
let d2 = v(xd.x2p) - v(xd.x2n)
let bad = (abs((v(xd.x1p) + v(xd.x1n))/2 - v(xd.vcm)) gt 0.05) + (abs((v(xd.x2p) + v(xd.x2n))/2 - v(xd.vcm)) gt 0.05)
let bad = bad + (v(xd.x1p) lt 0.3) + (v(xd.x1n) lt 0.3) + (v(xd.x2p) lt 0.3) + (v(xd.x2n) lt 0.3)
let bad = bad + (v(xd.x1p) gt 1.3) + (v(xd.x1n) gt 1.3) + (v(xd.x2p) gt 1.3) + (v(xd.x2n) gt 1.3)
let k = length(time) - 1
let flip1 = time[k]
let flip2 = time[k]
while k gt 0
  if (d1[k] gt 0) ne (d1[k-1] gt 0)
    let flip1 = time[k]
  end
  if (d2[k] gt 0) ne (d2[k-1] gt 0)
    let flip2 = time[k]
  end
  let stuck = (abs(d1[k]) gt 0.5)*(flip1 - time[k] gt 0.2u) + (abs(d2[k]) gt 0.5)*(flip2 - time[k] gt 0.2u)
  if bad[k] + stuck gt 0.5
    break
  end
  let k = k - 1
end
let settle_us = 1e6*(time[k] - 1.6u)
if settle_us lt 0
  let settle_us = 0
end
let settle_released_refs_last_us = settle_us
print settle_us
print settle_released_refs_last_us

.endc
.end
