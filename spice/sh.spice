* sh: sample and hold, transmission gate IN -> HOLD and 2 pF MIM from HOLD to VSS.
* EN at the driver rail VDRV tracks. Half-size dummies on HOLD, gated opposite to the
* main devices, take back the channel charge each main device leaves on HOLD at opening.
* Every device is drawn at the rating's length (NMOS 0.6 um, PMOS 0.5 um; review LF-6).
.subckt sh VDD VSS IN HOLD EN EN_B
* main TG: Ron x 2 pF <= 18 ns in the 1.8..2.0 V gap where both devices are weak: lag
* 0.266 mV at 15 mV/us, ss_cold (1.3 um PMOS gave 0.316 mV, 1.5 um 0.280 mV)
XN IN EN HOLD VSS sg13_hv_nmos w=1.3u l=0.6u ng=1
XP IN EN_B HOLD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1
* dummies, half width, source and drain on HOLD: pedestal -0.017..-0.052 mV, its change
* over 0.6..2.35 V at most 0.018 mV, over the corners and crossings; droop in 5 us at
* most 0.03 mV (ff_hot)
XND HOLD EN_B HOLD VSS sg13_hv_nmos w=0.65u l=0.6u ng=1
XPD HOLD EN HOLD VDD sg13_hv_pmos w=0.8u l=0.5u ng=1
* hold capacitor, 2 pF: 36.5 um square at 1.5 fF/um2 + 40 aF/um
XC HOLD VSS cap_cmim w=36.5u l=36.5u
.ends sh
