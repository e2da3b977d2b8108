* vdrv: driver rail for the level shifters and the switch gates, VDRV = 1.356 x VREF
* (3.11 to 3.12 V) from VDD 3.2 to 3.6 V, VDD less 3 to 8 mV at 3.0 V; 1.6 to 2.2 uA.
* An NMOS-pair error amplifier sinks current out of a PMOS diode; the pass PMOS is that
* diode's 10x mirror, so the gate node is low-impedance and the 15 pF decoupling sets the
* dominant pole. The diode also limits the pass gate's swing to one V_SG (at most 1.4 V).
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
* D carries the pass current / 10 (50 to 75 nA) and is the loop's second pole; a larger
* ratio raises the crossover (about 0.5 MHz) toward it: at 16x the margin fell to 56 deg
* (tt, before the feed-forward capacitor) and each edge's recovery overshot, which only
* the divider's 0.5 uA takes back down
XPD D D VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XP  VDRV D VDD VDD sg13_hv_pmos w=10u l=1u ng=1
* power-up clamp: pulls VDRV after VDD while the loop cannot yet drive (VDD under ~2 V)
* or the ramp outruns the pass's 10 uA on 15 pF: 1.3 V behind at the end of a 1 us ramp
* and 0.28 V after 10 us, against 3.0 and 0.54 V without it (tt). In regulation its V_GS
* is VDD - VDRV (< 0.5 V, against a threshold raised by 3.1 V of source-body bias):
* under 1 pA at ff_hot
XNB VDD VDD VDRV VSS sg13_hv_nmos w=2u l=0.5u ng=1
* DEFAULT ON
* without IBIAS (VBN at 0) the long PMOS XW feeds 0.7 to 1.1 uA into XUD and XDF draws
* about 7x that (5 to 7.6 uA) out of D: the pass, 10x D's diode, follows VDD. Once VBN is
* up the unit XU takes more than XW gives (0.3 to 0.55 uA, the cell's only waste) and
* holds U at VSS, XDF off. With IBIAS absent XW alone sees VDD gate-source, as every
* device on VDRV then does; biased it sees VDD - VBN (at most 2.9 V)
XW  U VBN VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1
XU  U VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XUD U U VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XDF D U VSS VSS sg13_hv_nmos w=8u l=2u ng=1
* DIVIDER
* rhigh, 6.2 MOhm (0.5 uA, the pass's only static load): R1/R2 = 603/1691 sets 1.356;
* its sheet spreads -25 %/+25 % with corner and -2300 ppm/K, the ratio not
XR1 SENSE FB VSS rhigh w=0.5u l=603u
XR2 FB VSS VSS rhigh w=0.5u l=1691u
* feed-forward across R1, 0.15 pF: a zero near the crossover against the divider's own
* distributed capacitance (phase margin 72 to 77 deg at every corner and crossing; 70
* with 75 fF)
XCF SENSE FB cap_cmim w=10u l=10u
* DECOUPLING
* 15 pF: RST's and SH's shifters on one edge (cycle 0) draw 0.62 to 0.89 pC and droop it
* by at most 64 mV; one shifter's edge draws 0.37 to 0.61 pC
XC1 VDRV VSS cap_cmim w=50u l=50u
XC2 VDRV VSS cap_cmim w=50u l=50u
XC3 VDRV VSS cap_cmim w=50u l=50u
XC4 VDRV VSS cap_cmim w=50u l=50u
.ends vdrv
