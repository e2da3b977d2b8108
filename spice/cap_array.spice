* cap_array: the CTIA feedback capacitors, 11 matched 0.667 pF cap_cmim units
.subckt cap_array COM C1 C10 VSS
* 10 nA range: the centre unit of a 7 x 5 array, 10 nA * 100 us / 1.5 V = 0.667 pF
* (1.5 fF/um2 * 21.03^2 um2 + 40 aF/um * 4 * 21.03 um, typical)
* top plate (PLUS) to the range switches, bottom plate (MINUS, the larger parasitic) on
* COM = CTIA_OUT; its neighbours above, below, left and right are dummies, so its
* top-plate route leaves over dummies only
XC1_0  C1  COM cap_cmim w=21.03u l=21.03u
* 100 nA range: ten units around C1, point-symmetric about it, each its own instance so
* that each draws its own mismatch; plates as C1
XC10_0 C10 COM cap_cmim w=21.03u l=21.03u
XC10_1 C10 COM cap_cmim w=21.03u l=21.03u
XC10_2 C10 COM cap_cmim w=21.03u l=21.03u
XC10_3 C10 COM cap_cmim w=21.03u l=21.03u
XC10_4 C10 COM cap_cmim w=21.03u l=21.03u
XC10_5 C10 COM cap_cmim w=21.03u l=21.03u
XC10_6 C10 COM cap_cmim w=21.03u l=21.03u
XC10_7 C10 COM cap_cmim w=21.03u l=21.03u
XC10_8 C10 COM cap_cmim w=21.03u l=21.03u
XC10_9 C10 COM cap_cmim w=21.03u l=21.03u
* dummies, both plates on VSS: the outer ring of 20 and the four beside C1; shorted, so
* layout-versus-schematic drops them, and they stand here as a record of the drawn array
XD0  VSS VSS cap_cmim w=21.03u l=21.03u
XD1  VSS VSS cap_cmim w=21.03u l=21.03u
XD2  VSS VSS cap_cmim w=21.03u l=21.03u
XD3  VSS VSS cap_cmim w=21.03u l=21.03u
XD4  VSS VSS cap_cmim w=21.03u l=21.03u
XD5  VSS VSS cap_cmim w=21.03u l=21.03u
XD6  VSS VSS cap_cmim w=21.03u l=21.03u
XD7  VSS VSS cap_cmim w=21.03u l=21.03u
XD8  VSS VSS cap_cmim w=21.03u l=21.03u
XD9  VSS VSS cap_cmim w=21.03u l=21.03u
XD10 VSS VSS cap_cmim w=21.03u l=21.03u
XD11 VSS VSS cap_cmim w=21.03u l=21.03u
XD12 VSS VSS cap_cmim w=21.03u l=21.03u
XD13 VSS VSS cap_cmim w=21.03u l=21.03u
XD14 VSS VSS cap_cmim w=21.03u l=21.03u
XD15 VSS VSS cap_cmim w=21.03u l=21.03u
XD16 VSS VSS cap_cmim w=21.03u l=21.03u
XD17 VSS VSS cap_cmim w=21.03u l=21.03u
XD18 VSS VSS cap_cmim w=21.03u l=21.03u
XD19 VSS VSS cap_cmim w=21.03u l=21.03u
XD20 VSS VSS cap_cmim w=21.03u l=21.03u
XD21 VSS VSS cap_cmim w=21.03u l=21.03u
XD22 VSS VSS cap_cmim w=21.03u l=21.03u
XD23 VSS VSS cap_cmim w=21.03u l=21.03u
.ends cap_array
