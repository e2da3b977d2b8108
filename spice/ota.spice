* ota: CTIA amplifier, folded cascode, NMOS input pair, single-ended output (INN inverting).
* Biased from `bias` (1 uA units, see bias.spice): tail 20 uA, PMOS sources 13 uA each, output
* branches 3 uA each; wide-swing NMOS cascode mirror at the bottom. A 2 pF MIM at OUT sets the
* integrate-state noise bandwidth (kT/C_L) and keeps the lightest reset loop at >= 62 deg.
*
* Schematic figures, corners tt / ss_cold / ff_hot / ss_hot (decks in benches/blocks/ota/):
*   supply current 25.9 / 25.8 / 25.9 / 25.9 uA (bias excluded)                     dc.sp
*   A0 at OUT 0.6 V   98.9 / 99.3 / 95.5 / 97.9 dB                                   dc.sp
*   A0 at OUT 1.5 V  103.0 / 102.6 / 103.2 / 102.2 dB
*   A0 at OUT 2.35 V  95.0 / 94.0 / 95.7 / 93.3 dB
*   gm of each input device 192 / 214 / 173 / 166 uS                                noise.sp
*   phase margin, Tian probe at OUT, CTIA configurations of the brief:               loop.sp
*     (a) reset, no bank        63.1 / 62.5 / 63.4 / 64.3 deg, crossover 3.8..4.2 MHz
*     (b) reset, 6.67 pF        80.3 / 81.8 / 78.7 / 78.8 deg
*     (c) integrate, 10 nA      87.9 / 88.0 / 87.7 / 87.8 deg, crossover 1.1..1.35 MHz
*     (d) integrate, 100 nA     78.0 / 77.8 / 78.0 / 78.5 deg
*     (the brief's resistor stand-ins for the switches; in the channel, with the real switch
*     cells, bench ota_loop of signoff/channel.toml holds the rows: reset worst of three
*     77.1..78.0, integrate 10 nA 88.1..90.4, 100 nA 85.8..87.6 deg)
*   reset recovery from OUT clipped at 0 V, SUM at VDD + 0.4..0.8 V, to 0.1 mV:       rec.sp
*     (a) 1.36 / 1.62 / 1.11 / 1.35 us; (b) 1.38 / 1.72 / 1.05 / 1.34 us (4 us allowed)
*   input-referred noise at tt: 84.5 nV/rtHz at 1 kHz, 17.8 nV/rtHz at 100 kHz, 16.1 white;
*     1 Hz..10 MHz 52 uV rms; output noise integrating 10 nA range 113 / 94 / 133 / 135 uV rms  noise.sp
*   input offset sigma 0.73 mV (30 mismatch samples, tt, bias included)             offs.sp
*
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
