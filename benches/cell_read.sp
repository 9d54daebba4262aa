cell_read: read current of one schematic cell on each of its four bitlines, both wordlines high
* the model's cell sweep at its end point: every bitline and both wordlines at the supply, as
* at the start of a read of one row from both ports. xq holds 0 on q and is read on bl_a and
* bl_b, xqb holds 0 on qb and is read on blb_a and blb_b. Each bitline's current is that of
* its pass gate into the low node, whose two pull-down halves carry both ports' currents
* prints read_*_ua for each bitline, cell_read_ua (the lowest), cell_read_balance (lowest
* over highest of the four) and read_bump_mv (the higher low node); every corner, under a
* second of CPU

vdd vdd 0 {vdd}

* bitline sources: ngspice's current into the positive pin is the current drawn from the line
vbl_a bl_a 0 {vdd}
vbl_b bl_b 0 {vdd}
vblb_a blb_a 0 {vdd}
vblb_b blb_b 0 {vdd}

xq vdd vdd bl_a vdd bl_b vdd vdd 0 0 twinport_bitcell
xqb vdd vdd vdd blb_a vdd blb_b vdd 0 0 twinport_bitcell

* each cell held in its state: the operating point starts from these levels
.nodeset v(xq.q)=0 v(xq.qb)={vdd} v(xqb.q)={vdd} v(xqb.qb)=0

.control
set num_threads=1
op
let ia = -1e6 * i(vbl_a)
let ib = -1e6 * i(vbl_b)
let iba = -1e6 * i(vblb_a)
let ibb = -1e6 * i(vblb_b)
let low_q = v(xq.q)
let low_qb = v(xqb.qb)
* a low node above half the supply means the read flipped the cell
let half = v(vdd) / 2
let flipped = 0
if low_q gt half
  let flipped = 1
end
if low_qb gt half
  let flipped = 1
end
if flipped gt 0
  echo error: a cell flipped under its read
  quit 1
end
compose reads values $&ia $&ib $&iba $&ibb
let lowest = vecmin(reads)
let highest = vecmax(reads)
echo "read_bl_a_ua = $&ia"
echo "read_bl_b_ua = $&ib"
echo "read_blb_a_ua = $&iba"
echo "read_blb_b_ua = $&ibb"
let cell_read_ua = lowest
let cell_read_balance = lowest / highest
compose lows values $&low_q $&low_qb
let read_bump_mv = 1000 * vecmax(lows)
echo "cell_read_ua = $&cell_read_ua"
echo "cell_read_balance = $&cell_read_balance"
echo "read_bump_mv = $&read_bump_mv"
.endc

.end
