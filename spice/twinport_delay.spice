* current-starved sense delay line, trimmed by switched load
.subckt twinport_delay start trim2 trim1 trim0 vbn out vddp vss

* starved stage driven straight from the dummy wordline, whose slow edge only
* moves the start of the ramp; the pull-up is not starved, so reset is quick
xramp_p ramp start vddp vddp sg13_lv_pmos w=1u l=0.13u
xramp_n ramp start tail vss sg13_lv_nmos w=1u l=0.13u
* four times the mirror diode, about 40 uA
xramp_starve tail vbn vss vss sg13_lv_nmos w=8u l=0.5u

* trim load, unit near 2 fF, 25 to 40 ps a code at 40 uA 
xbase vss ramp vss vss sg13_lv_nmos w=0.5u l=0.3u
xtrim_inv0 trim0_n trim0 vddp vss sg13g2_inv_1
xtrim_inv1 trim1_n trim1 vddp vss sg13g2_inv_1
xtrim_inv2 trim2_n trim2 vddp vss sg13g2_inv_1
xsw0_0_n ramp trim0 load0_0 vss sg13_lv_nmos w=0.3u l=0.13u
xsw0_0_p ramp trim0_n load0_0 vddp sg13_lv_pmos w=0.3u l=0.13u
xcap0_0 vss load0_0 vss vss sg13_lv_nmos w=0.7u l=0.3u
xsw1_0_n ramp trim1 load1_0 vss sg13_lv_nmos w=0.3u l=0.13u
xsw1_0_p ramp trim1_n load1_0 vddp sg13_lv_pmos w=0.3u l=0.13u
xcap1_0 vss load1_0 vss vss sg13_lv_nmos w=0.7u l=0.3u
xsw1_1_n ramp trim1 load1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xsw1_1_p ramp trim1_n load1_1 vddp sg13_lv_pmos w=0.3u l=0.13u
xcap1_1 vss load1_1 vss vss sg13_lv_nmos w=0.7u l=0.3u
xsw2_0_n ramp trim2 load2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xsw2_0_p ramp trim2_n load2_0 vddp sg13_lv_pmos w=0.3u l=0.13u
xcap2_0 vss load2_0 vss vss sg13_lv_nmos w=0.7u l=0.3u
xsw2_1_n ramp trim2 load2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xsw2_1_p ramp trim2_n load2_1 vddp sg13_lv_pmos w=0.3u l=0.13u
xcap2_1 vss load2_1 vss vss sg13_lv_nmos w=0.7u l=0.3u
xsw2_2_n ramp trim2 load2_2 vss sg13_lv_nmos w=0.3u l=0.13u
xsw2_2_p ramp trim2_n load2_2 vddp sg13_lv_pmos w=0.3u l=0.13u
xcap2_2 vss load2_2 vss vss sg13_lv_nmos w=0.7u l=0.3u
xsw2_3_n ramp trim2 load2_3 vss sg13_lv_nmos w=0.3u l=0.13u
xsw2_3_p ramp trim2_n load2_3 vddp sg13_lv_pmos w=0.3u l=0.13u
xcap2_3 vss load2_3 vss vss sg13_lv_nmos w=0.7u l=0.3u

* one inverter into the timer's gate keeps the fixed delay short
xout_n out ramp vss vss sg13_lv_nmos w=0.3u l=0.13u
xout_p out ramp vddp vddp sg13_lv_pmos w=0.6u l=0.13u
.ends twinport_delay
