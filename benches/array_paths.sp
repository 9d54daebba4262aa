array_paths: read current and capacitance of the four bitlines at the far cell of column 8
* the cell in row 15, farthest from the precharge, is read with both wordlines high and every
* bitline at the supply, first holding 0 (bl_a, bl_b) and then, after a write through blb_a
* and blb_b, holding 1 (blb_a, blb_b); with the wordlines low, each bitline in turn is then
* ramped 0.2 V down in 1 ns while the others stay put, and its capacitance is I / (dV/dt)
* prints read_*_ua and cap_*_ff for each bitline, read_current_balance and bitline_cap_balance
* (lowest over highest of the four) and bitline_cap_ff (the highest); both wordlines of row 15,
* an edge row, are then ramped 0.2 V up in turn for wordline_cap_balance; every corner, about
* a minute of CPU

vdd vdd 0 {vdd}
vvssa vssa 0 0
vvss vss 0 0

* row 15 opens from 0.5 to 6 ns, every other row stays shut
* then each wordline in turn ramps 0.2 V up in 1 ns, below the pass-gate threshold
vwl_a wl_a_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 6n {vdd} 6.05n 0 15n 0 16n 0.2 16.5n 0)
vwl_b wl_b_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 6n {vdd} 6.05n 0 17n 0 18n 0.2 18.5n 0)
rwl_a wl_a_src wl_a15 100
rwl_b wl_b_src wl_b15 100
vwl_off wl_off 0 0

* the four bitlines of column 8, each from its own source through 100 ohm
* blb_a and blb_b are pulled low from 2.5 to 3.5 ns to write 1 into the cell
vbl_a bl_a_src 0 pwl(0 {vdd} 7n {vdd} 8n {vdd - 0.2} 8.5n {vdd})
vblb_a blb_a_src 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd} 9n {vdd} 10n {vdd - 0.2} 10.5n {vdd})
vbl_b bl_b_src 0 pwl(0 {vdd} 11n {vdd} 12n {vdd - 0.2} 12.5n {vdd})
vblb_b blb_b_src 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd} 13n {vdd} 14n {vdd - 0.2} 14.5n {vdd})
rbl_a bl_a_src bl_a8 100
rblb_a blb_a_src blb_a8 100
rbl_b bl_b_src bl_b8 100
rblb_b blb_b_src blb_b8 100
vbl_idle bl_idle 0 {vdd}

xarray
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_a15
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_b15
+ bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_a8 bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle blb_a8 bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_b8 bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle blb_b8 bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ vdd vssa vss twinport_array

* the cell under test holds 0; the extracted array is flat, so its nodes are xr15c8_q and xr15c8_qb
* the other cells start at 0 V under uic and settle while their wordlines are shut
.ic v(xarray.xr15c8_q)=0 v(xarray.xr15c8_qb)={vdd}
.ic v(bl_a8)={vdd} v(blb_a8)={vdd} v(bl_b8)={vdd} v(blb_b8)={vdd}

.csparam supply = {vdd}
.option klu method=gear
.tran 5p 19n 0 20p uic

.control
set num_threads=1
save i(vbl_a) i(vblb_a) i(vbl_b) i(vblb_b) i(vwl_a) i(vwl_b) v(xarray.xr15c8_q) v(xarray.xr15c8_qb)
run

let last = length(time) - 1
if time[last] lt 18.99n
  echo error: transient stopped early
  quit 1
end

* the cell must hold 0 before the write and 1 after it
meas tran q_before find v(xarray.xr15c8_q) at=2n
meas tran q_after find v(xarray.xr15c8_q) at=5n
if q_before gt 0.3 * supply
  echo error: the cell did not hold 0 while read
  quit 1
end
if q_after lt 0.7 * supply
  echo error: the write through blb_a and blb_b did not flip the cell
  quit 1
end

* read currents into the bitlines, the sources' currents reversed
meas tran i_bl_a avg i(vbl_a) from=1.5n to=2n
meas tran i_bl_b avg i(vbl_b) from=1.5n to=2n
meas tran i_blb_a avg i(vblb_a) from=4.5n to=5n
meas tran i_blb_b avg i(vblb_b) from=4.5n to=5n
let read_bl_a_ua = -1e6 * i_bl_a
let read_blb_a_ua = -1e6 * i_blb_a
let read_bl_b_ua = -1e6 * i_bl_b
let read_blb_b_ua = -1e6 * i_blb_b

* ramps of 0.2 V a ns, the middle 0.6 ns of each
meas tran ramp_bl_a avg i(vbl_a) from=7.2n to=7.8n
meas tran ramp_blb_a avg i(vblb_a) from=9.2n to=9.8n
meas tran ramp_bl_b avg i(vbl_b) from=11.2n to=11.8n
meas tran ramp_blb_b avg i(vblb_b) from=13.2n to=13.8n
let slope = 0.2 / 1n
let cap_bl_a_ff = 1e15 * ramp_bl_a / slope
let cap_blb_a_ff = 1e15 * ramp_blb_a / slope
let cap_bl_b_ff = 1e15 * ramp_bl_b / slope
let cap_blb_b_ff = 1e15 * ramp_blb_b / slope
meas tran ramp_wl_a avg i(vwl_a) from=15.2n to=15.8n
meas tran ramp_wl_b avg i(vwl_b) from=17.2n to=17.8n
let cap_wl_a_ff = -1e15 * ramp_wl_a / slope
let cap_wl_b_ff = -1e15 * ramp_wl_b / slope

let reads = vector(4)
let reads[0] = read_bl_a_ua
let reads[1] = read_blb_a_ua
let reads[2] = read_bl_b_ua
let reads[3] = read_blb_b_ua
let caps = vector(4)
let caps[0] = cap_bl_a_ff
let caps[1] = cap_blb_a_ff
let caps[2] = cap_bl_b_ff
let caps[3] = cap_blb_b_ff
if vecmin(reads) le 0
  echo error: a bitline drew no read current
  quit 1
end
if vecmin(caps) le 0
  echo error: a ramp gave no capacitance
  quit 1
end
let wordlines = vector(2)
let wordlines[0] = cap_wl_a_ff
let wordlines[1] = cap_wl_b_ff
if vecmin(wordlines) le 0
  echo error: a wordline ramp gave no capacitance
  quit 1
end
let wordline_cap_balance = vecmin(wordlines) / vecmax(wordlines)
let read_current_balance = vecmin(reads) / vecmax(reads)
let bitline_cap_balance = vecmin(caps) / vecmax(caps)
let bitline_cap_ff = vecmax(caps)

echo read_bl_a_ua = $&read_bl_a_ua
echo read_blb_a_ua = $&read_blb_a_ua
echo read_bl_b_ua = $&read_bl_b_ua
echo read_blb_b_ua = $&read_blb_b_ua
echo cap_bl_a_ff = $&cap_bl_a_ff
echo cap_blb_a_ff = $&cap_blb_a_ff
echo cap_bl_b_ff = $&cap_bl_b_ff
echo cap_blb_b_ff = $&cap_blb_b_ff
echo read_current_balance = $&read_current_balance
echo bitline_cap_balance = $&bitline_cap_balance
echo bitline_cap_ff = $&bitline_cap_ff
echo cap_wl_a_ff = $&cap_wl_a_ff
echo cap_wl_b_ff = $&cap_wl_b_ff
echo wordline_cap_balance = $&wordline_cap_balance
quit 0
.endc
.end
