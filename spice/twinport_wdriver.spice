* write driver
.subckt twinport_wdriver d wren wd wdb vddp vss

* data complement
xinv_p d_n d vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xinv_n d_n d vss vss sg13_lv_nmos w=0.3u l=0.13u

* wd low on a write of 0
* stacked pull-down at twice the mux pass, so the mux sets the bitline slope
xwd_pa wd wren vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwd_pb wd d_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwd_na wd d_n wd_s vss sg13_lv_nmos w=2u l=0.13u
xwd_nb wd_s wren vss vss sg13_lv_nmos w=2u l=0.13u

* wdb low on a write of 1
xwdb_pa wdb wren vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwdb_pb wdb d vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwdb_na wdb d wdb_s vss sg13_lv_nmos w=2u l=0.13u
xwdb_nb wdb_s wren vss vss sg13_lv_nmos w=2u l=0.13u
.ends twinport_wdriver
