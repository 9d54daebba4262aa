* 4:1 column mux, pmos read side and nmos write side
.subckt twinport_colmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 dl dlb wd wdb vdd vss

* read pass, about 2 kohm at ss
* at 0.8 um the amplifier input saw a third of the bitline split at code 1 at ss, and at
* 1.6 um the amplifier's offset sigma at fs rose from 4.9 to 5.5 mV
xread_bl0 bl0 rsel_n0 dl vdd sg13_lv_pmos w=1.2u l=0.13u
xread_blb0 blb0 rsel_n0 dlb vdd sg13_lv_pmos w=1.2u l=0.13u
xread_bl1 bl1 rsel_n1 dl vdd sg13_lv_pmos w=1.2u l=0.13u
xread_blb1 blb1 rsel_n1 dlb vdd sg13_lv_pmos w=1.2u l=0.13u
xread_bl2 bl2 rsel_n2 dl vdd sg13_lv_pmos w=1.2u l=0.13u
xread_blb2 blb2 rsel_n2 dlb vdd sg13_lv_pmos w=1.2u l=0.13u
xread_bl3 bl3 rsel_n3 dl vdd sg13_lv_pmos w=1.2u l=0.13u
xread_blb3 blb3 rsel_n3 dlb vdd sg13_lv_pmos w=1.2u l=0.13u

* write pass, in series with the driver pull-down
xwrite_bl0 bl0 wsel0 wd vss sg13_lv_nmos w=1u l=0.13u
xwrite_blb0 blb0 wsel0 wdb vss sg13_lv_nmos w=1u l=0.13u
xwrite_bl1 bl1 wsel1 wd vss sg13_lv_nmos w=1u l=0.13u
xwrite_blb1 blb1 wsel1 wdb vss sg13_lv_nmos w=1u l=0.13u
xwrite_bl2 bl2 wsel2 wd vss sg13_lv_nmos w=1u l=0.13u
xwrite_blb2 blb2 wsel2 wdb vss sg13_lv_nmos w=1u l=0.13u
xwrite_bl3 bl3 wsel3 wd vss sg13_lv_nmos w=1u l=0.13u
xwrite_blb3 blb3 wsel3 wdb vss sg13_lv_nmos w=1u l=0.13u
.ends twinport_colmux
