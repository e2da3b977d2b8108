* lvlshift: 1.2 V logic (VDDD) to 0/VDRV level shifter, true OUT and complement OUT_B.
* Cross-coupled latch on the driver rail VDRV with NMOS pull-downs and keepers, no static
* current. Powers up in the safe state OUT = 0, OUT_B = VDRV while VDDD is 0: MIM
* capacitors pull latch node N1 up with VDRV and hold N2 at VSS during the ramp. Every
* PMOS sits in a well on VDRV: on VDD, the wells' 0.5 V reverse bias at VDD = 3.6 V
* slowed OUT's fall and took it 109 mV above the rail (ss_cold, 3.6 V). No device then
* touches VDD; the pin stays so that the cell keeps the architecture's pin list.
* Every hv device is at least the rated length (LF-6: NMOS 0.6 um, PMOS 0.5 um), each
* width scaled from its 0.45 um size to the same W/L. Both edges then draw 0.59 to 0.76 pC
* (rise) and 0.43 to 0.56 pC (fall) from VDRV, against 0.50 to 0.61 pC and 0.35 to 0.49 pC
* at 0.45 um (every corner and crossing).
.subckt lvlshift VDD VDRV VDDD VSS IN OUT OUT_B
* VDDD-domain input inverters (lv devices): INB = not IN, INBB = IN buffered; each drives
* one hv gate. 0.3/0.6 um: wider, the inverter's own gate-drain charge and M1's took
* INBB 50 to 65 mV past VDDD and VSS at ss_cold; within 36 mV with the 2.7 um pull-downs
XI1N INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P INB IN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2N INBB INB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P INBB INB VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* pull-downs, hv: driven with only VDDD on the gate; 2.7 um gives 62 uA at 1.08 V,
* ss_cold, 2.3 times the latch PMOS P1's 27 uA (2u/0.45u gave 78 uA)
XM1 N1 INBB VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1
XM2 N2 INB VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1
* latch PMOS, long and narrow so the pull-downs win at VDDD = 1.08 V; P1 (pulls N1, the
* node that must come up at power-up) 1.5x wider than P2
XP1 N1 N2 VDRV VDRV sg13_hv_pmos w=0.45u l=1.5u ng=1
XP2 N2 N1 VDRV VDRV sg13_hv_pmos w=0.3u l=1.5u ng=1
* keepers (LD-1): each pull-down lets go of its node while the other side is still
* falling (about 1 ns against M1 or M2), and that fall, coupled through the latch gates,
* took the released node to -0.12 V at tt; a keeper holds it at VSS until the other node
* is down. 2.7 um: the pull-down gate's own edge then moves the node by at most 39 mV
* (ff_hot, 3.0 V)
XK1 N1 N2 VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1
XK2 N2 N1 VSS VSS sg13_hv_nmos w=2.7u l=0.6u ng=1
* power-up bias: N1 rides up with VDRV, N2 held at VSS; 4 x 4 um = 24 fF each, several
* times the parasitics that couple N1 to VSS and N2 to the rail
XC1 N1 VDRV cap_cmim w=4u l=4u
XC2 N2 VSS cap_cmim w=4u l=4u
* outputs, both from N1 so they move together on either edge: X = not N1; OUT_B = X
* through an always-on TG (standing in for an inverter's delay) and the final inverter B;
* OUT = X through E and the final inverter D. A narrow E and the TG at l = 1 um slow the
* final inverters' inputs, and their widths match the two paths on both edges: OUT and
* OUT_B cross mid-rail within 0.12 ns of each other at every corner and crossing. E_N at
* 0.4 um: at 0.3 um the longer final inverters left OUT's rise 0.23 ns behind OUT_B's
* fall (ss_cold, 3.6 V), at 0.45 um 0.13 ns ahead (ff_hot, 3.0 V). E's own gate-drain
* charge moves W by at most 28 mV (at 1.5 um it took W 120 mV past the rail)
XA_N X N1 VSS VSS sg13_hv_nmos w=1.33u l=0.6u ng=1
XA_P X N1 VDRV VDRV sg13_hv_pmos w=2.22u l=0.5u ng=1
XE_N W X VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1
XE_P W X VDRV VDRV sg13_hv_pmos w=0.6u l=0.6u ng=1
XT_N Z VDRV X VSS sg13_hv_nmos w=0.5u l=1u ng=1
XT_P Z VSS X VDRV sg13_hv_pmos w=0.3u l=1u ng=1
* final inverters: in the drawn core each gate line couples to its complement (up to
* 8.5 fF) and to another phase's line (3.8 to 5.1 fF). 4 um NMOS and 4 um PMOS, the W/L
* of 3 and 3.6 um at 0.45 um, hold the range shifter's lines within 40 mV of their rails
* on both edges, and the core's lines within 37 mV on a frame's edges (every corner and
* crossing)
XB_N OUT_B Z VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XB_P OUT_B Z VDRV VDRV sg13_hv_pmos w=4u l=0.5u ng=1
XD_N OUT W VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XD_P OUT W VDRV VDRV sg13_hv_pmos w=4u l=0.5u ng=1
.ends lvlshift
