* lvinv: 1.2 V (VDDD) domain inverter in front of the reset and S/H level shifters.
* Every lvlshift powers up with OUT = 0 while VDDD is still low. The reset and S/H
* switches must power up closed (safe state RST = SH = 1), so their shifters take the
* inverted phase and the channel uses OUT_B as the true gate drive; with VDDD at 0 this
* inverter gives 0, the shifter stays at its power-up state and both switches are on.
* Sized as the kit's 1.2 V minimum inverter; it only drives one shifter input (~2 fF).
.subckt lvinv VDDD VSS A Y
XN Y A VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ; pull-down, kit minimum-inverter size
XP Y A VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ; pull-up, ~1.5x for the lower hole mobility
.ends lvinv
