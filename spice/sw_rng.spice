* sw_rng: range switch, transmission gate A-B, EN at VDRV closes it. Used as the series S
* switch (bank top plate to SUM at ~2.3 V, inside the loop, Ron <= 5 kOhm) and as the
* shunt H switch (top plate to CTIA_OUT, 0.5..2.4 V). The series use sets the PMOS.
.subckt sw_rng A B EN EN_B VDD VSS
* PMOS: ~9 kOhm*um at 2.3 V, ss_hot -> 2.4 um gives ~3.8 kOhm
XP A EN_B B VDD sg13_hv_pmos w=2.4u l=0.4u ng=1
* NMOS: carries the H use below ~1.4 V where the PMOS is off
XN A EN B VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends sw_rng
