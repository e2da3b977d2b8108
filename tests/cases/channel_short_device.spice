* a made-up netlist of the channel's cells, one device each, for the length check:
* the S/H's NMOS is drawn 0.45 um long (in metres, as a schematic gives it) and the
* core's range NMOS 0.5 um (in um, as an extracted netlist gives it); every other hv
* device is at the rating's length
.subckt ctia VDD VSS SUM VREF OTA_O CTIA_OUT rst rst_b s1 s1_b s10 s10_b VBN VBNC VBP VBPC
X1 SUM s1 CTIA_OUT VSS sg13_hv_nmos w=1 l=0.5
X2 SUM rst_b CTIA_OUT VDD sg13_hv_pmos w=1.7 l=0.5
.ends ctia
.subckt bias VDD VSS IBIAS VBN VBNC VBP VBPC
XN1 IBIAS VBN VSS VSS sg13_hv_nmos w=2u l=4u
.ends bias
.subckt sh VDD VSS IN HOLD EN EN_B
XN IN EN HOLD VSS sg13_hv_nmos w=1u l=0.45u ng=1
XP IN EN_B HOLD VDD sg13_hv_pmos w=1u l=0.5u ng=1
.ends sh
.subckt buffer VDD VSS INP INN OUT VBN VBP
XNO OUT INP VSS VSS sg13_hv_nmos w=20u l=1u
.ends buffer
.subckt vdrv VDD VSS VREF VDRV SENSE VBN
XNB VDD VDD VDRV VSS sg13_hv_nmos w=2.4u l=0.6u ng=1
.ends vdrv
.subckt standby VDD VSS VREF IBIAS VBN CTIA_OUT
XS CTIA_OUT VBN VSS VSS sg13_hv_nmos w=2u l=1u ng=1
.ends standby
.subckt lvinv VDDD VSS A Y
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends lvinv
.subckt lvlshift VDD VDRV VDDD VSS IN OUT OUT_B
XM1 OUT IN VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XP1 OUT_B OUT VDRV VDRV sg13_hv_pmos w=0.45u l=1.5u ng=1
.ends lvlshift
