* symmetric 10T two-port cell
.subckt twinport_bitcell wl_a wl_b bl_a blb_a bl_b blb_b vdd vssa vss

* pull-ups
* l=0.18u brings each to about half a pass gate at sf, which sets the write margin
* against the other port's open pass gate, and on this pmos a longer gate leaks less
xpu_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xpu_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.18u

* pass gates, minimum size for leakage and bitline load
xpg_qa bl_a wl_a q vss sg13_lv_nmos w=0.15u l=0.13u
xpg_qba blb_a wl_a qb vss sg13_lv_nmos w=0.15u l=0.13u
xpg_qb bl_b wl_b q vss sg13_lv_nmos w=0.15u l=0.13u
xpg_qbb blb_b wl_b qb vss sg13_lv_nmos w=0.15u l=0.13u

* pull-down halves, one beside each pass gate
* each is twice its pass gate, so the ratio stays near 2 with both wordlines high
xpd_qa q qb vssa vss sg13_lv_nmos w=0.30u l=0.13u
xpd_qb q qb vssa vss sg13_lv_nmos w=0.30u l=0.13u
xpd_qba qb q vssa vss sg13_lv_nmos w=0.30u l=0.13u
xpd_qbb qb q vssa vss sg13_lv_nmos w=0.30u l=0.13u
.ends twinport_bitcell
