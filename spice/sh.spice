* sh: sample and hold, transmission gate IN -> HOLD and 2 pF MIM from HOLD to VSS.
* EN = VDD tracks. Half-size dummies on HOLD, gated opposite to the main devices, take
* back the channel charge each main device leaves on HOLD at opening.
* Schematic figures (deck benches/blocks/switches/sh.sp, gates driven by lvlshift, IN ideal), per
* corner tt / ss_cold / ff_hot / ss_hot, input 0.6..2.35 V:
*   pedestal: -0.037..-0.064 / -0.022..-0.054 / -0.058..-0.081 / -0.033..-0.066 mV
*   pedestal change over the input range: 0.027 / 0.032 / 0.023 / 0.033 mV
*     (30 mismatch samples each at ss_cold, ff_hot, ss_hot: pedestal -0.005..-0.112 mV,
*     change <= 0.052 mV)
*   droop in 5 us: < 0.001 / < 0.001 / 0.013 / 0.001 mV (worst at 0.6 V input)
*   lag behind a 15 mV/us ramp: <= 0.18 / 0.26 / 0.10 / 0.26 mV (Ron x 2 pF <= 18 ns)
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
