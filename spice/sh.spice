* sh: sample and hold, transmission gate IN -> HOLD and 2 pF MIM from HOLD to VSS.
* EN at the driver rail VDRV tracks. Half-size dummies on HOLD, gated opposite to the
* main devices, take back the channel charge each main device leaves on HOLD at opening.
.subckt sh VDD VSS IN HOLD EN EN_B
* main TG: 1 um each, Ron x 2 pF <= 18 ns in the 1.8..2.0 V gap where both devices are
* weak (0.6 um gave 0.44 mV lag at 15 mV/us, ss_cold); charge is cancelled by the dummies
XN IN EN HOLD VSS sg13_hv_nmos w=1u l=0.45u ng=1
XP IN EN_B HOLD VDD sg13_hv_pmos w=1u l=0.4u ng=1
* dummies, half width, source and drain on HOLD
XND HOLD EN_B HOLD VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPD HOLD EN HOLD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
* hold capacitor, 2 pF: 36.5 um square at 1.5 fF/um2 + 40 aF/um
XC HOLD VSS cap_cmim w=36.5u l=36.5u
.ends sh
