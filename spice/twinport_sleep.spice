* standby with retention
.subckt twinport_sleep sleep rst_n clamp rst_n_int vdd vddp vssa vss

* always-on control
xawake awake sleep vdd vss sg13g2_inv_1
xhead_drive head_off awake vdd vss sg13g2_inv_4
xfoot_drive foot_on sleep vdd vss sg13g2_inv_4

* stacked header, the middle node rises in standby and cuts the leakage of the upper device
xhead_top head_mid head_off vdd vdd sg13_lv_pmos w=100u l=0.13u ng=50
xhead_bottom vddp head_off head_mid vdd sg13_lv_pmos w=100u l=0.13u ng=50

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

* wake sequence on vddp, which only runs once vddp is up:
* reset held for the first chain, wordline clamps released after the second
xwake0 wake0 awake vddp vss sg13g2_dlygate4sd3_1
xwake1 wake1 wake0 vddp vss sg13g2_dlygate4sd3_1
xwake2 wake2 wake1 vddp vss sg13g2_dlygate4sd3_1
xwake3 wake3 wake2 vddp vss sg13g2_dlygate4sd3_1
xwake4 wake4 wake3 vddp vss sg13g2_dlygate4sd3_1
xwake5 wake5 wake4 vddp vss sg13g2_dlygate4sd3_1
xwake6 wake6 wake5 vddp vss sg13g2_dlygate4sd3_1
xwake7 vddp_ok wake6 vddp vss sg13g2_dlygate4sd3_1
xlate0 late0 vddp_ok vddp vss sg13g2_dlygate4sd3_1
xlate1 late1 late0 vddp vss sg13g2_dlygate4sd3_1
xlate2 late2 late1 vddp vss sg13g2_dlygate4sd3_1
xlate3 late3 late2 vddp vss sg13g2_dlygate4sd3_1
xlate4 late4 late3 vddp vss sg13g2_dlygate4sd3_1
xlate5 late5 late4 vddp vss sg13g2_dlygate4sd3_1
xlate6 late6 late5 vddp vss sg13g2_dlygate4sd3_1
xlate7 vddp_late late6 vddp vss sg13g2_dlygate4sd3_1
xreset rst_n_int rst_n awake vddp_ok vddp vss sg13g2_and3_2
xclamp clamp awake vddp_late vdd vss sg13g2_nand2_2
.ends twinport_sleep
