* sense delay: tracking start, current-starved ramp trimmed by switched mim load, latched, one inverter to SAE
.subckt twinport_delay wl_on we_q clk_n arm trim2 trim1 trim0 vbn sae done vddp vss

* start: the read qualifier and a copy of the predecoder stage, fed from the input of
* the WLEN buffer, so start rises on reads only
xrd_p rd we_q vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xrd_n rd we_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xgate_pw start_n wl_on vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xgate_pr start_n rd vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xgate_nw start_n wl_on gate_s vss sg13_lv_nmos w=1u l=0.13u
xgate_nr gate_s rd vss vss sg13_lv_nmos w=1u l=0.13u

* tracking stages: a narrow pmos rise, then a two-high nmos stack like the cell's read
* path, each on its own small load; they slow with the wordline driver and the cell at
* ss and cold, where the ramp alone left code 0 ahead of the split's onset (0.75 mV at
* ss against 6 at fs)
xtrack_p1 track1 start_n vddp vddp sg13_lv_pmos w=0.9u l=0.13u
xtrack_n1 track1 start_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xtrack_p2 track2 track1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xtrack_na track2 track1 track_s vss sg13_lv_nmos w=0.9u l=0.13u

* foot of the stack: a narrow device that is always on, beside a wide one whose gate
* sits a pmos threshold below the supply; the wide one is nearly off where both
* thresholds are high (ss, cold) and carries the stage at ff and hot, so the stage slows
* where the wordline and the pass gate are slowest; with a plain 0.9 um foot code 0 came
* near 1 mV at ss and 9 mV at ff, and 0.45 um sets it near 8 mV at both
xtrack_nb track_s vddp vss vss sg13_lv_nmos w=0.45u l=0.13u
xtrack_nc track_s vp vss vss sg13_lv_nmos w=3u l=0.13u

* gate of the wide foot, a pmos diode on a quarter of IREF; with no IREF it rises to
* near the supply and the stage runs at full speed
xvp_diode vp vp vddp vddp sg13_lv_pmos w=0.5u l=0.5u
xvp_sink vp vbn vss vss sg13_lv_nmos w=0.5u l=0.5u

* start
xstart_p start track2 vddp vddp sg13_lv_pmos w=1.5u l=0.13u
xstart_n start track2 vss vss sg13_lv_nmos w=0.6u l=0.13u

* ramp node, set high while arm is high: after each rising clock edge and in reset;
* the arm inverter is left at 6/3 um: at twice that the heavier arm net shortened the
* pulse and the ramp stayed low after the top codes, which blocked the next access at ff
xarm_inv_p arm_n arm vddp vddp sg13_lv_pmos w=6u l=0.13u
xarm_inv_n arm_n arm vss vss sg13_lv_nmos w=3u l=0.13u
xarm ramp arm_n vddp vddp sg13_lv_pmos w=16u l=0.13u

* idle hold from the end of sae to the next access
* with the arm pulse alone, a ramp recharged from 0 V after a read started 28 to 40 mV
* below one left high through a write, and sae came 10 to 15 ps earlier against the
* wordline; wl_on turns the hold off two gates ahead of start, and sae keeps it off from
* firing to the arm pulse; 6 um, as the 3 um hold with the short arm pulse left the
* ramp 35 to 55 mV low at code 7, which shortened the top step to 13 ps at ff
xhold_top hold_m sae vddp vddp sg13_lv_pmos w=6u l=0.13u
xhold ramp wl_on hold_m vddp sg13_lv_pmos w=6u l=0.13u

* starved pull-down, 32 times the mirror diode, about 320 uA at 10 uA of IREF; twice the
* earlier current halves the ramp's fixed part, which leaves room for the tracking stages
* the tail rests at vss, so when start rises it takes the same charge off the ramp at
* every code, which shortens code 0 and leaves the later steps alone
xramp_sw ramp start tail vss sg13_lv_nmos w=6u l=0.13u
xramp_starve tail vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=16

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

* trim load, binary weighted mim units of about 22 fF, each switched at its bottom plate
* to vss; gate-cap loads behind pmos switches lagged the ramp near the SAE threshold, so
* the first step shrank to a few ps at ss, and a mim cap on an nmos tied to vss has no
* such lag; while its bit is off, a small pmos ties the bottom plate to the ramp, so the
* unit holds no charge: left floating, it came out of power-up charged and loaded the
* first reads as an on unit would. The off-state bottom plate and switch drains take a
* larger share of the single unit, so unit 0 is drawn 3.88 um against 3.83 and 3.81 um
xtrim_unit0 ramp load0 cap_cmim w=3.88u l=3.88u
xtrim_on0 load0 trim0 vss vss sg13_lv_nmos w=4u l=0.13u
xtrim_off0 load0 trim0 ramp vddp sg13_lv_pmos w=0.5u l=0.13u
xtrim_unit1a ramp load1 cap_cmim w=3.83u l=3.83u
xtrim_unit1b ramp load1 cap_cmim w=3.83u l=3.83u
xtrim_on1 load1 trim1 vss vss sg13_lv_nmos w=8u l=0.13u
xtrim_off1 load1 trim1 ramp vddp sg13_lv_pmos w=0.5u l=0.13u
xtrim_unit2a ramp load2 cap_cmim w=3.81u l=3.81u
xtrim_unit2b ramp load2 cap_cmim w=3.81u l=3.81u
xtrim_unit2c ramp load2 cap_cmim w=3.81u l=3.81u
xtrim_unit2d ramp load2 cap_cmim w=3.81u l=3.81u
xtrim_on2 load2 trim2 vss vss sg13_lv_nmos w=16u l=0.13u
xtrim_off2 load2 trim2 ramp vddp sg13_lv_pmos w=0.5u l=0.13u

* the one inverter after the ramp, sized for the SAE net (4 tails of 4 um, 16 reset pmos,
* 13 fF of wire); at 6/2 um it rose only once the ramp was near 0.1 V, slowest at ss, which
* stretched the steps with the code; the nmos clears SAE within the arm pulse, so the amplifiers reset before
* the next read
xsae_p sae ramp vddp vddp sg13_lv_pmos w=12u l=0.13u
xsae_n sae ramp vss vss sg13_lv_nmos w=4u l=0.13u

* done for the timer: high once the ramp has fallen, forced low by arm, so the access
* clear cannot see the last cycle's SAE when go rises again
xdone_pa done_m ramp vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xdone_pb done arm done_m vddp sg13_lv_pmos w=0.6u l=0.13u
xdone_na done ramp vss vss sg13_lv_nmos w=0.3u l=0.13u
xdone_nb done arm vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends twinport_delay
