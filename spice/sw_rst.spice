* sw_rst: CTIA reset switch, transmission gate between A = SUM and B = CTIA_OUT.
* EN at the driver rail VDRV closes it. At SUM = 2.3 V the NMOS is nearly off (body
* effect, gate only 0.7 V above the source with VDRV at 3.0 V), so the PMOS carries Ron.
* A PMOS dummy on the SUM side, gated by EN, takes back the main PMOS's channel charge
* at opening.
.subckt sw_rst A B EN EN_B VDD VSS
* main PMOS: Ron at 2.3 V, ss_hot 3.0 V, ~9 kOhm per um -> 1.4 um for margin below 10 kOhm
XP A EN_B B VDD sg13_hv_pmos w=1.4u l=0.4u ng=1
* NMOS: minimum useful width; pulls CTIA_OUT up from a clipped low output on reset, and
* its gate overlap offsets part of the PMOS's gate feedthrough
XN A EN B VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* dummy PMOS, source and drain on SUM, turns on as the main PMOS turns off; 0.5 um set
* by simulation (the main PMOS leaves ~+1.6 fC on SUM without it; 0.7 um gave -0.9 fC)
XPD A EN A VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
.ends sw_rst
