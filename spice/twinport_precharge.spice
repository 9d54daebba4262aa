* bitline precharge and equalize
.subckt twinport_precharge pre_n bl blb vdd

* precharge, a fully discharged 15 fF bitline back within 1 ns at ss
xpre_bl bl pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xpre_blb blb pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u

* equalize
xeq bl pre_n blb vdd sg13_lv_pmos w=0.3u l=0.13u
.ends twinport_precharge
