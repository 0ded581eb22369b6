cap_bank switch r times c per unit, code-to-capacitance steps, and the replica's capacitance against its node voltage

* supplies
vdd vdd 0 {vdd}
vrefn_src vrefn_in 0 0.4
rrefn vrefn_in vrefn 10
vrefp_src vrefp_in 0 1.2
rrefp vrefp_in vrefp 10

* one bank, both plates at the 0.8 V common mode. int1's bank is three of these in parallel, with the same r times c
* a carries the ac drive and the current into b is read through vbsrc
vasrc a_in 0 dc 0.8 ac 1
ra a_in a 10
vbsrc b_in 0 dc 0.8
rb b_in b 10
vg0 g0_in 0 0
vg1 g1_in 0 0
vg2 g2_in 0 0
vg3 g3_in 0 0
vg4 g4_in 0 0
rg0 g0_in g0 1k
rg1 g1_in g1 1k
rg2 g2_in g2 1k
rg3 g3_in g3 1k
rg4 g4_in g4 1k
xbank a b g0 g1 g2 g3 g4 0 cap_bank

* replica at code 12, both switches open, node driven through 1k
vrep rep_in 0 dc 0.4 ac 1
rrep rep_in rep 1k
vcode2 c2_in 0 {vdd}
vcode3 c3_in 0 {vdd}
rc2 c2_in c2 1k
rc3 c3_in c3 1k
xrep vrefp vrefn 0 0 rep vdd 0 cal_replica
xrepbank vrefn rep 0 0 c2 c3 0 0 rep_bank

.control
set num_threads=1
op
let vdd_level = v(vdd)
set gate_on = "$&vdd_level"

* bank with every unit open
ac lin 1 100meg 100meg
let y_open = i(vbsrc)/(v(a)-v(b))
let c_open = 1e15*imag(y_open)/(2*pi*1e8)
echo c_open_ff = $&c_open

* each unit closed alone, r and c from the added admittance
set rc_worst = 0
foreach k 0 1 2 3 4
  alter vg$k dc=$gate_on
  ac lin 1 100meg 100meg
  let z_unit = 1/(i(vbsrc)/(v(a)-v(b)) - ac1.y_open)
  let r_unit = real(z_unit)
  let c_unit = -1e15/(2*pi*1e8*imag(z_unit))
  let rc_unit = 1e-3*r_unit*c_unit
  echo rc_unit{$k}_ps = $&rc_unit
  echo ron_unit{$k}_ohm = $&r_unit
  echo c_unit{$k}_ff = $&c_unit
  if rc_unit gt $rc_worst
    set rc_worst = "$&rc_unit"
  end
  alter vg$k dc=0
end
echo rc_worst_ps = $rc_worst

* capacitance at every code at 1 MHz, where the switches' r is negligible
* the codes' values are kept in the operating point's plot, since each ac run starts a plot of its own
setplot op1
let c_code = vector(32)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach k 0 1 2 3 4
    let gate_level = (floor($code/2^$k) - 2*floor($code/2^($k + 1)))*$gate_on
    alter vg$k dc=$&gate_level
  end
  ac lin 1 1meg 1meg
  let c_now = 1e15*imag(i(vbsrc)/(v(a)-v(b)))/(2*pi*1e6)
  set c_value = "$&c_now"
  setplot op1
  let c_code[$code] = $c_value
end
foreach k 0 1 2 3 4
  alter vg$k dc=0
end

* step error against the mean step, in lsb
let lsb_ff = (c_code[31] - c_code[0])/31
let steps = c_code[1,31] - c_code[0,30]
let step_error_lsb = vecmax(abs(steps/lsb_ff - 1))
let c_code0_ff = c_code[0]
let c_code13_ff = c_code[13]
let c_code31_ff = c_code[31]
let span_ratio = c_code[31]/c_code[0]
print lsb_ff c_code0_ff c_code13_ff c_code31_ff span_ratio step_error_lsb

* replica node capacitance over the charge range
foreach tag 04 06 08 10 12
  let v_node = $tag/10
  alter vrep dc=$&v_node
  ac lin 1 1meg 1meg
  let c_rep = 1e15*imag(-i(vrep)/v(rep))/(2*pi*1e6)
  echo crep_v{$tag}_ff = $&c_rep
end
.endc
.end
