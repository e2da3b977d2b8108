* sw_rng: range switch, transmission gate A-B, EN at VDRV closes it. Used as the series S
* switch (bank top plate to SUM at ~2.3 V, inside the loop, Ron <= 5 kOhm) and as the
* shunt H switch (top plate to CTIA_OUT, 0.5..2.4 V). The series use sets the PMOS. Both
* devices are drawn at the rating's length (NMOS 0.6 um, PMOS 0.5 um; review LF-6).
.subckt sw_rng A B EN EN_B VDD VSS
* PMOS: Ron at 2.3 V 4.32 kOhm at ss_hot, 4.07 kOhm at the ss_cold_3v6 crossing
XP A EN_B B VDD sg13_hv_pmos w=2.8u l=0.5u ng=1
* NMOS: carries the H use below ~1.4 V where the PMOS is off; H's Ron, worst of
* 0.5..2.4 V, 6.4 kOhm at ss_hot (no share; a deselected bank settles in microseconds)
XN A EN B VSS sg13_hv_nmos w=1u l=0.6u ng=1
.ends sw_rng
