* standby with retention
.subckt twinport_sleep sleep rst_n clamp rst_n_int vdd vddp vssa vss

* always-on control
xawake awake sleep vdd vss sg13g2_inv_1
xhead_drive head_off awake vdd vss sg13g2_inv_4
xfoot_drive foot_on sleep vdd vss sg13g2_inv_4

* stacked header, the middle node rises in standby and cuts the leakage of the upper device
* at 100 um each, vddp sagged 60 to 80 mV at tt for the first nanosecond of an access, by
* an amount that depended on the cycle before; 200 um halves that for about 0.3 nA a bit
* of standby current
xhead_top head_mid head_off vdd vdd sg13_lv_pmos w=200u l=0.13u ng=100
xhead_bottom vddp head_off head_mid vdd sg13_lv_pmos w=200u l=0.13u ng=100

* periphery decoupling, holds vddp through the clock edges behind the header
xdecap0 vss vddp vss vss sg13_lv_nmos w=10u l=5u
xdecap1 vss vddp vss vss sg13_lv_nmos w=10u l=5u
xdecap2 vss vddp vss vss sg13_lv_nmos w=10u l=5u
xdecap3 vss vddp vss vss sg13_lv_nmos w=10u l=5u
xdecap4 vss vddp vss vss sg13_lv_nmos w=10u l=5u
xdecap5 vss vddp vss vss sg13_lv_nmos w=10u l=5u
xdecap6 vss vddp vss vss sg13_lv_nmos w=10u l=5u
xdecap7 vss vddp vss vss sg13_lv_nmos w=10u l=5u

* array footer, read current of two full rows with under 20 mV drop
xfoot vssa foot_on vss vss sg13_lv_nmos w=120u l=0.13u ng=60

* vssa clamp, the array leakage settles it near 0.25 V at ff, 85 C
xvssa_clamp vssa vssa vss vss sg13_lv_nmos w=2u l=0.13u

* wake sequence on vddp: each ramp only starts once vddp is up, the first
* releases the reset, the second the wordline clamps; both restart from zero
* on any sleep, so a short standby still gets the whole sequence
* the ramps feed the gates directly and both ramps start from always-on gates,
* because anything buffered on vddp follows vddp high during power-up
xramp1_p ramp1 sleep vddp vddp sg13_lv_pmos w=0.15u l=1u
xramp1_n ramp1 sleep vss vss sg13_lv_nmos w=0.3u l=0.13u
xramp1_c vss ramp1 vss vss sg13_lv_nmos w=3u l=3u
xramp2_start ramp2_off awake ramp1 vdd vss sg13g2_nand2_1
xramp2_p ramp2 ramp2_off vddp vddp sg13_lv_pmos w=0.15u l=1u
xramp2_n ramp2 ramp2_off vss vss sg13_lv_nmos w=0.3u l=0.13u
xramp2_c vss ramp2 vss vss sg13_lv_nmos w=3u l=3u
xreset rst_n_int rst_n awake ramp1 vddp vss sg13g2_and3_2
xclamp clamp awake ramp2 vdd vss sg13g2_nand2_2
.ends twinport_sleep
