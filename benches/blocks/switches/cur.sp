* supply current of the four shifters with their switches, each shifter switching one
* full cycle per 115 us frame (worst case; in a real frame SEL rarely toggles); the
* shifters' rail current through VQ, the vdrv cell's own current apart
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
* driver rail from the vdrv cell (bias cell on IBIAS = 2 uA from VDD, VREF through the
* fixture's 1 kOhm)
VREFS vref_src 0 2.3
RREF vref_src vref 1k
CREF vref 0 100p
IBIAS vdd ibias 2u
XB vdd 0 ibias vbn vbnc vbp vbpc bias
VMV vdd vddv 0
XV vddv 0 vref vdrv vdrv vbn vdrv
VQ vdrv vdrvl 0
VIN inx 0 PWL(0 0 1u 0 1.0005u {vddd} 3u {vddd} 3.0005u 0)
R1 inx i1 1k
R2 inx i2 1k
R3 inx i3 1k
R4 inx i4 1k
VSUM sum 0 2.3
VOUT cout 0 1.5
* reset shifter and switch (EN = OUT_B, EN_B = OUT)
XL1 vdd vdrvl vddd 0 i1 r r_b lvlshift
XSR sum cout r_b r vdd 0 sw_rst
* S/H shifter and cell
XL2 vdd vdrvl vddd 0 i2 s s_b lvlshift
XSH vdd 0 cout hold s_b s sh
* range shifters, each driving an S (EN = OUT) and an H (EN = OUT_B) switch
XL3 vdd vdrvl vddd 0 i3 a a_b lvlshift
XS1 sum t1 a a_b vdd 0 sw_rng
XH1 t1 cout a_b a vdd 0 sw_rng
XL4 vdd vdrvl vddd 0 i4 b b_b lvlshift
XS10 sum t10 b b_b vdd 0 sw_rng
XH10 t10 cout b_b b vdd 0 sw_rng
CT1 t1 cout 0.667p
CT10 t10 cout 6.67p
* gate wiring estimate on each shifter output
XW1 r 0 cparasitic c=20f
XW2 r_b 0 cparasitic c=20f
XW3 s 0 cparasitic c=20f
XW4 s_b 0 cparasitic c=20f
XW5 a 0 cparasitic c=20f
XW6 a_b 0 cparasitic c=20f
XW7 b 0 cparasitic c=20f
XW8 b_b 0 cparasitic c=20f
.control
set num_threads=1
tran 0.05n 6u 0 10n
meas tran ist avg i(VQ) from=5u to=6u
meas tran istd avg i(VDDD) from=5u to=6u
meas tran icell avg i(VMV) from=5u to=6u
meas tran q integ i(VQ) from=0.5u to=5u
meas tran qd integ i(VDDD) from=0.5u to=5u
let qdyn = q - ist*4.5u
let qdynd = -(qd - istd*4.5u)
let iavg = ist + qdyn/115u
let iavgd = -istd + qdynd/115u
let istdp = -istd
echo "q_frame_vdrv_c = $&qdyn"
echo "q_frame_vddd_c = $&qdynd"
echo "i_static_vdrv_a = $&ist"
echo "i_static_vddd_a = $&istdp"
echo "i_avg_vdrv_a = $&iavg"
echo "i_avg_vddd_a = $&iavgd"
echo "i_vdrv_cell_a = $&icell"
.endc
.end
