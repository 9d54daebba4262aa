* 4-to-16 row decoder with wordline drivers, clamps and dummy wordline
.subckt twinport_rowdec ra3 ra2 ra1 ra0 wlen clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwl vddp vss

* address complements, each drives two predecoder gates
xinv_ra3_p ra3_n ra3 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xinv_ra3_n ra3_n ra3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xinv_ra2_p ra2_n ra2 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xinv_ra2_n ra2_n ra2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xinv_ra1_p ra1_n ra1 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xinv_ra1_n ra1_n ra1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xinv_ra0_p ra0_n ra0 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xinv_ra0_n ra0_n ra0 vss vss sg13_lv_nmos w=0.4u l=0.13u

* predecoder hi, hik is high when ra3:ra2 = k
* nand pull-ups as wide as the stacked pull-downs to speed the deselect edge
* output inverters drive four row gates and 30 um of wire, about 16 fF
xhi0_nand_pa hi0_n ra3_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xhi0_nand_pb hi0_n ra2_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xhi0_nand_na hi0_n ra3_n hi0_s vss sg13_lv_nmos w=0.8u l=0.13u
xhi0_nand_nb hi0_s ra2_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xhi0_inv_p hi0 hi0_n vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xhi0_inv_n hi0 hi0_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xhi1_nand_pa hi1_n ra3_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xhi1_nand_pb hi1_n ra2 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xhi1_nand_na hi1_n ra3_n hi1_s vss sg13_lv_nmos w=0.8u l=0.13u
xhi1_nand_nb hi1_s ra2 vss vss sg13_lv_nmos w=0.8u l=0.13u
xhi1_inv_p hi1 hi1_n vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xhi1_inv_n hi1 hi1_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xhi2_nand_pa hi2_n ra3 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xhi2_nand_pb hi2_n ra2_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xhi2_nand_na hi2_n ra3 hi2_s vss sg13_lv_nmos w=0.8u l=0.13u
xhi2_nand_nb hi2_s ra2_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xhi2_inv_p hi2 hi2_n vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xhi2_inv_n hi2 hi2_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xhi3_nand_pa hi3_n ra3 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xhi3_nand_pb hi3_n ra2 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xhi3_nand_na hi3_n ra3 hi3_s vss sg13_lv_nmos w=0.8u l=0.13u
xhi3_nand_nb hi3_s ra2 vss vss sg13_lv_nmos w=0.8u l=0.13u
xhi3_inv_p hi3 hi3_n vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xhi3_inv_n hi3 hi3_n vss vss sg13_lv_nmos w=0.8u l=0.13u

* predecoder lo, lok is high when ra1:ra0 = k
xlo0_nand_pa lo0_n ra1_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xlo0_nand_pb lo0_n ra0_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xlo0_nand_na lo0_n ra1_n lo0_s vss sg13_lv_nmos w=0.8u l=0.13u
xlo0_nand_nb lo0_s ra0_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xlo0_inv_p lo0 lo0_n vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xlo0_inv_n lo0 lo0_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xlo1_nand_pa lo1_n ra1_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xlo1_nand_pb lo1_n ra0 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xlo1_nand_na lo1_n ra1_n lo1_s vss sg13_lv_nmos w=0.8u l=0.13u
xlo1_nand_nb lo1_s ra0 vss vss sg13_lv_nmos w=0.8u l=0.13u
xlo1_inv_p lo1 lo1_n vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xlo1_inv_n lo1 lo1_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xlo2_nand_pa lo2_n ra1 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xlo2_nand_pb lo2_n ra0_n vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xlo2_nand_na lo2_n ra1 lo2_s vss sg13_lv_nmos w=0.8u l=0.13u
xlo2_nand_nb lo2_s ra0_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xlo2_inv_p lo2 lo2_n vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xlo2_inv_n lo2 lo2_n vss vss sg13_lv_nmos w=0.8u l=0.13u
xlo3_nand_pa lo3_n ra1 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xlo3_nand_pb lo3_n ra0 vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xlo3_nand_na lo3_n ra1 lo3_s vss sg13_lv_nmos w=0.8u l=0.13u
xlo3_nand_nb lo3_s ra0 vss vss sg13_lv_nmos w=0.8u l=0.13u
xlo3_inv_p lo3 lo3_n vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xlo3_inv_n lo3 lo3_n vss vss sg13_lv_nmos w=0.8u l=0.13u

* predecoder wires, about 30 um each
chi0 hi0 vss 6f
chi1 hi1 vss 6f
chi2 hi2 vss 6f
chi3 hi3 vss 6f
clo0 lo0 vss 6f
clo1 lo1 vss 6f
clo2 lo2 vss 6f
clo3 lo3 vss 6f

* row gates and wordline drivers
* wlen arrives last, so it drives the stack device next to the output
* driver pmos sized for an extracted row, about 41 fF with its 32 pass gates; at 3 um
* it had been sized for 26 fF of estimated wire; the nand pull-ups only set the wordline fall
xwl0_nand_pw wl0_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl0_nand_ph wl0_n hi0 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl0_nand_pl wl0_n lo0 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl0_nand_nw wl0_n wlen wl0_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl0_nand_nh wl0_s1 hi0 wl0_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl0_nand_nl wl0_s2 lo0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl0_drv_p wl0 wl0_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl0_drv_n wl0 wl0_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl1_nand_pw wl1_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl1_nand_ph wl1_n hi0 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl1_nand_pl wl1_n lo1 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl1_nand_nw wl1_n wlen wl1_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl1_nand_nh wl1_s1 hi0 wl1_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl1_nand_nl wl1_s2 lo1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl1_drv_p wl1 wl1_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl1_drv_n wl1 wl1_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl2_nand_pw wl2_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl2_nand_ph wl2_n hi0 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl2_nand_pl wl2_n lo2 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl2_nand_nw wl2_n wlen wl2_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl2_nand_nh wl2_s1 hi0 wl2_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl2_nand_nl wl2_s2 lo2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl2_drv_p wl2 wl2_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl2_drv_n wl2 wl2_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl3_nand_pw wl3_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl3_nand_ph wl3_n hi0 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl3_nand_pl wl3_n lo3 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl3_nand_nw wl3_n wlen wl3_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl3_nand_nh wl3_s1 hi0 wl3_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl3_nand_nl wl3_s2 lo3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl3_drv_p wl3 wl3_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl3_drv_n wl3 wl3_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl4_nand_pw wl4_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl4_nand_ph wl4_n hi1 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl4_nand_pl wl4_n lo0 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl4_nand_nw wl4_n wlen wl4_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl4_nand_nh wl4_s1 hi1 wl4_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl4_nand_nl wl4_s2 lo0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl4_drv_p wl4 wl4_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl4_drv_n wl4 wl4_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl5_nand_pw wl5_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl5_nand_ph wl5_n hi1 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl5_nand_pl wl5_n lo1 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl5_nand_nw wl5_n wlen wl5_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl5_nand_nh wl5_s1 hi1 wl5_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl5_nand_nl wl5_s2 lo1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl5_drv_p wl5 wl5_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl5_drv_n wl5 wl5_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl6_nand_pw wl6_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl6_nand_ph wl6_n hi1 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl6_nand_pl wl6_n lo2 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl6_nand_nw wl6_n wlen wl6_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl6_nand_nh wl6_s1 hi1 wl6_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl6_nand_nl wl6_s2 lo2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl6_drv_p wl6 wl6_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl6_drv_n wl6 wl6_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl7_nand_pw wl7_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl7_nand_ph wl7_n hi1 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl7_nand_pl wl7_n lo3 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl7_nand_nw wl7_n wlen wl7_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl7_nand_nh wl7_s1 hi1 wl7_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl7_nand_nl wl7_s2 lo3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl7_drv_p wl7 wl7_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl7_drv_n wl7 wl7_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl8_nand_pw wl8_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl8_nand_ph wl8_n hi2 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl8_nand_pl wl8_n lo0 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl8_nand_nw wl8_n wlen wl8_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl8_nand_nh wl8_s1 hi2 wl8_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl8_nand_nl wl8_s2 lo0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl8_drv_p wl8 wl8_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl8_drv_n wl8 wl8_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl9_nand_pw wl9_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl9_nand_ph wl9_n hi2 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl9_nand_pl wl9_n lo1 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl9_nand_nw wl9_n wlen wl9_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl9_nand_nh wl9_s1 hi2 wl9_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl9_nand_nl wl9_s2 lo1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl9_drv_p wl9 wl9_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl9_drv_n wl9 wl9_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl10_nand_pw wl10_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl10_nand_ph wl10_n hi2 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl10_nand_pl wl10_n lo2 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl10_nand_nw wl10_n wlen wl10_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl10_nand_nh wl10_s1 hi2 wl10_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl10_nand_nl wl10_s2 lo2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl10_drv_p wl10 wl10_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl10_drv_n wl10 wl10_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl11_nand_pw wl11_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl11_nand_ph wl11_n hi2 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl11_nand_pl wl11_n lo3 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl11_nand_nw wl11_n wlen wl11_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl11_nand_nh wl11_s1 hi2 wl11_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl11_nand_nl wl11_s2 lo3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl11_drv_p wl11 wl11_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl11_drv_n wl11 wl11_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl12_nand_pw wl12_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl12_nand_ph wl12_n hi3 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl12_nand_pl wl12_n lo0 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl12_nand_nw wl12_n wlen wl12_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl12_nand_nh wl12_s1 hi3 wl12_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl12_nand_nl wl12_s2 lo0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl12_drv_p wl12 wl12_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl12_drv_n wl12 wl12_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl13_nand_pw wl13_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl13_nand_ph wl13_n hi3 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl13_nand_pl wl13_n lo1 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl13_nand_nw wl13_n wlen wl13_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl13_nand_nh wl13_s1 hi3 wl13_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl13_nand_nl wl13_s2 lo1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl13_drv_p wl13 wl13_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl13_drv_n wl13 wl13_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl14_nand_pw wl14_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl14_nand_ph wl14_n hi3 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl14_nand_pl wl14_n lo2 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl14_nand_nw wl14_n wlen wl14_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl14_nand_nh wl14_s1 hi3 wl14_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl14_nand_nl wl14_s2 lo2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl14_drv_p wl14 wl14_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl14_drv_n wl14 wl14_n vss vss sg13_lv_nmos w=1.2u l=0.13u

xwl15_nand_pw wl15_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl15_nand_ph wl15_n hi3 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl15_nand_pl wl15_n lo3 vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xwl15_nand_nw wl15_n wlen wl15_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xwl15_nand_nh wl15_s1 hi3 wl15_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xwl15_nand_nl wl15_s2 lo3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwl15_drv_p wl15 wl15_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xwl15_drv_n wl15 wl15_n vss vss sg13_lv_nmos w=1.2u l=0.13u

* wordline clamps, on in standby and during wake
* the drivers are off or low whenever clamp is high, so a small device holds the line
xclamp0 wl0 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp1 wl1 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp2 wl2 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp3 wl3 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp4 wl4 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp5 wl5 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp6 wl6 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp7 wl7 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp8 wl8 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp9 wl9 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp10 wl10 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp11 wl11 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp12 wl12 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp13 wl13 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp14 wl14 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp15 wl15 clamp vss vss sg13_lv_nmos w=0.5u l=0.13u
xclamp_dummy dummy_near clamp vss vss sg13_lv_nmos w=0.5u l=0.13u

* dummy row, a copy of the last stage with its predecoded inputs tied high
xdummy_nand_pw dummy_n wlen vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xdummy_nand_ph dummy_n vddp vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xdummy_nand_pl dummy_n vddp vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xdummy_nand_nw dummy_n wlen dummy_s1 vss sg13_lv_nmos w=1.5u l=0.13u
xdummy_nand_nh dummy_s1 vddp dummy_s2 vss sg13_lv_nmos w=1.5u l=0.13u
xdummy_nand_nl dummy_s2 vddp vss vss sg13_lv_nmos w=1.5u l=0.13u
xdummy_drv_p dummy_near dummy_n vddp vddp sg13_lv_pmos w=6u l=0.13u
xdummy_drv_n dummy_near dummy_n vss vss sg13_lv_nmos w=1.2u l=0.13u

* dummy wordline, 32 pass-gate gates and the 32 fF of wire extracted on a drawn row,
* in four sections; with 12.8 fF of estimated wire it reached half supply 16 ps ahead of
* row 15 at tt, and it gates precharge
* gates with source and drain on vss form their channel fully, so the dummy is a little slower than a real row
rdummy0 dummy_near dummy_1 8
cdummy0 dummy_1 vss 8f
xdummy_pg0_0 vss dummy_1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg0_1 vss dummy_1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg0_2 vss dummy_1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg0_3 vss dummy_1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg0_4 vss dummy_1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg0_5 vss dummy_1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg0_6 vss dummy_1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg0_7 vss dummy_1 vss vss sg13_lv_nmos w=0.15u l=0.13u
rdummy1 dummy_1 dummy_2 8
cdummy1 dummy_2 vss 8f
xdummy_pg1_0 vss dummy_2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg1_1 vss dummy_2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg1_2 vss dummy_2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg1_3 vss dummy_2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg1_4 vss dummy_2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg1_5 vss dummy_2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg1_6 vss dummy_2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg1_7 vss dummy_2 vss vss sg13_lv_nmos w=0.15u l=0.13u
rdummy2 dummy_2 dummy_3 8
cdummy2 dummy_3 vss 8f
xdummy_pg2_0 vss dummy_3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg2_1 vss dummy_3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg2_2 vss dummy_3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg2_3 vss dummy_3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg2_4 vss dummy_3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg2_5 vss dummy_3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg2_6 vss dummy_3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg2_7 vss dummy_3 vss vss sg13_lv_nmos w=0.15u l=0.13u
rdummy3 dummy_3 dwl 8
cdummy3 dwl vss 8f
xdummy_pg3_0 vss dwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg3_1 vss dwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg3_2 vss dwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg3_3 vss dwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg3_4 vss dwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg3_5 vss dwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg3_6 vss dwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_pg3_7 vss dwl vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends twinport_rowdec
