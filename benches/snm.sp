* read static noise margin, both wordlines high, bitlines at vdd

vdd vdd 0 {vdd}
xcell vdd vdd vdd vdd vdd vdd vdd 0 0 twinport_bitcell

* storage node forcing
* each node is forced through a resistor, and the idle one is opened by alter, so both
* halves of the butterfly come from the same cell and the same mismatch draw
vforce_q force_q 0 dc 0
rforce_q force_q xcell.q 1e15
vforce_qb force_qb 0 dc 0
rforce_qb force_qb xcell.qb 1e15

.csparam supply = {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

alter rforce_q = 1e-3
dc vforce_q 0 $&supply 2m
wrdata read_q_forced.txt v(xcell.q) v(xcell.qb)

alter rforce_q = 1e15
alter rforce_qb = 1e-3
dc vforce_qb 0 $&supply 2m
wrdata read_qb_forced.txt v(xcell.qb) v(xcell.q)
.endc
.end
