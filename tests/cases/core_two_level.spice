* a two-level core for the netlist tests: an amplifier of two devices, a reset switch
* with its dummy, one range switch, and wiring capacitors
.subckt amp VDD VSS INP INN OUT
XM1 OUT INN TAIL VSS sg13_hv_nmos w=2u l=1u m=2
XM2 TAIL INP VSS VSS sg13_hv_nmos w=3u
+ l=1u
.ends amp
.subckt sw A B EN EN_B VDD VSS
XP A EN_B B VDD sg13_hv_pmos w=1.4u l=0.4u
XN A EN B VSS sg13_hv_nmos w=0.5u l=0.45u
.ends sw
.subckt ctia VDD VSS SUM VREF OTA_O CTIA_OUT rst rst_b s1 s1_b s10 s10_b
XA VDD VSS VREF SUM OTA_O amp
XR SUM CTIA_OUT rst rst_b VDD VSS sw
XPD SUM rst SUM VDD sg13_hv_pmos w=0.5u l=0.4u
XS1 SUM T1 s1 s1_b VDD VSS sw
XDUMMY VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u
C1 SUM CTIA_OUT 1f
C2 T1 CTIA_OUT 0.5f
C3 T10 SUM 250a
C4 rst SUM 0.4f
C5 SUM rst_b 0.1f
C6 SUM VSS 20f
C7 T1 rst 0.05f
.ends ctia
