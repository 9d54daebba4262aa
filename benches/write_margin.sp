write_margin: bitline write margin of one cell, the other port's wordline high
* the bitline level at which the cell flips, for a 0 and a 1 written through port A
* and through port B, while the other port's pass gates hold on to bitlines at vdd
* prints flip_a0, flip_a1, flip_b0, flip_b1 in V and margin_mv, the least of the four
* every corner, 100 mismatch samples; 1.1 to 1.9 s CPU a sample

.param state = {vdd}

vdd vdd 0 {vdd}

* both wordlines high
vwl wl_drive 0 dc {vdd}
rwl_a wl_drive wl_a 200
rwl_b wl_drive wl_b 200

xcell wl_a wl_b bl_a blb_a bl_b blb_b vdd 0 0 twinport_bitcell

* bitline drivers, 50 ohm each, levels read at the cell
* a held bitline stands for the other port's precharged one at its stiffest, which is
* the worst case for the write
vbl_a bl_a_drive 0 dc {vdd}
vblb_a blb_a_drive 0 dc {vdd}
vbl_b bl_b_drive 0 dc {vdd}
vblb_b blb_b_drive 0 dc {vdd}
rbl_a bl_a_drive bl_a 50
rblb_a blb_a_drive blb_a 50
rbl_b bl_b_drive bl_b 50
rblb_b blb_b_drive blb_b 50

* stored state before each sweep
.nodeset v(xcell.q)={state} v(xcell.qb)={vdd - state}

.csparam supply = {vdd}

.control
set num_threads=1
let half = supply / 2

* a failed measure keeps its old value, so each starts below zero and a case
* that never flips fails the run
let flip_a0 = -1
let flip_a1 = -1
let flip_b0 = -1
let flip_b1 = -1

* q from 1 to 0, through bl_a and then bl_b
* each sweep carries the cell along its branch from vdd down to the fold where it flips
dc vbl_a $&supply 0 -0.5m
meas dc flip_a0 find v(bl_a) when v(xcell.q)=$&half fall=1
dc vbl_b $&supply 0 -0.5m
meas dc flip_b0 find v(bl_b) when v(xcell.q)=$&half fall=1

* q from 0 to 1, through blb_a and then blb_b
* reset keeps the sample's mismatch and takes the new nodeset
alterparam state = 0
reset
dc vblb_a $&supply 0 -0.5m
meas dc flip_a1 find v(blb_a) when v(xcell.q)=$&half rise=1
dc vblb_b $&supply 0 -0.5m
meas dc flip_b1 find v(blb_b) when v(xcell.q)=$&half rise=1

* least of the four cases
let flips = vector(4)
let flips[0] = flip_a0
let flips[1] = flip_a1
let flips[2] = flip_b0
let flips[3] = flip_b1
let least = vecmin(flips)
if least lt 0
  echo error: a write case did not flip the cell
  quit 1
end
let margin_mv = 1000 * least
echo margin_mv = $&margin_mv
quit 0
.endc
.end
