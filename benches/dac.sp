dac levels into the virtual grounds of int1

* supplies and references through their source resistance
vdd vdd 0 {vdd}
vrefp_src vrefp_in 0 1.2
rrefp vrefp_in vrefp 10
vrefn_src vrefn_in 0 0.4
rrefn vrefn_in vrefn 10
vcm_src vcm 0 0.8

* data high, then low from 40 ns, with the edges of the kit's buffer
vd d_in 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
vdb db_in 0 pwl(0 0 40n 0 40.2n {vdd})
rd d_in d 100
rdb db_in db 100

* the dac on int1's virtual grounds, about 100 ohm at 0.8 V, and its leg drivers on the summer
xdac d db vrefp vrefn vgp vgn drvp drvn vdd 0 dac
vip vgp vgp_s 0
vin vgn vgn_s 0
rvgp vgp_s vcm 100
rvgn vgn_s vcm 100
xsum vcm vcm vcm vcm drvp drvn sump sumn 0 summer
ccp sump 0 15f
ccn sumn 0 15f

.control
set num_threads=1
save vrefp vrefn xdac.dacp xdac.dacn vip#branch vin#branch
tran 10p 80n

let level = v(xdac.dacp) - v(xdac.dacn)
let reference = v(vrefp) - v(vrefn)
let current = i(vip) - i(vin)
meas tran level_one find level at=38n
meas tran level_zero find level at=78n
meas tran reference_one find reference at=38n
meas tran reference_zero find reference at=78n
meas tran current_one find current at=38n
meas tran current_zero find current at=78n

* each level against the reference across the pins in its own state, so the source resistance is left out
* the drivers invert, so a high d puts dacp on vrefn
let error_one = 1 + level_one / reference_one
let error_zero = 1 - level_zero / reference_zero
let dac_level_one_pct = error_one * 100
let dac_level_zero_pct = error_zero * 100
let dac_level_error_pct = max(abs(error_one), abs(error_zero)) * 100
let dac_current_one_ua = current_one * 1e6
let dac_current_zero_ua = current_zero * 1e6
let dac_current_mismatch_pct = (current_one + current_zero) / (current_one - current_zero) * 100
print dac_level_one_pct dac_level_zero_pct dac_level_error_pct dac_current_one_ua dac_current_zero_ua dac_current_mismatch_pct
.endc

.end
