* bias: wide-swing cascode bias for the Neclume channel (ota, buffer).
* IBIAS = 2 uA sunk from the bench source (VDD -> pin). No zero-current state: VBNC is fed
* through an uncascoded mirror (XN0/XP0/XP2) from VBN, which the IBIAS source always drives.
*
* Interface (1 uA per unit, in saturation, sources on the rail):
*   NMOS unit      sg13_hv_nmos w=2u  l=4u   gate VBN   (source VSS), m= or W multiples
*   NMOS cascode   sg13_hv_nmos w=8u  l=2u   gate VBNC  per 1 uA (W/L 4 = 8x the unit's)
*   PMOS unit      sg13_hv_pmos w=6u  l=4u   gate VBP   (source VDD)
*   PMOS cascode   sg13_hv_pmos w=12u l=1u   gate VBPC  per 1 uA (W/L 12 = 8x the unit's)
*   Use the cascodes at the same current density as here (k uA -> k x the cascode size), then the
*   unit below sits at 0.23 to 0.35 V of Vds, above its ~0.2 V Vdsat.
.subckt bias VDD VSS IBIAS VBN VBNC VBP VBPC
* VBN: IBIAS into a low-voltage cascode diode (2 units + 2 cascodes), so the reference unit sits at
* the same Vds as every mirrored unit.
XN1C IBIAS VBNC N1 VSS sg13_hv_nmos w=8u l=2u m=2   ; 2 NMOS cascode units at 2 uA
XN1 N1 VBN VSS VSS sg13_hv_nmos w=2u l=4u m=2       ; 2 NMOS units: defines VBN at 1 uA/unit
XR1 IBIAS VBN VSS rppd w=0.5u l=10u                  ; ~5 kOhm, no DC current: joins the pin node to the VBN net
* start-up-safe feed for the VBNC branch: uncascoded copy of VBN into a PMOS diode
XN0 P0 VBN VSS VSS sg13_hv_nmos w=2u l=4u           ; 1 NMOS unit, 1 uA
XP0 P0 P0 VDD VDD sg13_hv_pmos w=6u l=4u            ; PMOS unit diode
XP2 VBNC P0 VDD VDD sg13_hv_pmos w=6u l=4u          ; 1 uA into the VBNC stack
* VBNC = VGS(cascode unit, 1 uA) + Vds of a narrow unit in triode at the same gate (self-cascode)
XN2C VBNC VBNC N2 VSS sg13_hv_nmos w=8u l=2u        ; diode at the cascode density: tracks the cascodes' VGS
XN2 N2 VBNC VSS VSS sg13_hv_nmos w=0.5u l=4u        ; triode, 0.5u sets the unit Vds ~0.31 V at tt (0.35 V at ss_hot)
* VBP: 1 uA (NMOS unit + cascode) out of a low-voltage cascode PMOS diode
XN3 N3 VBN VSS VSS sg13_hv_nmos w=2u l=4u           ; NMOS unit, 1 uA
XN3C VBP VBNC N3 VSS sg13_hv_nmos w=8u l=2u         ; NMOS cascode unit
XP3C VBP VBPC P3 VDD sg13_hv_pmos w=12u l=1u        ; PMOS cascode unit
XP3 P3 VBP VDD VDD sg13_hv_pmos w=6u l=4u           ; PMOS unit: defines VBP at 1 uA
* VBPC: 1 uA into a PMOS self-cascode stack
XN4 N4 VBN VSS VSS sg13_hv_nmos w=2u l=4u           ; NMOS unit, 1 uA
XN4C VBPC VBNC N4 VSS sg13_hv_nmos w=8u l=2u        ; NMOS cascode unit
XP4C VBPC VBPC P4 VDD sg13_hv_pmos w=12u l=1u       ; diode at the PMOS cascode density
XP4 P4 VBPC VDD VDD sg13_hv_pmos w=1.8u l=4u        ; triode, 1.8u sets the unit Vsd ~0.27 V at tt (0.30 V at ss_hot)
.ends bias
