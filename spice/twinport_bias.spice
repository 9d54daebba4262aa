* reference mirror for both delay lines
.subckt twinport_bias iref vbn vss

* diode, long l for matching and output resistance
xdiode iref iref vss vss sg13_lv_nmos w=2u l=0.5u

* isolation from the starving gates' kickback
xfilter_r iref vbn vss rppd w=0.5u l=4u
xfilter_c1 vss vbn vss vss sg13_lv_nmos w=4u l=4u
xfilter_c2 vss vbn vss vss sg13_lv_nmos w=4u l=4u
.ends twinport_bias
