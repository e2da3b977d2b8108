* vdrv: driver rail for the level shifters and the switch gates, VDRV = 1.356 x VREF
* (3.11 to 3.12 V) from VDD 3.2 to 3.6 V, VDD less 83 to 91 mV at 3.0 V; 1.3 to 1.7 uA.
* An NMOS-pair error amplifier sinks current out of a PMOS diode; the pass PMOS is that
* diode's 10x mirror, so the gate node is low-impedance and the 15 pF decoupling sets the
* dominant pole. The diode also limits the pass gate's swing to one V_SG (at most 1.4 V).
* Without IBIAS (VBN at 0, power-down) the amplifier and the pass are off and the clamp
* XNB alone holds VDRV, one body-biased threshold below VDD, against the divider: 1.97 to
* 2.13 V at VDD 3.0 V, 2.49 to 2.65 V at 3.6 V, 0.18 to 0.54 uA from VDD; no device of
* the cell then sees more than 2.03 V (the four corners). In the channel the standby
* cell's keep-alive leaves VBN at 0.3 to 0.45 V instead of 0; VDRV is the same within a
* few mV (2.65 V at ff_hot, 3.6 V).
* SENSE is the divider's top: the channel ties it to VDRV, and the loop bench injects
* between the two.
.subckt vdrv VDD VSS VREF VDRV SENSE VBN
* ERROR AMPLIFIER
* tail: one NMOS bias unit, 1 uA; it also sets the pass's largest current, 10 uA
XT  TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* pair at 0.5 uA a side, 8 um2 each for offset (a few mV at VDRV); FB on the mirror's
* diode side, so a falling VDRV sinks more out of D
XM1 M FB TAIL VSS sg13_hv_nmos w=4u l=2u ng=1
XM2 D VREF TAIL VSS sg13_hv_nmos w=4u l=2u ng=1
XM3 M M VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XM4 D M VDD VDD sg13_hv_pmos w=2u l=2u ng=1
* PASS
* D carries the pass current / 10 (28 to 64 nA at tt, ss_cold, ff_hot) and is the loop's
* second pole; a larger ratio raises the crossover (about 0.5 MHz) toward it: at 16x the
* margin fell to 56 deg (tt, before the feed-forward capacitor) and each edge's recovery
* overshot, which only the divider's 0.5 uA takes back down. No path turns the pass on
* without bias: the default-on path that did (VDRV at VDD, 3.597 V at ff_hot) put VDD
* across its own PMOS's gate and over every device on VDRV (LF-1)
XPD D D VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XP  VDRV D VDD VDD sg13_hv_pmos w=10u l=1u ng=1
* CLAMP
* an NMOS follower from VDD: pulls VDRV after VDD while the loop cannot yet drive (VDD
* under ~2 V) or the ramp outruns the pass's 10 uA on 15 pF, 1.21 V behind at the end of
* a 1 us ramp and 0.28 V after 10 us (tt); without bias it is the rail. 0.6 um, the
* rated length (LF-6). 9.6 um: at 2.4 um it let ngspice's gmin stepping pull VDRV to
* 1.6 to 1.9 V (the stepping's shunt crushes VBN, and the rail hangs on the clamp) where
* the shifters' P1 barely holds N1, a fold that the stepping could not pass at ff_hot
* (L-18). In regulation its V_GS is VDD - VDRV (< 0.5 V, against a threshold raised by
* 3.1 V of source-body bias)
XNB VDD VDD VDRV VSS sg13_hv_nmos w=9.6u l=0.6u ng=1
* DIVIDER
* rhigh, 6.2 MOhm (0.5 uA, the pass's only static load): R1/R2 = 603/1691 sets 1.356;
* its sheet spreads -25 %/+25 % with corner and -2300 ppm/K, the ratio not. Without bias
* it is the clamp's load and the cell's whole current, which holds the rail against the
* pass's leakage (28 pA at ff_hot, 1/19000 of it): unloaded (tried at 1e14 Ohm), VDRV
* floated to 3.60 V at tt and ff_hot
XR1 SENSE FB VSS rhigh w=0.5u l=603u
XR2 FB VSS VSS rhigh w=0.5u l=1691u
* feed-forward across R1, 0.15 pF: a zero near the crossover against the divider's own
* distributed capacitance (phase margin 72 to 77 deg at every corner and crossing; 70
* with 75 fF)
XCF SENSE FB cap_cmim w=10u l=10u
* DECOUPLING
* 15 pF: RST's and SH's shifters on one edge (cycle 0) draw 0.76 to 1.03 pC and droop it
* by at most 74 mV (ff_hot); one shifter's edge draws 0.43 to 0.77 pC
XC1 VDRV VSS cap_cmim w=50u l=50u
XC2 VDRV VSS cap_cmim w=50u l=50u
XC3 VDRV VSS cap_cmim w=50u l=50u
XC4 VDRV VSS cap_cmim w=50u l=50u
.ends vdrv
