* strongarm sense amplifier with output latch
.subckt twinport_sense dl dlb sae q vddp vss

* tail switch, twice the width with the wider pair
xtail tail sae vss vss sg13_lv_nmos w=4u l=0.13u

* input pair, 2.4 um2 each; wide and short for gain in the integration phase, which
* divides the latch's own offset (2.4/0.25 um with a 1/0.2 um latch gave 18 mV of sigma at tt);
* at 6/0.2 um with a 3/0.2 um latch the sigma was 5.5 to 7.4 mV at the 1.08 V corners
xin_dl inl dl tail vss sg13_lv_nmos w=12u l=0.2u
xin_dlb inr dlb tail vss sg13_lv_nmos w=12u l=0.2u

* cross-coupled pair, outl falls when dl is the higher input
* the latch doubled with the pair, for its share of the offset; at l=0.3u the latch was too
* slow to resolve a split within 0.3 mV of its offset at ss in 1.5 ns
* 8 um takes back the offset that the wider mux adds at fs (5.15 to 4.74 mV)
xlat_nl outl outr inl vss sg13_lv_nmos w=8u l=0.2u
xlat_nr outr outl inr vss sg13_lv_nmos w=8u l=0.2u
xlat_pl outl outr vddp vddp sg13_lv_pmos w=8u l=0.2u
xlat_pr outr outl vddp vddp sg13_lv_pmos w=8u l=0.2u

* reset, outputs and both internal nodes high while sae is low
* sized with the latch: at 0.5 um a read straight after a read of the other value
* started from the last decision and kept it, at codes up to 2 at ff
xrst_outl outl sae vddp vddp sg13_lv_pmos w=1.5u l=0.13u
xrst_outr outr sae vddp vddp sg13_lv_pmos w=1.5u l=0.13u
xrst_inl inl sae vddp vddp sg13_lv_pmos w=1u l=0.13u
xrst_inr inr sae vddp vddp sg13_lv_pmos w=1u l=0.13u

* nand latch, holds through reset, set has q high
* each strongarm output drives the lower gate of its nand, so the two loads match
xset_pa set outl vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xset_pb set clear vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xset_na set clear set_s vss sg13_lv_nmos w=0.5u l=0.13u
xset_nb set_s outl vss vss sg13_lv_nmos w=0.5u l=0.13u
xclear_pa clear outr vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xclear_pb clear set vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xclear_na clear set clear_s vss sg13_lv_nmos w=0.5u l=0.13u
xclear_nb clear_s outr vss vss sg13_lv_nmos w=0.5u l=0.13u

* q driver, 10 fF pin load
xq_p q clear vddp vddp sg13_lv_pmos w=1.2u l=0.13u
xq_n q clear vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends twinport_sense
