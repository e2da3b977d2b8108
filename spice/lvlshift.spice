* lvlshift: 1.2 V logic (VDDD) to 0/VDD level shifter, true OUT and complement OUT_B.
* Cross-coupled PMOS latch with NMOS pull-downs, no static current. Powers up in the safe
* state OUT = 0, OUT_B = VDD while VDDD is 0: MIM capacitors pull latch node N1 up with
* VDD and hold N2 at VSS during the VDD ramp, and the N1-side PMOS is the stronger one.
.subckt lvlshift VDD VDDD VSS IN OUT OUT_B
* VDDD-domain input inverters (lv devices): INB = not IN, INBB = IN buffered, so both
* pull-downs see alike edges; near-minimum, each drives one 2 um hv gate
XI1N INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XI2N INBB INB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P INBB INB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
* pull-downs, hv: driven with only VDDD on the gate; 2 um gives ~75 uA at 1.08 V, ss_cold,
* several times the latch PMOS current
XM1 N1 INBB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XM2 N2 INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* cross-coupled PMOS latch, long and narrow so the pull-downs win at VDDD = 1.08 V;
* P1 (pulls N1, the node that must come up at power-up) 1.5x wider than P2
XP1 N1 N2 VDD VDD sg13_hv_pmos w=0.45u l=1.5u ng=1
XP2 N2 N1 VDD VDD sg13_hv_pmos w=0.3u l=1.5u ng=1
* power-up bias: N1 rides up with VDD, N2 held at VSS; 4 x 4 um = 24 fF each, ~6x the
* parasitics that couple N1 to VSS and N2 to VDD (without them, sizing alone left OUT at
* ~0.23 V after the ramp)
XC1 N1 VDD cap_cmim w=4u l=4u
XC2 N2 VSS cap_cmim w=4u l=4u
* outputs, both taken from N1 so they move together on either edge:
* OUT_B = N1 buffered by two inverters; OUT = N1 inverted once and passed through an
* always-on TG that stands in for the second inverter's delay. A: small, drives B only;
* B and C: 50 fF in ~1-2 ns; C a little wider than B to make up for the TG's resistance;
* TG 1 um each: low resistance against the 50 fF load
XA_N X N1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XA_P X N1 VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XB_N OUT_B X VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XB_P OUT_B X VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XC_N Y N1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XC_P Y N1 VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XT_N OUT VDD Y VSS sg13_hv_nmos w=1u l=0.45u ng=1
XT_P OUT VSS Y VDD sg13_hv_pmos w=1u l=0.4u ng=1
.ends lvlshift
