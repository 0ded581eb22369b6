.subckt loop_filter inp inn vg1p vg1n x1p x1n vg2p vg2n x2p x2n drvp drvn sump sumn vcm ib1 ib2 int_rst d0 d1 d2 d3 d4 vdd vss

* integrators, the resonator crossed back into int1
xint1 inp inn x2n x2p vg1p vg1n x1p x1n vcm ib1 int_rst d0 d1 d2 d3 d4 vdd vss int1
xint2 x1p x1n vg2p vg2n x2p x2n vcm ib2 int_rst d0 d1 d2 d3 d4 vdd vss int2

* summer into the comparator
xsum x1p x1n x2p x2n drvp drvn sump sumn vss summer

* wire loads
cwx1p x1p vss 10f
cwx1n x1n vss 10f
cwx2p x2p vss 10f
cwx2n x2n vss 10f

.ends loop_filter
