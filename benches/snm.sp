snm: read static noise margin of one cell, both wordlines high, bitlines at vdd
* each storage node is forced in turn and the other one read, and benches/snm_post.py
* takes the largest square in the smaller lobe of the butterfly
* prints snm_mv (from the post script); every corner, 100 mismatch samples
* 0.3 to 0.5 s CPU a sample in ngspice

vdd vdd 0 {vdd}

* both wordlines high
vwl wl_drive 0 dc {vdd}
rwl_a wl_drive wl_a 200
rwl_b wl_drive wl_b 200

* all four bitlines precharged, 50 ohm each
vbl bl_drive 0 dc {vdd}
rbl_a bl_drive bl_a 50
rblb_a bl_drive blb_a 50
rbl_b bl_drive bl_b 50
rblb_b bl_drive blb_b 50

xcell wl_a wl_b bl_a blb_a bl_b blb_b vdd 0 0 twinport_bitcell

* storage node forcing
* each node is forced through a resistor, and the idle one is opened by alter, so both
* halves of the butterfly come from the same cell and the same mismatch draw
vforce_q force_q 0 dc 0
rforce_q force_q xcell.q 1e15
vforce_qb force_qb 0 dc 0
rforce_qb force_qb xcell.qb 1e15

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* q forced, qb read
alter rforce_q = 1e-3
dc vforce_q 0 $&supply 2m
wrdata read_q_forced.txt v(xcell.q) v(xcell.qb)

* qb forced, q read
* a failed sweep would leave the last plot in place, so this file would repeat the first
* sweep under swapped names; the post script refuses a forced node off its sweep
alter rforce_q = 1e15
alter rforce_qb = 1e-3
dc vforce_qb 0 $&supply 2m
wrdata read_qb_forced.txt v(xcell.qb) v(xcell.q)
.endc
.end
