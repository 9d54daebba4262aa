wordline_order: wordline enable against the new row address, port a path
* checks that wlen reaches the row gates after the new predecoded row, on back-to-back accesses
* that change all four row bits (15 and 0, 5 and 10), each once as a read and once as a write
* prints old_wordline_mv, the highest level of the previous row's wordline in the next access,
* and wlen_lead_ps, the least time from the later new predecoded input to wlen, both at half supply
* every corner, no mismatch samples, 40 to 50 s of cpu a run

vdd vdd 0 {vdd}

* bias, code 7
iref 0 iref dc 10u
riref iref 0 10meg
ciref iref 0 200f
xbias iref vbn vbn_b 0 twinport_bias
cvbn vbn 0 10f
cvbn_b vbn_b 0 10f
vtrim trim_src 0 dc {vdd}
rtrim0 trim_src trim0 100
rtrim1 trim_src trim1 100
rtrim2 trim_src trim2 100
ctrim0 trim0 0 20f
ctrim1 trim1 0 20f
ctrim2 trim2 0 20f

* reset and wordline clamp, as the sleep block leaves them when awake
vrst_n rst_n_src 0 pwl(0 0 2n 0 2.05n {vdd})
rrst_n rst_n_src rst_n 100
vclamp clamp_src 0 dc 0
rclamp clamp_src clamp 100
cclamp clamp 0 30f

* clock at 100 MHz, rising edges at 5, 15 ... 95 ns
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 100

* accesses at edges 1 to 10: rows 15 0 15 0 15 5 10 5 10 5, words 1 2 3 0 1 2 3 0 1 2
* reads at edges 1 to 3 and 6 to 8, writes at 4, 5, 9 and 10
* inputs change at the falling edge before the access
vce ce_src 0 dc {vdd}
rce ce_src ce 100
vaddr5 addr5_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0)
raddr5 addr5_src addr5 100
vaddr4 addr4_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0 90n 0 90.05n {vdd})
raddr4 addr4_src addr4 100
vaddr3 addr3_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0)
raddr3 addr3_src addr3 100
vaddr2 addr2_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0 90n 0 90.05n {vdd})
raddr2 addr2_src addr2 100
vaddr1 addr1_src 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0 50n 0 50.05n {vdd} 70n {vdd} 70.05n 0 90n 0 90.05n {vdd})
raddr1 addr1_src addr1 100
vaddr0 addr0_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0)
raddr0 addr0_src addr0 100
vwe we_src 0 pwl(0 0 30n 0 30.05n {vdd} 50n {vdd} 50.05n 0 80n 0 80.05n {vdd})
rwe we_src we 100
vd3 d3_src 0 pwl(0 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 90n 0 90.05n {vdd})
rd3 d3_src d3 100
vd2 d2_src 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 90n 0 90.05n {vdd})
rd2 d2_src d2 100
vd1 d1_src 0 pwl(0 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0)
rd1 d1_src d1 100
vd0 d0_src 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0)
rd0 d0_src d0 100

* port a path as in the top netlist, with the periphery on vdd and no sleep header
xport clk rst_n clr_n ce we addr5 addr4 addr3 addr2 addr1 addr0 d3 d2 d1 d0 go we_q
+ row3 row2 row1 row0 col3 col2 col1 col0 d_q3 d_q2 d_q1 d_q0 vdd 0 twinport_port
xtimer clk go we_q done sae dwl rst_n col0 col1 col2 col3 pre_n wlen wl_on rsel_n0 rsel_n1 rsel_n2
+ rsel_n3 wsel0 wsel1 wsel2 wsel3 wren clk_n arm clr_n vdd 0 twinport_timer
xrowdec row3 row2 row1 row0 wlen clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 dwl vdd 0 twinport_rowdec
xdelay wl_on we_q clk_n arm trim2 trim1 trim0 vbn sae done vdd 0 twinport_delay

* timer loads, lumped
* the gates of the blocks each output drives, with bitlines, data lines and latch nodes at vdd
* m sits on the kit device rather than on a block of the macro, so each gate keeps its own width
* precharge and equalize gates of 16 columns
xpre_load vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=32
xeq_load vdd pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u m=16

* read and write passes of 4 column muxes
xrsel_load0 vdd rsel_n0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u m=8
xrsel_load1 vdd rsel_n1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u m=8
xrsel_load2 vdd rsel_n2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u m=8
xrsel_load3 vdd rsel_n3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u m=8
xwsel_load0 vdd wsel0 vdd 0 sg13_lv_nmos w=1u l=0.13u m=8
xwsel_load1 vdd wsel1 vdd 0 sg13_lv_nmos w=1u l=0.13u m=8
xwsel_load2 vdd wsel2 vdd 0 sg13_lv_nmos w=1u l=0.13u m=8
xwsel_load3 vdd wsel3 vdd 0 sg13_lv_nmos w=1u l=0.13u m=8

* write drivers, which also load the data registers
xwrite0 d_q0 wren wd0 wdb0 vdd 0 twinport_wdriver
xwrite1 d_q1 wren wd1 wdb1 vdd 0 twinport_wdriver
xwrite2 d_q2 wren wd2 wdb2 vdd 0 twinport_wdriver
xwrite3 d_q3 wren wd3 wdb3 vdd 0 twinport_wdriver

* tails and reset devices of 4 sense amplifiers
xsae_load_tail 0 sae 0 0 sg13_lv_nmos w=4u l=0.13u m=4
xsae_load_reset_out vdd sae vdd vdd sg13_lv_pmos w=1.5u l=0.13u m=8
xsae_load_reset_in vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u m=8

* long wires of the port, estimates from the top netlist
cpre_n pre_n 0 26f
cwlen wlen 0 13f
csae sae 0 13f
cwren wren 0 13f
crsel_n0 rsel_n0 0 13f
crsel_n1 rsel_n1 0 13f
crsel_n2 rsel_n2 0 13f
crsel_n3 rsel_n3 0 13f
cwsel0 wsel0 0 13f
cwsel1 wsel1 0 13f
cwsel2 wsel2 0 13f
cwsel3 wsel3 0 13f

* wordline loads, 32 pass gates and the 32 fF of wire extracted from the drawn array each
* the gates are lumped by stored value, those beside a 0 between a precharged bitline and
* ground and those beside a 1 between two nodes at vdd
xwl0_zero vdd wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl0_one vdd wl0 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl0 wl0 0 32f
xwl1_zero vdd wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl1_one vdd wl1 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl1 wl1 0 32f
xwl2_zero vdd wl2 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl2_one vdd wl2 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl2 wl2 0 32f
xwl3_zero vdd wl3 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl3_one vdd wl3 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl3 wl3 0 32f
xwl4_zero vdd wl4 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl4_one vdd wl4 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl4 wl4 0 32f
xwl5_zero vdd wl5 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl5_one vdd wl5 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl5 wl5 0 32f
xwl6_zero vdd wl6 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl6_one vdd wl6 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl6 wl6 0 32f
xwl7_zero vdd wl7 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl7_one vdd wl7 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl7 wl7 0 32f
xwl8_zero vdd wl8 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl8_one vdd wl8 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl8 wl8 0 32f
xwl9_zero vdd wl9 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl9_one vdd wl9 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl9 wl9 0 32f
xwl10_zero vdd wl10 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl10_one vdd wl10 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl10 wl10 0 32f
xwl11_zero vdd wl11 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl11_one vdd wl11 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl11 wl11 0 32f
xwl12_zero vdd wl12 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl12_one vdd wl12 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl12 wl12 0 32f
xwl13_zero vdd wl13 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl13_one vdd wl13 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl13 wl13 0 32f
xwl14_zero vdd wl14 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl14_one vdd wl14 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl14 wl14 0 32f
xwl15_zero vdd wl15 0 0 sg13_lv_nmos w=0.15u l=0.13u m=16
xwl15_one vdd wl15 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=16
cwl15 wl15 0 32f

.csparam supply = {vdd}

.option klu method=gear reltol=1e-3
.tran 10p 102n 0 0.5n

.control
set num_threads=1
save v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(xrowdec.hi0) v(xrowdec.hi1) v(xrowdec.hi2) v(xrowdec.hi3)
+ v(xrowdec.lo0) v(xrowdec.lo1) v(xrowdec.lo2) v(xrowdec.lo3)
run

compose rows values 15 0 15 0 15 5 10 5 10 5
compose writes values 0 0 0 1 1 0 0 0 1 1
let period = 10n
let first_edge = 5n
let stop = 102n
let half = supply / 2

let last = length(time) - 1
if time[last] lt stop * 0.999
  echo error: transient stopped early
  quit 1
end

* every access from the second on changes the row
let failed = 0
let old_worst = 0
let lead_worst = 1
let edge = 2
while edge le 10
  let start = first_edge + (edge - 1) * period
  let finish = start + period
  if finish gt stop
    let finish = stop
  end
  let old = rows[edge - 2]
  let new = rows[edge - 1]
  let hi = floor(new / 4)
  let lo = new - 4 * hi
  if writes[edge - 1] eq 1
    set access = write
  else
    set access = read
  end

  let old_peak = -1
  let new_peak = -1
  let t_wlen = -1
  let t_hi = -1
  let t_lo = -1
  meas tran old_peak max v(wl$&old) from=$&start to=$&finish
  meas tran new_peak max v(wl$&new) from=$&start to=$&finish
  meas tran t_wlen when v(wlen)=$&half rise=1 from=$&start to=$&finish
  meas tran t_hi when v(xrowdec.hi$&hi)=$&half rise=1 from=$&start to=$&finish
  meas tran t_lo when v(xrowdec.lo$&lo)=$&half rise=1 from=$&start to=$&finish
  if old_peak lt 0 or new_peak lt 0 or t_wlen lt 0 or t_hi lt 0 or t_lo lt 0
    echo error: a measure failed at edge $&edge
    let failed = 1
    break
  end

  * an access whose own row never opens says nothing about the order
  if new_peak lt 0.9 * supply
    echo error: row $&new did not open at edge $&edge
    let failed = 1
    break
  end

  * rows that are neither old nor new, reported only
  let window = (time ge start) * (time le finish)
  let other_peak = 0
  let row = 0
  while row lt 16
    if row ne old and row ne new
      let level = vecmax(v(wl$&row) * window)
      if level gt other_peak
        let other_peak = level
      end
    end
    let row = row + 1
  end

  let t_row = t_hi
  if t_lo gt t_hi
    let t_row = t_lo
  end
  let lead = t_wlen - t_row
  let old_mv = 1e3 * old_peak
  let other_mv = 1e3 * other_peak
  let lead_ps = 1e12 * lead
  echo edge $&edge $access row $&old to $&new: old row $&old_mv mV, other rows $&other_mv mV, wlen lead $&lead_ps ps
  if old_peak gt old_worst
    let old_worst = old_peak
  end
  if lead lt lead_worst
    let lead_worst = lead
  end
  let edge = edge + 1
end

if failed eq 1
  quit 1
end
let old_wordline_mv = 1e3 * old_worst
let wlen_lead_ps = 1e12 * lead_worst
echo old_wordline_mv = $&old_wordline_mv
echo wlen_lead_ps = $&wlen_lead_ps
quit 0
.endc
.end
