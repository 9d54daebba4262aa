sa_offset: sense-amplifier input offset behind its column mux, one mismatch sample
* offset_mv is the static split v(dl) - v(dlb) at which the decision turns from 0 to 1,
* found by bisection inside the sample; it is positive when dl must sit above dlb to read 1
* prints offset_mv; every corner, 40 mismatch samples
* 2.3 to 3.3 s CPU a sample (14 transients, ss and fs the slowest)

.param settle = 0.3n
.param tstop = 1.8n

vdd vdd 0 {vdd}

* column 0 selected for read, no write
vrsel_on rsel_on 0 dc 0
vrsel_off rsel_off 0 dc {vdd}
vwsel_off wsel_off 0 dc 0
rrsel0 rsel_on rsel_n0 200
rrsel1 rsel_off rsel_n1 200
rrsel2 rsel_off rsel_n2 200
rrsel3 rsel_off rsel_n3 200
rwsel0 wsel_off wsel0 200
rwsel1 wsel_off wsel1 200
rwsel2 wsel_off wsel2 200
rwsel3 wsel_off wsel3 200

* idle write driver holds wd and wdb high
rwd vdd wd 200
rwdb vdd wdb 200

* selected bitlines, 15 fF estimate each
* they are set through 100 kohm, so they float while the latch fires and its
* kickback reaches them as it would a real bitline
vbl bl_drive 0 dc {vdd}
vblb blb_drive 0 dc {vdd}
rbl bl_drive bl0 100k
rblb blb_drive blb0 100k
cbl0 bl0 0 15f
cblb0 blb0 0 15f

* unselected bitlines, precharged, 15 fF estimate each
rbl1 vdd bl1 1k
rblb1 vdd blb1 1k
rbl2 vdd bl2 1k
rblb2 vdd blb2 1k
rbl3 vdd bl3 1k
rblb3 vdd blb3 1k
cbl1 bl1 0 15f
cblb1 blb1 0 15f
cbl2 bl2 0 15f
cblb2 blb2 0 15f
cbl3 bl3 0 15f
cblb3 blb3 0 15f

xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rsel_n0 rsel_n1 rsel_n2 rsel_n3
+ wsel0 wsel1 wsel2 wsel3 dl dlb wd wdb vdd 0 twinport_colmux

* sense enable, one firing
vsae sae_drive 0 pwl 0 0 {settle} 0 {settle + 50p} {vdd}
rsae sae_drive sae 200

xsense dl dlb sae q vdd 0 twinport_sense
cq q 0 10f

.csparam supply = {vdd}
.csparam stop = {tstop}

.control
set num_threads=1
option method=gear reltol=1e-4

* search window and resolution
* 200 mV is near 9 sigma at every corner, and 12 halvings leave 0.1 mV
let limit = 200
let steps = 12
let low = -limit
let high = limit
let split = 0
let decision = -1
let failed = 0
let index = 0

* both ends first, then the bisection
* the higher input stays at vdd, as a precharged bitline does during a read
while index lt steps + 2
  if index eq 0
    let split = low
  else
    if index eq 1
      let split = high
    else
      let split = (low + high) / 2
    end
  end
  let bl_level = supply + 1e-3 * split * (split lt 0)
  let blb_level = supply - 1e-3 * split * (split gt 0)
  alter vbl dc = $&bl_level
  alter vblb dc = $&blb_level

  * a vector that a failed transient does not create keeps its old value,
  * so every result is set to a failing one before the run
  let reached = 0
  let outl_end = 0
  let outr_end = 0
  let q_end = -1
  tran 2p $&stop 0 5p
  let reached = time[length(time) - 1]
  let outl_end = v(xsense.outl)[length(time) - 1]
  let outr_end = v(xsense.outr)[length(time) - 1]
  let q_end = v(q)[length(time) - 1]

  * the run must reach its end and both latch outputs must sit at the rails
  if reached lt stop * 0.999
    echo error: transient stopped early at split $&split mV
    let failed = 1
    break
  end
  if abs(outl_end - outr_end) lt 0.8 * supply
    echo error: latch unresolved at split $&split mV
    let failed = 1
    break
  end
  let decision = outr_end gt outl_end

  * q is judged at the two ends only
  * close to the offset both latch outputs dip through the nand threshold before one
  * recovers, and q can take longer than the run to follow, which says nothing of the offset
  if index lt 2
    if abs(q_end - supply * decision) gt 0.1 * supply
      echo error: q disagrees with the latch at split $&split mV
      let failed = 1
      break
    end
  end

  if index eq 0
    if decision eq 1
      echo error: offset below -$&limit mV and not bracketed
      let failed = 1
      break
    end
  else
    if index eq 1
      if decision eq 0
        echo error: offset above $&limit mV and not bracketed
        let failed = 1
        break
      end
    else
      if decision eq 1
        let high = split
      else
        let low = split
      end
    end
  end
  destroy all
  let index = index + 1
end

if failed eq 1
  quit 1
end
let offset = (low + high) / 2
echo offset_mv = $&offset
quit 0
.endc
.end
