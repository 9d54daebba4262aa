* sense delay: current-starved ramp trimmed by switched mim load, latched, one inverter to SAE
.subckt twinport_delay wl_on we_q clk_n arm trim2 trim1 trim0 vbn sae done vddp vss

* start: the read qualifier and a copy of the predecoder stage, fed from the input of
* the WLEN buffer, so start rises beside WLEN on reads only; the fixed path (ramp and
* SAE inverter) then overlaps the WLEN buffer, the row gate and the wordline rise
xrd_p rd we_q vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xrd_n rd we_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xgate_pw start_n wl_on vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xgate_pr start_n rd vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xgate_nw start_n wl_on gate_s vss sg13_lv_nmos w=1u l=0.13u
xgate_nr gate_s rd vss vss sg13_lv_nmos w=1u l=0.13u
xstart_p start start_n vddp vddp sg13_lv_pmos w=1.5u l=0.13u
xstart_n start start_n vss vss sg13_lv_nmos w=0.6u l=0.13u

* ramp node, set high while arm is high: after each rising clock edge and in reset;
* 12 um recharges the ramp with all seven trim units on within the 200 ps arm pulse: at
* 4 um code 7 started 75 mV below code 0, which shortened the top steps to 16 ps at tt
xarm_inv_p arm_n arm vddp vddp sg13_lv_pmos w=6u l=0.13u
xarm_inv_n arm_n arm vss vss sg13_lv_nmos w=3u l=0.13u
xarm ramp arm_n vddp vddp sg13_lv_pmos w=12u l=0.13u

* idle hold from the end of sae to the next access
* with the arm pulse alone, a ramp recharged from 0 V after a read started 28 to 40 mV
* below one left high through a write, and sae came 10 to 15 ps earlier against the
* wordline; wl_on turns the hold off two gates ahead of start, and sae keeps it off from
* firing to the arm pulse
xhold_top hold_m sae vddp vddp sg13_lv_pmos w=3u l=0.13u
xhold ramp wl_on hold_m vddp sg13_lv_pmos w=3u l=0.13u

* starved pull-down, 16 times the mirror diode, about 160 uA at 10 uA of IREF
* the tail rests at vss, so when start rises it takes the same charge off the ramp at
* every code, which shortens code 0 and leaves the later steps alone
xramp_sw ramp start tail vss sg13_lv_nmos w=2u l=0.13u
xramp_starve tail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8

* falling clock, unstarved, so SAE fires at the falling edge of a read even with no IREF
xfall_clk ramp clk_n fall_m vss sg13_lv_nmos w=1u l=0.13u
xfall_rd fall_m start vss vss sg13_lv_nmos w=1u l=0.13u

* latch: once the ramp has fallen, done holds it low until the next arm pulse, so SAE
* fires once a read whatever start and the clock do later; done is forced low by arm,
* so the keeper lets go at the pulse even while SAE is still falling
xkeep ramp done vss vss sg13_lv_nmos w=0.3u l=0.13u

* base load; without it code 0 fired a few ps after start, on the fixed path, and the
* idle hold's drain now takes part of its place
xbase vss ramp vss vss sg13_lv_nmos w=0.4u l=0.5u

* trim load, binary weighted mim units of about 9 fF, each switched at its bottom plate
* to vss; gate-cap loads behind pmos switches lagged the ramp near the SAE threshold, so
* the first step shrank to a few ps at ss, and a mim cap on an nmos tied to vss has no
* such lag; while its bit is off, a small pmos ties the bottom plate to the ramp, so the
* unit holds no charge: left floating, it came out of power-up charged and loaded the
* first reads as an on unit would. The off-state bottom plate and switch drains take a
* larger share of the single unit, so unit 0 is drawn 2.5 um against 2.45 and 2.44 um,
* which levels the steps to 20.7 ps (ff) to 39.2 ps (ss) a code
xtrim_unit0 ramp load0 cap_cmim w=2.5u l=2.5u
xtrim_on0 load0 trim0 vss vss sg13_lv_nmos w=2u l=0.13u
xtrim_off0 load0 trim0 ramp vddp sg13_lv_pmos w=0.5u l=0.13u
xtrim_unit1a ramp load1 cap_cmim w=2.45u l=2.45u
xtrim_unit1b ramp load1 cap_cmim w=2.45u l=2.45u
xtrim_on1 load1 trim1 vss vss sg13_lv_nmos w=4u l=0.13u
xtrim_off1 load1 trim1 ramp vddp sg13_lv_pmos w=0.5u l=0.13u
xtrim_unit2a ramp load2 cap_cmim w=2.44u l=2.44u
xtrim_unit2b ramp load2 cap_cmim w=2.44u l=2.44u
xtrim_unit2c ramp load2 cap_cmim w=2.44u l=2.44u
xtrim_unit2d ramp load2 cap_cmim w=2.44u l=2.44u
xtrim_on2 load2 trim2 vss vss sg13_lv_nmos w=8u l=0.13u
xtrim_off2 load2 trim2 ramp vddp sg13_lv_pmos w=0.5u l=0.13u

* the one inverter after the ramp, sized for the SAE net (4 tails, 16 reset pmos, 13 fF
* of wire); the nmos clears SAE within the arm pulse, so the amplifiers reset before
* the next read
xsae_p sae ramp vddp vddp sg13_lv_pmos w=6u l=0.13u
xsae_n sae ramp vss vss sg13_lv_nmos w=2u l=0.13u

* done for the timer: high once the ramp has fallen, forced low by arm, so the access
* clear cannot see the last cycle's SAE when go rises again
xdone_pa done_m ramp vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xdone_pb done arm done_m vddp sg13_lv_pmos w=0.6u l=0.13u
xdone_na done ramp vss vss sg13_lv_nmos w=0.3u l=0.13u
xdone_nb done arm vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends twinport_delay
