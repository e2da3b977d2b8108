* ota: CTIA amplifier, folded cascode, NMOS input pair, single-ended output (INN inverting).
* Biased from `bias` (1 uA units, see bias.spice): tail 20 uA, PMOS sources 13 uA each, output
* branches 3 uA each; wide-swing NMOS cascode mirror at the bottom. A 2 pF MIM at OUT sets the
* integrate-state noise bandwidth (kT/C_L) and keeps the lightest reset loop at >= 62 deg.
.subckt ota VDD VSS INP INN OUT VBN VBNC VBP VBPC
* input pair: 160 um2 each for 1/f and offset (sigma ~0.5 mV each), gm/Id ~19 at 10 uA (moderate inversion)
XM1 FA INP TAIL VSS sg13_hv_nmos w=80u l=2u ng=8
XM2 FB INN TAIL VSS sg13_hv_nmos w=80u l=2u ng=8
* tail: 20 NMOS units = 20 uA; sets gm (ramp error) and the slew current
XMT TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u m=20
* fold sources: 13 PMOS units = 13 uA (10 uA pair + 3 uA branch); Vsd ~0.3 V from the bias leaves
* ~0.35 V for the cascode at OUT = 2.35 V, VDD = 3.0 V
XM3 FA VBP VDD VDD sg13_hv_pmos w=78u l=4u ng=6
XM4 FB VBP VDD VDD sg13_hv_pmos w=78u l=4u ng=6
* PMOS cascodes: 3 cascode units at 3 uA (same density as in bias); gm*ro ~1000, fold pole >> 4 MHz
XM5 XA VBPC FA VDD sg13_hv_pmos w=36u l=1u ng=4
XM6 OUT VBPC FB VDD sg13_hv_pmos w=36u l=1u ng=4
* NMOS cascodes: 3 cascode units at 3 uA; l=2u for gm*ro (l=1u lost 6 dB at the swing ends)
XM7 XA VBNC YA VSS sg13_hv_nmos w=24u l=2u ng=2
XM8 OUT VBNC YB VSS sg13_hv_nmos w=24u l=2u ng=2
* mirror: 3 NMOS units, gates on the diode-side cascode drain (wide swing), Vds ~0.32 V
XM9 YA XA VSS VSS sg13_hv_nmos w=6u l=4u
XM10 YB XA VSS VSS sg13_hv_nmos w=6u l=4u
* load/compensation: 2 pF MIM; integrate noise ~ sqrt((1+k) kT/C_L), reset crossover ~ gm/(2 pi C)
XCC OUT VSS cap_cmim w=36.45u l=36.45u
.ends ota
