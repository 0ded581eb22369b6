loop filter for the model: ac from the input and from the dac, integrator leak over the swing, noise, dac levels

.include ../circuits/int1.sp
.include ../circuits/int2.sp
.include ../circuits/loop_filter.sp

* calibrated code, set by the model from the calibration run
.param b0=0 b1=1 b2=1 b3=1 b4=0

* supply, references and bias
vdd vdd 0 {vdd}
vrp vrps 0 dc 1.2 ac 0
rrp vrps vrefp 10
vrn vrns 0 dc 0.4 ac 0
rrn vrns vrefn 10
xladder vrefp vrefn vcm vth 0 ref_ladder
iib 0 ibias 10u
rib ibias 0 10meg
xbias ibias ib1 ib2 vdd 0 bias

* bank code, reset off
vd0 d0 0 {b0*vdd}
vd1 d1 0 {b1*vdd}
vd2 d2 0 {b2*vdd}
vd3 d3 0 {b3*vdd}
vd4 d4 0 {b4*vdd}
vrst rst 0 0

* dac data held at 1
vdat dd 0 {vdd}
vdatb ddb 0 0
xdac dd ddb vrefp vrefn vg1p vg1n drvp drvn vdd 0 dac

* input through its source resistance
vinp inps 0 dc 0.8 ac 0
vinn inns 0 dc 0.8 ac 0 180
rinp inps inp 100
rinn inns inn 100

xlf inp inn vg1p vg1n x1p x1n vg2p vg2n x2p x2n drvp drvn sump sumn vcm ib1 ib2 rst d0 d1 d2 d3 d4 vdd 0 loop_filter

* int1 alone with its resonator input at the common mode, for its own leak. its input, bias and
* loads are its own copies, so the loop above keeps its exact loading
vinps inpss 0 dc 0.8 ac 0
vinns innss 0 dc 0.8 ac 0 180
rinps inpss inps 100
rinns innss inns 100
iibs 0 ibiass 10u
ribs ibiass 0 10meg
xbiass ibiass ib1s ib2s vdd 0 bias
xint1s inps inns vcm vcm vgsp vgsn xs1p xs1n vcm ib1s rst d0 d1 d2 d3 d4 vdd 0 int1
xdacs dd ddb vrefp vrefn vgsp vgsn drvsp drvsn vdd 0 dac
xr2sp xs1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xr2sn xs1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=179.95
xsums xs1p xs1n vcm vcm drvsp drvsn sumsp sumsn 0 summer
csp sumsp 0 15f
csn sumsn 0 15f
lsp vgsp msp 1e6
vssp msp xs1n dc 0
lsn vgsn msn 1e6
vssn xs1p msn dc 0

* loop comparator as the summer's load, in its reset phase
vclk clk 0 0
xcmp sump sumn clk q qb vdd 0 comparator

* 1e6 H across each bank sets the operating point and is invisible above 3 kHz. the series
* sources put each ota's outputs at +-swing per side around its common mode
l1p vg1p m1p 1e6
vs1p m1p x1n dc 0
l1n vg1n m1n 1e6
vs1n x1p m1n dc 0
l2p vg2p m2p 1e6
vs2p m2p x2n dc 0
l2n vg2n m2n 1e6
vs2n x2p m2n dc 0

.control
set wr_singlescale
set wr_vecnames
option noacct

* dac levels at both data values
op
let dac_level_one = v(xdac.dacp) - v(xdac.dacn)
let vref_dc = v(vrefp) - v(vrefn)
print dac_level_one vref_dc
alter vdat dc = 0
alter vdatb dc = $&vdd
op
let dac_level_zero = v(xdac.dacp) - v(xdac.dacn)
print dac_level_zero
alter vdat dc = $&vdd
alter vdatb dc = 0

* from the input
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinps acmag = 0.5
alter vinns acmag = 0.5
ac dec 20 3k 300meg
wrdata model_input.txt v(x1p)-v(x1n) v(x2p)-v(x2n) v(sump)-v(sumn) v(xs1p)-v(xs1n)

* from the references, so the dac drivers' own resistance is inside
alter vinp acmag = 0
alter vinn acmag = 0
alter vinps acmag = 0
alter vinns acmag = 0
alter vrp acmag = 0.5
alter vrn acmag = 0.5
alter vrn acphase = 180
ac dec 20 3k 300meg
wrdata model_dac.txt v(x1p)-v(x1n) v(x2p)-v(x2n) v(sump)-v(sumn) v(xs1p)-v(xs1n)

* the same with the outputs swung high and low
alter vs1p dc = 0.25
alter vs1n dc = 0.25
alter vs2p dc = 0.25
alter vs2n dc = 0.25
alter vssp dc = 0.25
alter vssn dc = 0.25
ac dec 20 3k 300meg
wrdata model_dac_high.txt v(x1p)-v(x1n) v(x2p)-v(x2n) v(sump)-v(sumn) v(xs1p)-v(xs1n)
alter vs1p dc = -0.25
alter vs1n dc = -0.25
alter vs2p dc = -0.25
alter vs2n dc = -0.25
alter vssp dc = -0.25
alter vssn dc = -0.25
ac dec 20 3k 300meg
wrdata model_dac_low.txt v(x1p)-v(x1n) v(x2p)-v(x2n) v(sump)-v(sumn) v(xs1p)-v(xs1n)
alter vs1p dc = 0
alter vs1n dc = 0
alter vs2p dc = 0
alter vs2n dc = 0
alter vssp dc = 0
alter vssn dc = 0

* output noise at the comparator input; the model refers it to the input with the ac run above
noise v(sump, sumn) vinp dec 20 3k 1meg
setplot previous
wrdata model_noise.txt onoise_spectrum
.endc

.end
