* cap_array: the CTIA feedback capacitors, 11 matched 0.667 pF cap_cmim units.
*   C1  = 1 unit  (10 nA range, 0.667 pF: 10 nA * 100 us / 1.5 V)
*   C10 = 10 units (100 nA range, 6.67 pF)
* COM is the common bottom plate (MIM bottom = MINUS, the plate with the larger
* parasitic to substrate), wired to CTIA_OUT by the parent; the top plates (PLUS,
* Metal3 side of the kit model) go to the range switches, i.e. to the summing node.
* Each unit is its own instance (not m=) so that each draws its own mismatch.
* Unit size: 1.5 fF/um2 * 21.03^2 um2 + 40 aF/um * 4 * 21.03 um = 0.667 pF (typical).
* Planned placement (layout issue): a 3 x 5 core, C1 at the centre, C10's ten units
* point-symmetric about it, four inner corner dummies, and a full ring of dummies.
* Dummies have both plates on COM, so they carry no charge and load nothing; they stand
* in the schematic so that layout-versus-schematic sees the drawn array.
* No wiring stray is placed across the units: the top-plate routes are to be shielded
* to VSS (their estimated loads sit in the parent, ctia), since any stray from a top
* plate to COM adds to C_f and, unless it scales with the bank, moves the range ratio.
.subckt cap_array COM C1 C10
* 10 nA range: one unit at the centre of the array
XC1_0  C1  COM cap_cmim w=21.03u l=21.03u
* 100 nA range: ten units around it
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
* dummies: four inner corners of the core and the ring (7 x 5 minus the 3 x 5 core)
XD0  COM COM cap_cmim w=21.03u l=21.03u
XD1  COM COM cap_cmim w=21.03u l=21.03u
XD2  COM COM cap_cmim w=21.03u l=21.03u
XD3  COM COM cap_cmim w=21.03u l=21.03u
XD4  COM COM cap_cmim w=21.03u l=21.03u
XD5  COM COM cap_cmim w=21.03u l=21.03u
XD6  COM COM cap_cmim w=21.03u l=21.03u
XD7  COM COM cap_cmim w=21.03u l=21.03u
XD8  COM COM cap_cmim w=21.03u l=21.03u
XD9  COM COM cap_cmim w=21.03u l=21.03u
XD10 COM COM cap_cmim w=21.03u l=21.03u
XD11 COM COM cap_cmim w=21.03u l=21.03u
XD12 COM COM cap_cmim w=21.03u l=21.03u
XD13 COM COM cap_cmim w=21.03u l=21.03u
XD14 COM COM cap_cmim w=21.03u l=21.03u
XD15 COM COM cap_cmim w=21.03u l=21.03u
XD16 COM COM cap_cmim w=21.03u l=21.03u
XD17 COM COM cap_cmim w=21.03u l=21.03u
XD18 COM COM cap_cmim w=21.03u l=21.03u
XD19 COM COM cap_cmim w=21.03u l=21.03u
XD20 COM COM cap_cmim w=21.03u l=21.03u
XD21 COM COM cap_cmim w=21.03u l=21.03u
XD22 COM COM cap_cmim w=21.03u l=21.03u
XD23 COM COM cap_cmim w=21.03u l=21.03u
.ends cap_array
