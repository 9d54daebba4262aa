* reference mirror, filtered for each port's delay line on its own
.subckt twinport_bias iref vbn_a vbn_b vss

* diode, long l for matching and output resistance
xdiode iref iref vss vss sg13_lv_nmos w=2u l=0.5u

* one filter a port: a shared vbn took the kickback of both ramps at once, which
* fired SAE 18 ps earlier when both ports read in one cycle than when one did
xfilter_ra iref vbn_a vss rppd w=0.5u l=4u
xfilter_ca1 vss vbn_a vss vss sg13_lv_nmos w=4u l=4u
xfilter_ca2 vss vbn_a vss vss sg13_lv_nmos w=4u l=4u
xfilter_rb iref vbn_b vss rppd w=0.5u l=4u
xfilter_cb1 vss vbn_b vss vss sg13_lv_nmos w=4u l=4u
xfilter_cb2 vss vbn_b vss vss sg13_lv_nmos w=4u l=4u
.ends twinport_bias
