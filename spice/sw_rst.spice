* sw_rst: CTIA reset switch, transmission gate between A = SUM and B = CTIA_OUT.
* EN at the driver rail VDRV closes it. At SUM = 2.3 V the NMOS is nearly off (body
* effect, gate only 0.7 V above the source with VDRV at 3.0 V), so the PMOS carries Ron.
* A PMOS dummy on the SUM side, gated by EN, takes back the main PMOS's channel charge
* at opening. Every device is drawn at the length from which the kit states the 3.3 V
* gate rating (NMOS 0.6 um, PMOS 0.5 um; review LF-6): the gates swing 0 to VDRV.
.subckt sw_rst A B EN EN_B VDD VSS
* main PMOS: Ron, worst of 2.0..2.6 V, 9.13 kOhm at ss_hot and 9.21 kOhm at the
* ss_cold_3v6 crossing (well at 3.6 V); 1.4 um at this length gave 11.0 kOhm at ss_hot
XP A EN_B B VDD sg13_hv_pmos w=1.7u l=0.5u ng=1
* NMOS: minimum useful width; pulls CTIA_OUT up from a clipped low output on reset, and
* its gate overlap offsets part of the PMOS's gate feedthrough
XN A EN B VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
* dummy PMOS, source and drain on SUM, turns on as the main PMOS turns off; 0.7 um set
* by simulation: -0.02..-0.14 fC into SUM over the corners and crossings (0.5 um left
* +0.63 fC at ss_hot)
XPD A EN A VDD sg13_hv_pmos w=0.7u l=0.5u ng=1
.ends sw_rst
