* bitline write margin, the other port's wordline high with its bitlines at vdd

.param state = {vdd}

vdd vdd 0 {vdd}
xcell vdd vdd bl_a blb_a bl_b blb_b vdd 0 0 twinport_bitcell

* bitline drivers
* the margin is a static figure of the bitline voltage, so each bitline is held by its own
* source and the undriven ones stay exactly at vdd, as the other port's precharge holds them
vbl_a bl_a 0 dc {vdd}
vblb_a blb_a 0 dc {vdd}
vbl_b bl_b 0 dc {vdd}
vblb_b blb_b 0 dc {vdd}

* stored state before each sweep
.nodeset v(xcell.q)={state} v(xcell.qb)={vdd - state}

.csparam supply = {vdd}

.control
let half = supply / 2

* a failed measure keeps the value it had, so each starts below zero and a write
* that never flips fails the run instead of passing with a stale figure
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
alterparam state = 0
reset
dc vblb_a $&supply 0 -0.5m
meas dc flip_a1 find v(blb_a) when v(xcell.q)=$&half rise=1
dc vblb_b $&supply 0 -0.5m
meas dc flip_b1 find v(blb_b) when v(xcell.q)=$&half rise=1

let flips = vector(4)
let flips[0] = flip_a0
let flips[1] = flip_a1
let flips[2] = flip_b0
let flips[3] = flip_b1
let least = vecmin(flips)
if least < 0
  echo write_margin: a write case did not flip the cell
  quit 1
end
let margin_mv = 1000 * least
print margin_mv
.endc
.end
